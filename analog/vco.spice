* LC oscillator

* Port     Dir    Meaning
* vdd      in     supply, 1.2 V
* vss      in     ground
* tank_p   out    tank node, to the divider
* tank_n   out    tank node, to the divider
* vtune    in     fine tuning, 0.30 to 0.85 V, frequency falls as it rises
* band2    in     bank code, most significant bit, a set bit removes capacitance
* band1    in     bank code
* band0    in     bank code, least significant bit
* ib       in     55 uA drawn out of the tail mirror by the bias block
*
* wn is the NMOS pair width and wvar the varactor width per side, both in um.
* The design window maps the plane of these two, so every varactor size below
* scales with wvar and every gate resistor with 1/wvar.
.subckt vco vdd vss tank_p tank_n vtune band2 band1 band0 ib wn=115 wvar=364

* Place the tank coil
xcoil tank_p tank_n coil_1n5_q10 $ 1.5 nH and Q 10 as specified
cwire_p tank_p vss 10f $ wire load estimate
cwire_n tank_n vss 10f $ wire load estimate

* Cross-couple both pairs
* The PMOS wells sit on the tail node, which takes the body effect off the
* pair and leaves the starved tail a little more drop.
xpair_n_p tank_p tank_n vss vss sg13_lv_nmos w={wn*1u} l=0.13u ng=20 $ wn sets the start-up gm and, with the current, the gate-source drops that the tail's headroom lies under; the pair is most of the band-7 capacitance
xpair_n_n tank_n tank_p vss vss sg13_lv_nmos w={wn*1u} l=0.13u ng=20 $ matched to xpair_n_p
xpair_p_p tank_p tank_n tail tail sg13_lv_pmos w={2*wn*1u} l=0.13u ng=40 $ twice wn for a gm and drop near the NMOS
xpair_p_n tank_n tank_p tail tail sg13_lv_pmos w={2*wn*1u} l=0.13u ng=40 $ matched to xpair_p_p

* Mirror the tail from ib
* At 1.14 V and 125 C the tail shares the supply with both pairs' gate-source
* drops, and its saturation voltage stays near 150 mV however wide it is. The
* ratio is therefore kept low and the pair wide, so that the tail keeps about
* 70 mV above saturation while the tank swings. At rest, before the swing pulls
* the common mode down, it sits about 40 mV inside triode at that corner and
* carries about 2.1 mA against 2.5 mA.
xdiode ib ib vdd vdd sg13_lv_pmos w=192u l=0.26u ng=16 $ the tail's unit, near weak inversion at 55 uA
xtail tail tail_gate vdd vdd sg13_lv_pmos w=192u l=0.26u ng=16 m=46 $ 46 to 1, 2.5 mA at ss_hot for the start-up gain and 2.7 mA at ff_cold against the 4 mA limit

* Filter the tail gate
* The bias block's flicker noise, mirrored into the tail, set the phase noise
* through the tail current's pull on the swing. The gate is filtered at a few
* kHz, far below the loop's 1.5 MHz. The gate's own leakage, near 3 nA, leaves
* it about 1.3 mV above ib through the resistor.
xfilter ib tail_gate vss rppd w=0.5u l=97u b=9 $ 0.5 MOhm, the largest whose leakage offset stays near 1 mV
xfilter_cap tail_gate vdd cap_cmim w=129u l=129u $ 25 pF beside the tail's own 28 pF, so the resistor's noise at 1 MHz stays below the tail's
*
* Bypass the filter while the bias comes up
* The filter's 27 us would hold the tail off for tens of microseconds, so a PMOS
* shorts it until a timer lets go. The timer ramps slowly, so the switch's channel
* charge leaves while it still conducts and does not step the gate. After a disable
* the timer needs about 15 us to reset, and an enable within that starts slowly.
xbypass tail_gate release ib vdd sg13_lv_pmos w=32u l=0.13u ng=8 $ under 0.5 kOhm at ss_hot, below the diode's 1/gm, so the gate follows ib within about 0.1 us of ready (by hand, 1.4 kOhm and 53 pF)
xtimer release ib vdd vdd sg13_lv_pmos w=12u l=0.26u ng=1 $ one finger of the diode, 3 uA
xtimer_cap release vss cap_cmim w=100u l=100u $ 15 pF, which holds the switch on for about 1 us after ready
xtimer_bleed release vss vss rppd w=0.5u l=200u b=9 $ 1 MOhm, so the timer's 3 uA holds the node at vdd and the switch off

