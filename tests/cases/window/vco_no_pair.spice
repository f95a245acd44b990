* Oscillator netlist that lacks one cross-coupled device
.subckt vco vdd vss tank_p tank_n vtune band2 band1 band0 ib wn=20 wvar=40
Xcoil tank_p tank_n coil_1n5_q10
Xn1 tank_p tank_n vss vss sg13_lv_nmos w={wn*1u} l=0.13u ng=4 $ pair
Xp1 tank_p tank_n tail vdd sg13_lv_pmos w={2*wn*1u}
+ l=0.13u ng=8
Xp2 tank_n tank_p tail vdd sg13_lv_pmos w={2*wn*1u} l=0.13u ng=8
Xdiode ib ib vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
Xtail tail ib vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4 m=50
Xcvp tank_p gate_p cap_cmim w={sqrt(9.3*wvar)*1u} l={sqrt(9.3*wvar)*1u}
Xrvp gate_p vss vss rppd w=0.5u l=40u
Xvarp vtune gate_p vtune vtune sg13_lv_pmos w=2u l=0.26u m={wvar/2}
Xvarn vtune tank_n vtune vtune sg13_lv_pmos w=2u l=0.26u m={wvar/2}
Cwirep tank_p vss 10f
Xinv0n sw0 band0 vss vss sg13_lv_nmos w=1u l=0.13u
Xb0p tank_p bank0_p cap_cmim w=7.3u l=7.3u
Xsw0 bank0_p sw0 bank0_n vss sg13_lv_nmos w=20u l=0.13u ng=4
.ends vco
