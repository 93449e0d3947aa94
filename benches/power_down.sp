nentap power-down supply current, branch by branch
.include cells/nentap_buffer.spice

* the blocks of nentap_analog and nentap_buffer, connected as there, each on a vdd meter of its own
xdetect vddd hold vbp sleep vdd_detect 0 nentap_vddd_detect
xshift0 mux_in0 mux_on0 mux_off0 hold vddd vdd_shifters 0 nentap_level_shifter
xshift1 mux_in1 mux_on1 mux_off1 hold vddd vdd_shifters 0 nentap_level_shifter
xshift2 mux_in2 mux_on2 mux_off2 hold vddd vdd_shifters 0 nentap_level_shifter
xshift3 mux_in3 mux_on3 mux_off3 hold vddd vdd_shifters 0 nentap_level_shifter
xshiftf force_in force_on force_off hold vddd vdd_shifters 0 nentap_level_shifter
xshiftd drive_in drive_on drive_off hold vddd vdd_shifters 0 nentap_level_shifter
xshiftg ground_in ground_on ground_off hold vddd vdd_shifters 0 nentap_level_shifter
xshifts sleep_in sleep sleepb hold vddd vdd_shifters 0 nentap_level_shifter
xshiftc1 chop_in1 chop1 chop1b hold vddd vdd_shifters 0 nentap_level_shifter
xshiftc2 chop_in2 chop2 chop2b hold vddd vdd_shifters 0 nentap_level_shifter
xchop chop1 chop2 phase1 phase2 vdd_shifters 0 nentap_chop_driver
xbias vbp vbn sleep sleepb vdd_bias 0 nentap_bias
xmux0 node0 mux_out mux_on0 mux_off0 vdd_gates 0 nentap_tgate
xmux1 node1 mux_out mux_on1 mux_off1 vdd_gates 0 nentap_tgate
xmux2 node2 mux_out mux_on2 mux_off2 vdd_gates 0 nentap_tgate
xmux3 node3 mux_out mux_on3 mux_off3 vdd_gates 0 nentap_tgate
xforce pad mux_out force_on force_off vdd_gates 0 nentap_tgate
xinput mux_out fb vgn phase1 phase2 sleep vbp vbn vdd_input 0 nentap_input_stage
xmiller vgn x 0 nentap_miller
xready diode vbn drive_on sleep drive_en drive_enb vdd_ready 0 nentap_ready
xoutput vgn x drive_en drive_enb sleep sleepb diode vbp vbn vdd_output 0 nentap_output
xstring pad fb ground_on 0 nentap_string
xprotect x pad vdd_clamps 0 nentap_pad_protect
xwm mux_out 0 cparasitic c=80f
xwf fb 0 cparasitic c=30f
xwp pad 0 cparasitic c=100f
xwg vgn 0 cparasitic c=30f
xwx x 0 cparasitic c=60f

vsupply vdd 0 {vdd}
vdetect vdd vdd_detect 0
vshifters vdd vdd_shifters 0
vbias vdd vdd_bias 0
vgates vdd vdd_gates 0
vinput vdd vdd_input 0
vready vdd vdd_ready 0
voutput vdd vdd_output 0
vclamps vdd vdd_clamps 0

* measure mode on node 0 until the controller's requests fall at 2 us and sleep rises 200 ns later;
* vddd is lost at 100 us for 20 us and returns, and sleep_in falls and rises with it
vlogic vddd 0 pwl(0 {vddd} 100u {vddd} 102u 0 120u 0 122u {vddd})
vsleep sleep_request 0 pwl(0 0 2.2u 0 2.21u {vddd} 100u {vddd} 102u 0 120u 0 122u {vddd})
vmeasure measure_request 0 pwl(0 {vddd} 2u {vddd} 2.01u 0)
rsleep sleep_request sleep_in 1k
rmux0 measure_request mux_in0 1k
rdrive measure_request drive_in 1k
rground measure_request ground_in 1k
rmux1 mux_in1 0 1k
rmux2 mux_in2 0 1k
rmux3 mux_in3 0 1k
rforce force_in 0 1k
* chopper at rest in phase 1, as the controller leaves it in power-down
rchop1 vddd chop_in1 1k
rchop2 chop_in2 0 1k

* pad open but for the board's 50 pF and 1 Gohm: with nothing on it the floating pad and string
* stop ngspice's transient at or after the edge into power-down at some corners
cpad pad 0 50p
rpad pad 0 1g

* nodes behind 5 kohm
vnode0 source0 0 0.75
vnode1 source1 0 0.3
vnode2 source2 0 0.6
vnode3 source3 0 0.9
rnode0 source0 node0 5k
rnode1 source1 node1 5k
rnode2 source2 node2 5k
rnode3 source3 node3 5k

