* Multi-modulus divider

* Divide-by-2/3 cell
* Port      Dir  Meaning
* vdd, vss  in   supply
* clk       in   input clock of the cell
* mod_in    in   modulus request from the next cell
* p         in   modulus bit, 1 divides by 3 once a cycle
* out       out  divided clock to the next cell
* mod_out   out  modulus request to the cell before
.subckt mmd_cell vdd vss clk mod_in p out mod_out

* Toggle flop, out = nor(out, mod_out and p)
* Keep the clocked pmos next to the output node so that the stack cannot share charge into it while clk is high.
xtoggle_up_out toggle_up1 out vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ three-high stack rises within a half cycle
xtoggle_up_mod toggle_up2 mod_out toggle_up1 vdd sg13_lv_pmos w=1.6u l=0.13u $ three-high stack
xtoggle_up_p toggle_up2 p toggle_up1 vdd sg13_lv_pmos w=1.6u l=0.13u $ three-high stack
xtoggle_clock_p toggle_latch clk toggle_up2 vdd sg13_lv_pmos w=1.6u l=0.13u $ three-high stack
xtoggle_down_out toggle_latch out vss vss sg13_lv_nmos w=0.5u l=0.13u $ single pull-down
xtoggle_down_mod toggle_latch mod_out toggle_down vss sg13_lv_nmos w=0.7u l=0.13u $ two-high pull-down
xtoggle_down_p toggle_down p vss vss sg13_lv_nmos w=0.7u l=0.13u $ two-high pull-down
xtoggle_precharge toggle_precharge clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ precharge has a half cycle
xtoggle_evaluate toggle_precharge toggle_latch foot vss sg13_lv_nmos w=1.2u l=0.13u $ on the retiming path
xtoggle_out_p out toggle_precharge vdd vdd sg13_lv_pmos w=2.0u l=0.13u $ rises into the next cell clock, on the retiming path
xtoggle_out_clock out clk toggle_hold vss sg13_lv_nmos w=1.0u l=0.13u $ two-high pull-down of the next cell clock
xtoggle_out_n toggle_hold toggle_precharge vss vss sg13_lv_nmos w=1.0u l=0.13u $ two-high pull-down of the next cell clock

* End-of-cycle flop, mod_out = out and mod_in
xend_up_out end_up out vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pair under the clocked pmos
xend_up_mod end_up mod_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pair under the clocked pmos
xend_clock_p end_latch clk end_up vdd sg13_lv_pmos w=1.2u l=0.13u $ two-high stack
xend_down_out end_latch out end_down vss sg13_lv_nmos w=0.7u l=0.13u $ two-high pull-down
xend_down_mod end_down mod_in vss vss sg13_lv_nmos w=0.7u l=0.13u $ two-high pull-down
xend_precharge end_precharge clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ precharge has a half cycle
xend_evaluate end_precharge end_latch foot vss sg13_lv_nmos w=0.8u l=0.13u $ one inverter load
xend_out_p mod_out_b end_precharge vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ one inverter load
xend_out_clock mod_out_b clk end_hold vss sg13_lv_nmos w=0.6u l=0.13u $ one inverter load
xend_out_n end_hold end_precharge vss vss sg13_lv_nmos w=0.6u l=0.13u $ one inverter load
xmod_inverter_p mod_out mod_out_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ reaches the cell before within a clk cycle
xmod_inverter_n mod_out mod_out_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ reaches the cell before within a clk cycle

* Share the evaluate foot of both flops
xfoot foot clk vss vss sg13_lv_nmos w=2.4u l=0.13u $ sinks both evaluate currents
.ends mmd_cell

* Last cell with mod_in tied high
* Port       Dir  Meaning
* vdd, vss   in   supply
* clk        in   input clock of the cell
* p          in   modulus bit
* out        out  divided clock
* mod_out    out  modulus request to the cell before
* mod_out_b  out  inverted modulus request, for the retiming flop
.subckt mmd_last vdd vss clk p out mod_out mod_out_b

