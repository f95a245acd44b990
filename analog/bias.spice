* Bias generator

* Ports
* | name        | dir | meaning                                                  |
* | vdd, vss    | in  | supply                                                   |
* | en          | in  | enable, high runs the block                              |
* | ready       | out | high once every output current has settled              |
* | vsel1,vsel0 | in  | preset level: 00 0.30 V, 10 0.85 V, x1 0.57 V            |
* | vset        | out | buffered preset voltage for the pump's hold switch       |
* | ib_vco      | out | 55 uA sunk from the oscillator's tail mirror, held over  |
* |             |     | temperature                                              |
* | ib_div      | out | 50 uA sourced into the divider's bias diode, as ib_vco   |
* | ib_buf      | out | 50 uA sourced into the buffer's bias diode, as ib_vco    |
* | ib_cp       | out | 50 uA sourced into the pump, a fraction of vdd over rppd |
* | ib_mon      | out | 50 uA sourced into the monitor's comparator, as ib_vco   |
* | ib_qnc      | out | 10 uA sourced into the cancelling DAC, as ib_cp          |
.subckt bias vdd vss en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc

* Enable
xenable_p enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xenable_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xpark_p pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds the PMOS rail off when disabled
xpark_n ngate enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ holds the NMOS rail off when disabled

* Beta multiplier core
xcore_diode_n ngate ngate vss vss sg13_lv_nmos w=2u l=2u $ unit NMOS, 10 uA in moderate inversion
xcore_n pgate ngate nsrc vss sg13_lv_nmos w=2u l=2u m=4 $ K = 4 against xcore_diode_n
xcore_r nsrc vss vss rppd w=1u l=48u b=0 $ sets the core current
xcore_diode_p pgate pgate vdd vdd sg13_lv_pmos w=6u l=1u $ unit PMOS, 10 uA
xcore_p ngate pgate vdd vdd sg13_lv_pmos w=6u l=1u $ mirror into xcore_diode_n

* Start-up
xstart_off st en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ keeps the kick off while disabled
xstart_pull st en vss vss sg13_lv_nmos w=0.15u l=8u $ weak pull-down, a fraction of a microampere
xstart_sense st pgate vdd vdd sg13_lv_pmos w=6u l=1u $ copy of xcore_diode_p outruns the pull-down once the core runs
xstart_kick ngate st vdd vdd sg13_lv_pmos w=0.15u l=1u $ lifts the NMOS rail first, so the ready comparator starts on the safe side

* Core ready comparator
xready_clear rdn enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ clears the comparator node while disabled
xready_p rdn pgate vdd vdd sg13_lv_pmos w=6.24u l=1u $ 1.04 x xcore_diode_p, which trips at about 90 percent of the final core current
xready_n rdn ngate rdsrc vss sg13_lv_nmos w=2u l=2u m=4 $ copy of xcore_n
xready_r rdsrc vss vss rppd w=1u l=48u b=0 $ copy of xcore_r
xready_inv1_p rdb rdn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xready_inv1_n rdb rdn vss vss sg13_lv_nmos w=0.3u l=0.13u

* Hold before ready
* The core and both references must stay settled for about 110 ns before ready rises. The
* detectors release 3 to 5 % below their targets, the most when hot, and cannot see an
* overshoot. At 125 C the output reference then overshoots by up to 7 % and comes within 1 %
* about 70 ns after the release, and the oscillator's sink follows it 8 to 10 ns late.
xhold_charge hold zd vdd vdd sg13_lv_pmos w=4u l=2u $ 5 uA from the output reference, flat over temperature
xhold_c hold vss cap_cmim w=26u l=26u $ 1 pF, 110 ns to the inverter's threshold, since 0.5 pF let ready rise during the overshoot at 125 C
xhold_clear hold enb vss vss sg13_lv_nmos w=0.5u l=0.5u
xhold_core hold rdb vss vss sg13_lv_nmos w=0.5u l=0.5u
xhold_wait_ztc hold wait_ztc vss vss sg13_lv_nmos w=0.5u l=0.5u $ long, so that a low wait leaks nothing at ff and 125 C
xhold_wait_pump hold wait_pump vss vss sg13_lv_nmos w=0.5u l=0.5u $ as xhold_wait_ztc
xready_inv2_p hb hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xready_inv2_n hb hold vss vss sg13_lv_nmos w=0.3u l=0.13u
xready_inv3_p ready hb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xready_inv3_n ready hb vss vss sg13_lv_nmos w=0.3u l=0.13u

