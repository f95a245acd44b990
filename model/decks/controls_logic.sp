* logic drives the controls from the start
acontrols [en_d vsel1_d vsel0_d hold_d band2_d band1_d band0_d icp3_d icp2_d icp1_d icp0_d]
