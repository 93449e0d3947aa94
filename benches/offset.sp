nentap offset
.param sel=0 force=0 sleep=0 node0=0.75 node1=0.3 node2=0.6 node3=0.9 chop=0 phase=1 clk_mhz=10
.include benches/fixture.inc

rload pad mid 10k
vmid mid 0 {vdd/2}

.control
op
let offset_mv = 1000*(v(xdut.mux_out) - v(xdut.fb))
echo "offset_mv = $&offset_mv"
.endc
.end
