* String taps

* Supply, and code 47 (101111) on the tree
vsup vdd 0 {vdd}
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 {vdd}
vcode2 code2 0 {vdd}
vcode1 code1 0 {vdd}
vcode0 code0 0 {vdd}
xstring vdd 0 code5 code4 code3 code2 code1 code0 vref rstring

.control
set num_threads=1
op

* Print every tap in percent of the supply
let supply = v(vdd)
let k = 0
while k < 64
  let tap = 100*v(xstring.t$&k)/supply
  echo "tap_$&k = $&tap"
  let k = k + 1
end

* Compare the tree's output with the tap it selects
let tree_tap = 100*v(xstring.t47)/supply
let tree_vref = 100*v(vref)/supply
let tree_error_uv = 1e6*(v(vref) - v(xstring.t47))
echo "tree_code = 47"
echo "tree_vref_pct = $&tree_vref"
echo "tree_tap_pct = $&tree_tap"
echo "tree_error_uv = $&tree_error_uv"
.endc
.end
