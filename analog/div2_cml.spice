* CML divide-by-two

* Port        Dir  Meaning
* vdd, vss    in   supply
* in_p, in_n  in   tank, 4 GHz differential
* i_p, i_n    out  in-phase output, 2 GHz CML
* q_p, q_n    out  quadrature output, 2 GHz CML
* ib          in   bias current, 50 uA into the diode
.subckt div2_cml vdd vss in_p in_n i_p i_n q_p q_n ib

* tail bias
xbias_resistor ib vbn vss rppd w=0.5u l=13u b=0 $ about 7 kohm, lifts ib about 0.35 V above vbn to set the clock-gate bias
xdiode vbn vbn vss vss sg13_lv_nmos w=6.6u l=0.5u $ 50 uA diode, 1/12 of each tail

* clock coupling
* The tank common mode (0.5 to 0.7 V) leaves no room under the clock pairs for a tail, so the clock is
* coupled through cap_cmim and rebiased at the ib node.
xcouple_p in_p ck_p cap_cmim w=9u l=9u $ about 120 fF, three and a half times the clock-gate load, so nearly 80 percent of the swing reaches the gates
xcouple_n in_n ck_n cap_cmim w=9u l=9u $ as xcouple_p
xrebias_p ib ck_p vss rppd w=0.5u l=40u b=0 $ about 21 kohm, corner near 50 MHz with xcouple_p
xrebias_n ib ck_n vss rppd w=0.5u l=40u b=0 $ as xrebias_p

* master latch, transparent while in_p is high
xload_master_p vdd q_p vss rppd w=1u l=3.4u b=0 $ about 950 ohm, 0.45 V swing at 0.5 mA
xload_master_n vdd q_n vss rppd w=1u l=3.4u b=0 $ as xload_master_p
xtrack_master_p q_n i_n xm1 vss sg13_lv_nmos w=8u l=0.18u ng=4 $ track pair, L=0.18 for its lower threshold, four fingers to interleave with its twin
xtrack_master_n q_p i_p xm1 vss sg13_lv_nmos w=8u l=0.18u ng=4 $ as xtrack_master_p
xhold_master_p q_n q_p xm2 vss sg13_lv_nmos w=12u l=0.18u ng=4 $ hold pair, wider so the loop gain stays above one at ss_hot
xhold_master_n q_p q_n xm2 vss sg13_lv_nmos w=12u l=0.18u ng=4 $ as xhold_master_p
xclock_master_p xm1 ck_p tm vss sg13_lv_nmos w=8u l=0.18u ng=4 $ clock switch, sized for 40 fF input load per side
xclock_master_n xm2 ck_n tm vss sg13_lv_nmos w=8u l=0.18u ng=4 $ as xclock_master_p
xtail_master tm vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=20 $ tail, 12 x xdiode, in triode at about 0.14 V against its 0.21 V saturation voltage at tt, so it carries less than 12 x

* slave latch, transparent while in_n is high
xload_slave_p vdd i_p vss rppd w=1u l=3.4u b=0 $ as xload_master_p
xload_slave_n vdd i_n vss rppd w=1u l=3.4u b=0 $ as xload_master_p
xtrack_slave_p i_n q_p xs1 vss sg13_lv_nmos w=8u l=0.18u ng=4 $ as xtrack_master_p
xtrack_slave_n i_p q_n xs1 vss sg13_lv_nmos w=8u l=0.18u ng=4 $ as xtrack_master_p
xhold_slave_p i_n i_p xs2 vss sg13_lv_nmos w=12u l=0.18u ng=4 $ as xhold_master_p
xhold_slave_n i_p i_n xs2 vss sg13_lv_nmos w=12u l=0.18u ng=4 $ as xhold_master_p
xclock_slave_p xs1 ck_n ts vss sg13_lv_nmos w=8u l=0.18u ng=4 $ as xclock_master_p
xclock_slave_n xs2 ck_p ts vss sg13_lv_nmos w=8u l=0.18u ng=4 $ as xclock_master_p
xtail_slave ts vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=20 $ as xtail_master

.ends div2_cml
