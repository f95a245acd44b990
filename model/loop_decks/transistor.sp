Transistor loop, ten reference cycles from lock
.include "@header@"
.include "@netlist@"
@tops@

* supplies of the IP and of the bench's drivers
vsupply vdd 0 {vdd}
vbench bench 0 {vdd}

* reference segments in series
* The reference starts high and falls at 0.2 ns, because the modulator loads its reset word only on a
* reference edge. It then stays low until the control script below has measured the held divider and
* moved the wake edge and the leading and lagging trains onto it.
vstart clock wake PWL(0 {vdd} 0.2n {vdd} 0.25n 0)
vwake wake lead PULSE(0 {vdd} 1 @edge@ @edge@ @wake_high@ @period@ 1)
vlead lead lag PULSE(0 {vdd} 1 @edge@ @edge@ @high@ @period@ @lead_cycles@)
vlag lag 0 PULSE(0 {vdd} 1 @edge@ @edge@ @high@ @period@ @lag_cycles@)

* reference driver, two CMOS stages into 50 ohm
xdrive_n0 clock_b clock 0 0 sg13_lv_nmos w=2u l=0.13u $ first stage, half the second
xdrive_p0 clock_b clock bench bench sg13_lv_pmos w=4u l=0.13u $ twice the nmos for equal edges
xdrive_n1 ref_drive clock_b 0 0 sg13_lv_nmos w=4u l=0.13u $ 15 ps edges (20 to 80 %) through the source resistor
xdrive_p1 ref_drive clock_b bench bench sg13_lv_pmos w=8u l=0.13u $ twice the nmos for equal edges
rsource ref_drive ref 50

* modulator reset, asserted by a falling edge at 0.1 ns and released with hold
vreset_on reset_src reset_off PWL(0 {vdd} 0.1n {vdd} 0.15n 0)
vreset_off reset_off 0 PULSE(0 {vdd} 1 50p 50p 1 2)

* logic top, through bridges with set delays
* Only the modulator's words and the cancelling DAC's enable reach the loop here, because the bench's sources
* drive every other control, so the logic's other inputs are held at rest from a file.
asense [ref reset_src] [ref_d reset_d] sense
.model sense adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p
arest [ready_d fm3_d fm2_d fm1_d fm0_d div_d cmp_d psel penable pwrite paddr5 paddr4 paddr3 paddr2 paddr1 paddr0
+ pwdata31 pwdata30 pwdata29 pwdata28 pwdata27 pwdata26 pwdata25 pwdata24
+ pwdata23 pwdata22 pwdata21 pwdata20 pwdata19 pwdata18 pwdata17 pwdata16
+ pwdata15 pwdata14 pwdata13 pwdata12 pwdata11 pwdata10 pwdata9 pwdata8
+ pwdata7 pwdata6 pwdata5 pwdata4 pwdata3 pwdata2 pwdata1 pwdata0] rest
.model rest d_source input_file="@rest@"
alogic [ref_d reset_d ready_d fm3_d fm2_d fm1_d fm0_d div_d cmp_d psel penable pwrite
+ paddr5 paddr4 paddr3 paddr2 paddr1 paddr0
+ pwdata31 pwdata30 pwdata29 pwdata28 pwdata27 pwdata26 pwdata25 pwdata24
+ pwdata23 pwdata22 pwdata21 pwdata20 pwdata19 pwdata18 pwdata17 pwdata16
+ pwdata15 pwdata14 pwdata13 pwdata12 pwdata11 pwdata10 pwdata9 pwdata8
+ pwdata7 pwdata6 pwdata5 pwdata4 pwdata3 pwdata2 pwdata1 pwdata0]
+ [en_d vsel1_d vsel0_d hold_d band2_d band1_d band0_d icp3_d icp2_d icp1_d icp0_d p2_d p1_d p0_d
+ mon_sel mon_pol mon_swap mon_code5 mon_code4 mon_code3 mon_code2 mon_code1 mon_code0 cmp_clk
+ prdata31 prdata30 prdata29 prdata28 prdata27 prdata26 prdata25 prdata24
+ prdata23 prdata22 prdata21 prdata20 prdata19 prdata18 prdata17 prdata16
+ prdata15 prdata14 prdata13 prdata12 prdata11 prdata10 prdata9 prdata8
+ prdata7 prdata6 prdata5 prdata4 prdata3 prdata2 prdata1 prdata0 lock cal_err irq
+ qnc4_d qnc3_d qnc2_d qnc1_d qnc0_d qnc_en_d] null logic
.model logic d_cosim simulation="@logic_library@" delay=1p
awords [p2_d p1_d p0_d] [p2_a p1_a p0_a] word
.model word dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p
rword2 p2_a p2 1k
rword1 p1_a p1 1k
rword0 p0_a p0 1k
acancel [qnc4_d qnc3_d qnc2_d qnc1_d qnc0_d qnc_en_d] [qnc4_a qnc3_a qnc2_a qnc1_a qnc0_a qnc_en_a] word
rcancel4 qnc4_a qnc4 1k
rcancel3 qnc3_a qnc3 1k
rcancel2 qnc2_a qnc2 1k
rcancel1 qnc1_a qnc1 1k
rcancel0 qnc0_a qnc0 1k
rcancel_en qnc_en_a qnc_en 1k
amonitor [mon_sel mon_pol] [mon_sel_b mon_pol_b] word
rmonitor mon_sel_b mon_sel_a 1k
rpolarity mon_pol_b mon_pol_a 1k

