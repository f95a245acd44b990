* CML divide-by-two

.subckt div2_cml vdd vss in_p in_n i_p i_n q_p q_n ib

* tail bias
xrbias ib vbn vss rppd w=0.5u l=13u b=0 $ about 7 kohm, lifts ib about 0.35 V above vbn to set the clock-gate bias
xdiode vbn vbn vss vss sg13_lv_nmos w=6.6u l=0.5u $ 50 uA diode, 1/12 of each tail

* clock coupling
* The tank common mode (0.5 to 0.7 V) leaves no room under the clock pairs for a tail, so the clock is
* coupled through cap_cmim and rebiased at the ib node.
xccp in_p ck_p cap_cmim w=9u l=9u $ about 120 fF, three and a half times the clock-gate load, so nearly 80 percent of the swing reaches the gates
xccn in_n ck_n cap_cmim w=9u l=9u $ as xccp
xrckp ib ck_p vss rppd w=0.5u l=40u b=0 $ about 21 kohm, corner near 50 MHz with xccp
xrckn ib ck_n vss rppd w=0.5u l=40u b=0 $ as xrckp
cwinp in_p vss 3f $ wire-load estimate, route from the tank and bottom plate of xccp
cwinn in_n vss 3f $ wire-load estimate, route from the tank and bottom plate of xccn

* master latch, transparent while in_p is high
xrmp vdd q_p vss rppd w=1u l=3.4u b=0 $ about 950 ohm, 0.45 V swing at 0.5 mA
xrmn vdd q_n vss rppd w=1u l=3.4u b=0 $ as xrmp
xmdp q_n i_n xm1 vss sg13_lv_nmos w=8u l=0.18u ng=2 $ track pair, L=0.18 for its lower threshold
xmdn q_p i_p xm1 vss sg13_lv_nmos w=8u l=0.18u ng=2 $ as xmdp
xmxp q_n q_p xm2 vss sg13_lv_nmos w=12u l=0.18u ng=3 $ hold pair, wider so the loop gain stays above one at ss_hot
xmxn q_p q_n xm2 vss sg13_lv_nmos w=12u l=0.18u ng=3 $ as xmxp
xmcp xm1 ck_p tm vss sg13_lv_nmos w=8u l=0.18u ng=2 $ clock switch, sized for 40 fF input load per side
xmcn xm2 ck_n tm vss sg13_lv_nmos w=8u l=0.18u ng=2 $ as xmcp
xmt tm vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=20 $ tail, 12 x xdiode, wide to stay saturated at 0.15 V
cwqp q_p vss 2f $ wire-load estimate
cwqn q_n vss 2f $ wire-load estimate

* slave latch, transparent while in_n is high
xrsp vdd i_p vss rppd w=1u l=3.4u b=0 $ as xrmp
xrsn vdd i_n vss rppd w=1u l=3.4u b=0 $ as xrmp
xsdp i_n q_p xs1 vss sg13_lv_nmos w=8u l=0.18u ng=2 $ as xmdp
xsdn i_p q_n xs1 vss sg13_lv_nmos w=8u l=0.18u ng=2 $ as xmdp
xsxp i_n i_p xs2 vss sg13_lv_nmos w=12u l=0.18u ng=3 $ as xmxp
xsxn i_p i_n xs2 vss sg13_lv_nmos w=12u l=0.18u ng=3 $ as xmxp
xscp xs1 ck_n ts vss sg13_lv_nmos w=8u l=0.18u ng=2 $ as xmcp
xscn xs2 ck_p ts vss sg13_lv_nmos w=8u l=0.18u ng=2 $ as xmcp
xst ts vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=20 $ as xmt
cwip i_p vss 2f $ wire-load estimate
cwin i_n vss 2f $ wire-load estimate

.ends div2_cml
