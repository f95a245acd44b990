* Quantisation-noise cancelling DAC

.subckt qnc_dac vdd vss qnc4 qnc3 qnc2 qnc1 qnc0 qnc_en qnc_clk icp3 icp2 icp1 icp0 ib cp_out

* Reference diode, cascoded
* The code branches copy it with their bottom drains at the diode's own drain voltage, because a
* bare NMOS copy here gains 8 to 13 % a volt of drain voltage and the unit diode sits 0.2 to 0.45 V
* above the reference.
xin_top ib ib din vss sg13_lv_nmos w=16u l=0.5u ng=4 $ weak inversion, so ib sits near the pump's reference node
xin din din sin vss sg13_lv_nmos w=32u l=8u ng=32 $ 32 fingers of 0.31 uA from the 10 uA reference, 256 um2 for 0.3 % sigma
xin_enable sin vdd vss vss sg13_lv_nmos w=3.2u l=0.13u $ copies the code switches' drop

* Code scaling into the unit diode
* Each pump-code step adds 5 of the reference's 32 fingers, so the diode of eight units carries
* code x 1.5625 uA and a unit carries code x 12.5 uA / 64, the pump's step over 64.
xcode_top0 pdiode ib d0 vss sg13_lv_nmos w=2.5u l=0.5u $ the input top's density
xcode_top1 pdiode ib d1 vss sg13_lv_nmos w=5u l=0.5u ng=2
xcode_top2 pdiode ib d2 vss sg13_lv_nmos w=10u l=0.5u ng=3
xcode_top3 pdiode ib d3 vss sg13_lv_nmos w=20u l=0.5u ng=5
xcode0 d0 din c0 vss sg13_lv_nmos w=5u l=8u ng=5
xcode1 d1 din c1 vss sg13_lv_nmos w=10u l=8u ng=10
xcode2 d2 din c2 vss sg13_lv_nmos w=20u l=8u ng=20
xcode3 d3 din c3 vss sg13_lv_nmos w=40u l=8u ng=40
xcode_enable0 c0 icp0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ 0.1 um a finger, as xin_enable
xcode_enable1 c1 icp1 vss vss sg13_lv_nmos w=1u l=0.13u
xcode_enable2 c2 icp2 vss vss sg13_lv_nmos w=2u l=0.13u
xcode_enable3 c3 icp3 vss vss sg13_lv_nmos w=4u l=0.13u

* Unit diode
* The units copy it 0.6 to 1.6 % high from their larger drain voltage, and a pulse loses 0.5 to 1.5 %
* at its edges, so it is drawn 0.4 % narrow, which centres the gain between the corners' worst samples.
xdiode pdiode pdiode vdd vdd sg13_lv_pmos w=7.965u l=2u ng=2 m=8 $ eight units

* Sink line
xsink_feed nsink pdiode vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=8 $ eight units into the sink diode
xsink_diode nsink nsink vss vss sg13_lv_nmos w=4u l=8u m=8 $ eight sink units

* Source units, binary from the offset word
* W/L = 4 leaves the unit 0.19 V to saturate at code 15 and ss_hot, inside the 0.29 V above 0.85 V.
* 36 um2 a unit holds the mismatch between the 16 units and the lower 15 to about 0.4 % sigma.
xunit4 n4 pdiode vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=16
xunit3 n3 pdiode vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=8
xunit2 n2 pdiode vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=4
xunit1 n1 pdiode vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=2
xunit0 n0 pdiode vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=1

* Source steering, one pair a unit
* Every unit has its own pair and gates, drawn as multiples of one cell, so whatever charge a pair
* injects or shares scales with the units it steers and shows as gain, never as a step between
* codes. An unselected bit keeps its units on the dump and its gates still.
xout4 cp_out go4 n4 vdd sg13_lv_pmos w=1u l=0.26u m=16 $ 4.3 mV threshold sigma a unit, because a saturated switch sets the unit's node
xout3 cp_out go3 n3 vdd sg13_lv_pmos w=1u l=0.26u m=8
xout2 cp_out go2 n2 vdd sg13_lv_pmos w=1u l=0.26u m=4
xout1 cp_out go1 n1 vdd sg13_lv_pmos w=1u l=0.26u m=2
xout0 cp_out go0 n0 vdd sg13_lv_pmos w=1u l=0.26u m=1
xdump4 dump gd4 n4 vdd sg13_lv_pmos w=1u l=0.26u m=16
xdump3 dump gd3 n3 vdd sg13_lv_pmos w=1u l=0.26u m=8
xdump2 dump gd2 n2 vdd sg13_lv_pmos w=1u l=0.26u m=4
xdump1 dump gd1 n1 vdd sg13_lv_pmos w=1u l=0.26u m=2
xdump0 dump gd0 n0 vdd sg13_lv_pmos w=1u l=0.26u m=1