* Settling detectors
* Each pair compares a reference's resistor voltage with its target, and its target side is
* 1.2 times as wide. wait_* therefore stays high until the resistor voltage is within
* nVt ln 1.2 (about 1.5 %) of the target. The pairs are small, because 40 um2 of gate on px
* made the pump reference overshoot by 7 %.
xsettle_ztc_tail wtz pgate vdd vdd sg13_lv_pmos w=3u l=1u $ 5 uA from the core
xsettle_ztc_target wza zg wtz wtz sg13_lv_pmos w=1u l=2u m=12 $ weak inversion, so the width ratio sets the threshold
xsettle_ztc_sense wait_ztc zr wtz wtz sg13_lv_pmos w=1u l=2u m=10
xsettle_ztc_load wza wza vss vss sg13_lv_nmos w=4u l=2u $ weak inversion, so a settled wait sits far below the pull-down's threshold
xsettle_ztc_mirror wait_ztc wza vss vss sg13_lv_nmos w=4u l=2u $ matches xsettle_ztc_load
xsettle_ztc_clear wait_ztc enb vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the gate low when disabled
xsettle_pump_tail wtp pgate vdd vdd sg13_lv_pmos w=3u l=1u $ 5 uA from the core
xsettle_pump_target wpa tpump wtp wtp sg13_lv_pmos w=1u l=2u m=12 $ as xsettle_ztc_target
xsettle_pump_sense wait_pump px wtp wtp sg13_lv_pmos w=1u l=2u m=10
xsettle_pump_load wpa wpa vss vss sg13_lv_nmos w=4u l=2u $ as xsettle_ztc_load
xsettle_pump_mirror wait_pump wpa vss vss sg13_lv_nmos w=4u l=2u $ matches xsettle_pump_load
xsettle_pump_clear wait_pump enb vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the gate low when disabled

* Preset string
* The 0.57-0.30 V segment is split at tpump, 0.4206 of vdd, for the pump reference.
xstring4 vdd t085 vss rppd w=0.5u l=67.23u b=0 $ 35/120 of vdd, lengths trimmed for the contact heads and the bottom switch
xstring3 t085 t057 vss rppd w=0.5u l=53.73u b=0 $ 28/120 of vdd
xstring2 t057 tpump vss rppd w=0.5u l=11.95u b=0 $ 6.36/120 of vdd, sets Icp to 100 uA at code 8 at tt
xstring1 tpump t030 vss rppd w=0.5u l=39.57u b=0 $ 20.71/120 of vdd, xstring1 and xstring2 allow for their extra pair of heads
xstring0 t030 sbot vss rppd w=0.5u l=56.94u b=0 $ 30/120 of vdd
xstring_switch sbot en vss vss sg13_lv_nmos w=2u l=0.13u $ opens the string when disabled, which also parks the buffer inputs at vdd

* Preset select
xselect1_p sel1b vsel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xselect1_n sel1b vsel1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xselect0_p sel0b vsel0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xselect0_n sel0b vsel0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmux_low t030 sel1b mlo vss sg13_lv_nmos w=0.5u l=0.13u $ passes the low tap
xmux_high t085 sel1b mlo vdd sg13_lv_pmos w=0.5u l=0.13u $ passes the high tap
xmux_a_n mlo sel0b vref vss sg13_lv_nmos w=0.5u l=0.13u
xmux_a_p mlo vsel0 vref vdd sg13_lv_pmos w=0.5u l=0.13u
xmux_b_n t057 vsel0 vref vss sg13_lv_nmos w=0.5u l=0.13u
xmux_b_p t057 sel0b vref vdd sg13_lv_pmos w=0.5u l=0.13u

* Preset buffer, NMOS input pair
xbuffer_ntail ntail ngate vss vss sg13_lv_nmos w=2u l=2u m=2 $ 20 uA tail
xbuffer_nfb na vset ntail vss sg13_lv_nmos w=8u l=1u ng=2 $ weak inversion keeps the pair on down to 0.5 V
xbuffer_nin ox vref ntail vss sg13_lv_nmos w=8u l=1u ng=2 $ weak inversion keeps the pair on down to 0.5 V
xbuffer_nload na na vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ mirror load, long for gain
xbuffer_nmirror ox na vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ mirror load, long for gain

* Preset buffer, PMOS input pair
xbuffer_ptail ptail pgate vdd vdd sg13_lv_pmos w=6u l=1u m=2 $ 20 uA tail
xbuffer_pfb pa vset ptail vdd sg13_lv_pmos w=4u l=2u $ strong inversion lifts the tail above the output node
xbuffer_pin ox vref ptail vdd sg13_lv_pmos w=4u l=2u $ strong inversion lifts the tail above the output node
xbuffer_pload pa pa vss vss sg13_lv_nmos w=1.2u l=4u $ mirror load, long for gain
xbuffer_pmirror ox pa vss vss sg13_lv_nmos w=1.2u l=4u $ mirror load, long for gain

