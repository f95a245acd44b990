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
* The amplifier sets the common gate so that xref sinks ib with its drain at the sink node's own
* voltage. The units then copy it with no drain-voltage error, whatever vtune, code or temperature.
xref ib nbias sref vss sg13_lv_nmos w=6u l=1u ng=2 m=4 $ four sink units take the 50 uA reference
xref_enable sref vdd vss vss sg13_lv_nmos w=2u l=0.13u m=4 $ copies the enable drop of the sinks
xmatch_r sink sinkf vss rppd w=0.5u l=80u b=0 $ 40 kOhm, with xmatch_filter averages the sink node over a few cycles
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
* The amplifier drives the source gate rather than the replica node. The replica node integrates
* any up and down imbalance, so holding it at vtune also matches the source to the selected sinks.
xsource src gate vdd vdd sg13_lv_pmos w=160u l=0.3u ng=32 $ 0.17 V to saturate at code 15 and ss_hot, where 0.29 V is left above 0.85 V

* Up steering
* The switches' drop follows vtune, because their source sits just above it. At code 15 and ss_hot
* the up switch drops 123 mV at 0.30 V and 40 mV at 0.85 V, and the down switch 30 and 125 mV.
xup_switch upv upb src vdd sg13_lv_pmos w=18u l=0.13u ng=3 $ to vtune
xup_hold vtune hold upv vdd sg13_lv_pmos w=48u l=0.13u ng=8 $ opens the vtune path in hold
xup_replica upr up src vdd sg13_lv_pmos w=18u l=0.13u ng=3 $ to the replica node, matches xup_switch
xup_replica_hold rep vss upr vdd sg13_lv_pmos w=48u l=0.13u ng=8 $ always on, matches xup_hold so src sits still when steered
xup_park rep holdb src vdd sg13_lv_pmos w=2u l=0.13u $ parks the source on the replica node in hold

* Down steering
xdown_switch dnv dn sink vss sg13_lv_nmos w=9u l=0.13u ng=3 $ to vtune
xdown_hold vtune holdb dnv vss sg13_lv_nmos w=24u l=0.13u ng=4 $ opens the vtune path in hold
xdown_replica dnr dnb sink vss sg13_lv_nmos w=9u l=0.13u ng=3 $ to the replica node, matches xdown_switch
xdown_replica_hold rep vdd dnr vss sg13_lv_nmos w=24u l=0.13u ng=4 $ always on, matches xdown_hold
xdown_park rep hold sink vss sg13_lv_nmos w=1u l=0.13u $ parks the sink on the replica node in hold

* Replica node
xreplica_c rep vss cap_cmim w=73u l=73u m=2 $ 16 pF keeps the step of a 500 ps one-sided pulse at code 15 below 7 mV

* Replica amplifier
xamp_tail tail nbias vss vss sg13_lv_nmos w=0.5u l=2u $ 0.5 uA tail keeps the loop gain low
xamp_replica fold1 rep tail vss sg13_lv_nmos w=10.4u l=0.5u $ weak inversion so the tail works at 0.3 V, 4 % wider than xamp_tune to cancel the mirror's offset
xamp_tune fold2 vtune tail vss sg13_lv_nmos w=10u l=0.5u $ pairs with xamp_replica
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
xcomp_r gate zero vdd rppd w=0.5u l=76u $ 40 kOhm puts the zero below the crossover, body on vdd like xcomp_c
xcomp_c zero vdd cap_cmim w=45u l=45u $ 3 pF from the source gate to its own supply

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
