* Phase-frequency detector

* Resettable edge flop with complementary outputs
.subckt pfd_flop vdd vss clk rst q qo qob wp=1u wn=1u
XMP1 pre rst vdd vdd sg13_lv_pmos w=1u l=0.13u $ precharge series, off during reset so it cannot fight XMN1
XMP2 x clk pre vdd sg13_lv_pmos w=1u l=0.13u $ precharge while clk is low
XMN1 x rst vss vss sg13_lv_nmos w=1u l=0.13u $ reset pull-down of x, wins alone
XMP3 qb x vdd vdd sg13_lv_pmos w=1u l=0.13u $ restores qb high on reset
XMN2 qb clk mid vss sg13_lv_nmos w=1u l=0.13u $ evaluates on the rising clock edge
XMN3 mid x vss vss sg13_lv_nmos w=1u l=0.13u $ evaluate foot
XMP4 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u $ static restore of the dynamic node
XMN4 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u $ static restore of the dynamic node
XMP5 qob q vdd vdd sg13_lv_pmos w={wp} l=0.13u $ ratio with XMN5 sets where the steering pair crosses
XMN5 qob q vss vss sg13_lv_nmos w={wn} l=0.13u $ ratio with XMP5 sets where the steering pair crosses
XMP6 qt vss qb vdd sg13_lv_pmos w=1u l=0.13u $ always-on pass gate matches the delay of XMP4/XMN4
XMN6 qt vdd qb vss sg13_lv_nmos w=0.5u l=0.13u $ always-on pass gate matches the delay of XMP4/XMN4
XMP7 qo qt vdd vdd sg13_lv_pmos w={wp} l=0.13u $ as XMP5
XMN7 qo qt vss vss sg13_lv_nmos w={wn} l=0.13u $ as XMN5
.ends pfd_flop

.subckt pfd vdd vss ref div up upb dn dnb

* Flops
Xref vdd vss ref rst qup up upb pfd_flop wp=0.5u wn=1.5u
Xdiv vdd vss div rst qdn dn dnb pfd_flop wp=3u wn=0.4u

* Coincidence gate
XMP1 both qup vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum NAND
XMP2 both qdn vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum NAND
XMN1 both qup nand vss sg13_lv_nmos w=0.5u l=0.13u $ minimum NAND
XMN2 nand qdn vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum NAND

* Reset delay
XMP3 d1 both vdd vdd sg13_lv_pmos w=0.5u l=0.18u $ long channel sets the reset delay
XMN3 d1 both vss vss sg13_lv_nmos w=0.5u l=0.18u $ long channel sets the reset delay
XMP4 d2 d1 vdd vdd sg13_lv_pmos w=0.5u l=0.18u $ long channel sets the reset delay
XMN4 d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.18u $ long channel sets the reset delay
XMP5 rst d2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives both flop resets
XMN5 rst d2 vss vss sg13_lv_nmos w=1u l=0.13u $ drives both flop resets

* Wire loads
Cwup up vss 5f $ wire-load estimate, route to the pump
Cwupb upb vss 5f $ wire-load estimate, route to the pump
Cwdn dn vss 5f $ wire-load estimate, route to the pump
Cwdnb dnb vss 5f $ wire-load estimate, route to the pump
Cwrst rst vss 3f $ wire-load estimate, reset spans both flops
.ends pfd