* operating point as the fixture reaches it, in measure mode on node 0: first guesses for every latch
* and switch drive, the bias and the loop's main nodes, Newton's method with gmin and source stepping as its
* continuation, and no transient fallback
.nodeset v(xbias.core_n)=0.79 v(xbias.core_p)={vdd-0.92} v(vbn)=0.79 v(vbp)={vdd-0.93}
+ v(xchop.q)={vdd} v(xchop.qb)=0 v(phase1)={vdd} v(phase2)=0 v(xchop.early1)=0 v(xchop.late1)={vdd}
+ v(xchop.early2)={vdd} v(xchop.late2)=0
+ v(vgn)=0.68 v(xinput.mirror)=0.68 v(xinput.source1)=0.11 v(xinput.source2)=0.11 v(xinput.branch1)=0.68
+ v(xinput.branch2)=0.68 v(xinput.tail)=2.06 v(xinput.drain1)=1.08 v(xinput.drain2)=1.08
+ v(mux_out)=0.75 v(fb)=0.75 v(pad)=1.5 v(x)=1.5
+ v(diode)={vdd-0.99} v(xoutput.vgp)={vdd-0.64} v(xoutput.vgpr)={vdd-0.64} v(xoutput.dr)=1.12
+ v(xoutput.cz)=1.12 v(xoutput.g20)=0.65
+ v(xshift0.inb)=0 v(xshift0.q)={vdd} v(xshift0.qb)=0 v(mux_on0)={vdd} v(mux_off0)=0
+ v(xshift1.inb)={vddd} v(xshift1.q)=0 v(xshift1.qb)={vdd} v(mux_on1)=0 v(mux_off1)={vdd}
+ v(xshift2.inb)={vddd} v(xshift2.q)=0 v(xshift2.qb)={vdd} v(mux_on2)=0 v(mux_off2)={vdd}
+ v(xshift3.inb)={vddd} v(xshift3.q)=0 v(xshift3.qb)={vdd} v(mux_on3)=0 v(mux_off3)={vdd}
+ v(xshiftf.inb)={vddd} v(xshiftf.q)=0 v(xshiftf.qb)={vdd} v(force_on)=0 v(force_off)={vdd}
+ v(xshiftd.inb)=0 v(xshiftd.q)={vdd} v(xshiftd.qb)=0 v(drive_on)={vdd} v(drive_off)=0
+ v(xshiftg.inb)=0 v(xshiftg.q)={vdd} v(xshiftg.qb)=0 v(ground_on)={vdd} v(ground_off)=0
+ v(xshifts.inb)={vddd} v(xshifts.q)=0 v(xshifts.qb)={vdd} v(sleep)=0 v(sleepb)={vdd}
+ v(xshiftc1.inb)=0 v(xshiftc1.q)={vdd} v(xshiftc1.qb)=0 v(chop1)={vdd} v(chop1b)=0
+ v(xshiftc2.inb)={vddd} v(xshiftc2.q)=0 v(xshiftc2.qb)={vdd} v(chop2)=0 v(chop2b)={vdd}
+ v(hold)=0 v(xdetect.sense)=0.04 v(xdetect.tail_n)={vdd-0.78} v(xdetect.tail_p)={vdd} v(xdetect.valid)={vdd}
+ v(xready.mid)=0 v(xready.ok)={vdd} v(xready.ready)={vdd} v(xready.readyb)=0 v(drive_en)={vdd} v(drive_enb)=0

.control
optran 1 1 1 0 1u 0
.endc

.control
save vdetect#branch vshifters#branch vbias#branch vgates#branch vinput#branch vready#branch voutput#branch vclamps#branch
save vsupply#branch vbn sleep vdd
tran 50n 200u 0 1u

* the run starts from measure mode, so a bias line near vss before power-down means ngspice's
* transient fallback, not the operating point, set the state
meas tran awake_vbn find v(vbn) at=1.9u
if awake_vbn lt 0.3
  echo "error: the bias was not running before power-down"
  quit 1
end

* each branch with vddd valid, then the whole with vddd absent and back
set branches = ( detect shifters bias gates input ready output clamps )
foreach branch $branches
  meas tran current avg i(v$branch) from=80u to=100u
  let branch_na = 1e9*current
  echo "off_{$branch}_na = $&branch_na"
end
meas tran valid avg i(vsupply) from=80u to=100u
meas tran absent avg i(vsupply) from=110u to=120u
meas tran returned avg i(vsupply) from=180u to=200u
let valid_na = -1e9*valid
let absent_na = -1e9*absent
let returned_na = -1e9*returned
echo "off_valid_na = $&valid_na"
echo "off_absent_na = $&absent_na"
echo "off_returned_na = $&returned_na"
let off_idd_ua = max(max(valid_na, absent_na), returned_na)/1000
echo "off_idd_ua = $&off_idd_ua"

* the latched power-down holds through the loss of vddd
meas tran sleep_absent min v(sleep) from=100u to=200u
meas tran bias_absent max v(vbn) from=100u to=200u
let held = (sleep_absent gt 0.9*vecmax(v(vdd))) * (bias_absent lt 0.1)
echo "off_held = $&held"
.endc
.end
