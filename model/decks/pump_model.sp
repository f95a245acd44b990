* behavioural pump with the fitted currents
xcp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 cp_out hold vset ib_cp cp_model @parameters@