* Couple the low varactor section
* Its wells are on vtune, so it leaves inversion about 0.1 V below the high
* section and holds the slope up at the bottom of the window. Both sections
* use L = 0.21 um, because their channel loss in the transition sets the
* least start-up gain (band 0 at 0.57 V, ss_hot), and 0.22 um left it at 3.01
* with the lower tail current.
xcouple_low_p tank_p gate_low_p cap_cmim w={sqrt(9.49*wvar)*1u} l={sqrt(9.49*wvar)*1u} $ 5.2 pF, about 8 times the section's inverted capacitance, so the gate swings nearly the whole tank swing
xcouple_low_n tank_n gate_low_n cap_cmim w={sqrt(9.49*wvar)*1u} l={sqrt(9.49*wvar)*1u} $ matched to xcouple_low_p
xbias_low_p gate_low_p vss vss rppd w=1u l={9.75u*364/wvar} $ 2.6 kOhm, a gate time constant near 15 ns, see the settling note below
xbias_low_n gate_low_n vss vss rppd w=1u l={9.75u*364/wvar} $ matched to xbias_low_p
xvaractor_low_p vtune gate_low_p vtune vtune sg13_lv_pmos w=2u l=0.21u ng=1 m={wvar*3/14} rfmode=1 $ 3/7 of the width in single 2 um fingers, because the RF model's well resistance grows with ng
xvaractor_low_n vtune gate_low_n vtune vtune sg13_lv_pmos w=2u l=0.21u ng=1 m={wvar*3/14} rfmode=1 $ matched to xvaractor_low_p

* Couple the high varactor section
* Its wells are on vdd and its gates rest on the 0.15 V tap, which moves its
* C-V above the low section and holds the slope up at the top. Its slope scales
* with (Cc/(Cc+Cv))^2, and this section alone holds the slope at 0.85 V.
xcouple_high_p tank_p gate_high_p cap_cmim w={sqrt(8.93*wvar)*1u} l={sqrt(8.93*wvar)*1u} $ 4.9 pF, about 6 times the section's inverted capacitance
xcouple_high_n tank_n gate_high_n cap_cmim w={sqrt(8.93*wvar)*1u} l={sqrt(8.93*wvar)*1u} $ matched to xcouple_high_p
xbias_high_p gate_high_p gate_tap vss rppd w=1u l={14.1u*364/wvar} $ 3.75 kOhm, near 21 ns, see the settling note below
xbias_high_n gate_high_n gate_tap vss rppd w=1u l={14.1u*364/wvar} $ matched to xbias_high_p
xvaractor_high_p vtune gate_high_p vtune vdd sg13_lv_pmos w=2u l=0.21u ng=1 m={wvar*4/14} rfmode=1 $ 4/7 of the width
xvaractor_high_n vtune gate_high_n vtune vdd sg13_lv_pmos w=2u l=0.21u ng=1 m={wvar*4/14} rfmode=1 $ matched to xvaractor_high_p

* Divide the high section's gate bias from the supply
* The tap is common to both sides, so its noise moves both high sections
* together and counts twice against a gate resistor of the same value. It is
* therefore kept near 0.9 kOhm for 0.17 mA.
xdivider_top vdd gate_tap vss rppd w=1u l=23u $ 6.05 kOhm
xdivider_bottom gate_tap vss vss rppd w=4u l=13.3u $ 0.89 kOhm, 0.154 V at 1.2 V
xdivider_cap gate_tap vss cap_cmim w=25.8u l=25.8u $ 1 pF returns the gates' common-mode ripple to ground

