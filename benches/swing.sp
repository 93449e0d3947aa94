nentap swing
.param sel=0 force=0 sleep=0 node0=0.75 node1=0.3 node2=0.6 node3=0.9 chop=0 phase=1 clk_mhz=10
.include benches/fixture.inc

* input 100 mV below its range while sinking 1 mA, 100 mV above it while sourcing 1 mA,
* then at vdd/2 + 0.1 V while sourcing, which asks for more than vdd at every supply
vinput input 0 pwl(0 0.75 2u 0.75 4u 0.05 10u 0.05 12u 1.45 18u 1.45 19u {vdd/2+0.1})
rinput input node0 5k
iload 0 pad pwl(0 0 2u 0 4u 1m 10u 1m 12u -1m)

.control
alter rnode0 r = 1e12
save pad vdd
tran 20n 25u 0 200n
meas tran low_v find v(pad) at=9.5u
meas tran high_v find v(pad) at=17.5u
meas tran deep_v find v(pad) at=24.5u
meas tran supply_v find v(vdd) at=24.5u
let high_margin_v = supply_v - high_v
let deep_margin_v = supply_v - deep_v
echo "low_v = $&low_v"
echo "high_margin_v = $&high_margin_v"
echo "deep_margin_v = $&deep_margin_v"
.endc
.end
