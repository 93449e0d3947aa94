vddd detector threshold and supply current
xdut vddd hold vbp 0 vdet 0 nentap_vddd_detect
xbias vbp vbn 0 vdd vdd 0 nentap_bias
xwire hold 0 cparasitic c=50f

xs0 in0 out0 outb0 hold vddd vdd 0 nentap_level_shifter
xs1 in1 out1 outb1 hold vddd vdd 0 nentap_level_shifter
xs2 in2 out2 outb2 hold vddd vdd 0 nentap_level_shifter
xs3 in3 out3 outb3 hold vddd vdd 0 nentap_level_shifter
xs4 in4 out4 outb4 hold vddd vdd 0 nentap_level_shifter
xs5 in5 out5 outb5 hold vddd vdd 0 nentap_level_shifter
xs6 in6 out6 outb6 hold vddd vdd 0 nentap_level_shifter
rin0 vddd in0 1k
rin1 vddd in1 1k
rin2 vddd in2 1k
rin3 vddd in3 1k
rin4 vddd in4 1k
rin5 vddd in5 1k
rin6 vddd in6 1k
xl0 out0 0 cparasitic c=1p
xl1 out1 0 cparasitic c=1p
xl2 out2 0 cparasitic c=1p
xl3 out3 0 cparasitic c=1p
xl4 out4 0 cparasitic c=1p
xl5 out5 0 cparasitic c=1p
xl6 out6 0 cparasitic c=1p

vdet vdet 0 {vdd}
vdd vdd 0 {vdd}
vddd vddd 0 pwl(0 0 10u 0 210u {vddd} 300u {vddd} 302u 0)

.control
tran 100n 400u

meas tran vdd_level find v(vdd) at=1u
let out_half = vdd_level/2
meas tran vddd_at_release find v(vddd) when v(hold)=$&out_half fall=1
let threshold_v = vddd_at_release
echo "threshold_v = $&threshold_v"

* hold after vddd falls through 0.5 V in 2 us
meas tran vddd_gone when v(vddd)=0.5 fall=1
meas tran hold_back when v(hold)=$&out_half rise=1 from=250u
let fall_late_ns = max(0, hold_back - vddd_gone)*1e9
echo "fall_late_ns = $&fall_late_ns"

* detector current, vddd valid and absent
meas tran idd_valid avg i(vdet) from=270u to=300u
meas tran idd_absent avg i(vdet) from=370u to=400u
let idd_na = abs(idd_valid)*1e9
let idd_absent_na = abs(idd_absent)*1e9
echo "idd_na = $&idd_na"
echo "idd_absent_na = $&idd_absent_na"

* shifters follow in while valid and are held off while absent
meas tran out_valid find v(out6) at=300u
meas tran out_absent find v(out6) at=400u
meas tran outb_absent find v(outb6) at=400u
let valid_drop_v = vdd_level - out_valid
let absent_out_v = out_absent
let absent_outb_drop_v = vdd_level - outb_absent
echo "valid_drop_v = $&valid_drop_v"
echo "absent_out_v = $&absent_out_v"
echo "absent_outb_drop_v = $&absent_outb_drop_v"
.endc
.end