* Preset buffer, class AB output
xdrive_off ox en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ turns the pull-up off when disabled
xdrive_p vset ox vdd vdd sg13_lv_pmos w=32u l=0.25u ng=8 $ 60 uA at rest with its gate near 0.7 V, above 1 mA when driven; 4 um fingers, as a wide single finger has a higher threshold
xdrive_n vset oy vss vss sg13_lv_nmos w=2u l=0.25u m=6 $ 6 x xgate_diode, 60 uA at rest
xgate_feed yb pgate vdd vdd sg13_lv_pmos w=6u l=1u $ 10 uA into the gate bias
xgate_diode yb yb vss vss sg13_lv_nmos w=2u l=0.25u $ sets the pull-down rest current
xgate_r oy yb vss rppd w=0.5u l=400u b=0 $ slow enough to hold the coupled gate through a step
xgate_start oy hb yb vss sg13_lv_nmos w=2u l=0.13u $ ties oy to its bias until ready, because with ox parked at vdd the coupling capacitor would start 0.8 to 1.0 V off its rest voltage and starve the pull-down for microseconds
xgate_c ox oy cap_cmim w=36u l=36u $ 2 pF couples both output gates
xmiller_c ox mz cap_cmim w=26u l=26u $ 1 pF Miller capacitor, so the output pole splits away from ox at every load from the open pump to the filter
xmiller_r mz vset vss rppd w=0.5u l=4u b=0 $ 2.2 kOhm, above 1/gm of the output stage, puts the zero in the left half-plane

* Pump reference
* Force tpump across two resistors of the filter's R1 device and width (rppd, w = 2 um) so that
* Icp x R1 holds over temperature and over the rppd spread. tpump is a fixed fraction of vdd, like
* the vset presets over which calibration measures Kvco, so the supply cancels out of the
* calibrated bandwidth.
xpump_start ptl pgate vdd vdd sg13_lv_pmos w=4.8u l=1u $ 8 uA from the core starts the amplifier within 0.35 us
xpump_tail ptl pd vdd vdd sg13_lv_pmos w=4u l=2u m=2 $ 10 uA that follows the reference, so the loads roughly track xpump_gain
xpump_in pa1 tpump ptl vdd sg13_lv_pmos w=8u l=1u ng=2 $ weak inversion leaves the tail 0.12 V at ss_hot and -40 C
xpump_fb po px ptl vdd sg13_lv_pmos w=8u l=1u ng=2 $ matches xpump_in
xpump_load pa1 pa1 vss vss sg13_lv_nmos w=2u l=2u $ a third of xpump_gain, so that po rests at the diode voltage
xpump_mirror po pa1 vss vss sg13_lv_nmos w=2u l=2u $ matches xpump_load
xpump_off po enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ turns the reference off when disabled
xpump_comp pz vss cap_cmim w=52u l=52u $ 4 pF dominant pole, 70 to 90 degrees of margin
xpump_zero po pz vss rppd w=0.5u l=6u b=0 $ 3.2 kOhm, its zero near the mirror pole at pd
xpump_gain pd po vss vss sg13_lv_nmos w=2u l=2u m=3 $ 25 uA into the mirror diode, at the loads' 9 uA a unit with the start current
xpump_park pd en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds the mirror off when disabled
xpump_diode pd pd vdd vdd sg13_lv_pmos w=4u l=2u m=5 $ 25 uA, mirror reference for the tail, the drive and the output
xpump_drive px pd vdd vdd sg13_lv_pmos w=4u l=2u m=10 $ 50 uA into the resistors
xpump_r1 px pmid vss rppd w=2u l=39u b=0 $ R1's width, so that heads and body track whatever R1's length
xpump_r0 pmid vss vss rppd w=2u l=39u b=0 $ 0.50 V across both gives 50 uA
xpump_out ib_cp pd vdd vdd sg13_lv_pmos w=4u l=2u m=10 $ copy of xpump_drive, its drain near the pump's reference
xpump_qnc ib_qnc pd vdd vdd sg13_lv_pmos w=4u l=2u m=2 $ a fifth of xpump_out, so the DAC's unit tracks the pump's current

