* Window divider load

* cmim of the divider's and its route's measured input capacitance at the grid's swing, per side
* Four div2_cml copies nearly double each grid transient, so only the committed
* point's transient carries the divider itself.
.subckt window_load p n
xcp p 0 cap_cmim w=${load_side}u l=${load_side}u
xcn n 0 cap_cmim w=${load_side}u l=${load_side}u
.ends window_load
