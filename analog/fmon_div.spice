* Monitor prescaler

* Port   Dir  Meaning
* vdd    in   supply
* vss    in   ground
* clk    in   buffered clock
* d      in   data, taken at the clk rise
* q      out  d after the clk rise, drives the logic
* chain  out  copy of q for the next flop
* qb     out  complement of q, dynamic while clk is low
.subckt fmon_dff vdd vss clk d q chain qb

* Sample d while clk is low
xdata_p up d vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ series pair charges x within half a cycle at ss_hot
xclock_p x clk up vdd sg13_lv_pmos w=1.0u l=0.13u $ next to x so that up cannot share charge into it
xdata_n x d vss vss sg13_lv_nmos w=0.8u l=0.13u $ d moves 45 ps or more after y has fallen, at ff_cold
cwx x vss 0.3f $ wire-load estimate

* Precharge y, evaluate on the clk rise
xprecharge y clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ precharge has half a cycle
xeval_n y x eval vss sg13_lv_nmos w=2.6u l=0.13u $ drops y fast, which cuts the qb dip short
xfoot eval clk vss vss sg13_lv_nmos w=2.6u l=0.13u $ as xeval_n
cwy y vss 0.3f $ wire-load estimate

* Drive qb while clk is high
xdrive_p qb y vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ two inverters and its own junctions
xdrive_n qb clk hold vss sg13_lv_nmos w=0.8u l=0.13u $ empties qb within the clk high phase at 2.8 GHz, ss_hot
xhold_n hold y vss vss sg13_lv_nmos w=0.8u l=0.13u $ as xdrive_n
cwqb qb vss 0.3f $ wire-load estimate

* Buffer q for the logic
xbuffer_p q qb vdd vdd sg13_lv_pmos w=1.4u l=0.13u $ a synchroniser input and 5 fF of route
xbuffer_n q qb vss vss sg13_lv_nmos w=1.0u l=0.13u $ as xbuffer_p

* Copy q for the next flop
* A separate inverter keeps the shift path off the route to the logic, whose load would slow it.
xchain_p chain qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ the next flop, and a feedback input on chain1 to chain3
xchain_n chain qb vss vss sg13_lv_nmos w=0.5u l=0.13u $ the next flop, and a feedback input on chain1 to chain3
cwchain chain vss 0.5f $ wire-load estimate
.ends fmon_dff

* Port    Dir  Meaning
* vdd     in   supply
* vss     in   ground
* clk     in   buffered clock
* q3_not  in   complement of fm3, static
* q2_not  in   complement of fm2, static
* q1      in   fm1
* q       out  q3_not and (q1 or q2_not) after the clk rise, drives the logic
* chain   out  copy of q for the next flop
* qb      out  complement of q, dynamic while clk is low
.subckt fmon_dff_return vdd vss clk q3_not q2_not q1 q chain qb

* Sample not(q3_not and (q1 or q2_not)) while clk is low
* The complements arrive two gates after qb and the q1, q2_not branch is three-high, so that branch is wide
* and x is kept light. It only serves the eight states outside the sequence.
xreturn3_p up q3_not vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ alone under xclock_p, as the plain flop
xreturn1_p mid q1 vdd vdd sg13_lv_pmos w=3.0u l=0.13u $ three-high, charges x in the clk low phase at ss_hot
xreturn2_p up q2_not mid vdd sg13_lv_pmos w=3.0u l=0.13u $ as xreturn1_p
xclock_p x clk up vdd sg13_lv_pmos w=2.0u l=0.13u $ next to x so that up cannot share charge into it
xreturn3_n x q3_not down vss sg13_lv_nmos w=1.0u l=0.13u $ two-high, as strong as the plain flop
xreturn1_n down q1 vss vss sg13_lv_nmos w=1.0u l=0.13u $ as xreturn3_n
xreturn2_n down q2_not vss vss sg13_lv_nmos w=1.0u l=0.13u $ as xreturn3_n
cwx x vss 0.5f $ wire-load estimate

