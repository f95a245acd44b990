* Tank coil, 1.5 nH, Q 10 at 4 GHz

* Series L and R are trimmed so that the whole pi network, shunts included, reads
* 1.500 nH and Q = 10.0 differentially at 4 GHz.
.subckt coil_1n5_q10 p n

* Series branch
Lseries p mid 1.485n
Rseries mid n 3.566

* Oxide and substrate, p end
Coxp p subp 25f
Rsubp subp 0 500

* Oxide and substrate, n end
Coxn n subn 25f
Rsubn subn 0 500

.ends coil_1n5_q10