* Fixed sink of 16 units
xsink ns nsink vss vss sg13_lv_nmos w=4u l=8u m=16
xsink_out cp_out hs ns vss sg13_lv_nmos w=4u l=0.13u
xsink_dump dump hd ns vss sg13_lv_nmos w=4u l=0.13u

* Dump holder
* A folded amplifier holds the dump at cp_out, seen through an RC that keeps its input pair off
* cp_out, and sinks the 15 units that the dump takes between pulses. The charge that a pulse's units
* share with the dump depends on how close the dump sits to cp_out when the pulse starts.
xsense_r cp_out cpf vss rppd w=0.5u l=100u b=0 $ 50 kOhm
xsense_c cpf vss cap_cmim w=26u l=26u $ 1 pF
xamp_bias_sink pbias din vss vss sg13_lv_nmos w=18u l=8u ng=18 $ 5.6 uA, 18 reference fingers
xamp_bias_source pmid pbias vdd vdd sg13_lv_pmos w=1u l=1u $ replica of a third of xamp_source1
xamp_bias_cascode pbias pbias pmid vdd sg13_lv_pmos w=2u l=0.5u $ replica of a third of xamp_cascode1
xamp_tail_feed nt pbias vdd vdd sg13_lv_pmos w=1u l=1u $ about 5 uA into the tail diode
xamp_tail_diode nt nt vss vss sg13_lv_nmos w=8u l=1u ng=2 $ weak inversion, so the tail works with 80 mV at 0.30 V
xamp_tail tail nt vss vss sg13_lv_nmos w=20u l=1u ng=5 $ about 12 uA
xamp_dump fold1 dump tail vss sg13_lv_nmos w=40u l=0.5u ng=8 $ wide, to leave the tail its drop with the inputs at 0.30 V
xamp_sense fold2 cpf tail vss sg13_lv_nmos w=40u l=0.5u ng=8 $ matches xamp_dump
xamp_source1 fold1 pbias vdd vdd sg13_lv_pmos w=3u l=1u ng=3 $ triode half of a self-cascoded source
xamp_cascode1 mir pbias fold1 vdd sg13_lv_pmos w=6u l=0.5u ng=3 $ folds into the mirror
xamp_source2 fold2 pbias vdd vdd sg13_lv_pmos w=3u l=1u ng=3 $ matches xamp_source1
xamp_cascode2 drive pbias fold2 vdd sg13_lv_pmos w=6u l=0.5u ng=3 $ matches xamp_cascode1
xamp_mirror_diode mir mir vss vss sg13_lv_nmos w=1u l=1u $ small, so the loop's second pole stays above 400 MHz
xamp_mirror drive mir vss vss sg13_lv_nmos w=1u l=1u $ matches xamp_mirror_diode
xamp_out dump drive vss vss sg13_lv_nmos w=2u l=0.35u $ small, so the drive node stays fast
xamp_zero drive dz vss rppd w=0.5u l=30u b=0 $ 15 kOhm sets the loop's crossover near 200 MHz
xamp_c dz vss cap_cmim w=73u l=73u $ 8 pF, the integrator's zero near 1.3 MHz
xdump_c dump vss cap_cmim w=18u l=18u $ 0.5 pF, small, so that the amplifier restores the dump between pulses at ss_hot

* Clock and enable
* The chain tapers up to the gate lines of all 31 units, whose edges must not slow with the number of
* units that a word selects, because the transfer instants ride on them.
xclk_p ckb qnc_clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xclk_n ckb qnc_clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xclk_buf_p ck ckb vdd vdd sg13_lv_pmos w=3u l=0.13u
xclk_buf_n ck ckb vss vss sg13_lv_nmos w=1.5u l=0.13u
xgate_p1 e ck vdd vdd sg13_lv_pmos w=4u l=0.13u
xgate_p2 e qnc_en vdd vdd sg13_lv_pmos w=4u l=0.13u
xgate_n1 e ck gm vss sg13_lv_nmos w=4u l=0.13u
xgate_n2 gm qnc_en vss vss sg13_lv_nmos w=4u l=0.13u
xpulse_p p e vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xpulse_n p e vss vss sg13_lv_nmos w=4u l=0.13u
xdelay_p ed p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xdelay_n ed p vss vss sg13_lv_nmos w=4u l=0.13u