* Toggle flop
xtoggle_up_out toggle_up1 out vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ three-high stack at a quarter-rate clock
xtoggle_up_mod toggle_up2 mod_out toggle_up1 vdd sg13_lv_pmos w=1.0u l=0.13u $ three-high stack
xtoggle_up_p toggle_up2 p toggle_up1 vdd sg13_lv_pmos w=1.0u l=0.13u $ three-high stack
xtoggle_clock_p toggle_latch clk toggle_up2 vdd sg13_lv_pmos w=1.0u l=0.13u $ small load on the cell 2 output
xtoggle_down_out toggle_latch out vss vss sg13_lv_nmos w=0.4u l=0.13u $ single pull-down
xtoggle_down_mod toggle_latch mod_out toggle_down vss sg13_lv_nmos w=0.5u l=0.13u $ two-high pull-down
xtoggle_down_p toggle_down p vss vss sg13_lv_nmos w=0.5u l=0.13u $ two-high pull-down
xtoggle_precharge toggle_precharge clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharge has a half cycle
xtoggle_evaluate toggle_precharge toggle_latch foot vss sg13_lv_nmos w=0.6u l=0.13u $ own gates only
xtoggle_out_p out toggle_precharge vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ own gates only
xtoggle_out_clock out clk toggle_hold vss sg13_lv_nmos w=0.5u l=0.13u $ small load on the cell 2 output
xtoggle_out_n toggle_hold toggle_precharge vss vss sg13_lv_nmos w=0.6u l=0.13u $ own gates only

* End-of-cycle flop, mod_out = out
xend_up_out end_up out vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ two-high stack
xend_clock_p end_latch clk end_up vdd sg13_lv_pmos w=0.8u l=0.13u $ two-high stack
xend_down_out end_latch out vss vss sg13_lv_nmos w=0.4u l=0.13u $ single pull-down
xend_precharge end_precharge clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharge has a half cycle
xend_evaluate end_precharge end_latch foot vss sg13_lv_nmos w=0.8u l=0.13u $ on the retiming path
xend_out_p mod_out_b end_precharge vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ on the retiming path
xend_out_clock mod_out_b clk end_hold vss sg13_lv_nmos w=0.8u l=0.13u $ on the retiming path
xend_out_n end_hold end_precharge vss vss sg13_lv_nmos w=0.8u l=0.13u $ on the retiming path
xmod_inverter_p mod_out mod_out_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ cells 2 and 3 only
xmod_inverter_n mod_out mod_out_b vss vss sg13_lv_nmos w=0.4u l=0.13u $ cells 2 and 3 only

* Share the evaluate foot of both flops
xfoot foot clk vss vss sg13_lv_nmos w=1.2u l=0.13u $ sinks both evaluate currents
.ends mmd_last

* Port        Dir  Meaning
* vdd, vss    in   supply
* clk         in   core clock from the buffer's fb tap
* p2, p1, p0  in   divider word N - 8, taken while div_clk is low
* div_clk     out  divided clock to the detector and the logic
* qnc_clk     out  cancelling DAC's pulse, high for four clk periods from the div_clk rise
.subckt mmd vdd vss clk p2 p1 p0 div_clk qnc_clk

* Chain of cells
xcell1 vdd vss clk mod2 p0_held out1 mod1 mmd_cell
xcell2 vdd vss out1 mod3 p1_held out2 mod2 mmd_cell
xcell3 vdd vss out2 p2_held out3 mod3 mod3_b mmd_last

* Retime mod3 on clk
* Sample mod3_b rather than mod3 because the path from clk through three cells must settle within one clk cycle at ss_hot.
xretime_up retime_up mod3_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ two-high stack
xretime_clock_p retime_latch clk retime_up vdd sg13_lv_pmos w=1.2u l=0.13u $ two-high stack
xretime_down retime_latch mod3_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ single pull-down
xretime_precharge retime_precharge clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ precharge has a half cycle
xretime_evaluate retime_precharge retime_latch retime_foot vss sg13_lv_nmos w=0.8u l=0.13u $ two-high evaluate
xretime_foot retime_foot clk vss vss sg13_lv_nmos w=0.8u l=0.13u $ two-high evaluate
xretime_out_p retimed retime_precharge vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ one inverter load
xretime_out_clock retimed clk retime_hold vss sg13_lv_nmos w=1u l=0.13u $ one inverter load
xretime_out_n retime_hold retime_precharge vss vss sg13_lv_nmos w=1u l=0.13u $ one inverter load

* Buffer div_clk
xbuffer1_p div_clk_b retimed vdd vdd sg13_lv_pmos w=2u l=0.13u $ output inverter and latch gates
xbuffer1_n div_clk_b retimed vss vss sg13_lv_nmos w=1u l=0.13u $ output inverter and latch gates
xbuffer2_p div_clk div_clk_b vdd vdd sg13_lv_pmos w=3u l=0.13u $ about 20 fF of detector, logic and wire
xbuffer2_n div_clk div_clk_b vss vss sg13_lv_nmos w=1.5u l=0.13u $ about 20 fF of detector, logic and wire

