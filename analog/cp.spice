* Current-steering charge pump

.subckt cp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 vtune hold vset ib

* Reference diode
XMN1 ib ib sref vss sg13_lv_nmos w=6u l=1u ng=2 m=4 $ four sink units take the 50 uA reference
XMN2 sref vdd vss vss sg13_lv_nmos w=2u l=0.13u m=4 $ copies the enable drop of the sinks

* Binary sink branches
XMN3 sink ib s0 vss sg13_lv_nmos w=6u l=1u ng=2 m=1 $ unit of 12.5 uA, two fingers halve the drain load on the sink node
XMN4 sink ib s1 vss sg13_lv_nmos w=6u l=1u ng=2 m=2 $ two units
XMN5 sink ib s2 vss sg13_lv_nmos w=6u l=1u ng=2 m=4 $ four units
XMN6 sink ib s3 vss sg13_lv_nmos w=6u l=1u ng=2 m=8 $ eight units
XMN7 s0 icp0 vss vss sg13_lv_nmos w=2u l=0.13u m=1 $ enable, few mV drop
XMN8 s1 icp1 vss vss sg13_lv_nmos w=2u l=0.13u m=2 $ enable, few mV drop
XMN9 s2 icp2 vss vss sg13_lv_nmos w=2u l=0.13u m=4 $ enable, few mV drop
XMN10 s3 icp3 vss vss sg13_lv_nmos w=2u l=0.13u m=8 $ enable, few mV drop

* Source trimmed by the replica loop
* The amplifier drives the source gate rather than the replica node. The replica node integrates
* any up and down imbalance, so holding it at vtune also matches the source to the selected sinks.
XMP1 src gate vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 $ 190 uA at code 15 with 0.25 V across it at ss_hot

* Up steering
XMP2 upv upb src vdd sg13_lv_pmos w=6u l=0.13u $ to vtune, 20 mV at 100 uA
XMP3 vtune hold upv vdd sg13_lv_pmos w=6u l=0.13u $ opens the vtune path in hold
XMP4 upr up src vdd sg13_lv_pmos w=6u l=0.13u $ to the replica node
XMP5 rep vss upr vdd sg13_lv_pmos w=6u l=0.13u $ always on, matches XMP3 so src sits still when steered
XMP6 rep holdb src vdd sg13_lv_pmos w=2u l=0.13u $ parks the source on the replica node in hold

* Down steering
XMN11 dnv dn sink vss sg13_lv_nmos w=3u l=0.13u $ to vtune, 20 mV at 100 uA
XMN12 vtune holdb dnv vss sg13_lv_nmos w=3u l=0.13u $ opens the vtune path in hold
XMN13 dnr dnb sink vss sg13_lv_nmos w=3u l=0.13u $ to the replica node
XMN14 rep vdd dnr vss sg13_lv_nmos w=3u l=0.13u $ always on, matches XMN12
XMN15 rep hold sink vss sg13_lv_nmos w=1u l=0.13u $ parks the sink on the replica node in hold

* Replica node
XCrep rep vss cap_cmim w=73u l=73u $ 8 pF keeps the one-sided step at the replica node below 7 mV

* Replica amplifier
XMN16 tail ib vss vss sg13_lv_nmos w=0.5u l=2u $ 0.5 uA tail keeps the loop gain low
XMN17 fold1 rep tail vss sg13_lv_nmos w=10u l=0.5u $ weak inversion so the tail works at 0.3 V
XMN18 fold2 vtune tail vss sg13_lv_nmos w=10u l=0.5u $ matches XMN17
XMP7 fold1 pbias vdd vdd sg13_lv_pmos w=1u l=2u $ triode half of a self-cascoded source
XMP8 mir1 pbias fold1 vdd sg13_lv_pmos w=4u l=1u $ folds into the mirror
XMP9 fold2 pbias vdd vdd sg13_lv_pmos w=1u l=2u $ matches XMP7
XMP10 gate pbias fold2 vdd sg13_lv_pmos w=4u l=1u $ matches XMP8
XMN19 mir1 mir1 vss vss sg13_lv_nmos w=0.5u l=8u $ long, because its drain sits 0.4 V below the output
XMN20 gate mir1 vss vss sg13_lv_nmos w=0.5u l=8u $ matches XMN19
XMN21 pbias ib vss vss sg13_lv_nmos w=0.75u l=2u $ 0.75 uA into the source bias
XMP11 pmid pbias vdd vdd sg13_lv_pmos w=1u l=2u $ replica of XMP7
XMP12 pbias pbias pmid vdd sg13_lv_pmos w=4u l=1u $ replica of XMP8

* Loop compensation
XRz gate zero vdd rppd w=0.5u l=76u $ 40 kOhm puts the zero below the crossover, body on vdd like XCc
XCc zero vdd cap_cmim w=45u l=45u $ 3 pF from the source gate to its own supply

* Wire loads
Cwsink sink vss 5f $ wire-load estimate, sink node spans the binary branches
Cwsrc src vss 3f $ wire-load estimate, source to steering pair

* Hold
XMP13 holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u $ hold inverter
XMN22 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u $ hold inverter
XMN23 vtune hold vset vss sg13_lv_nmos w=10u l=0.13u $ preset gate, carries the low end
XMP14 vtune holdb vset vdd sg13_lv_pmos w=80u l=0.13u ng=8 $ preset gate, about 300 ohm at 0.85 V where XMN23 is off
.ends cp
