Oscillator noise with the tank held at points of its cycle
.include "@header@"
.include "@netlist@"

* supply and the bias block, whose noise reaches the tail through ib_vco
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vsel1 vsel1_src 0 0
Rsel1 vsel1_src vsel1 1k
Vsel0 vsel0_src 0 {vdd}
Rsel0 vsel0_src vsel0 1k
Xbias vdd 0 en ready vsel1 vsel0 vset ib ib_div ib_buf ib_cp ib_mon ib_qnc bias
Xqnc_load_top ib_qnc ib_qnc qnc_load 0 sg13_lv_nmos w=16u l=0.5u ng=4 $ the cancelling DAC's input stack
Xqnc_load qnc_load qnc_load 0 0 sg13_lv_nmos w=32u l=8u ng=32
Xib_div ib_div ib_div 0 0 sg13_lv_nmos w=4u l=0.5u
Xib_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u
Xib_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=0.5u

* band code and tune voltage held
Vband2 band2 0 @band2@
Vband1 band1 0 @band1@
Vband0 band0 0 @band0@
Vtune tune_src 0 @vtune@
Rtune tune_src vtune 200
Ctune vtune 0 1p

* oscillator and the divider's input on each tank node
Xvco vdd 0 tank_p tank_n vtune band2 band1 band0 ib vco
Xload_p 0 tank_p 0 0 sg13_lv_nmos w=30u l=0.13u ng=6
Xload_n 0 tank_n 0 0 sg13_lv_nmos w=30u l=0.13u ng=6

* Hold both tank nodes and read the current into each through a noiseless transresistance.
Vp hold_p 0 dc 0.5 ac 1
Vn hold_n 0 dc 0.5
Vsense_p tank_p hold_p 0
Vsense_n tank_n hold_n 0
Hsense_p sense_p 0 Vsense_p 1
Hsense_n sense_n 0 Vsense_n 1
Bsum sense_sum 0 V = v(sense_p) + v(sense_n)

* Go straight to gmin stepping, because every operating point here fails the direct iteration first
.options noopiter

.control
set num_threads=1
set filetype=ascii
let plot = 1
@points@
.endc
.end
