* Current-steering charge pump

* Parameter offset adds a constant current at vtune in steps of an eighth of the unit (1.7 uA at tt).
* A positive count sources into vtune, a negative count sinks from it, and 0 balances the two groups.

* Ports
* | name       | dir | meaning                                                      |
* | vdd, vss   | in  | supply                                                       |
* | up, upb    | in  | source pulse from the detector, active high, and its inverse |
* | dn, dnb    | in  | sink pulse from the detector, active high, and its inverse   |
* | icp3..icp0 | in  | pump code, 12.5 uA a step at the nominal reference           |
* | vtune      | out | pump output into the loop filter                             |
* | hold       | in  | high ties vtune to vset and parks both currents              |
* | vset       | in  | preset voltage from the bias block                           |
* | ib         | in  | reference current from the bias block, 50 uA at tt           |
.subckt cp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 vtune hold vset ib offset=0

* Reference held at the sink node
* The amplifier sets the common gate so that xref sinks ib with its drain at the replica's sink node, which
* sits where the sink node sits between pulses. The units then copy it with no drain-voltage error, whatever
* vtune, code or temperature, and neither the pulses nor the dump move the gate.
xref ib nbias sref vss sg13_lv_nmos w=6u l=1u ng=2 m=4 $ four sink units take the 50 uA reference
xref_enable sref vdd vss vss sg13_lv_nmos w=2u l=0.13u m=4 $ copies the enable drop of the sinks
xmatch_r rsink sinkf vss rppd w=0.5u l=80u b=0 $ 40 kOhm, with xmatch_filter averages the replica's sink node, which no pulse or dump moves
xmatch_filter sinkf vss cap_cmim w=18u l=18u $ 0.5 pF
xmatch_bias mb mb vdd vdd sg13_lv_pmos w=1u l=2u
xmatch_bias_r mb vss vss rppd w=0.5u l=800u b=0 $ 400 kOhm, a tail bias that does not hang on the gate line it sets
xmatch_tail mtail mb vdd vdd sg13_lv_pmos w=1u l=2u $ about 1.5 uA
xmatch_ref md ib mtail vdd sg13_lv_pmos w=10u l=1u $ weak inversion, so the pair works with its inputs down to 0.25 V
xmatch_sink nbias sinkf mtail vdd sg13_lv_pmos w=10u l=1u $ matches xmatch_ref
xmatch_diode md md vss vss sg13_lv_nmos w=0.5u l=4u $ mirror load, its diode near the units' gate voltage
xmatch_mirror nbias md vss vss sg13_lv_nmos w=0.5u l=4u $ matches xmatch_diode
xmatch_c nbias vss cap_cmim w=73u l=73u $ 8 pF dominant pole, well below the pole at ib
xmatch_start vdd ib nbias vss sg13_lv_nmos w=0.15u l=2u $ lifts the gate when ib floats high, off once the loop runs

* Binary sink branches
xsink0 sink nbias s0 vss sg13_lv_nmos w=6u l=1u ng=2 m=1 $ unit of 12.5 uA, two fingers halve the drain load on the sink node
xsink1 sink nbias s1 vss sg13_lv_nmos w=6u l=1u ng=2 m=2
xsink2 sink nbias s2 vss sg13_lv_nmos w=6u l=1u ng=2 m=4
xsink3 sink nbias s3 vss sg13_lv_nmos w=6u l=1u ng=2 m=8
xsink_enable0 s0 icp0 vss vss sg13_lv_nmos w=2u l=0.13u m=1 $ enable, few mV drop
xsink_enable1 s1 icp1 vss vss sg13_lv_nmos w=2u l=0.13u m=2
xsink_enable2 s2 icp2 vss vss sg13_lv_nmos w=2u l=0.13u m=4
xsink_enable3 s3 icp3 vss vss sg13_lv_nmos w=2u l=0.13u m=8

* Source trimmed by the replica loop
* The amplifier drives the gate of the source and of its replica, and holds the replica node at vtune.
* The replica branch carries no pulse, so the trim follows vtune, code and temperature but not the phase
* error, which a trim on the steered-off charge would integrate.
xsource src gate vdd vdd sg13_lv_pmos w=160u l=0.3u ng=32 $ 0.17 V to saturate at code 15 and ss_hot, where 0.29 V is left above 0.85 V

* Up steering
* The switches' drop follows vtune, because their source sits just above it. At code 15 and ss_hot
* the up switch drops 123 mV at 0.30 V and 40 mV at 0.85 V, and the down switch 30 and 125 mV.
xup_switch upv upb src vdd sg13_lv_pmos w=18u l=0.13u ng=3 $ to vtune
xup_hold vtune hold upv vdd sg13_lv_pmos w=48u l=0.13u ng=8 $ opens the vtune path in hold
xup_dump upd up src vdd sg13_lv_pmos w=18u l=0.13u ng=3 $ to the dump, matches xup_switch
xup_dump_hold dump vss upd vdd sg13_lv_pmos w=48u l=0.13u ng=8 $ always on, matches xup_hold so src sits still when steered
xup_park dump holdb src vdd sg13_lv_pmos w=2u l=0.13u $ parks the source on the dump in hold