* Precharge y, evaluate on the clk rise
xprecharge y clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ precharge has half a cycle
xeval_n y x eval vss sg13_lv_nmos w=1.6u l=0.13u $ narrower than the plain flop to keep x light
xfoot eval clk vss vss sg13_lv_nmos w=2.6u l=0.13u $ as the plain flop
cwy y vss 0.3f $ wire-load estimate

* Drive qb while clk is high
xdrive_p qb y vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ two inverters and its own junctions
xdrive_n qb clk hold vss sg13_lv_nmos w=0.8u l=0.13u $ empties qb within the clk high phase at 2.8 GHz, ss_hot
xhold_n hold y vss vss sg13_lv_nmos w=0.8u l=0.13u $ as xdrive_n
cwqb qb vss 0.3f $ wire-load estimate

* Buffer q for the logic
xbuffer_p q qb vdd vdd sg13_lv_pmos w=1.4u l=0.13u $ a synchroniser input and 5 fF of route
xbuffer_n q qb vss vss sg13_lv_nmos w=1.0u l=0.13u $ as xbuffer_p

* Copy q for the next flop
xchain_p chain qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ the next flop, and a feedback input on chain1 to chain3
xchain_n chain qb vss vss sg13_lv_nmos w=0.5u l=0.13u $ the next flop, and a feedback input on chain1 to chain3
cwchain chain vss 0.5f $ wire-load estimate
.ends fmon_dff_return

* Port  Dir  Meaning
* vdd   in   supply
* vss   in   ground
* clk   in   core clock from the buffer's monitor tap mon_p
* fm3   out  Johnson state, most significant bit
* fm2   out  Johnson state
* fm1   out  Johnson state
* fm0   out  Johnson state, loaded from the feedback
.subckt fmon_div vdd vss clk fm3 fm2 fm1 fm0

* Buffer the clock
xclock_in_p clock_b clk vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ about 5 fF on mon_p
xclock_in_n clock_b clk vss vss sg13_lv_nmos w=0.8u l=0.13u $ as xclock_in_p
xclock_out_p clock clock_b vdd vdd sg13_lv_pmos w=6.0u l=0.13u $ 21 um of clocked gates and the route
xclock_out_n clock clock_b vss vss sg13_lv_nmos w=3.0u l=0.13u $ as xclock_out_p
cwclock_b clock_b vss 0.5f $ wire-load estimate
cwclock clock vss 3f $ wire-load estimate, route along four flops

* Shift fm2..fm0 into fm3..fm1
xflop3 vdd vss clock chain2 fm3 chain3 fm3_b fmon_dff
xflop2 vdd vss clock chain1 fm2 chain2 fm2_b fmon_dff
xflop1 vdd vss clock chain0 fm1 chain1 fm1_b fmon_dff

* Load fm0 so that the eight other states return to the sequence
* The complements are static, because a floating qb that feeds flop 0 was lifted by coupling until the
* pull-down conducted.
xnot3_p fm3_not chain3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ two gates of flop 0, up to 5 fF
xnot3_n fm3_not chain3 vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xnot3_p
xnot2_p fm2_not chain2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ as xnot3_p
xnot2_n fm2_not chain2 vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xnot3_p
xflop0 vdd vss clock fm3_not fm2_not chain1 fm0 chain0 fm0_b fmon_dff_return
cwfm3 fm3 vss 0.5f $ wire-load estimate
cwfm2 fm2 vss 0.5f $ wire-load estimate
cwfm1 fm1 vss 0.5f $ wire-load estimate
cwfm0 fm0 vss 0.5f $ wire-load estimate
cwfm3_not fm3_not vss 0.5f $ wire-load estimate, run to flop 0
cwfm2_not fm2_not vss 0.5f $ wire-load estimate, run to flop 0
.ends fmon_div
