feedback string ratio and off current
xdut pad fb ground_on 0 nentap_string
xfb fb 0 cparasitic c=100f

xshift in ground_on ground_off hold vddd vdd 0 nentap_level_shifter
xwire ground_on 0 cparasitic c=50f
rin drive in 1k
vin drive 0 {vddd}
rhold holddrive hold 1k
vhold holddrive 0 0

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vpad pad 0 1.5

.control
* ratio, endpoint slope from 0.3 to 2.7 v at the pad
dc vpad 0.3 2.7 0.6
meas dc fb_low find v(fb) at=0.3
meas dc fb_high find v(fb) at=2.7
let ratio = 2.4/(fb_high - fb_low)
let ratio_error_pct = (ratio/2 - 1)*100
echo "ratio_error_pct = $&ratio_error_pct"

* ground leg open, pad from 0 to vdd
let vdd_value = v(vdd)[0]
alter vin dc=0
dc vpad 0 $&vdd_value 0.1
let off_na = vecmax(abs(i(vpad)))*1e9
echo "off_na = $&off_na"
.endc
.end