* Down steering
xdown_switch dnv dn sink vss sg13_lv_nmos w=9u l=0.13u ng=3 $ to vtune
xdown_hold vtune holdb dnv vss sg13_lv_nmos w=24u l=0.13u ng=4 $ opens the vtune path in hold
xdown_dump dnd dnb sink vss sg13_lv_nmos w=9u l=0.13u ng=3 $ to the dump, matches xdown_switch
xdown_dump_hold dump vdd dnd vss sg13_lv_nmos w=24u l=0.13u ng=4 $ always on, matches xdown_hold
xdown_park dump hold sink vss sg13_lv_nmos w=1u l=0.13u $ parks the sink on the dump in hold

* Dump holder
* A folded amplifier with a common-source output holds the dump at the replica node, and so at vtune, so that
* the source's and the sink's nodes move little when they are steered. A fixed source feeds the dump, so that
* the output sinks both signs of the dump's current. Its input pair hangs on the replica node and not on
* vtune, which then carries no more load.
xdump_c dump vss cap_cmim w=73u l=73u m=2 $ 16 pF keeps the step of a 500 ps one-sided pulse at code 15 below 7 mV
xhold_bias_sink hpb nbias vss vss sg13_lv_nmos w=3u l=1u $ 6.4 uA at tt, half a sink unit
xhold_bias_source hpm hpb vdd vdd sg13_lv_pmos w=1u l=1u $ replica of a third of xhold_source1
xhold_bias_cascode hpb hpb hpm vdd sg13_lv_pmos w=2u l=0.5u $ replica of a third of xhold_cascode1
xhold_tail_feed hnt hpb vdd vdd sg13_lv_pmos w=1u l=1u $ 8.5 uA into the tail diode at tt
xhold_tail_diode hnt hnt vss vss sg13_lv_nmos w=8u l=1u ng=2 $ weak inversion, so the tail works with 80 mV at 0.30 V
xhold_tail htail hnt vss vss sg13_lv_nmos w=20u l=1u ng=5 $ 21 uA at tt
xhold_dump hf1 dump htail vss sg13_lv_nmos w=40u l=0.5u ng=8 $ wide, to leave the tail its drop with the inputs at 0.30 V
xhold_rep hf2 rep htail vss sg13_lv_nmos w=40u l=0.5u ng=8 $ matches xhold_dump
xhold_source1 hf1 hpb vdd vdd sg13_lv_pmos w=3u l=1u ng=3 $ triode half of a self-cascoded source
xhold_cascode1 hmir hpb hf1 vdd sg13_lv_pmos w=6u l=0.5u ng=3 $ folds into the mirror
xhold_source2 hf2 hpb vdd vdd sg13_lv_pmos w=3u l=1u ng=3 $ matches xhold_source1
xhold_cascode2 hdrive hpb hf2 vdd sg13_lv_pmos w=6u l=0.5u ng=3 $ matches xhold_cascode1
xhold_mirror_diode hmir hmir vss vss sg13_lv_nmos w=1u l=1u
xhold_mirror hdrive hmir vss vss sg13_lv_nmos w=1u l=1u $ matches xhold_mirror_diode
xhold_out dump hdrive vss vss sg13_lv_nmos w=8u l=0.35u ng=2 $ sinks the feed and the dump's current
xhold_feed dump hpb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ 61 uA into the dump at tt, 50 uA at ss_hot
xhold_zero hdrive hdz vss rppd w=0.5u l=60u b=0 $ 30 kOhm sets the holder's crossover, 19 MHz at ss_hot and 74 to 84 MHz at ff_cold
xhold_c hdz vss cap_cmim w=36u l=36u $ 2 pF, the integrator's zero near 2.7 MHz

* Replica branch
* A copy of the source, of the vtune path's switches held on and of the selected sinks, so that its node
* sits at vtune exactly when the source matches the sinks at vtune.
xrep_source rsrc gate vdd vdd sg13_lv_pmos w=160u l=0.3u ng=32 $ matches xsource
xrep_up rupv vss rsrc vdd sg13_lv_pmos w=18u l=0.13u ng=3 $ always on, matches xup_switch
xrep_up_hold rep vss rupv vdd sg13_lv_pmos w=48u l=0.13u ng=8 $ always on, matches xup_hold
xrep_down_hold rep vdd rdnv vss sg13_lv_nmos w=24u l=0.13u ng=4 $ always on, matches xdown_hold
xrep_down rdnv vdd rsink vss sg13_lv_nmos w=9u l=0.13u ng=3 $ always on, matches xdown_switch
xrep_sink0 rsink nbias rs0 vss sg13_lv_nmos w=6u l=1u ng=2 m=1 $ matches xsink0
xrep_sink1 rsink nbias rs1 vss sg13_lv_nmos w=6u l=1u ng=2 m=2
xrep_sink2 rsink nbias rs2 vss sg13_lv_nmos w=6u l=1u ng=2 m=4
xrep_sink3 rsink nbias rs3 vss sg13_lv_nmos w=6u l=1u ng=2 m=8
xrep_sink_enable0 rs0 icp0 vss vss sg13_lv_nmos w=2u l=0.13u m=1 $ matches xsink_enable0
xrep_sink_enable1 rs1 icp1 vss vss sg13_lv_nmos w=2u l=0.13u m=2
xrep_sink_enable2 rs2 icp2 vss vss sg13_lv_nmos w=2u l=0.13u m=4
xrep_sink_enable3 rs3 icp3 vss vss sg13_lv_nmos w=2u l=0.13u m=8
xreplica_c rep vss cap_cmim w=73u l=73u m=2 $ 16 pF, the replica loop's integrator