* Steering latch
* Cross-coupled NAND gates turn each switch off before its partner turns on, at both edges. A unit's
* node then holds the few femtocoulombs of the gap and hands them to the side that turns on, and
* dump and cp_out are never joined.
xgo_p go p vdd vdd sg13_lv_pmos w=4u l=0.13u
xgo_q go gd vdd vdd sg13_lv_pmos w=4u l=0.13u
xgo_n go p goa vss sg13_lv_nmos w=4u l=0.13u
xgo_m goa gd vss vss sg13_lv_nmos w=4u l=0.13u
xgd_p gd ed vdd vdd sg13_lv_pmos w=4u l=0.13u
xgd_q gd go vdd vdd sg13_lv_pmos w=4u l=0.13u
xgd_n gd ed gda vss sg13_lv_nmos w=4u l=0.13u
xgd_m gda go vss vss sg13_lv_nmos w=4u l=0.13u
xgo1_p go1b go vdd vdd sg13_lv_pmos w=4u l=0.13u
xgo1_n go1b go vss vss sg13_lv_nmos w=2u l=0.13u
xgo2_p gos go1b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ the 31 units' out gates, about one fan-out
xgo2_n gos go1b vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xgd1_p gd1b gd vdd vdd sg13_lv_pmos w=4u l=0.13u
xgd1_n gd1b gd vss vss sg13_lv_nmos w=2u l=0.13u
xgd2_p gds gd1b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ the 31 units' dump gates, about one fan-out
xgd2_n gds gd1b vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xhs_p hs go vdd vdd sg13_lv_pmos w=2u l=0.13u
xhs_n hs go vss vss sg13_lv_nmos w=1u l=0.13u
xhd_p hd gd vdd vdd sg13_lv_pmos w=2u l=0.13u
xhd_n hd gd vss vss sg13_lv_nmos w=1u l=0.13u

* Bit gates, one set a unit
* Both switches of a unit turn off on the rising edge of the same inverter, after a NOR gate for the
* out switch and a NAND gate for the dump switch, so the two instants that bound the unit's charge
* cross the switch's threshold at the same point of the same edge at every level.
xoutg4_p go4x gos vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=16
xoutg4_q go4a bb4 go4x vdd sg13_lv_pmos w=0.6u l=0.13u m=16
xoutg4_n go4a gos vss vss sg13_lv_nmos w=0.3u l=0.13u m=16
xoutg4_m go4a bb4 vss vss sg13_lv_nmos w=0.3u l=0.13u m=16
xouti4_p go4 go4a vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=16
xouti4_n go4 go4a vss vss sg13_lv_nmos w=0.2u l=0.13u m=16
xdumpg4_p gd4a gds vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=16
xdumpg4_q gd4a b4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=16
xdumpg4_n gd4a gds gd4x vss sg13_lv_nmos w=0.3u l=0.13u m=16
xdumpg4_m gd4x b4 vss vss sg13_lv_nmos w=0.3u l=0.13u m=16
xdumpi4_p gd4 gd4a vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=16
xdumpi4_n gd4 gd4a vss vss sg13_lv_nmos w=0.2u l=0.13u m=16
xoutg3_p go3x gos vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=8
xoutg3_q go3a bb3 go3x vdd sg13_lv_pmos w=0.6u l=0.13u m=8
xoutg3_n go3a gos vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
xoutg3_m go3a bb3 vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
xouti3_p go3 go3a vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=8
xouti3_n go3 go3a vss vss sg13_lv_nmos w=0.2u l=0.13u m=8
xdumpg3_p gd3a gds vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=8
xdumpg3_q gd3a b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=8
xdumpg3_n gd3a gds gd3x vss sg13_lv_nmos w=0.3u l=0.13u m=8
xdumpg3_m gd3x b3 vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
xdumpi3_p gd3 gd3a vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=8
xdumpi3_n gd3 gd3a vss vss sg13_lv_nmos w=0.2u l=0.13u m=8
xoutg2_p go2x gos vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=4
xoutg2_q go2a bb2 go2x vdd sg13_lv_pmos w=0.6u l=0.13u m=4
xoutg2_n go2a gos vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
xoutg2_m go2a bb2 vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
xouti2_p go2 go2a vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xouti2_n go2 go2a vss vss sg13_lv_nmos w=0.2u l=0.13u m=4
xdumpg2_p gd2a gds vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=4
xdumpg2_q gd2a b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=4
xdumpg2_n gd2a gds gd2x vss sg13_lv_nmos w=0.3u l=0.13u m=4
xdumpg2_m gd2x b2 vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
xdumpi2_p gd2 gd2a vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xdumpi2_n gd2 gd2a vss vss sg13_lv_nmos w=0.2u l=0.13u m=4
xoutg1_p go1x gos vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=2
xoutg1_q go1a bb1 go1x vdd sg13_lv_pmos w=0.6u l=0.13u m=2
xoutg1_n go1a gos vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
xoutg1_m go1a bb1 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
xouti1_p go1 go1a vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=2
xouti1_n go1 go1a vss vss sg13_lv_nmos w=0.2u l=0.13u m=2
xdumpg1_p gd1a gds vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=2
xdumpg1_q gd1a b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=2
xdumpg1_n gd1a gds gd1x vss sg13_lv_nmos w=0.3u l=0.13u m=2
xdumpg1_m gd1x b1 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
xdumpi1_p gd1 gd1a vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=2
xdumpi1_n gd1 gd1a vss vss sg13_lv_nmos w=0.2u l=0.13u m=2
xoutg0_p go0x gos vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=1
xoutg0_q go0a bb0 go0x vdd sg13_lv_pmos w=0.6u l=0.13u m=1
xoutg0_n go0a gos vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
xoutg0_m go0a bb0 vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
xouti0_p go0 go0a vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=1
xouti0_n go0 go0a vss vss sg13_lv_nmos w=0.2u l=0.13u m=1
xdumpg0_p gd0a gds vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=1
xdumpg0_q gd0a b0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=1
xdumpg0_n gd0a gds gd0x vss sg13_lv_nmos w=0.3u l=0.13u m=1
xdumpg0_m gd0x b0 vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
xdumpi0_p gd0 gd0a vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=1
xdumpi0_n gd0 gd0a vss vss sg13_lv_nmos w=0.2u l=0.13u m=1

