nentap operating point check
.param sel=0 force=0 sleep=0 node0={vdd/4} node1=0.3 node2=0.6 node3=0.9 chop=0 phase=1 clk_mhz=10
.include benches/fixture.inc

* the quiescent deck's state, solved in the fixture's way and again in another, and compared node
* by node in nentap_measure.op_compare
.param period={64u/clk_mhz}
.csparam period={period}

.control
let tstop = 4u + period
let tmax = period/64
set stop = "$&tstop"
set step = "$&tmax"

* the fixture's way, then gmin stepping alone without Newton's first try
op
print all > newton.txt
optran 0 1 0 0 1u 0
op
print all > gmin.txt

* chop on, started in either phase and averaged over the last whole period. reset drops the save
* list, so it is given again for each run
optran 1 0 0 0 1u 0
set wr_vecnames
alterparam chop=1
reset
save pad xdut.mux_out xdut.fb xdut.x xdut.xbuffer.vgn xdut.vbp xdut.vbn xdut.xbias.core_n
+ xdut.xbias.core_p xdut.xbuffer.diode xdut.xbuffer.xinput.tail xdut.xbuffer.xinput.mirror
+ xdut.xbuffer.xinput.source1 xdut.xbuffer.xinput.source2 xdut.xbuffer.xinput.branch1
+ xdut.xbuffer.xinput.branch2 xdut.xbuffer.xinput.gate1 xdut.xbuffer.xinput.gate2
+ xdut.xbuffer.xoutput.vgp xdut.xbuffer.xoutput.vgpr xdut.xbuffer.xoutput.dr
+ xdut.xbuffer.xoutput.g20 xdut.xbuffer.xoutput.cz xdut.xstring.sw xdut.xdetect.sense xdut.hold
+ xdut.xbuffer.xready.ok xdut.phase1 xdut.phase2 xdut.xchop.q xdut.xchop.qb
tran 10n $stop 0 $step
wrdata phase1.txt all
alterparam phase=2
reset
save pad xdut.mux_out xdut.fb xdut.x xdut.xbuffer.vgn xdut.vbp xdut.vbn xdut.xbias.core_n
+ xdut.xbias.core_p xdut.xbuffer.diode xdut.xbuffer.xinput.tail xdut.xbuffer.xinput.mirror
+ xdut.xbuffer.xinput.source1 xdut.xbuffer.xinput.source2 xdut.xbuffer.xinput.branch1
+ xdut.xbuffer.xinput.branch2 xdut.xbuffer.xinput.gate1 xdut.xbuffer.xinput.gate2
+ xdut.xbuffer.xoutput.vgp xdut.xbuffer.xoutput.vgpr xdut.xbuffer.xoutput.dr
+ xdut.xbuffer.xoutput.g20 xdut.xbuffer.xoutput.cz xdut.xstring.sw xdut.xdetect.sense xdut.hold
+ xdut.xbuffer.xready.ok xdut.phase1 xdut.phase2 xdut.xchop.q xdut.xchop.qb
tran 10n $stop 0 $step
wrdata phase2.txt all
.endc
.end
