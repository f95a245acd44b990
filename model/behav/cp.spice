* Behavioural charge pump

.subckt cp_behav vdd vss up upb dn dnb icp3 icp2 icp1 icp0 vtune hold vset ib
+ unit=12.5u mismatch=0 leak=0 tau=20p ron=50 vsat=0.1

* decode current code
Bcode code 0 V = (8*v(icp3,vss) + 4*v(icp2,vss) + 2*v(icp1,vss) + v(icp0,vss)) / v(vdd,vss)

* shape switch controls
Bup upsw 0 V = v(up,vss) / v(vdd,vss)
Rup upsw upon 1k
Cup upon 0 {tau/1k}
Bdn dnsw 0 V = v(dn,vss) / v(vdd,vss)
Rdn dnsw dnon 1k
Cdn dnon 0 {tau/1k}

* Fold the currents to zero near each rail to give the pump a compliance.
Bsource vdd vtune I = unit*v(code)*(1 + mismatch/2)*v(upon)*tanh(max(v(vdd,vtune), 0)/vsat)
Bsink vtune vss I = unit*v(code)*(1 - mismatch/2)*v(dnon)*tanh(max(v(vtune,vss), 0)/vsat) + leak

* tie output to vset on hold
Bhold vtune vset I = v(vtune,vset) * v(hold,vss) / (v(vdd,vss)*ron)

* load bias input
Rib ib vss 100k
.ends cp_behav
