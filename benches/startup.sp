nentap startup of the bias and the output cell after a supply ramp

vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vbias_meter supply bias_vdd 0
xbias vbp vbn 0 supply bias_vdd 0 nentap_bias

* mirror loads
xtail tail vbp supply supply sg13_hv_pmos w=20u l=2u ng=10
vtail_meter tail tail_load 0
xtail_load tail_load 0 0 rppd w=1u l=48u b=11
xsink_1 sink vbn 0 0 sg13_hv_nmos w=1u l=2u
xsink_2 sink vbn 0 0 sg13_hv_nmos w=1u l=2u
xsink_3 sink vbn 0 0 sg13_hv_nmos w=1u l=2u
vsink_meter sink_load sink 0
xsink_load supply sink_load supply rppd w=1u l=48u b=11

* amplifier in its loop, the output cell on its own meter
vout_meter supply out_vdd 0
xinput inp fb vgn on 0 0 vbp vbn supply 0 nentap_input_stage
xmiller vgn x 0 nentap_miller
xoutput vgn x on off 0 supply diode vbp vbn out_vdd 0 nentap_output
xprotect x pad supply 0 nentap_pad_protect
xstring pad fb on 0 nentap_string
ron supply on 1k
roff 0 off 1k
vnode node 0 0.75
rnode node inp 5k

.csparam ramp_time={ramp}

* the live state, found apart from the ramp; the bias lines are set as well, because without them the
* operating point fails to converge at tt and ngspice's fallback solves it with the ramp's 0 V supply
.nodeset v(xbias.core_n)=0.8 v(xbias.core_p)={vdd-0.9} v(vbp)={vdd-0.9} v(vbn)=0.8

.control
set num_threads=1
save supply tail sink pad vbias_meter#branch vtail_meter#branch vsink_meter#branch vout_meter#branch xbias.core_n

* live state
op
let ilive_ua = i(vbias_meter)*1e6
let live_gate = v(xbias.core_n)
let olive_ua = i(vout_meter)*1e6
echo "ilive_ua = $&ilive_ua"
echo "olive_ua = $&olive_ua"
set ilive = $&ilive_ua
set olive = $&olive_ua
if live_gate < 0.4
  echo "error: the operating point did not find the live state"
  quit 1
end

* supply ramp, the step capped at a three-thousandth of the ramp, and not below 100 ns for the fast one.
* with a thousandth ngspice's step control stalled on the bias core near 1.4 V of the slow ramp in some
* mismatch samples at the cold corners (timestep too small), a trap of the solver that moved from
* sample to sample
let tstop = ramp_time + 100e-6
let tail_start = tstop - 10e-6
let max_step = ramp_time/3000
if max_step < 100e-9
  let max_step = 100e-9
end
set tstop = $&tstop
set tail_start = $&tail_start
set ramp = $&ramp_time
set max_step = $&max_step
tran 1n $tstop 0 $max_step
meas tran ifinal avg i(vbias_meter) from=$tail_start to=$tstop
let ibias_ua = ifinal*1e6
echo "ibias_ua = $&ibias_ua"

* unit currents of the loads
meas tran itail avg i(vtail_meter) from=$tail_start to=$tstop
meas tran isink avg i(vsink_meter) from=$tail_start to=$tstop
meas tran vtail avg v(tail) from=$tail_start to=$tstop
meas tran vsink avg v(sink) from=$tail_start to=$tstop
let unit_p_ua = itail*1e6/10
let unit_n_ua = isink*1e6/3
echo "unit_p_ua = $&unit_p_ua"
echo "unit_n_ua = $&unit_n_ua"

* output cell current
meas tran ofinal avg i(vout_meter) from=$tail_start to=$tstop
let ioutput_ua = ofinal*1e6
echo "ioutput_ua = $&ioutput_ua"

* settled against live, both currents
let bias_ratio = ibias_ua/$ilive
let output_ratio = ioutput_ua/$olive
let time_us = 1e6
if bias_ratio > 0.9
  if bias_ratio < 1.1
    if output_ratio > 0.9
      if output_ratio < 1.1
        let band = abs(i(vbias_meter) - ifinal)/ifinal
        meas tran tlast when band=0.05 cross=LAST
        let output_band = abs(i(vout_meter) - ofinal)/ofinal
        meas tran olast when output_band=0.05 cross=LAST
        let time_us = (max(tlast, olast) - $ramp)*1e6
        if time_us < 0
          let time_us = 0
        end
      end
    end
  end
end
echo "time_us = $&time_us"
.endc
.end
