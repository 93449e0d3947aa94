nentap loop
.param cload=100p rload=10k phase=1
.include cells/nentap_buffer.spice

* the macro's leaves, with the string lifted off the pad for the probe
xbias vbp vbn 0 vdd vdd 0 nentap_bias
xmux node mux_out on off vdd 0 nentap_tgate
xforce pad mux_out off on vdd 0 nentap_tgate
xbuffer mux_out fb x on 0 vdd phase1 phase2 vbp vbn vdd 0 nentap_buffer
xprotect x pad vdd 0 nentap_pad_protect
xstring top fb on 0 nentap_string
xwm mux_out 0 cparasitic c=80f
xwf fb 0 cparasitic c=30f
xwp pad 0 cparasitic c=100f

* tian probe, pad side first
vprobe pad top dc 0 ac 0
iprobe 0 pad dc 0 ac 0

* supplies, switch levels through 1 kohm, node behind 5 kohm
vsupply vdd 0 {vdd}
von level_on 0 {vdd}
voff level_off 0 0
ron level_on on 1k
roff level_off off 1k

* chopper held in one phase: the loop is probed in each
vphase1 phase1 0 {vdd*(phase==1)}
vphase2 phase2 0 {vdd*(phase==2)}
vnode source 0 0.75
rnode source node 5k

* test load
rload pad mid {rload}
cload pad 0 {cload}
vmid mid 0 {vdd/2}

* operating point as the fixture reaches it: first guesses for the bias and the loop's main nodes,
* Newton's method from them with gmin and source stepping as its continuation, and no
* transient fallback
.nodeset v(xbias.core_n)=0.79 v(xbias.core_p)={vdd-0.92} v(vbn)=0.79 v(vbp)={vdd-0.93}
+ v(xbias.degen)=0.1 v(xbias.start)=0 v(xbias.start_top)={vdd}
+ v(mux_out)=0.75 v(fb)=0.75 v(pad)=1.5 v(x)=1.5
+ v(xbuffer.xinput.gate1)=0.75 v(xbuffer.xinput.gate2)=0.75 v(xbuffer.xinput.tail)=2.06
+ v(xbuffer.xinput.drain1)=1.08 v(xbuffer.xinput.drain2)=1.08
+ v(xbuffer.xinput.mirror)=0.68 v(xbuffer.xinput.source1)=0.11 v(xbuffer.xinput.source2)=0.11
+ v(xbuffer.xinput.branch1)=0.68 v(xbuffer.xinput.branch2)=0.68
+ v(xbuffer.vgn)=0.68 v(xbuffer.xmiller.mid)=0.68 v(xbuffer.diode)={vdd-0.99}
+ v(xbuffer.xoutput.cz)=1.12 v(xbuffer.xoutput.dr)=1.12 v(xbuffer.xoutput.g20)=0.65
+ v(xbuffer.xoutput.sd)=0 v(xbuffer.xoutput.sdr)=0 v(xbuffer.xoutput.vgp)={vdd-0.64}
+ v(xbuffer.xoutput.vgpr)={vdd-0.64}

.control
optran 1 1 1 0 1u 0
.endc

.control
op
alter vprobe acmag = 1
ac dec 20 10 1e9
let vx1 = v(pad)
let ix1 = i(vprobe)
set run1 = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1e9
let loop_gain = -1/(1-1/(2*({$run1}.ix1*v(pad)-{$run1}.vx1*i(vprobe))+{$run1}.vx1+i(vprobe)))
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
wrdata loop.txt gain_db phase_deg
meas ac crossing_hz when gain_db=0 fall=1
meas ac crossing_phase find phase_deg at=crossing_hz
meas ac dc_gain_db find gain_db at=10
let phase_margin_deg = 180 + crossing_phase
echo "dc_gain_db = $&dc_gain_db"
echo "crossing_hz = $&crossing_hz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
