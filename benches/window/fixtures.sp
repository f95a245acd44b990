* Window fixtures

* bias sink, 50 uA out of ib through a mirror output
.subckt window_sink ib supply vss
iref supply ref 50u
xref ref ref vss vss sg13_lv_nmos w=2u l=1u
xout ib ref vss vss sg13_lv_nmos w=2u l=1u
.ends window_sink
