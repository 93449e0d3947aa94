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
rmux0 request0 mux_in0 1k
rmux1 request1 mux_in1 1k
rmux2 request2 mux_in2 1k
rmux3 request3 mux_in3 1k
rforce requestf force_in 1k
rdrive requestd drive_in 1k
rground requestg ground_in 1k
rsleep requests sleep_in 1k

* the live bias and a pad near mid-supply as the first guess: from ngspice's own guess the operating
* point of some mismatch samples ends in a singular string and fails to converge
.nodeset v(xdut.xbias.core_n)=0.8 v(xdut.xbias.core_p)={vdd-0.9} v(xdut.vbp)={vdd-0.9} v(xdut.vbn)=0.8
+ v(pad)={vdd/2} v(xdut.fb)={vdd/4}

xdut node0 node1 node2 node3 pad mux_in0 mux_in1 mux_in2 mux_in3
+ force_in drive_in ground_in sleep_in vddd vdd 0 nentap_analog
