* Loop top

* Port                    Dir  Meaning
* vdd, vss                in   supply
* ref_clk                 in   150 MHz reference
* en                      in   bias enable
* ready                   out  bias settled
* vsel1, vsel0            in   preset level under hold
* hold                    in   ties the tune node to the preset
* band2, band1, band0     in   bank code, 0 lowest frequency
* icp3, icp2, icp1, icp0  in   pump code, 12.5 uA a step
* p2, p1, p0              in   divider word N - 8
* qnc4 ... qnc0           in   cancelling word, two's complement
* qnc_en                  in   cancelling DAC enable
* clk_p, clk_n            out  2 GHz core clock, both phases
* div_clk                 out  divided clock
* mon_p, mon_n            out  monitor taps of both phases
* vtune                   out  oscillator tune node
* fm3, fm2, fm1, fm0      out  prescaler state, Johnson code
* ib_mon                  out  50 uA for the monitor's comparator
.subckt pll vdd vss ref_clk en ready vsel1 vsel0 hold band2 band1 band0 icp3 icp2 icp1 icp0
+ p2 p1 p0 qnc4 qnc3 qnc2 qnc1 qnc0 qnc_en clk_p clk_n div_clk mon_p mon_n vtune fm3 fm2 fm1 fm0 ib_mon

* Bias and preset voltage
Xbias vdd vss en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc bias

* Oscillator and core clock
Xvco vdd vss tank_p tank_n vtune band2 band1 band0 ib_vco vco
Xdiv2 vdd vss tank_p tank_n i_p i_n q_p q_n ib_div div2_cml
Xbuf vdd vss i_p i_n clk_p clk_n fb mon_p mon_n ib_buf clkbuf
Xq_p q_p vss cap_cmim w=2.9u l=2.9u $ matches the buffer's 13 fF on the in-phase outputs
Xq_n q_n vss cap_cmim w=2.9u l=2.9u $ matches the buffer's 13 fF on the in-phase outputs

* Feedback divider
Xmmd vdd vss fb p2 p1 p0 div_clk qnc_clk mmd
cwire_qnc qnc_clk vss 5f $ wire-load estimate, route to the DAC

* Phase detector, pump and filter
* Feed the reference to the detector's div input, because the oscillator's gain is negative
* and a late divider must then pull vtune down.
Xpfd vdd vss div_clk ref_clk up upb dn dnb pfd
Xcp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 cp_out hold vset ib_cp cp
Xlpf vss cp_out vtune lpf3

* Cancelling DAC at the pump's output, its pulse from the divider
Xqnc vdd vss qnc4 qnc3 qnc2 qnc1 qnc0 qnc_en qnc_clk icp3 icp2 icp1 icp0 ib_qnc cp_out qnc_dac

* Frequency monitor's prescaler on mon_p, and its twin load on mon_n
Xfmon vdd vss mon_p fm3 fm2 fm1 fm0 fmon_div
xtwin_p mon_twin mon_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ copy of the prescaler's clock input, so both taps load the buffer alike
xtwin_n mon_twin mon_n vss vss sg13_lv_nmos w=0.8u l=0.13u $ as xtwin_p
.ends pll