* Noise of the gate bias, by hand at 1 MHz from 4 GHz
* Each resistor modulates its section's capacitance like noise on vtune, and
* L(fm) = kT/fm^2 * (Klow^2*Rlow + Khigh^2*(Rhigh + 2*Rtap)). At the lock
* point 0.57 V the noise budget's sensitivity run measures Klow = 303 and
* Khigh = 329 MHz/V (band 4, tt, with the former 3.7 and 3.25 pF capacitors),
* a 48 to 52 % share. With 2.6, 3.75 and 0.9 kOhm and those slopes this gives
* about -114.6 dBc/Hz.

* Settling of the gate bias
* The swing shifts each gate's mean when the tank starts, and the mean returns
* with the gate's R(Cc+Cv). The model's fit reads the frequency 10 to 24 ns after
* a cold start and refuses a step still 30 MHz from settled, so the resistors
* are kept low. With 3.6 and 5.2 kOhm it read 32.7 MHz at tt (band 4 at 0.57 V),
* with these 24.2 MHz. Each resistor's loss on the tank is (Cc/(Cc+Cv))^2/R, and
* these cost 0.05 of the start-up gain at ss_hot.

* Invert the band bits
xinvert0_n sw0 band0 vss vss sg13_lv_nmos w=1u l=0.13u $ static, minimum size
xinvert0_p sw0 band0 vdd vdd sg13_lv_pmos w=2u l=0.13u $ static, minimum size
xinvert1_n sw1 band1 vss vss sg13_lv_nmos w=1u l=0.13u $ static, minimum size
xinvert1_p sw1 band1 vdd vdd sg13_lv_pmos w=2u l=0.13u $ static, minimum size
xinvert2_n sw2 band2 vss vss sg13_lv_nmos w=1u l=0.13u $ static, minimum size
xinvert2_p sw2 band2 vdd vdd sg13_lv_pmos w=2u l=0.13u $ static, minimum size

* Switch the capacitor bank
* A cleared band bit closes its switch and adds its capacitors. The bias
* resistors return to the band input itself, so an open switch has its
* junctions reverse biased at vdd and a closed one draws no static current.
xbank0_p tank_p bank0_p cap_cmim w=5.36u l=6.7u $ unit step, about 1.1 % at the top band, because the wider fine range overlaps the bands
xbank0_n tank_n bank0_n cap_cmim w=5.36u l=6.7u $ matched to xbank0_p
xswitch0 bank0_p sw0 bank0_n vss sg13_lv_nmos w=17u l=0.13u ng=4 $ on resistance keeps the branch Q above 30
xbank_bias0_p bank0_p band0 vss rppd w=0.5u l=80u $ 40 kOhm bias
xbank_bias0_n bank0_n band0 vss rppd w=0.5u l=80u $ 40 kOhm bias

xbank1_p tank_p bank1_p cap_cmim w=10.72u l=6.7u $ twice the unit
xbank1_n tank_n bank1_n cap_cmim w=10.72u l=6.7u $ matched to xbank1_p
xswitch1 bank1_p sw1 bank1_n vss sg13_lv_nmos w=34u l=0.13u ng=8 $ twice the unit
xbank_bias1_p bank1_p band1 vss rppd w=0.5u l=80u $ 40 kOhm bias
xbank_bias1_n bank1_n band1 vss rppd w=0.5u l=80u $ 40 kOhm bias

xbank2_p tank_p bank2_p cap_cmim w=21.44u l=6.7u $ four times the unit
xbank2_n tank_n bank2_n cap_cmim w=21.44u l=6.7u $ matched to xbank2_p
xswitch2 bank2_p sw2 bank2_n vss sg13_lv_nmos w=68u l=0.13u ng=16 $ four times the unit
xbank_bias2_p bank2_p band2 vss rppd w=0.5u l=80u $ 40 kOhm bias
xbank_bias2_n bank2_n band2 vss rppd w=0.5u l=80u $ 40 kOhm bias

.ends vco
