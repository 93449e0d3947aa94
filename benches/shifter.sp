level shifter delay, static current and hold
xdut in out outb hold vddd vdd 0 nentap_level_shifter
xload1 out 0 cparasitic c=1p
xload2 outb 0 cparasitic c=1p

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vin drive 0 pulse(0 {vddd} 0.5u 2n 2n 1.5u 3.5u)
rin drive in 1k
vhold holddrive 0 pwl(0 {vdd} 200n {vdd} 202n 0 5u 0 5.002u {vdd})
rhold holddrive hold 1k

.control
tran 0.5n 6u

* delays
meas tran vddd_level find v(vddd) at=10n
meas tran vdd_level find v(vdd) at=10n
let in_half = vddd_level/2
let out_half = vdd_level/2
meas tran rise_s trig v(in) val=$&in_half td=0.3u rise=1 targ v(out) val=$&out_half td=0.3u rise=1
meas tran fall_s trig v(in) val=$&in_half td=1u fall=1 targ v(out) val=$&out_half td=1u fall=1
let delay_ns = max(rise_s, fall_s)*1e9
echo "delay_ns = $&delay_ns"

* static current, out high and out low
meas tran idd_high avg i(vdd) from=1.5u to=1.9u
meas tran idd_low avg i(vdd) from=3.3u to=3.9u
meas tran iddd_high avg i(vddd) from=1.5u to=1.9u
meas tran iddd_low avg i(vddd) from=3.3u to=3.9u
let static_na = max(abs(idd_high), abs(idd_low))*1e9
let vddd_static_na = max(abs(iddd_high), abs(iddd_low))*1e9
echo "static_na = $&static_na"
echo "vddd_static_na = $&vddd_static_na"

* hold asserted with in high
meas tran out_held find v(out) at=5.9u
meas tran outb_held find v(outb) at=5.9u
let hold_out_v = out_held
let hold_outb_drop_v = vdd_level - outb_held
echo "hold_out_v = $&hold_out_v"
echo "hold_outb_drop_v = $&hold_outb_drop_v"
.endc
.end