* hold, released by the control script
vhold hold_src 0 PULSE({vdd} 0 1 50p 50p 1 2)
rhold hold_src hold 1k

* preset codes through the logic's output impedance
ven en_src 0 {vdd}
ren en_src en 1k
vsel1 vsel1_src 0 0
rsel1 vsel1_src vsel1 1k
vsel0 vsel0_src 0 {vdd}
rsel0 vsel0_src vsel0 1k
vband2 band2_src 0 {vdd*@band2@}
rband2 band2_src band2 1k
vband1 band1_src 0 {vdd*@band1@}
rband1 band1_src band1 1k
vband0 band0_src 0 {vdd*@band0@}
rband0 band0_src band0 1k
vicp3 icp3_src 0 {vdd*@icp3@}
ricp3 icp3_src icp3 1k
vicp2 icp2_src 0 {vdd*@icp2@}
ricp2 icp2_src icp2 1k
vicp1 icp1_src 0 {vdd*@icp1@}
ricp1 icp1_src icp1 1k
vicp0 icp0_src 0 {vdd*@icp0@}
ricp0 icp0_src icp0 1k

* loop and its loads
.include "@loop_top@"
xload_p clk_p 0 cap_cmim w=8.1u l=8.1u $ 100 fF of core-clock load a phase
xload_n clk_n 0 cap_cmim w=8.1u l=8.1u $ 100 fF of core-clock load a phase
xsync3 0 fm3 0 0 sg13_lv_nmos w=2u l=0.13u $ synchroniser input of the logic, about 2 fF
xsync2 0 fm2 0 0 sg13_lv_nmos w=2u l=0.13u $ as xsync3
xsync1 0 fm1 0 0 sg13_lv_nmos w=2u l=0.13u $ as xsync3
xsync0 0 fm0 0 0 sg13_lv_nmos w=2u l=0.13u $ as xsync3
cdiv_pin div_clk 0 1.5f $ D of the lock detector's sg13g2_dfrbpq_1, 1.35 to 1.51 fF in the kit's Liberty (slow to fast)
cdiv_wire div_clk 0 5f $ wire from the divider to the logic

* Route from the tank to the divider's inputs, 46 um a side on Metal5, where the divider's input pins are.
* Each line is 1 um wide and the pair runs 1 um apart. The kit's extraction rules give 7.1 aF/um2 of area
* and 27.5 aF/um of fringe an edge to substrate, and 52 aF/um of sidewall coupling at 1 um, so each side
* carries 7.6 fF in differential mode.
croute_p @loop@.tank_p 0 2.9f $ 46 um at 62 aF/um to substrate
croute_n @loop@.tank_n 0 2.9f $ as croute_p
croute_pn @loop@.tank_p @loop@.tank_n 2.4f $ 46 um at 52 aF/um between the lines