* Word latches, open while qnc_clk is low
* The word is held on a gate node for the 2 ns of the pulse, which needs no feedback, and two
* inverters drive the bit gates, because the gates' coupling would move a held node that fed them.
* Bit 4 takes the sign bit inverted, which makes the offset word q + 16.
xpass_n4 x4 ckb qnc4 vss sg13_lv_nmos w=0.3u l=0.13u
xpass_p4 x4 ck qnc4 vdd sg13_lv_pmos w=0.6u l=0.13u
xlatch_p4 b4 x4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u m=16
xlatch_n4 b4 x4 vss vss sg13_lv_nmos w=0.6u l=0.13u m=16
xdrive_p4 bb4 b4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u m=16
xdrive_n4 bb4 b4 vss vss sg13_lv_nmos w=0.6u l=0.13u m=16
xpass_n3 x3 ckb qnc3 vss sg13_lv_nmos w=0.3u l=0.13u
xpass_p3 x3 ck qnc3 vdd sg13_lv_pmos w=0.6u l=0.13u
xlatch_p3 bb3 x3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u m=8
xlatch_n3 bb3 x3 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8
xdrive_p3 b3 bb3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u m=8
xdrive_n3 b3 bb3 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8
xpass_n2 x2 ckb qnc2 vss sg13_lv_nmos w=0.3u l=0.13u
xpass_p2 x2 ck qnc2 vdd sg13_lv_pmos w=0.6u l=0.13u
xlatch_p2 bb2 x2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u m=4
xlatch_n2 bb2 x2 vss vss sg13_lv_nmos w=0.6u l=0.13u m=4
xdrive_p2 b2 bb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u m=4
xdrive_n2 b2 bb2 vss vss sg13_lv_nmos w=0.6u l=0.13u m=4
xpass_n1 x1 ckb qnc1 vss sg13_lv_nmos w=0.3u l=0.13u
xpass_p1 x1 ck qnc1 vdd sg13_lv_pmos w=0.6u l=0.13u
xlatch_p1 bb1 x1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u m=2
xlatch_n1 bb1 x1 vss vss sg13_lv_nmos w=0.6u l=0.13u m=2
xdrive_p1 b1 bb1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u m=2
xdrive_n1 b1 bb1 vss vss sg13_lv_nmos w=0.6u l=0.13u m=2
xpass_n0 x0 ckb qnc0 vss sg13_lv_nmos w=0.3u l=0.13u
xpass_p0 x0 ck qnc0 vdd sg13_lv_pmos w=0.6u l=0.13u
xlatch_p0 bb0 x0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u m=1
xlatch_n0 bb0 x0 vss vss sg13_lv_nmos w=0.6u l=0.13u m=1
xdrive_p0 b0 bb0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u m=1
xdrive_n0 b0 bb0 vss vss sg13_lv_nmos w=0.6u l=0.13u m=1
.ends qnc_dac
