* Multi-modulus divider

* Divide-by-2/3 cell
.subckt mmd_cell vdd vss clk mod_in p out mod_out

* Toggle flop, out = nor(out, mod_out and p)
* Keep the clocked pmos next to the output node so that the stack cannot share charge into it while clk is high.
Xtp1 toggle_up1 out vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ three-high stack rises within a half cycle
Xtp2 toggle_up2 mod_out toggle_up1 vdd sg13_lv_pmos w=1.6u l=0.13u $ three-high stack
Xtp3 toggle_up2 p toggle_up1 vdd sg13_lv_pmos w=1.6u l=0.13u $ three-high stack
Xtp4 toggle_latch clk toggle_up2 vdd sg13_lv_pmos w=1.6u l=0.13u $ three-high stack
Xtn1 toggle_latch out vss vss sg13_lv_nmos w=0.5u l=0.13u $ single pull-down
Xtn2 toggle_latch mod_out toggle_down vss sg13_lv_nmos w=0.7u l=0.13u $ two-high pull-down
Xtn3 toggle_down p vss vss sg13_lv_nmos w=0.7u l=0.13u $ two-high pull-down
Xtp5 toggle_precharge clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ precharge has a half cycle
Xtn4 toggle_precharge toggle_latch foot vss sg13_lv_nmos w=1.2u l=0.13u $ on the retiming path
Xtp6 out toggle_precharge vdd vdd sg13_lv_pmos w=2.0u l=0.13u $ rises into the next cell clock, on the retiming path
Xtn5 out clk toggle_hold vss sg13_lv_nmos w=1.0u l=0.13u $ two-high pull-down of the next cell clock
Xtn6 toggle_hold toggle_precharge vss vss sg13_lv_nmos w=1.0u l=0.13u $ two-high pull-down of the next cell clock

* End-of-cycle flop, mod_out = out and mod_in
Xep1 end_up out vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pair under the clocked pmos
Xep2 end_up mod_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pair under the clocked pmos
Xep3 end_latch clk end_up vdd sg13_lv_pmos w=1.2u l=0.13u $ two-high stack
Xen1 end_latch out end_down vss sg13_lv_nmos w=0.7u l=0.13u $ two-high pull-down
Xen2 end_down mod_in vss vss sg13_lv_nmos w=0.7u l=0.13u $ two-high pull-down
Xep4 end_precharge clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ precharge has a half cycle
Xen3 end_precharge end_latch foot vss sg13_lv_nmos w=0.8u l=0.13u $ one inverter load
Xep5 mod_out_b end_precharge vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ one inverter load
Xen4 mod_out_b clk end_hold vss sg13_lv_nmos w=0.6u l=0.13u $ one inverter load
Xen5 end_hold end_precharge vss vss sg13_lv_nmos w=0.6u l=0.13u $ one inverter load
Xip1 mod_out mod_out_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ reaches the cell before within a clk cycle
Xin1 mod_out mod_out_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ reaches the cell before within a clk cycle

* Share the evaluate foot of both flops
Xfoot foot clk vss vss sg13_lv_nmos w=2.4u l=0.13u $ sinks both evaluate currents
.ends mmd_cell

* Last cell with mod_in tied high
.subckt mmd_last vdd vss clk p out mod_out mod_out_b

* Toggle flop
Xtp1 toggle_up1 out vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ three-high stack at a quarter-rate clock
Xtp2 toggle_up2 mod_out toggle_up1 vdd sg13_lv_pmos w=1.0u l=0.13u $ three-high stack
Xtp3 toggle_up2 p toggle_up1 vdd sg13_lv_pmos w=1.0u l=0.13u $ three-high stack
Xtp4 toggle_latch clk toggle_up2 vdd sg13_lv_pmos w=1.0u l=0.13u $ small load on the cell 2 output
Xtn1 toggle_latch out vss vss sg13_lv_nmos w=0.4u l=0.13u $ single pull-down
Xtn2 toggle_latch mod_out toggle_down vss sg13_lv_nmos w=0.5u l=0.13u $ two-high pull-down
Xtn3 toggle_down p vss vss sg13_lv_nmos w=0.5u l=0.13u $ two-high pull-down
Xtp5 toggle_precharge clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharge has a half cycle
Xtn4 toggle_precharge toggle_latch foot vss sg13_lv_nmos w=0.6u l=0.13u $ own gates only
Xtp6 out toggle_precharge vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ own gates only
Xtn5 out clk toggle_hold vss sg13_lv_nmos w=0.5u l=0.13u $ small load on the cell 2 output
Xtn6 toggle_hold toggle_precharge vss vss sg13_lv_nmos w=0.6u l=0.13u $ own gates only

