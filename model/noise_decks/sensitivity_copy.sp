
* copy @name@, @current@ A into each gate of the @section@ section
Rtune_@name@ tune_src vtune_@name@ 200
Ctune_@name@ vtune_@name@ 0 1p
X@name@ vdd 0 tank_p_@name@ tank_n_@name@ vtune_@name@ band2 band1 band0 ib vco
Xload_p_@name@ 0 tank_p_@name@ 0 0 sg13_lv_nmos w=30u l=0.13u ng=6
Xload_n_@name@ 0 tank_n_@name@ 0 0 sg13_lv_nmos w=30u l=0.13u ng=6
Ipull_p_@name@ 0 x@name@.gate_@section@_p @current@
Ipull_n_@name@ 0 x@name@.gate_@section@_n @current@
.ic v(tank_p_@name@)={0.37*vdd+0.1} v(tank_n_@name@)={0.37*vdd-0.1}
.ic v(x@name@.gate_low_p)=@low_start@ v(x@name@.gate_low_n)=@low_start@
.ic v(x@name@.gate_high_p)=@high_start@ v(x@name@.gate_high_n)=@high_start@
