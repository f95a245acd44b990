* Core-clock buffer

* Port          Dir  Meaning
* vdd, vss      in   supply
* i_p, i_n      in   divider's in-phase output, CML
* clk_p, clk_n  out  core clock, CMOS, 100 fF a phase
* fb            out  tap of clk_p for the multi-modulus divider
* mon_p, mon_n  out  taps of both phases for the monitor
* ib            in   bias current, 50 uA into the diode
.subckt clkbuf vdd vss i_p i_n clk_p clk_n fb mon_p mon_n ib

* tail bias
xdiode ib ib vss vss sg13_lv_nmos w=6.6u l=0.5u $ 50 uA diode, matches the divider's
xtail tp ib vss vss sg13_lv_nmos w=53u l=0.5u ng=13 $ 8 x xdiode, 0.4 mA

* CML pre-amplifier
* Each chain below is single-ended, and the divider's own outputs carry common-mode ripple that would cost
* about 2 points of duty cycle. This pair passes only the difference, so the slicers see symmetric waveforms.
xpair_p u_n i_p tp vss sg13_lv_nmos w=6u l=0.18u ng=2 $ 0.2 mA each at the divider's 0.9 to 1.05 V common mode
xpair_n u_p i_n tp vss sg13_lv_nmos w=6u l=0.18u ng=2 $ as xpap
xload_p vdd u_p vss rppd w=1u l=5.5u b=0 $ about 1.5 kohm, 0.6 V swing
xload_n vdd u_n vss rppd w=1u l=5.5u b=0 $ as xrup
cwire_u_p u_p vss 2f $ wire-load estimate
cwire_u_n u_n vss 2f $ wire-load estimate

* phase p slicer and driver
xcouple_p u_n a_p cap_cmim w=6u l=6u $ about 55 fF, keeps 70 percent of the swing at the slicer
xselfbias_p b_p a_p vss rppd w=0.5u l=40u b=0 $ about 21 kohm, holds a_p at the slicer's own trip point
xslicer_down_p b_p a_p vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ slicer, self-biased
xslicer_up_p b_p a_p vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 $ ratio centres the duty cycle at tt
xstage_down_p c_p b_p vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ fan-out of four into the driver and taps
xstage_up_p c_p b_p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ as xn2p
xdriver_down_p clk_p c_p vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ driver for 100 fF
xdriver_up_p clk_p c_p vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ driver for 100 fF
xfeedback_tap_down fb c_p vss vss sg13_lv_nmos w=1u l=0.13u $ tap for the multi-modulus divider
xfeedback_tap_up fb c_p vdd vdd sg13_lv_pmos w=2u l=0.13u $ tap for the multi-modulus divider
xmonitor_down_p mon_p c_p vss vss sg13_lv_nmos w=1u l=0.13u $ monitor tap
xmonitor_up_p mon_p c_p vdd vdd sg13_lv_pmos w=2u l=0.13u $ monitor tap
cwire_c_p c_p vss 2f $ wire-load estimate
cwire_clk_p clk_p vss 3f $ wire-load estimate

* phase n slicer and driver
xcouple_n u_p a_n cap_cmim w=6u l=6u $ as xccp
xselfbias_n b_n a_n vss rppd w=0.5u l=40u b=0 $ as xrfp
xslicer_down_n b_n a_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ as xn1p
xslicer_up_n b_n a_n vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 $ as xp1p
xstage_down_n c_n b_n vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ as xn2p
xstage_up_n c_n b_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ as xp2p
xdriver_down_n clk_n c_n vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as xn3p
xdriver_up_n clk_n c_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ as xp3p
xdummy_tap_down dummy c_n vss vss sg13_lv_nmos w=1u l=0.13u $ dummy tap, balances fb
xdummy_tap_up dummy c_n vdd vdd sg13_lv_pmos w=2u l=0.13u $ dummy tap, balances fb
xdummy_load dummy vss cap_cmim w=2.6u l=2.6u $ 10 fF, stands for the fb load
xmonitor_down_n mon_n c_n vss vss sg13_lv_nmos w=1u l=0.13u $ monitor tap
xmonitor_up_n mon_n c_n vdd vdd sg13_lv_pmos w=2u l=0.13u $ monitor tap
cwire_c_n c_n vss 2f $ wire-load estimate
cwire_clk_n clk_n vss 3f $ wire-load estimate

* phase lock
xcross_down_p c_n c_p vss vss sg13_lv_nmos w=1u l=0.13u $ weak, a fifth of the chain stage
xcross_up_p c_n c_p vdd vdd sg13_lv_pmos w=2u l=0.13u $ weak, a fifth of the chain stage
xcross_down_n c_p c_n vss vss sg13_lv_nmos w=1u l=0.13u $ as xnxp
xcross_up_n c_p c_n vdd vdd sg13_lv_pmos w=2u l=0.13u $ as xpxp

.ends clkbuf
