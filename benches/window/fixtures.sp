* Window fixtures

* bias sink, 50 uA out of ib through a mirror output
.subckt window_sink ib supply vss
iref supply ref 50u
xref ref ref vss vss sg13_lv_nmos w=2u l=1u
xout ib ref vss vss sg13_lv_nmos w=2u l=1u
.ends window_sink

* divider input load, 40 fF per side
* The divider is kept as the oscillator bench's 40 fF budget. Four div2_cml copies nearly double
* each grid transient, which takes the window bench past six minutes a corner at ss_hot.
.subckt window_load p n
xcp p 0 cap_cmim w=${load_side}u l=${load_side}u
xcn n 0 cap_cmim w=${load_side}u l=${load_side}u
.ends window_load