* Replica amplifier
* The amplifier sees vtune through a 4 us filter, because vtune's mean over a cycle carries R1 times the pump's
* mean current, and a trim that followed it would follow the phase error again.
xtrim_r vtune vtf vss rppd w=0.5u l=97u b=39 $ 2 MOhm, which loads vtune by 0.6 uS and, with its own body, 0.18 pF at the crossover
xtrim_c vtf vss cap_cmim w=36.5u l=36.5u $ 2 pF
xamp_tail tail nbias vss vss sg13_lv_nmos w=0.5u l=2u $ 0.5 uA tail keeps the loop gain low
xamp_replica fold1 rep tail vss sg13_lv_nmos w=10.4u l=0.5u $ weak inversion so the tail works at 0.3 V, 4 % wider than xamp_tune to cancel the mirror's offset
xamp_tune fold2 vtf tail vss sg13_lv_nmos w=10u l=0.5u $ pairs with xamp_replica
xamp_source1 fold1 pbias vdd vdd sg13_lv_pmos w=1u l=2u $ triode half of a self-cascoded source
xamp_cascode1 mir1 pbias fold1 vdd sg13_lv_pmos w=4u l=1u $ folds into the mirror
xamp_source2 fold2 pbias vdd vdd sg13_lv_pmos w=1u l=2u $ matches xamp_source1
xamp_cascode2 gate pbias fold2 vdd sg13_lv_pmos w=4u l=1u $ matches xamp_cascode1
xamp_mirror_diode mir1 mir1 vss vss sg13_lv_nmos w=0.5u l=12u $ long, because its drain sits 0.14 to 0.45 V below the output
xamp_mirror gate mir1 vss vss sg13_lv_nmos w=0.5u l=12u $ matches xamp_mirror_diode
xamp_bias_sink pbias nbias vss vss sg13_lv_nmos w=0.75u l=2u $ 0.75 uA into the source bias
xamp_bias_source pmid pbias vdd vdd sg13_lv_pmos w=1u l=2u $ replica of xamp_source1
xamp_bias_cascode pbias pbias pmid vdd sg13_lv_pmos w=4u l=1u $ replica of xamp_cascode1

* Loop compensation
* A Miller capacitor from the gate to the replica node splits the poles, so the trim's crossover is set by the
* amplifier alone and holds its margin from code 1 to 15, where the source's transconductance moves tenfold.
xcomp_c gate rep cap_cmim w=51.6u l=51.6u $ 4 pF puts the crossover near 0.2 MHz at ss_hot and 0.6 MHz at ff_cold

* Offset current
* A source group and a sink group, each one step more than the count asks for, so that they cancel
* at offset = 0 to within their output conductance. A step is one 3 um finger at L = 7 um, which
* carries an eighth of a sink unit, with an eighth of the unit's enable. Hold turns both groups off.
xoffset_ref ofd nbias ofr vss sg13_lv_nmos w=3u l=7u m={1+max(offset,0)} $ an eighth of a sink unit a step
xoffset_ref_enable ofr holdb vss vss sg13_lv_nmos w=0.25u l=0.13u m={1+max(offset,0)} $ an eighth of the unit's enable
xoffset_diode ofd ofd vdd vdd sg13_lv_pmos w=4u l=4u m={1+max(offset,0)} $ turns the sunk steps into sourced ones
xoffset_source ofo ofd vdd vdd sg13_lv_pmos w=4u l=4u m={1+max(offset,0)} $ long, for output conductance at 0.85 V
xoffset_source_switch vtune hold ofo vdd sg13_lv_pmos w=2u l=0.13u $ opens in hold
xoffset_sink vtune nbias ofs vss sg13_lv_nmos w=3u l=7u m={1+max(-offset,0)} $ an eighth of a sink unit a step
xoffset_sink_enable ofs holdb vss vss sg13_lv_nmos w=0.25u l=0.13u m={1+max(-offset,0)} $ an eighth of the unit's enable, opens in hold

* Wire loads
cwire_sink sink vss 5f $ wire-load estimate, sink node spans the binary branches
cwire_gate nbias vss 5f $ wire-load estimate, gate line spans the binary branches
cwire_source src vss 3f $ wire-load estimate, source to steering pair

* Hold
xhold_inv_p holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u
xhold_inv_n holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u
xpreset_n vtune hold vset vss sg13_lv_nmos w=10u l=0.13u $ preset gate, carries the low end
xpreset_p vtune holdb vset vdd sg13_lv_pmos w=80u l=0.13u ng=8 $ preset gate, about 300 ohm at 0.85 V where xpreset_n is off
.ends cp