* End-of-cycle flop, mod_out = out
Xep1 end_up out vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ two-high stack
Xep3 end_latch clk end_up vdd sg13_lv_pmos w=0.8u l=0.13u $ two-high stack
Xen1 end_latch out vss vss sg13_lv_nmos w=0.4u l=0.13u $ single pull-down
Xep4 end_precharge clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharge has a half cycle
Xen3 end_precharge end_latch foot vss sg13_lv_nmos w=0.8u l=0.13u $ on the retiming path
Xep5 mod_out_b end_precharge vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ on the retiming path
Xen4 mod_out_b clk end_hold vss sg13_lv_nmos w=0.8u l=0.13u $ on the retiming path
Xen5 end_hold end_precharge vss vss sg13_lv_nmos w=0.8u l=0.13u $ on the retiming path
Xip1 mod_out mod_out_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ cells 2 and 3 only
Xin1 mod_out mod_out_b vss vss sg13_lv_nmos w=0.4u l=0.13u $ cells 2 and 3 only

* Share the evaluate foot of both flops
Xfoot foot clk vss vss sg13_lv_nmos w=1.2u l=0.13u $ sinks both evaluate currents
.ends mmd_last

.subckt mmd vdd vss clk p2 p1 p0 div_clk

* Chain of cells
X1 vdd vss clk mod2 p0_held out1 mod1 mmd_cell
X2 vdd vss out1 mod3 p1_held out2 mod2 mmd_cell
X3 vdd vss out2 p2_held out3 mod3 mod3_b mmd_last

* Retime mod3 on clk
* Sample mod3_b rather than mod3 because the path from clk through three cells must settle within one clk cycle at ss_hot.
Xrp1 retime_up mod3_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ two-high stack
Xrp2 retime_latch clk retime_up vdd sg13_lv_pmos w=1.2u l=0.13u $ two-high stack
Xrn1 retime_latch mod3_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ single pull-down
Xrp3 retime_precharge clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ precharge has a half cycle
Xrn2 retime_precharge retime_latch retime_foot vss sg13_lv_nmos w=0.8u l=0.13u $ two-high evaluate
Xrn3 retime_foot clk vss vss sg13_lv_nmos w=0.8u l=0.13u $ two-high evaluate
Xrp4 retimed retime_precharge vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ one inverter load
Xrn4 retimed clk retime_hold vss sg13_lv_nmos w=1u l=0.13u $ one inverter load
Xrn5 retime_hold retime_precharge vss vss sg13_lv_nmos w=1u l=0.13u $ one inverter load

* Buffer div_clk
Xbp div_clk_b retimed vdd vdd sg13_lv_pmos w=2u l=0.13u $ output inverter and latch gates
Xbn div_clk_b retimed vss vss sg13_lv_nmos w=1u l=0.13u $ output inverter and latch gates
Xop div_clk div_clk_b vdd vdd sg13_lv_pmos w=3u l=0.13u $ about 20 fF of detector, logic and wire
Xon div_clk div_clk_b vss vss sg13_lv_nmos w=1.5u l=0.13u $ about 20 fF of detector, logic and wire

* Hold p while div_clk is high
Xh0n p0 div_clk_b p0_held vss sg13_lv_nmos w=0.3u l=0.13u $ settles two gates in tens of ps
Xh0p p0 div_clk p0_held vdd sg13_lv_pmos w=0.3u l=0.13u $ settles two gates in tens of ps
Xh1n p1 div_clk_b p1_held vss sg13_lv_nmos w=0.3u l=0.13u $ settles two gates in tens of ps
Xh1p p1 div_clk p1_held vdd sg13_lv_pmos w=0.3u l=0.13u $ settles two gates in tens of ps
Xh2n p2 div_clk_b p2_held vss sg13_lv_nmos w=0.3u l=0.13u $ settles two gates in tens of ps
Xh2p p2 div_clk p2_held vdd sg13_lv_pmos w=0.3u l=0.13u $ settles two gates in tens of ps
.ends mmd