* start the tank at its full swing and hold the clocked blocks at their cut operating point
.ic v(@loop@.tank_p)=@kick_p@ v(@loop@.tank_n)=@kick_n@
.include "@initial@"

* Shunt every node with 10 GOhm, because the divider's dynamic nodes leave the operating point singular.
* Relax reltol to 5e-3, which takes 39 % of the Newton iterations off and at tt moves no phase error
* by more than 15 ps, the pump's slope by 0.2 % or the power by 0.02 %. KLU factors the matrix in about
* half the time of the default solver and gives the same waveform.
.options method=trap rshunt=1e10 reltol=5e-3 klu
.control
set num_threads=1

* run held until the divider has settled
stop when time > @probe@
tran @step@ @limit@ 0 @step@

* measure the held divider
meas tran divider_last when v(div_clk)=@half@ rise=last
meas tran core_first when v(clk_p)=@half@ rise=1 td=@core_from@
meas tran core_last when v(clk_p)=@half@ rise=@core_edges@ td=@core_from@
let divider_period = @held_ratio@ * (core_last - core_first) / (@core_edges@ - 1)

* pick the divider edge that leaves room for a wake edge and the release
let aligned = divider_last + divider_period
while aligned lt @probe@ + @room@
  let aligned = aligned + divider_period
end

* Give one wake edge after the last held divider edge, because the detector's divider side has been
* set since then and would otherwise pair every reference edge with the divider edge before it.
let wake = aligned - divider_period + @wake_after@
if wake lt @probe@ + @wake_after@
  let wake = @probe@ + @wake_after@
end
let first = aligned - @error@
let release = first - @release_ahead@
let middle = first + (@lead_cycles@ - 1) * @period@ + @middle_after@
echo "divider_period_s = $&divider_period"
echo "wake_s = $&wake"
echo "first_s = $&first"
echo "release_s = $&release"

* place the reference, hold and reset, then run the leading cycles
alter @vwake[pulse] = [ 0 @vdd@ $&wake @edge@ @edge@ @wake_high@ @period@ 1 ]
alter @vlead[pulse] = [ 0 @vdd@ $&first @edge@ @edge@ @high@ @period@ @lead_cycles@ ]
alter @vhold[pulse] = [ @vdd@ 0 $&release 50p 50p 1 2 ]
alter @vreset_off[pulse] = [ 0 @vdd@ $&release 50p 50p 1 2 ]
delete all
stop when time > $&middle
resume

* Predict the next divider edge from the last one, the word it loaded and the core clock's period,
* because the loop has moved the phase since the start.
meas tran reference_last when v(ref)=@half@ rise=last
meas tran divider_edge when v(div_clk)=@half@ rise=last
let core_from = middle - @core_span@
meas tran core_early when v(clk_p)=@half@ rise=1 td=$&core_from
meas tran core_late when v(clk_p)=@half@ rise=@core_edges@ td=$&core_from
let last = length(time) - 1
let word = 8 + 4 * (v(p2)[last] gt @half@) + 2 * (v(p1)[last] gt @half@) + (v(p0)[last] gt @half@)
let divider_next = divider_edge + word * (core_late - core_early) / (@core_edges@ - 1)
let driver_delay = reference_last - (first + (@lead_cycles@ - 1) * @period@)
let shifted = divider_next + @error@ - driver_delay
* Stop a little after the last comparison's pump pulse, which the step of cp_out is read over
let finish = shifted + (@lag_cycles@ - 1) * @period@ + @tail@
echo "word_next = $&word"
echo "shifted_s = $&shifted"
echo "finish_s = $&finish"

* place the lagging cycles and run to the end
alter @vlag[pulse] = [ 0 @vdd@ $&shifted @edge@ @edge@ @high@ @period@ @lag_cycles@ ]
delete all
stop when time > $&finish
resume

wrdata @waveform@ v(ref) v(div_clk) v(clk_p) v(@vtune@) v(@loop@.cp_out) v(p2) v(p1) v(p0) i(vsupply)
+ v(@loop@.tank_p) v(@loop@.tank_n)
rusage all
.endc
.end
