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
+ source=1 sink=1 crep=16p slew=0 vlin=0.05 kick=0 vslope=0.05 tlow=-0.8 thigh=0.4 ilimit=1m

* Sum the fitted current of every set bit, Iup = gain sum(up_i), Idn = gain sum(dn_i).
bup iup 0 V = gain*((v(icp3,vss) > v(vdd,vss)/2)*up3 + (v(icp2,vss) > v(vdd,vss)/2)*up2
+ + (v(icp1,vss) > v(vdd,vss)/2)*up1 + (v(icp0,vss) > v(vdd,vss)/2)*up0)
bdn idn 0 V = gain*((v(icp3,vss) > v(vdd,vss)/2)*dn3 + (v(icp2,vss) > v(vdd,vss)/2)*dn2
+ + (v(icp1,vss) > v(vdd,vss)/2)*dn1 + (v(icp0,vss) > v(vdd,vss)/2)*dn0)

* Deliver each current in the filter's load, source and sink times the held fits' currents, while the
* detector's output is high, and fold it to zero near its rail as the pump's compliance. Each pulse's
* charge is then its current times its width at half swing, as the detector's edges are linear.
* Iout = source Iup share (up/vdd) tanh((vdd - vtune)/vsat_up) - sink Idn (dn/vdd) tanh(vtune/vsat_dn),
* off in hold
bon on 0 V = (v(hold,vss) < v(vdd,vss)/2)
bout_up out_up 0 V = source*v(iup)*v(share)*v(up,vss)/v(vdd,vss)*tanh(max(v(vdd,vtune), 0)/vsat_up)*v(on)
bout_dn out_dn 0 V = sink*v(idn)*v(dn,vss)/v(vdd,vss)*tanh(max(v(vtune,vss), 0)/vsat_dn)*v(on)
bsource vdd vtune I = v(out_up)
bsink vtune vss I = v(out_dn)

* Trim the source with the replica loop. The source carries share Idn to the replica node while up is low,
* and the sink takes Idn from it while down is low. While an output is high, the part of its current that
* the filter's load does not take, 1 - source or 1 - sink of it, is shared with the replica node too:
* crep d(rep)/dt = share Idn (1 - up) + (1 - source) share Iup up - Idn (1 - dn) - (1 - sink) Idn dn,
* each side stopping 0.15 V from its rail. The amplifier moves the source's gate by the integral of
* slew tanh((rep - vtune)/vlin), which stops at the rails, tlow to thigh from the gate's rest, and by its
* zero's kick tanh((rep - vtune)/vlin). The source follows its gate as share = exp(-gate/vslope), up to its
* limit ilimit. With slew = 0 the share stays 1.
crep rep vss {crep}
rrep rep vss 1e12
bup_on up_on 0 V = v(up,vss)/v(vdd,vss)*v(on)
bdn_on dn_on 0 V = v(dn,vss)/v(vdd,vss)*v(on)
brep vss rep I = v(share)*(v(idn)*(1 - v(up_on)) + (1 - source)*v(iup)*v(up_on))
+ *0.5*(1 - tanh((v(rep,vss) - v(vdd,vss) + 0.15)/20m))
+ - v(idn)*(1 - v(dn_on) + (1 - sink)*v(dn_on))*0.5*(1 + tanh((v(rep,vss) - 0.15)/20m))
bdrive drive 0 V = tanh(v(rep,vtune)/vlin)
ctrim trim 0 1p
rtrim trim 0 1e12
btrim 0 trim I = 1p*slew*(max(v(drive), 0)*0.5*(1 - tanh((v(trim) - thigh)/5m))
+ + min(v(drive), 0)*0.5*(1 + tanh((v(trim) - tlow)/5m)))
bshare share 0 V = min(exp(-(v(trim) + kick*v(drive))/vslope), ilimit/max(v(idn), 1n))

* source the offset current and leakage measured at rest
ioffset vdd vtune {offset}

* tie output to vset on hold, I = (vtune - vset)/ron
bhold vtune vset I = v(vtune,vset)*(v(hold,vss) > v(vdd,vss)/2)/ron

* load bias input
rib ib vss {rib}
.ends cp_model
