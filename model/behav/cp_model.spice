* Behavioural charge pump

* Port              Dir  Meaning
* vdd, vss          in   supply
* up, upb, dn, dnb  in   detector outputs
* icp3 .. icp0      in   pump code
* vtune             out  pump output
* hold, vset        in   hold ties vtune to vset
* ib                in   reference current, loaded only
.subckt cp_model vdd vss up upb dn dnb icp3 icp2 icp1 icp0 vtune hold vset ib
+ up0=12.5u up1=25u up2=50u up3=100u dn0=12.5u dn1=25u dn2=50u dn3=100u
+ gain=1 offset=0 vsat_up=0.1 vsat_dn=0.1 ron=300 rib=10k

* Sum the fitted current of every set bit, Iup = gain sum(up_i), Idn = gain sum(dn_i).
bup iup 0 V = gain*((v(icp3,vss) > v(vdd,vss)/2)*up3 + (v(icp2,vss) > v(vdd,vss)/2)*up2
+ + (v(icp1,vss) > v(vdd,vss)/2)*up1 + (v(icp0,vss) > v(vdd,vss)/2)*up0)
bdn idn 0 V = gain*((v(icp3,vss) > v(vdd,vss)/2)*dn3 + (v(icp2,vss) > v(vdd,vss)/2)*dn2
+ + (v(icp1,vss) > v(vdd,vss)/2)*dn1 + (v(icp0,vss) > v(vdd,vss)/2)*dn0)

* Follow the detector's edges linearly, so that each pulse's charge is its current times its
* width at half swing, and fold each current to zero near its rail as the pump's compliance.
* I = Iup (up/vdd) tanh((vdd - vtune)/vsat_up) - Idn (dn/vdd) tanh(vtune/vsat_dn), off in hold
bsource vdd vtune I = v(iup)*v(up,vss)/v(vdd,vss)*tanh(max(v(vdd,vtune), 0)/vsat_up)*(v(hold,vss) < v(vdd,vss)/2)
bsink vtune vss I = v(idn)*v(dn,vss)/v(vdd,vss)*tanh(max(v(vtune,vss), 0)/vsat_dn)*(v(hold,vss) < v(vdd,vss)/2)

* source the offset current and leakage measured at rest
ioffset vdd vtune {offset}

* tie output to vset on hold, I = (vtune - vset)/ron
bhold vtune vset I = v(vtune,vset)*(v(hold,vss) > v(vdd,vss)/2)/ron

* load bias input
rib ib vss {rib}
.ends cp_model
