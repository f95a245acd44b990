* LC oscillator

* wn and wvar are the design window's common point
.subckt vco vdd vss tank_p tank_n vtune band2 band1 band0 ib wn=130 wvar=260

* Place the tank coil
Xcoil tank_p tank_n coil_1n5_q10 $ 1.5 nH and Q 10 as specified
Cwirep tank_p vss 10f $ wire load estimate
Cwiren tank_n vss 10f $ wire load estimate

* Cross-couple both pairs
* The PMOS wells sit on the tail node, which takes the body effect off the
* pair and leaves the starved tail a little more drop.
Xn1 tank_p tank_n vss vss sg13_lv_nmos w={wn*1u} l=0.13u ng=24 $ wn sets the start-up gm at ss_hot
Xn2 tank_n tank_p vss vss sg13_lv_nmos w={wn*1u} l=0.13u ng=24 $ matched to Xn1
Xp1 tank_p tank_n tail tail sg13_lv_pmos w={2*wn*1u} l=0.13u ng=48 $ twice wn for a gm and drop near the NMOS
Xp2 tank_n tank_p tail tail sg13_lv_pmos w={2*wn*1u} l=0.13u ng=48 $ matched to Xp1

* Mirror the tail from ib
Xdiode ib ib vdd vdd sg13_lv_pmos w=64u l=0.26u ng=16 $ wide so the starved tail stays near saturation
Xtail tail ib vdd vdd sg13_lv_pmos w=64u l=0.26u ng=16 m=50 $ 50 to 1, 2.5 mA at tt before start-up and 2.7 mA running

* Couple the varactors
* The gates are coupled through cmim and held at vss, because with the gate
* on the 0.5 V tank common mode the C-V centre would sit near 1.0 V. With the
* wells on vdd the centre falls near 0.5 V.
Xcvp tank_p varactor_p cap_cmim w={sqrt(9.3*wvar)*1u} l={sqrt(9.3*wvar)*1u} $ about 3 times Cv,max, a balance of range against area
Xcvn tank_n varactor_n cap_cmim w={sqrt(9.3*wvar)*1u} l={sqrt(9.3*wvar)*1u} $ matched to Xcvp
Xrvp varactor_p vss vss rppd w=1u l=10u $ 2.6 kOhm puts the gate bias corner near 12 MHz, well above the loop, for 3 % more tank loss
Xrvn varactor_n vss vss rppd w=1u l=10u $ matched to Xrvp
Xvarp vtune varactor_p vtune vdd sg13_lv_pmos w=2u l=0.26u ng=1 m={wvar/2} rfmode=1 $ single 2 um fingers, because the RF model's well resistance grows with ng
Xvarn vtune varactor_n vtune vdd sg13_lv_pmos w=2u l=0.26u ng=1 m={wvar/2} rfmode=1 $ matched to Xvarp

* Invert the band bits
Xinv0n sw0 band0 vss vss sg13_lv_nmos w=1u l=0.13u $ static, minimum size
Xinv0p sw0 band0 vdd vdd sg13_lv_pmos w=2u l=0.13u $ static, minimum size
Xinv1n sw1 band1 vss vss sg13_lv_nmos w=1u l=0.13u $ static, minimum size
Xinv1p sw1 band1 vdd vdd sg13_lv_pmos w=2u l=0.13u $ static, minimum size
Xinv2n sw2 band2 vss vss sg13_lv_nmos w=1u l=0.13u $ static, minimum size
Xinv2p sw2 band2 vdd vdd sg13_lv_pmos w=2u l=0.13u $ static, minimum size

* Switch the capacitor bank
* A cleared band bit closes its switch and adds its capacitors. The bias
* resistors return to the band input itself, so an open switch has its
* junctions reverse biased at vdd and a closed one draws no static current.
Xb0p tank_p bank0_p cap_cmim w=6.7u l=6.7u $ unit step, about 1.5 % at the top band
Xb0n tank_n bank0_n cap_cmim w=6.7u l=6.7u $ matched to Xb0p
Xsw0 bank0_p sw0 bank0_n vss sg13_lv_nmos w=17u l=0.13u ng=4 $ on resistance keeps the branch Q near 30
Xr0p bank0_p band0 vss rppd w=0.5u l=80u $ 40 kOhm bias
Xr0n bank0_n band0 vss rppd w=0.5u l=80u $ 40 kOhm bias

Xb1p tank_p bank1_p cap_cmim w=13.4u l=6.7u $ twice the unit
Xb1n tank_n bank1_n cap_cmim w=13.4u l=6.7u $ matched to Xb1p
Xsw1 bank1_p sw1 bank1_n vss sg13_lv_nmos w=34u l=0.13u ng=8 $ twice the unit
Xr1p bank1_p band1 vss rppd w=0.5u l=80u $ 40 kOhm bias
Xr1n bank1_n band1 vss rppd w=0.5u l=80u $ 40 kOhm bias

Xb2p tank_p bank2_p cap_cmim w=26.8u l=6.7u $ four times the unit
Xb2n tank_n bank2_n cap_cmim w=26.8u l=6.7u $ matched to Xb2p
Xsw2 bank2_p sw2 bank2_n vss sg13_lv_nmos w=68u l=0.13u ng=16 $ four times the unit
Xr2p bank2_p band2 vss rppd w=0.5u l=80u $ 40 kOhm bias
Xr2n bank2_n band2 vss rppd w=0.5u l=80u $ 40 kOhm bias

.ends vco
