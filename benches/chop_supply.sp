nentap chop-mode supply current
.param sel=0 force=0 sleep=0 node0={vdd/4} node1=0.3 node2=0.6 node3=0.9 chop=1 phase=1 clk_mhz=10
.include benches/fixture.inc

* output at mid-supply with the string alone, as the quiescent deck, averaged over one whole chop
* period after 4 us, so that the phase drivers' charge is counted once per period
.param period={64u/clk_mhz}
.csparam period={period}

.control
save vsupply#branch
let tstop = 4u + period
let tmax = period/64
tran 10n $&tstop 0 $&tmax
let start = 4u
meas tran idd avg i(vsupply) from=$&start to=$&tstop
let idd_ua = -1e6*idd
echo "idd_ua = $&idd_ua"
.endc
.end