* Output reference
* ib_vco, ib_div and ib_buf follow the gate voltage of an NMOS diode near its zero-temperature-
* coefficient current, forced across rppd. The oscillator's frequency moves with its tail current,
* and calibration runs once at whatever temperature the die has, so these currents must not move
* with temperature as the core's does. The gate voltage also moves with process about as the
* rppd sheet does (+9 % at ss_hot, -8 % at ff_cold), which holds the currents within 3 % over the corners.
* A fraction of vdd over rppd, as the pump has, moves 15 % down at ss_hot and 18 % up at
* ff_cold, too wide to hold both the oscillator's start-up gain at ss_hot and its tail limit.
xztc_start ztail pgate vdd vdd sg13_lv_pmos w=4.8u l=1u $ 8 uA from the core, as xpump_start
xztc_tail ztail zd vdd vdd sg13_lv_pmos w=4u l=2u m=2 $ 10 uA that follows the reference
xztc_in za zg ztail ztail sg13_lv_pmos w=8u l=1u ng=2 $ wells on the tail, so the pair keeps its tail drop with 0.49 V inputs at ss_hot
xztc_fb zo zr ztail ztail sg13_lv_pmos w=8u l=1u ng=2 $ matches xztc_in
xztc_load za za vss vss sg13_lv_nmos w=2u l=2u $ a third of xztc_gain, so that zo rests at the diode voltage
xztc_mirror zo za vss vss sg13_lv_nmos w=2u l=2u $ matches xztc_load
xztc_off zo enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ turns the reference off when disabled
xztc_comp zz vss cap_cmim w=45u l=45u $ 3 pF dominant pole, 70 to 85 degrees of margin from ff_cold to ss_hot
xztc_zero zo zz vss rppd w=0.5u l=12u b=0 $ 6.4 kOhm, twice xpump_zero, because 3.2 kOhm overshot by 6 % at start-up
xztc_gain zd zo vss vss sg13_lv_nmos w=2u l=2u m=3 $ 25 uA into the mirror diode, at the loads' density
xztc_park zd en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds the mirror off when disabled
xztc_diode_p zd zd vdd vdd sg13_lv_pmos w=4u l=2u m=5 $ 25 uA, mirror reference for the tail, the feeds, the hold and the outputs
xztc_drive zr zd vdd vdd sg13_lv_pmos w=4u l=2u m=10 $ 50 uA into the resistors
xztc_r1 zr zmid vss rppd w=2u l=33.6u b=0 $ w as xpump_r1, where heads add little
xztc_r0 zmid vss vss rppd w=2u l=33.6u b=0 $ 0.45 V across both gives 50 uA at tt
xztc_feed zg zd vdd vdd sg13_lv_pmos w=4u l=2u m=2 $ 10 uA into the diode, a fifth of the resistor current
xztc_diode zg zg vss vss sg13_lv_nmos w=4.2u l=4u $ width set so that zg rises 2 % from -40 to 125 C, as rppd does, and the current holds
xztc_kick zg pgate vdd vdd sg13_lv_pmos w=0.5u l=2.5u $ 0.3 uA from the core lifts zg above zr, so the zero-current state cannot hold
cwire_zg zg vss 2f $ wire-load estimate

* Outputs
xout_div ib_div zd vdd vdd sg13_lv_pmos w=4u l=2u m=10 $ copy of xztc_drive
xout_buf ib_buf zd vdd vdd sg13_lv_pmos w=4u l=2u m=10 $ copy of xztc_drive
xout_mon ib_mon zd vdd vdd sg13_lv_pmos w=2u l=1u m=10 $ a quarter of the copies' gate area, so the reference settles as fast as before; the comparator needs no precise current
xout_feed vc zd vdd vdd sg13_lv_pmos w=4u l=2u m=11 $ 1.1 x xztc_drive, 55 uA
xout_cascode_diode vc vc vn vss sg13_lv_nmos w=8u l=1u m=11 $ wide for a low gate voltage, so the feed keeps over 0.3 V of drop at ss and 1.14 V
xout_diode vn vn vss vss sg13_lv_nmos w=4u l=4u m=11 $ 1 to 1 with xout_vco, so the sink's gate line settles as fast as the reference
xout_cascode ib_vco vc vsink vss sg13_lv_nmos w=8u l=1u m=11 $ holds the sink's drain at the diode's voltage, because the bare sink ran 10 % high at ff_cold
xout_vco vsink vn vss vss sg13_lv_nmos w=4u l=4u m=11 $ 55 uA, what the oscillator's benches sink through their 0.5 um mirror at tt

* Wire loads
cwire_ib_vco ib_vco vss 10f $ wire-load estimate, route to the oscillator
cwire_ib_div ib_div vss 10f $ wire-load estimate, route to the divider
cwire_ib_buf ib_buf vss 10f $ wire-load estimate, route to the buffer
cwire_ib_cp ib_cp vss 10f $ wire-load estimate, route to the pump
cwire_ib_mon ib_mon vss 10f $ wire-load estimate, route to the monitor's comparator
cwire_ib_qnc ib_qnc vss 10f $ wire-load estimate, route to the cancelling DAC
cwire_tpump tpump vss 2f $ wire-load estimate, tap to the amplifier
.ends bias
