* Bias generator
.subckt bias vdd vss en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp

* enable
xinv_enp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ logic inverter
xinv_enn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic inverter
xoff_p pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds the PMOS rail off when disabled
xoff_n ngate enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ holds the NMOS rail off when disabled

* beta multiplier core
xm1 ngate ngate vss vss sg13_lv_nmos w=2u l=2u $ unit NMOS, 10 uA in moderate inversion
xm2 pgate ngate nsrc vss sg13_lv_nmos w=2u l=2u m=4 $ K = 4 against xm1
xr0 nsrc vss vss rppd w=1u l=48u b=0 $ sets the core current
xm3 pgate pgate vdd vdd sg13_lv_pmos w=6u l=1u $ unit PMOS, 10 uA
xm4 ngate pgate vdd vdd sg13_lv_pmos w=6u l=1u $ mirror into xm1

* start-up
xsu_off st en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ keeps the kick off while disabled
xsu_pull st en vss vss sg13_lv_nmos w=0.15u l=8u $ weak pull-down, a fraction of a microampere
xsu_sense st pgate vdd vdd sg13_lv_pmos w=6u l=1u $ copy of xm3 outruns the pull-down once the core runs
xsu_kick ngate st vdd vdd sg13_lv_pmos w=0.15u l=1u $ lifts the NMOS rail first, so the ready comparator starts on the safe side

* ready flag
xrd_pre rdn enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ clears the comparator node while disabled
xrd_p rdn pgate vdd vdd sg13_lv_pmos w=6.24u l=1u $ 1.04 x xm3, which puts the flag at about 90 percent of the final current
xrd_n rdn ngate rdsrc vss sg13_lv_nmos w=2u l=2u m=4 $ copy of xm2
xrd_r rdsrc vss vss rppd w=1u l=48u b=0 $ copy of xr0
xrd_i1p rdb rdn vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ logic inverter
xrd_i1n rdb rdn vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic inverter
xrd_i2p ready rdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ logic inverter
xrd_i2n ready rdb vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic inverter

* output currents
xo_vco ib_vco ngate vss vss sg13_lv_nmos w=2u l=2u m=5 $ 5 x xm1
xo_div ib_div pgate vdd vdd sg13_lv_pmos w=6u l=1u m=5 $ 5 x xm3
xo_buf ib_buf pgate vdd vdd sg13_lv_pmos w=6u l=1u m=5 $ 5 x xm3
xo_cp ib_cp pgate vdd vdd sg13_lv_pmos w=6u l=1u m=5 $ 5 x xm3

* preset string
xs_d vdd t085 vss rppd w=0.5u l=67.23u b=0 $ 35/120 of vdd, lengths trimmed for the contact heads and xs_bot
xs_c t085 t057 vss rppd w=0.5u l=53.73u b=0 $ 28/120 of vdd
xs_b t057 t030 vss rppd w=0.5u l=51.80u b=0 $ 27/120 of vdd
xs_a t030 sbot vss rppd w=0.5u l=56.94u b=0 $ 30/120 of vdd
xs_bot sbot en vss vss sg13_lv_nmos w=2u l=0.13u $ opens the string when disabled, which also parks the buffer inputs at vdd

* preset select
xsel1_p sel1b vsel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ logic inverter
xsel1_n sel1b vsel1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic inverter
xsel0_p sel0b vsel0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ logic inverter
xsel0_n sel0b vsel0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic inverter
xmx_lo t030 sel1b mlo vss sg13_lv_nmos w=0.5u l=0.13u $ passes the low tap
xmx_hi t085 sel1b mlo vdd sg13_lv_pmos w=0.5u l=0.13u $ passes the high tap
xmx_an mlo sel0b vref vss sg13_lv_nmos w=0.5u l=0.13u $ transmission gate
xmx_ap mlo vsel0 vref vdd sg13_lv_pmos w=0.5u l=0.13u $ transmission gate
xmx_bn t057 vsel0 vref vss sg13_lv_nmos w=0.5u l=0.13u $ transmission gate
xmx_bp t057 sel0b vref vdd sg13_lv_pmos w=0.5u l=0.13u $ transmission gate

* buffer input, NMOS pair
xbn_tail ntail ngate vss vss sg13_lv_nmos w=2u l=2u m=2 $ 20 uA tail
xbn_fb na vset ntail vss sg13_lv_nmos w=8u l=1u ng=2 $ weak inversion keeps the pair on down to 0.5 V
xbn_in ox vref ntail vss sg13_lv_nmos w=8u l=1u ng=2 $ weak inversion keeps the pair on down to 0.5 V
xbn_ld na na vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ mirror load, long for gain
xbn_lo ox na vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ mirror load, long for gain

* buffer input, PMOS pair
xbp_tail ptail pgate vdd vdd sg13_lv_pmos w=6u l=1u m=2 $ 20 uA tail
xbp_fb pa vset ptail vdd sg13_lv_pmos w=4u l=2u $ strong inversion lifts the tail above the output node
xbp_in ox vref ptail vdd sg13_lv_pmos w=4u l=2u $ strong inversion lifts the tail above the output node
xbp_ld pa pa vss vss sg13_lv_nmos w=1.2u l=4u $ mirror load, long for gain
xbp_lo ox pa vss vss sg13_lv_nmos w=1.2u l=4u $ mirror load, long for gain

* buffer output, class AB
xbo_off ox en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ turns the pull-up off when disabled
xbo_p vset ox vdd vdd sg13_lv_pmos w=32u l=0.25u ng=8 $ 60 uA at rest with its gate near 0.7 V, above 1 mA when driven; 4 um fingers, as a wide single finger has a higher threshold
xbo_n vset oy vss vss sg13_lv_nmos w=2u l=0.25u m=6 $ 6 x xbo_yd, 60 uA at rest
xbo_yf yb pgate vdd vdd sg13_lv_pmos w=6u l=1u $ 10 uA into the gate bias
xbo_yd yb yb vss vss sg13_lv_nmos w=2u l=0.25u $ sets the pull-down rest current
xbo_ry oy yb vss rppd w=0.5u l=400u b=0 $ slow enough to hold the coupled gate through a step
xbo_cy ox oy cap_cmim w=36u l=36u $ 2 pF couples both output gates

.ends bias
