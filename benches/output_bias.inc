* measure mode, output at mid-supply
.param sel=0 force=0 sleep=0 node0={vdd/4} node1=0.3 node2=0.6 node3=0.9 chop=0 phase=1 clk_mhz=10
.include benches/fixture.inc
