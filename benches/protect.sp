pad protection leakage and series resistance
xdut x pad vdd 0 nentap_pad_protect
xnode x 0 cparasitic c=2p

vdd vdd 0 {vdd}
vpad pad 0 0
ix 0 x 0

.control
* clamp leakage, pad from 0 to vdd
op
let vdd_value = v(vdd)
let mid = vdd_value/2
set mid_value = $&mid
dc vpad 0 $&vdd_value 0.05
let leak_na = vecmax(abs(i(vpad)))*1e9
echo "leak_na = $&leak_na"

* series resistance at 5 ma, pad at mid-supply
alter vpad dc=$mid_value
alter ix dc=5m
op
let rs_ohm = (v(x) - v(pad))/5m
echo "rs_ohm = $&rs_ohm"
.endc
.end
