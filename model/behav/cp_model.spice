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
+ source=1 sink=1

* Sum the fitted current of every set bit, Iup = gain sum(up_i), Idn = gain sum(dn_i).
bup iup 0 V = gain*((v(icp3,vss) > v(vdd,vss)/2)*up3 + (v(icp2,vss) > v(vdd,vss)/2)*up2
+ + (v(icp1,vss) > v(vdd,vss)/2)*up1 + (v(icp0,vss) > v(vdd,vss)/2)*up0)
bdn idn 0 V = gain*((v(icp3,vss) > v(vdd,vss)/2)*dn3 + (v(icp2,vss) > v(vdd,vss)/2)*dn2
+ + (v(icp1,vss) > v(vdd,vss)/2)*dn1 + (v(icp0,vss) > v(vdd,vss)/2)*dn0)

* Deliver each current in the filter's load, source and sink times the held fits' currents, while the
* detector's output is high, and fold it to zero near its rail as the pump's compliance. Each pulse's
* charge is then its current times its width at half swing, as the detector's edges are linear.
* Iout = source Iup (up/vdd) tanh((vdd - vtune)/vsat_up) - sink Idn (dn/vdd) tanh(vtune/vsat_dn),
* off in hold. The cell's trim follows vtune through a replica branch that no pulse reaches, so at the
* held fits' level the source stays matched to the sinks and the model carries no trim.
bon on 0 V = (v(hold,vss) < v(vdd,vss)/2)
bout_up out_up 0 V = source*v(iup)*v(up,vss)/v(vdd,vss)*tanh(max(v(vdd,vtune), 0)/vsat_up)*v(on)
bout_dn out_dn 0 V = sink*v(idn)*v(dn,vss)/v(vdd,vss)*tanh(max(v(vtune,vss), 0)/vsat_dn)*v(on)
bsource vdd vtune I = v(out_up)
bsink vtune vss I = v(out_dn)

* source the offset current and leakage measured at rest
ioffset vdd vtune {offset}

* tie output to vset on hold, I = (vtune - vset)/ron
bhold vtune vset I = v(vtune,vset)*(v(hold,vss) > v(vdd,vss)/2)/ron

* load bias input
rib ib vss {rib}
.ends cp_model
