* parents of the leaf cells
.include cells/nentap_buffer.spice
.include cells/nentap_analog.spice

* supplies
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* observed nodes behind 5 kohm
vnode0 source0 0 {node0}
vnode1 source1 0 {node1}
vnode2 source2 0 {node2}
vnode3 source3 0 {node3}
rnode0 source0 node0 5k
rnode1 source1 node1 5k
rnode2 source2 node2 5k
rnode3 source3 node3 5k

* switch requests through 1 kohm in place of the controller
* in power-down (sleep=1) every request is low, as the controller leaves them
vmux0 request0 0 {vddd*(sel==0)*(1-sleep)}
vmux1 request1 0 {vddd*(sel==1)*(1-sleep)}
vmux2 request2 0 {vddd*(sel==2)*(1-sleep)}
vmux3 request3 0 {vddd*(sel==3)*(1-sleep)}
vforce requestf 0 {vddd*force*(1-sleep)}
vdrive requestd 0 {vddd*(1-force)*(1-sleep)}
vground requestg 0 {vddd*(1-force)*(1-sleep)}
vsleep requests 0 {vddd*sleep}

* chopper phases as the controller makes them: chop clk/64, one clk with both phases low at each
* change. phase is the one held at the start, or frozen with chop=0. force mode and power-down leave
* them at rest in phase 1, so that the pair's gates never float
.param chop_run={chop*(1-force)*(1-sleep)} chop_tclk={1u/clk_mhz}
vchop1 requestc1 0 pulse({vddd*chop_first} {vddd*(chop_first*(1-chop_run) + (1-chop_first)*chop_run)}
+ {(32-chop_first)*chop_tclk} 1n 1n {(31+2*chop_first)*chop_tclk-1n} {64*chop_tclk})
vchop2 requestc2 0 pulse({vddd*(1-chop_first)} {vddd*((1-chop_first)*(1-chop_run) + chop_first*chop_run)}
+ {(31+chop_first)*chop_tclk} 1n 1n {(33-2*chop_first)*chop_tclk-1n} {64*chop_tclk})
rmux0 request0 mux_in0 1k
rmux1 request1 mux_in1 1k
rmux2 request2 mux_in2 1k
rmux3 request3 mux_in3 1k
rforce requestf force_in 1k
rdrive requestd drive_in 1k
rground requestg ground_in 1k
rsleep requests sleep_in 1k
rchop1 requestc1 chop_in1 1k
rchop2 requestc2 chop_in2 1k

* operating point
.include benches/guesses.inc

xdut node0 node1 node2 node3 pad mux_in0 mux_in1 mux_in2 mux_in3
+ force_in drive_in ground_in sleep_in chop_in1 chop_in2 vddd vdd 0 nentap_analog
