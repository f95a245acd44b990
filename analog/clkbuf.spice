* Core-clock buffer

.subckt clkbuf vdd vss i_p i_n clk_p clk_n fb mon_p mon_n ib

* tail bias
xdiode ib ib vss vss sg13_lv_nmos w=6.6u l=0.5u $ 50 uA diode, matches the divider's
xtail tp ib vss vss sg13_lv_nmos w=53u l=0.5u ng=13 $ 8 x xdiode, 0.4 mA

* CML pre-amplifier
* Each chain below is single-ended, and the divider's own outputs carry common-mode ripple that would cost
* about 2 points of duty cycle. This pair passes only the difference, so the slicers see symmetric waveforms.
xpap u_n i_p tp vss sg13_lv_nmos w=6u l=0.18u ng=2 $ 0.2 mA each at the divider's 0.9 to 1.05 V common mode
xpan u_p i_n tp vss sg13_lv_nmos w=6u l=0.18u ng=2 $ as xpap
xrup vdd u_p vss rppd w=1u l=5.5u b=0 $ about 1.5 kohm, 0.6 V swing
xrun vdd u_n vss rppd w=1u l=5.5u b=0 $ as xrup
cwup u_p vss 2f $ wire-load estimate
cwun u_n vss 2f $ wire-load estimate

* phase p slicer and driver
xccp u_n a_p cap_cmim w=6u l=6u $ about 55 fF, keeps 70 percent of the swing at the slicer
xrfp b_p a_p vss rppd w=0.5u l=40u b=0 $ about 21 kohm, holds a_p at the slicer's own trip point
xn1p b_p a_p vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ slicer, self-biased
xp1p b_p a_p vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 $ ratio centres the duty cycle at tt
xn2p c_p b_p vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ fan-out of four into the driver and taps
xp2p c_p b_p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ as xn2p
xn3p clk_p c_p vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ driver for 100 fF
xp3p clk_p c_p vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ driver for 100 fF
xnfb fb c_p vss vss sg13_lv_nmos w=1u l=0.13u $ tap for the multi-modulus divider
xpfb fb c_p vdd vdd sg13_lv_pmos w=2u l=0.13u $ tap for the multi-modulus divider
xnmp mon_p c_p vss vss sg13_lv_nmos w=1u l=0.13u $ monitor tap
xpmp mon_p c_p vdd vdd sg13_lv_pmos w=2u l=0.13u $ monitor tap
cwcp c_p vss 2f $ wire-load estimate
cwkp clk_p vss 3f $ wire-load estimate

* phase n slicer and driver
xccn u_p a_n cap_cmim w=6u l=6u $ as xccp
xrfn b_n a_n vss rppd w=0.5u l=40u b=0 $ as xrfp
xn1n b_n a_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ as xn1p
xp1n b_n a_n vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 $ as xp1p
xn2n c_n b_n vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ as xn2p
xp2n c_n b_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ as xp2p
xn3n clk_n c_n vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as xn3p
xp3n clk_n c_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ as xp3p
xndm dummy c_n vss vss sg13_lv_nmos w=1u l=0.13u $ dummy tap, balances fb
xpdm dummy c_n vdd vdd sg13_lv_pmos w=2u l=0.13u $ dummy tap, balances fb
xcdm dummy vss cap_cmim w=2.6u l=2.6u $ 10 fF, stands for the fb load
xnmn mon_n c_n vss vss sg13_lv_nmos w=1u l=0.13u $ monitor tap
xpmn mon_n c_n vdd vdd sg13_lv_pmos w=2u l=0.13u $ monitor tap
cwcn c_n vss 2f $ wire-load estimate
cwkn clk_n vss 3f $ wire-load estimate

* phase lock
xnxp c_n c_p vss vss sg13_lv_nmos w=1u l=0.13u $ weak, a fifth of the chain stage
xpxp c_n c_p vdd vdd sg13_lv_pmos w=2u l=0.13u $ weak, a fifth of the chain stage
xnxn c_p c_n vss vss sg13_lv_nmos w=1u l=0.13u $ as xnxp
xpxn c_p c_n vdd vdd sg13_lv_pmos w=2u l=0.13u $ as xpxp

.ends clkbuf
