* Phase-frequency detector

* Parameters wp and wn size the output inverters, whose ratio sets where the steering pair crosses.

* Ports
* | name | dir | meaning                                       |
* | vdd  | in  | supply                                        |
* | vss  | in  | ground                                        |
* | clk  | in  | rising edge sets the flop                     |
* | rst  | in  | high clears the flop                          |
* | q    | out | raw state, for the coincidence gate           |
* | qo   | out | buffered state to the pump                    |
* | qob  | out | buffered inverse to the pump, aligned with qo |
.subckt pfd_flop vdd vss clk rst q qo qob wp=1u wn=1u
xpre_reset pre rst vdd vdd sg13_lv_pmos w=1u l=0.13u $ precharge series, off during reset so it cannot fight xreset
xpre_clock x clk pre vdd sg13_lv_pmos w=1u l=0.13u $ precharge while clk is low
xreset x rst vss vss sg13_lv_nmos w=1u l=0.13u $ reset pull-down of x, wins alone
xrestore qb x vdd vdd sg13_lv_pmos w=1u l=0.13u $ restores qb high on reset
xeval qb clk mid vss sg13_lv_nmos w=1u l=0.13u $ evaluates on the rising clock edge
xeval_foot mid x vss vss sg13_lv_nmos w=1u l=0.13u
xstate_p q qb vdd vdd sg13_lv_pmos w=1u l=0.13u $ static restore of the dynamic node
xstate_n q qb vss vss sg13_lv_nmos w=0.5u l=0.13u $ static restore of the dynamic node
xinverse_p qob q vdd vdd sg13_lv_pmos w={wp} l=0.13u
xinverse_n qob q vss vss sg13_lv_nmos w={wn} l=0.13u
xpass_p qt vss qb vdd sg13_lv_pmos w=1u l=0.13u $ always-on pass gate matches the delay of xstate_p and xstate_n
xpass_n qt vdd qb vss sg13_lv_nmos w=0.5u l=0.13u $ always-on pass gate matches the delay of xstate_p and xstate_n
xout_p qo qt vdd vdd sg13_lv_pmos w={wp} l=0.13u
xout_n qo qt vss vss sg13_lv_nmos w={wn} l=0.13u
.ends pfd_flop

* Ports
* | name     | dir | meaning                                            |
* | vdd, vss | in  | supply                                             |
* | ref      | in  | rising edge starts up                              |
* | div      | in  | rising edge starts dn                              |
* | up, upb  | out | source pulse to the pump, active high, and inverse |
* | dn, dnb  | out | sink pulse to the pump, active high, and inverse   |
.subckt pfd vdd vss ref div up upb dn dnb

* Flops
* The up outputs fall fast and rise slowly and the dn outputs the opposite, so each PMOS and each
* NMOS steering pair of the pump makes before it breaks. The pump's switches are three times their
* first width, so the inverters are twice their first size and the up outputs' PMOS four times,
* which shortens the time that both PMOS switches conduct.
xref vdd vss ref rst qup up upb pfd_flop wp=2u wn=3u
xdiv vdd vss div rst qdn dn dnb pfd_flop wp=6u wn=0.8u

* Coincidence gate
xboth_p0 both qup vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xboth_p1 both qdn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xboth_n0 both qup nand vss sg13_lv_nmos w=0.5u l=0.13u
xboth_n1 nand qdn vss vss sg13_lv_nmos w=0.5u l=0.13u

* Reset delay
* The two inverters at L = 0.18 um give 260 ps of reset pulse at ff_cold, above the 120 ps that
* both pump currents need to turn fully on, and 508 ps at ss_hot.
xdelay0_p d1 both vdd vdd sg13_lv_pmos w=0.5u l=0.18u
xdelay0_n d1 both vss vss sg13_lv_nmos w=0.5u l=0.18u
xdelay1_p d2 d1 vdd vdd sg13_lv_pmos w=0.5u l=0.18u
xdelay1_n d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.18u
xreset_p rst d2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives both flop resets
xreset_n rst d2 vss vss sg13_lv_nmos w=1u l=0.13u $ drives both flop resets

* Wire loads
cwire_up up vss 5f $ wire-load estimate, route to the pump
cwire_upb upb vss 5f $ wire-load estimate, route to the pump
cwire_dn dn vss 5f $ wire-load estimate, route to the pump
cwire_dnb dnb vss 5f $ wire-load estimate, route to the pump
cwire_rst rst vss 3f $ wire-load estimate, reset spans both flops
.ends pfd
