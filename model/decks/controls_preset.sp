* Hold every control at its preset until the handover, so that the blocks solve their operating
* point where calibration leaves them. The logic drives the controls from then on.
vhandover handover_a 0 PWL(0 0 @handover@ 0 @handover_end@ 1)
ahandover [handover_a] [handover] handover_sense
.model handover_sense adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
ahandover_n handover handover_n handover_invert
.model handover_invert d_inverter rise_delay=1p fall_delay=1p
.model preset_high d_or rise_delay=1p fall_delay=1p
.model preset_low d_and rise_delay=1p fall_delay=1p
@gates@
acontrols [en_q vsel1_q vsel0_q hold_q band2_q band1_q band0_q icp3_q icp2_q icp1_q icp0_q]
