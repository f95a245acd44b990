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
xtail tp ib vss vss sg13_lv_nmos w=66u l=0.5u ng=15 $ 10 x xdiode, 0.5 mA

* CML pre-amplifier
* The divider's own outputs carry common-mode ripple that would cost about 2 points of duty cycle in a
* slicer that sees one side. This pair passes only the difference, so both slicers see mirror images.
xpair_p u_n i_p tp vss sg13_lv_nmos w=6u l=0.18u ng=2 $ 0.25 mA each at the divider's 0.9 to 1.05 V common mode
xpair_n u_p i_n tp vss sg13_lv_nmos w=6u l=0.18u ng=2 $ as xpair_p
xload_p vdd u_p vss rppd w=1u l=5.5u b=0 $ about 1.5 kohm, 0.75 V swing, which keeps ss_cold switching over mismatch
xload_n vdd u_n vss rppd w=1u l=5.5u b=0 $ as xload_p

* slicer coupling
* Each slicer is biased from its own phase's output, so the stage and driver sit inside the DC loop and their
* mismatch reaches the duty cycle divided by about three. Biased from b_p and b_n instead, the chain's mismatch
* went through in full and the worst sample at ss_hot was 1.03 points.
xcouple_p u_n a_p cap_cmim w=10u l=10u $ about 150 fF, 8 um left the slicer too little swing at ss_cold
xcouple_n u_p a_n cap_cmim w=10u l=10u $ as xcouple_p
xbias_p clk_p a_p vss rppd w=0.75u l=21u b=0 $ about 7.3 kohm, keeps the loop settled within 3 ns with the larger xcouple_p
xbias_n clk_n a_n vss rppd w=0.75u l=21u b=0 $ as xbias_p

* slicers
* No latch joins the slicers. At ss_hot their outputs swing only about 0.75 V, and a regenerative pair there
* or at the stage outputs held its state for whole half-periods. The phases are aligned at clk_p and clk_n.
xslicer_down_p b_p a_p vss vss sg13_lv_nmos w=6.8u l=0.18u ng=4 $ trip point at half the supply, which centres the duty cycle at every corner
xslicer_up_p b_p a_p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ 12 um for matching
xslicer_down_n b_n a_n vss vss sg13_lv_nmos w=6.8u l=0.18u ng=4 $ as xslicer_down_p
xslicer_up_n b_n a_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ as xslicer_up_p

* phase p driver
xstage_down_p c_p b_p vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ fan-out of four into the driver and taps
xstage_up_p c_p b_p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ as xstage_down_p
xdriver_down_p clk_p c_p vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ driver for 100 fF
xdriver_up_p clk_p c_p vdd vdd sg13_lv_pmos w=19u l=0.13u ng=4 $ driver for 100 fF
xfeedback_tap_down fb c_p vss vss sg13_lv_nmos w=1u l=0.13u $ tap for the multi-modulus divider
xfeedback_tap_up fb c_p vdd vdd sg13_lv_pmos w=2u l=0.13u $ tap for the multi-modulus divider
xmonitor_down_p mon_p c_p vss vss sg13_lv_nmos w=1u l=0.13u $ monitor tap
xmonitor_up_p mon_p c_p vdd vdd sg13_lv_pmos w=2u l=0.13u $ monitor tap

* phase n driver
xstage_down_n c_n b_n vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ as xstage_down_p
xstage_up_n c_n b_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ as xstage_up_p
xdriver_down_n clk_n c_n vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as xdriver_down_p
xdriver_up_n clk_n c_n vdd vdd sg13_lv_pmos w=19u l=0.13u ng=4 $ as xdriver_up_p
xdummy_tap_down dummy c_n vss vss sg13_lv_nmos w=1u l=0.13u $ dummy tap, balances fb
xdummy_tap_up dummy c_n vdd vdd sg13_lv_pmos w=2u l=0.13u $ dummy tap, balances fb
xdummy_load dummy vss cap_cmim w=2.6u l=2.6u $ 10 fF, stands for the fb load
xmonitor_down_n mon_n c_n vss vss sg13_lv_nmos w=1u l=0.13u $ monitor tap
xmonitor_up_n mon_n c_n vdd vdd sg13_lv_pmos w=2u l=0.13u $ monitor tap

* output phase lock
* The stages drive c_p and c_n rail to rail, so a pair at the outputs aligns the phases without hysteresis.
xcross_down_p clk_n clk_p vss vss sg13_lv_nmos w=4u l=0.13u $ half the driver NMOS, halves the phase skew at ss_hot
xcross_up_p clk_n clk_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for an even pull
xcross_down_n clk_p clk_n vss vss sg13_lv_nmos w=4u l=0.13u $ as xcross_down_p
xcross_up_n clk_p clk_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ as xcross_up_p

.ends clkbuf
