nentap noise
.param sel=0 force=0 sleep=0 node0=0.75 node1=0.3 node2=0.6 node3=0.9 chop=0 phase=1 clk_mhz=10
.include benches/fixture.inc

rload pad mid 10k
vmid mid 0 {vdd/2}

.control
* Sparse is set because .noise under KLU returns no data.
option sparse

* node source as the input
* vnode0 sits behind rnode0, so inoise holds the 5 kohm's own thermal noise as a tester sees it.
* The amplifier figures take rnode0's share out, from the device summary that the last argument asks for.
alter @vnode0[acmag] = 1

* spectrum, chop off
* 20 points a decade from 10 mHz put 1 Hz, 1 kHz and 100 kHz on points 40, 100 and 140
noise v(pad) vnode0 dec 20 0.01 10meg 1
setplot noise1
wrdata noise.txt inoise_spectrum

* the chopped stage's share, every device of nentap_input_stage, referred to the input
let stage_power = onoise_n.xdut.xbuffer.xinput.xtail.nsg13_hv_pmos^2
let stage_power = stage_power + onoise_n.xdut.xbuffer.xinput.xm1.nsg13_hv_pmos^2
let stage_power = stage_power + onoise_n.xdut.xbuffer.xinput.xm2.nsg13_hv_pmos^2
let stage_power = stage_power + onoise_n.xdut.xbuffer.xinput.xin1.nsg13_hv_nmos^2
let stage_power = stage_power + onoise_n.xdut.xbuffer.xinput.xip2.nsg13_hv_nmos^2
let stage_power = stage_power + onoise_n.xdut.xbuffer.xinput.xip1.nsg13_hv_nmos^2
let stage_power = stage_power + onoise_n.xdut.xbuffer.xinput.xin2.nsg13_hv_nmos^2
let stage_power = stage_power + onoise_n.xdut.xbuffer.xinput.xc1.nsg13_hv_nmos^2
let stage_power = stage_power + onoise_n.xdut.xbuffer.xinput.xc2.nsg13_hv_nmos^2
let stage_power = stage_power + onoise_n.xdut.xbuffer.xinput.xm3.nsg13_hv_nmos^2
let stage_power = stage_power + onoise_n.xdut.xbuffer.xinput.xm4.nsg13_hv_nmos^2
let stage_power = stage_power + onoise_n.xdut.xbuffer.xinput.xdiode1.nsg13_hv_nmos^2
let stage_power = stage_power + onoise_n.xdut.xbuffer.xinput.xdrive2.nsg13_hv_nmos^2
let stage_power = stage_power + onoise_n.xdut.xbuffer.xinput.xdiode2.nsg13_hv_nmos^2
let stage_power = stage_power + onoise_n.xdut.xbuffer.xinput.xdrive1.nsg13_hv_nmos^2
let stage = inoise_spectrum * sqrt(stage_power) / onoise_spectrum
wrdata noise_stage.txt stage
let amplifier = inoise_spectrum * sqrt(1 - (onoise_rnode0 / onoise_spectrum)^2)

* densities, chop off
* The floor is read at 100 kHz, within 2 % of the density's minimum at every corner. The flicker corner
* lies near 30 kHz, and above 200 kHz the falling closed-loop gain lifts the input-referred density again.
let density_1hz_nv = 1e9 * inoise_spectrum[40]
let density_1khz_nv = 1e9 * inoise_spectrum[100]
let floor_nv = 1e9 * inoise_spectrum[140]
let amplifier_density_1hz_nv = 1e9 * amplifier[40]
let amplifier_density_1khz_nv = 1e9 * amplifier[100]
let amplifier_floor_nv = 1e9 * amplifier[140]
echo "density_1hz_nv = $&density_1hz_nv"
echo "density_1khz_nv = $&density_1khz_nv"
echo "floor_nv = $&floor_nv"
echo "amplifier_density_1hz_nv = $&amplifier_density_1hz_nv"
echo "amplifier_density_1khz_nv = $&amplifier_density_1khz_nv"
echo "amplifier_floor_nv = $&amplifier_floor_nv"

* 0.1 to 10 Hz, chop off
* 6.6 times the rms is the peak-to-peak that gaussian noise stays within 99.9 % of the time
noise v(pad) vnode0 dec 20 0.1 10 1
let pp_uv = 6.6e6 * inoise_total
let amplifier_pp_uv = 6.6e6 * sqrt(inoise_total^2 - inoise_total_rnode0^2)
echo "pp_uv = $&pp_uv"
echo "amplifier_pp_uv = $&amplifier_pp_uv"
.endc
.end
