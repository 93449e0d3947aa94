nentap pad leakage in power-down
.include cells/nentap_buffer.spice
.include cells/nentap_analog.spice

* force mode on node 0 with the pad held at 0 V, the state of the macro's first guesses below
.param sel=0 force=1 sleep=0 node0=0.75 node1=0.3 node2=0.6 node3=0.9 chop=0 phase=1
.include benches/guesses.inc

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* force mode on node 0, with the tester holding the pad at 0 V, until the requests fall at 2 us and
* sleep rises 200 ns later. An operating point found in power-down itself fails to converge at some
* supplies, and so does a transient that leaves the pad and the string floating.
vsleep sleep_request 0 pwl(0 0 2.2u 0 2.21u {vddd})
vforce force_request 0 pwl(0 {vddd} 2u {vddd} 2.01u 0)
rsleep sleep_request sleep_in 1k
rmux0 force_request mux_in0 1k
rforce force_request force_in 1k
rdrive drive_in 0 1k
rground ground_in 0 1k
rmux1 mux_in1 0 1k
rmux2 mux_in2 0 1k
rmux3 mux_in3 0 1k
* chopper at rest in phase 1
rchop1 vddd chop_in1 1k
rchop2 chop_in2 0 1k

vnode0 source0 0 0.75
vnode1 source1 0 0.3
vnode2 source2 0 0.6
vnode3 source3 0 0.9
rnode0 source0 node0 5k
rnode1 source1 node1 5k
rnode2 source2 node2 5k
rnode3 source3 node3 5k

xdut node0 node1 node2 node3 pad mux_in0 mux_in1 mux_in2 mux_in3
+ force_in drive_in ground_in sleep_in chop_in1 chop_in2 vddd vdd 0 nentap_analog

* tester stepping the pad from 0 V to vdd in quarters of vdd, 10 us a step from 10 us
vstep held 0 pwl(0 0 20u 0 20.1u {vdd/4} 30u {vdd/4} 30.1u {vdd/2} 40u {vdd/2} 40.1u {3*vdd/4}
+ 50u {3*vdd/4} 50.1u {vdd})
vpad held pad 0

.control
save vpad#branch vsupply#branch xdut.vbn
tran 20n 60u 0 200n

* the run starts from measure mode, so a bias line near vss before power-down means ngspice's
* transient fallback, not the operating point, set the state
meas tran awake_vbn find v(xdut.vbn) at=1.9u
if awake_vbn lt 0.3
  echo "error: the bias was not running before power-down"
  quit 1
end

* the last 3 us of each step
let off_pad_na = 0
let off_pad_idd_na = 0
foreach step 0 1 2 3 4
  let start = 17u + 10u*$step
  let stop = start + 3u
  meas tran pad avg i(vpad) from=$&start to=$&stop
  meas tran supply avg i(vsupply) from=$&start to=$&stop
  let pad_na = 1e9*pad
  let supply_na = -1e9*supply
  echo "off_pad_step{$step}_na = $&pad_na"
  let off_pad_na = max(off_pad_na, abs(pad_na))
  let off_pad_idd_na = max(off_pad_idd_na, supply_na)
end
echo "off_pad_na = $&off_pad_na"
echo "off_pad_idd_na = $&off_pad_idd_na"
.endc
.end