* Hold p while div_clk is high
xhold0_n p0 div_clk_b p0_held vss sg13_lv_nmos w=0.3u l=0.13u $ settles two gates in tens of ps
xhold0_p p0 div_clk p0_held vdd sg13_lv_pmos w=0.3u l=0.13u $ settles two gates in tens of ps
xhold1_n p1 div_clk_b p1_held vss sg13_lv_nmos w=0.3u l=0.13u $ settles two gates in tens of ps
xhold1_p p1 div_clk p1_held vdd sg13_lv_pmos w=0.3u l=0.13u $ settles two gates in tens of ps
xhold2_n p2 div_clk_b p2_held vss sg13_lv_nmos w=0.3u l=0.13u $ settles two gates in tens of ps
xhold2_p p2 div_clk p2_held vdd sg13_lv_pmos w=0.3u l=0.13u $ settles two gates in tens of ps

* Arm the pulse while div_clk is low and disarm it on the first cell's end-of-cycle pulse
* mod1 rises after the second clk rise that follows the div_clk rise and falls after the third, ahead of
* any swallow, so the pulse ends on the fourth rise at every ratio. The foot stops a fight in the loop's cut
* operating point (mod1 high, div_clk low), which has no solution at ss_hot without it.
xarm_precharge armed div_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ has the whole low time of div_clk
xarm_discharge armed mod1 arm_foot vss sg13_lv_nmos w=0.4u l=0.13u $ two-high, has the whole mod1 pulse
xarm_foot arm_foot div_clk vss vss sg13_lv_nmos w=0.4u l=0.13u $ two-high, has the whole mod1 pulse

* Sample mod3_b again for the pulse flop
* The pulse flop has its own first stage because an evaluate device on retime_latch, a dynamic node while
* clk is high, pulls it down and delays div_clk by another 6 to 9 ps.
xpulse_up pulse_up mod3_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ high before the clk rise at ss_hot and 2.4 GHz
xpulse_clock_p pulse_latch clk pulse_up vdd sg13_lv_pmos w=1u l=0.13u $ high before the clk rise at ss_hot and 2.4 GHz
xpulse_down pulse_latch mod3_b vss vss sg13_lv_nmos w=0.2u l=0.13u $ its fall has a whole cycle, light on mod3_b

* Set qnc_clk from the next div_clk value while armed or mod1 is high
xpulse_precharge pulse_precharge clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ precharge has a half cycle
xpulse_armed pulse_precharge armed pulse_stack vss sg13_lv_nmos w=1u l=0.13u $ three-high evaluate, done before mod1 falls
xpulse_mod pulse_precharge mod1 pulse_stack vss sg13_lv_nmos w=1u l=0.13u $ three-high evaluate, done before mod1 falls
xpulse_start pulse_stack pulse_latch pulse_foot vss sg13_lv_nmos w=1u l=0.13u $ three-high evaluate, done before mod1 falls
xpulse_foot pulse_foot clk vss vss sg13_lv_nmos w=1.2u l=0.13u $ three-high evaluate, done before mod1 falls
xpulse_out_p pulse pulse_precharge vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ one buffer input
xpulse_out_clock pulse clk pulse_hold vss sg13_lv_nmos w=0.3u l=0.13u $ weak, slows the fall toward the later rise
xpulse_out_n pulse_hold pulse_precharge vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak, slows the fall toward the later rise

* Buffer qnc_clk
* The rise waits for the evaluate stack and the fall does not, so the first inverter is skewed to pass
* the rise sooner. The high time then stays within 10 ps of four periods at tt, ss_hot and ff_cold.
xqnc_buffer1_p qnc_clk_b pulse vdd vdd sg13_lv_pmos w=1u l=0.13u $ skewed toward a fast rise of qnc_clk
xqnc_buffer1_n qnc_clk_b pulse vss vss sg13_lv_nmos w=0.7u l=0.13u $ skewed toward a fast rise of qnc_clk
xqnc_buffer2_p qnc_clk qnc_clk_b vdd vdd sg13_lv_pmos w=3u l=0.13u $ about 20 fF of DAC latch clock, switch drivers and wire
xqnc_buffer2_n qnc_clk qnc_clk_b vss vss sg13_lv_nmos w=1.5u l=0.13u $ about 20 fF of DAC latch clock, switch drivers and wire
.ends mmd
