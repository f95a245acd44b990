Clocked blocks of the loop with their inputs cut
.include "@header@"
.include "@netlist@"

* supply
vsupply vdd 0 {vdd}

* Place the blocks under the loop top's own instance and net names, so that every node listed here
* is the node of the same name in the whole loop. The divider's clock and the detector's inputs sit on
* ground, where every dynamic node has a defined value.
* name      dir  meaning
* vdd       in   supply
* vss       in   ground
* p2..p0    in   divider word, as the modulator's bridges hold it at the operating point
* div_clk   out  divider output
* fm3..fm0  out  prescaler state
.subckt loop_logic vdd vss p2 p1 p0 div_clk fm3 fm2 fm1 fm0
xmmd vdd vss vss p2 p1 p0 div_clk qnc_clk mmd
xqnc_load_p qnc_load qnc_clk vdd vdd sg13_lv_pmos w=5u l=0.13u
xqnc_load_n qnc_load qnc_clk vss vss sg13_lv_nmos w=2.5u l=0.13u
cwire_qnc qnc_clk vss 5f
xpfd vdd vss vss vss up upb dn dnb pfd
xfmon vdd vss vss fm3 fm2 fm1 fm0 fmon_div
.ends loop_logic

xpll vdd 0 0 0 0 div_clk fm3 fm2 fm1 fm0 loop_logic

* Hold each detector flop's qb at the supply, the state its reset leaves
* The node floats while the flop's clock is low, so the operating point alone left it near mid-rail, and
* at ss_hot with the wider pump's stronger drivers it found no solution. The keepers exist only here.
rkeep_ref xpll.xpfd.xref.qb vdd 1meg
rkeep_div xpll.xpfd.xdiv.qb vdd 1meg

.options rshunt=1e10
.control
set num_threads=1
op
print all > @listing@
.endc
.end
