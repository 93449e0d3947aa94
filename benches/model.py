#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nentap_measure import model_fit as fit  # noqa: E402
from nentap_measure.netlist import NetlistError  # noqa: E402
from nentap_measure.ngspice import SimulationError, command_paths, run_batch  # noqa: E402
from nentap_measure.output_bias import current_vector, find_devices  # noqa: E402

MODEL = ROOT / "model" / "nentap_buffer.va"
FIXTURE = ROOT / "benches" / "fixture.inc"
BUFFER = ROOT / "cells" / "nentap_buffer.spice"
ANALOG = ROOT / "cells" / "nentap_analog.spice"

COMMON_MODE = 0.75
PROBE_HZ = 1e6
LOOP_SWEEP = "dec 50 10 1e9"
SLOPE_SPAN = 5e-3
RAIL_HEADROOM = (0.2, 1.0)
GATES_ON_MUX_OUT = 5
PAD_SHARES = (0.25, 0.75)
WAKE_AT = 1e-6
ASLEEP_ITERATIONS = 5000

# chop mode at the fixture's clk, fch = clk/64
CHOP_CLK_MHZ = 10
CHOP_DIVIDE = 64
CHOP_PERIODS = (1, 2)
CHOP_SETTLED = 5e-6
CHOP_STEP = 20e-9

# the smoothing width of the model's switches and the averaging time of its chopper phase belong to
# the model, not to the circuit
UNFITTED = {"switch_width", "t_chop"}

NGSPICE_FAILURES = re.compile(r"error|fatal|failed|abort|interrupted|singular|too small|no such|"
                              r"not found|unable to|unknown subckt|undefined|too (few|many) parameters|"
                              r"transient op", re.IGNORECASE)


def failures(log):
    # notes and warnings are not failures, but a transient operating point is, since it can end with
    # nodes still moving
    return [line for line in log.splitlines()
            if NGSPICE_FAILURES.search(line)
            and (not line.startswith(("figure ", "Warning:", "Note:")) or "transient op" in line.lower())]


def deck(title, header, netlist, body, control, preload=()):
    return "\n".join([
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        body.strip("\n"),
        "",
        *fit.control_block(control, preload),
    ])


def simulate(folder, name, text, names=()):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = run_batch(path, folder, failures)
    return fit.read_figures(log, names)


def susceptance(source, name, quiet=()):
    silence = "".join(f"alter @{other}[acmag] = 0\n" for other in quiet)
    return f"""{silence}alter @{source}[acmag] = 1
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let {name} = imag(-i({source}))
echo "figure {name} = $&{name}"
"""


# output cell

OUTPUT_BODY = """
vsupply vdd 0 {vdd}
vcell vdd_cell 0 {vdd}
xbias vbp vbn 0 vdd vdd 0 nentap_bias
xout vgn x drive_on drive_onb 0 vdd diode vbp vbn vdd_cell 0 nentap_output

* drive on, the level shifters' outputs through 1 kohm
vdrive drive_source 0 {vdd}
rdrive drive_source drive_on 1k
rdriveb drive_onb 0 1k

vg vgn 0 dc %(vgn)s ac 0
vx x 0 dc {vdd/2} ac 0
"""


def output_quiescent(folder, header, netlist):
    control = """dc vg 0.1 1.5 2m
wrdata output_sweep.txt i(vx) i(vcell)"""
    simulate(folder, "output_sweep", deck("nentap_output gate sweep", header, netlist,
                                          OUTPUT_BODY % {"vgn": 0.7}, control))
    sweep = fit.read_wrdata(folder / "output_sweep.txt")
    gate, delivered = sweep["v-sweep"], sweep["i(vx)"]

    # current delivered into x falls as the gate rises
    vgn0 = fit.crossing(gate, delivered)
    gm2 = -fit.slope_at(gate, delivered, vgn0, 2 * SLOPE_SPAN)
    if gm2 <= 0:
        raise fit.FitError(f"output stage transconductance is {gm2:g} S, not positive")
    return vgn0, gm2


def output_point(folder, header, netlist, vgn0, vgn_low, vgn_high):
    found = find_devices(netlist.read_text())
    probes = [current_vector("xout", device, model) for device, model in found["mn"]]
    echoes = "\n".join(f"let mn{index} = {vector}\necho \"figure mn{index} = $&mn{index}\""
                       for index, vector in enumerate(probes))
    control = f"""op
let vdd_now = v(vdd)
set vdd_value = $&vdd_now
let cell = -i(vcell)
echo "figure cell = $&cell"
{echoes}

* output resistance about mid-supply
let low = vdd_now/2 - 0.2
let high = vdd_now/2 + 0.2
dc vx $&low $&high 5m
wrdata output_ro.txt i(vx)

{susceptance("vg", "input_b")}
let forward = i(vx)
let forward_re = real(forward)
let forward_im = imag(forward)
echo "figure forward_re = $&forward_re"
echo "figure forward_im = $&forward_im"
{susceptance("vx", "output_b", ["vg"])}

* rail limits at the gate levels that the input stage reaches
alter vg dc = {vgn_low:.6g}
dc vx 0 $vdd_value 10m
wrdata output_source.txt i(vx)
alter vg dc = {vgn_high:.6g}
dc vx 0 $vdd_value 10m
wrdata output_sink.txt i(vx)"""
    names = ["cell", "input_b", "output_b", "forward_re", "forward_im"]
    names += [f"mn{index}" for index in range(len(probes))]
    figures = simulate(folder, "output_point", deck("nentap_output at its quiescent point", header,
                                                   netlist, OUTPUT_BODY % {"vgn": f"{vgn0:.6g}"},
                                                   control), names)

    iq = sum(figures[f"mn{index}"] for index in range(len(probes)))
    if iq <= 0:
        raise fit.FitError(f"Mn carries {iq:g} A at the quiescent point")

    sweep = fit.read_wrdata(folder / "output_ro.txt")
    centre = float(sweep["v-sweep"][len(sweep["v-sweep"]) // 2])
    conductance = -fit.slope_at(sweep["v-sweep"], sweep["i(vx)"], centre, 0.1)
    if conductance <= 0:
        raise fit.FitError(f"output conductance is {conductance:g} S, not positive")

    source = fit.read_wrdata(folder / "output_source.txt")
    sink = fit.read_wrdata(folder / "output_sink.txt")
    vdd = float(source["v-sweep"][-1])
    low, high = RAIL_HEADROOM
    sourced = [interpolate(source["v-sweep"], source["i(vx)"], vdd - headroom)
               for headroom in (low, high)]
    sunk = [-interpolate(sink["v-sweep"], sink["i(vx)"], headroom) for headroom in (low, high)]
    isource, vsource = fit.tanh_limit(low, sourced[0], high, sourced[1])
    isink, vsink = fit.tanh_limit(low, sunk[0], high, sunk[1])

    # delivered current falls as the gate rises, so the forward admittance is -gm2 and its lag
    forward = complex(figures["forward_re"], figures["forward_im"])
    fp2 = fit.lag_pole(PROBE_HZ, -forward)
    return {"ro2": 1 / conductance, "iq": iq, "fp2": fp2, "cell_current": figures["cell"],
            "input_c": capacitance(figures["input_b"]), "output_c": capacitance(figures["output_b"]),
            "isource": isource, "vsource": vsource, "isink": isink, "vsink": vsink}


def capacitance(susceptance):
    return fit.capacitance(PROBE_HZ, 1j * susceptance)


def interpolate(x, y, at):
    if not x[0] <= at <= x[-1]:
        raise fit.FitError(f"{at:g} lies outside the sweep from {x[0]:g} to {x[-1]:g}")
    return float(np.interp(at, x, y))


# input stage

# overdrive of the pair for the output sweeps at full tail current; at 0.5 V the starved side's nodes
# are held by leakage alone and ngspice finds no operating point at ss, -40 C
STEER = 0.35


def stage_body(vgn0, phase):
    """The input stage on the bias with its chopper held in one phase; the branch that is the mirror's
    diode follows the phase."""
    diode, other = ("branch1", "branch2") if phase == 1 else ("branch2", "branch1")
    chop1, chop2 = ("{vdd}", "0") if phase == 1 else ("0", "{vdd}")
    return f"""
vsupply vdd 0 {{vdd}}
vstage vdd_stage 0 {{vdd}}
xbias vbp vbn 0 vdd vdd 0 nentap_bias
xinput inp inn vgn chop1 chop2 0 vbp vbn vdd_stage 0 nentap_input_stage
vchop1 chop1 0 {chop1}
vchop2 chop2 0 {chop2}

vinp inp 0 dc {COMMON_MODE} ac 0
vinn inn 0 dc {COMMON_MODE} ac 0
vo vgn 0 dc {vgn0:.6g} ac 0

* with the pair steered away from the mirror's diode its gate and cascodes are held by leakage alone,
* and at ss, -40 C ngspice finds no operating point there from its own first guess
.nodeset v(xinput.mirror)=0.65 v(xinput.{diode})=0.65 v(xinput.{other})={vgn0:.6g}
+ v(xinput.source1)=0.11 v(xinput.source2)=0.11 v(xinput.drain1)=1.08 v(xinput.drain2)=1.08
+ v(xinput.tail)=2.06
"""


def input_stage(folder, header, netlist, vgn0):
    body = stage_body(vgn0, 1)
    control = f"""op
let vdd_now = v(vdd)
set vdd_value = $&vdd_now
let bias = -i(vsupply)
let tail = -i(vstage)
echo "figure bias = $&bias"
echo "figure tail = $&tail"

* pair transfer with the gate of Mn at its quiescent level
{pair_sweeps("input_pair")}

* output resistance, and how far the output can swing at full tail current
dc vo {vgn0 - 0.2:.6g} {vgn0 + 0.2:.6g} 5m
wrdata input_ro.txt i(vo)
alter vinp dc = {COMMON_MODE - STEER:g}
dc vo {vgn0:.6g} $vdd_value 5m
wrdata input_high.txt i(vo)
alter vinp dc = {COMMON_MODE + STEER:g}
dc vo 0 {vgn0:.6g} 5m
wrdata input_low.txt i(vo)
alter vinp dc = {COMMON_MODE:g}
op

{susceptance("vo", "output_b")}
{susceptance("vinp", "inp_b", ["vo"])}
{susceptance("vinn", "inn_b", ["vinp"])}
"""
    figures = simulate(folder, "input_stage",
                       deck("nentap_input_stage", header, netlist, body, control),
                       ["bias", "tail", "output_b", "inp_b", "inn_b"])

    # pair transfer with the chopper held in phase 2, from a first guess in that phase
    simulate(folder, "input_stage_phase2",
             deck("nentap_input_stage", header, netlist, stage_body(vgn0, 2),
                  pair_sweeps("input_pair_phase2")))

    vos, gm1, itail = pair_transfer(folder, "input_pair")
    vos_phase2, _, _ = pair_transfer(folder, "input_pair_phase2")

    sweep = fit.read_wrdata(folder / "input_ro.txt")
    conductance = -fit.slope_at(sweep["v-sweep"], sweep["i(vo)"], vgn0, 0.1)
    if conductance <= 0:
        raise fit.FitError(f"input stage output conductance is {conductance:g} S, not positive")

    # the gate of Mn swings out from its quiescent level to where the stage's current has halved;
    # further out the pair's drain junctions conduct, so only the first crossing counts
    high = fit.read_wrdata(folder / "input_high.txt")
    low = fit.read_wrdata(folder / "input_low.txt")
    vgn_high = fit.crossing(high["v-sweep"], high["i(vo)"], itail / 2)
    vgn_low = fit.crossing(low["v-sweep"][::-1], low["i(vo)"][::-1], -itail / 2)
    return {"gm1": gm1, "itail": itail, "vos": vos, "vos_phase2": vos_phase2, "ro1": 1 / conductance,
            "bias_current": figures["bias"], "tail_current": figures["tail"],
            "output_c": capacitance(figures["output_b"]), "inp_c": capacitance(figures["inp_b"]),
            "inn_c": capacitance(figures["inn_b"]),
            "vgn_low": vgn_low, "vgn_high": vgn_high}


def pair_sweeps(name):
    """Sweeps of inp outward from the balanced pair, each half from the operating point at
    balance: a sweep that starts with the pair steered hard to one side leaves the other side's
    cascode and mirror nodes to leakage, where ngspice finds no operating point at ss, -40 C."""
    return f"""dc vinp {COMMON_MODE:g} {COMMON_MODE - 0.5:g} -1m
wrdata {name}_low.txt i(vo)
dc vinp {COMMON_MODE:g} {COMMON_MODE + 0.5:g} 1m
wrdata {name}_high.txt i(vo)
"""


def pair_transfer(folder, name):
    """(offset, gm1, itail) of a sweep of inp; the current delivered into vgn falls as inp rises in
    either chopper phase, because phase 2 crosses the inputs and the mirror together."""
    low = fit.read_wrdata(folder / f"{name}_low.txt")
    high = fit.read_wrdata(folder / f"{name}_high.txt")
    sweep = np.concatenate([low["v-sweep"][:0:-1], high["v-sweep"]])
    delivered = np.concatenate([low["i(vo)"][:0:-1], high["i(vo)"]])
    if np.any(np.diff(sweep) <= 0):
        raise fit.FitError(f"{name}: the two halves of the sweep do not join at balance")
    differential = sweep - COMMON_MODE
    vos = fit.crossing(differential, delivered)
    gm1 = -fit.slope_at(differential, delivered, vos, SLOPE_SPAN)
    if gm1 <= 0:
        raise fit.FitError(f"{name}: input pair transconductance is {gm1:g} S, not positive")
    if not delivered[0] > 0 > delivered[-1]:
        raise fit.FitError(f"{name}: the pair does not steer its tail current both ways")
    return vos, gm1, (delivered[0] - delivered[-1]) / 2


# passives and switches

def miller(folder, header, netlist, vgn0):
    body = f"""
xmiller vgn x 0 nentap_miller
va vgn 0 dc {vgn0:.6g} ac 0
vb x 0 dc {{vdd/2}} ac 0
"""
    control = f"""op
alter @va[acmag] = 1
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let series = i(vb)
let shunt_vgn = -i(va) - series
let series_re = real(series)
let series_im = imag(series)
let vgn_b = imag(shunt_vgn)
echo "figure series_re = $&series_re"
echo "figure series_im = $&series_im"
echo "figure vgn_b = $&vgn_b"
alter @va[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let x_b = imag(-i(vb))
echo "figure x_b = $&x_b"
"""
    figures = simulate(folder, "miller", deck("nentap_miller", header, netlist, body, control),
                       ["series_re", "series_im", "vgn_b", "x_b"])
    series = complex(figures["series_re"], figures["series_im"])
    rz, cc = fit.series_rc(PROBE_HZ, 1 / series)

    # the series branch carries the current into x when x alone is driven, less its own
    return {"rz": rz, "cc": cc, "vgn_c": capacitance(figures["vgn_b"]),
            "x_c": capacitance(figures["x_b"] - series.imag)}


def protect(folder, header, netlist):
    body = """
vsupply vdd 0 {vdd}
xprotect x pad vdd 0 nentap_pad_protect
vpad pad 0 dc {vdd/2} ac 0
ix 0 x dc 0
"""
    control = f"""dc ix -500u 500u 50u
let drop = v(x) - v(pad)
wrdata protect_rs.txt drop
alter ix dc = 0
op
{susceptance("vpad", "pad_b")}
"""
    figures = simulate(folder, "protect",
                       deck("nentap_pad_protect", header, netlist, body, control), ["pad_b"])
    sweep = fit.read_wrdata(folder / "protect_rs.txt")
    rs = fit.slope_at(sweep["i-sweep"], sweep["drop"], 0.0, 500e-6)
    if rs <= 0:
        raise fit.FitError(f"series resistance is {rs:g} ohm, not positive")
    return {"rs": rs, "pad_c": capacitance(figures["pad_b"])}


def string(folder, header, netlist):
    body = f"""
vsupply vdd 0 {{vdd}}
xstring pad fb ground_on 0 nentap_string
vground ground_on 0 {{vdd}}
vpad pad 0 dc {2 * COMMON_MODE:g} ac 0
ifb 0 fb dc 0 ac 0
"""
    control = f"""op
let vdd_now = v(vdd)
set vdd_value = $&vdd_now
let current = -i(vpad)
let pad_v = v(pad)
let fb_v = v(fb)
let sw_v = v(xstring.sw)
echo "figure current = $&current"
echo "figure pad_v = $&pad_v"
echo "figure fb_v = $&fb_v"
echo "figure sw_v = $&sw_v"
alter @ifb[acmag] = 1
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let fb_b = imag(1/v(fb))
echo "figure fb_b = $&fb_b"

* ground leg open, pad at vdd
alter @ifb[acmag] = 0
alter vground dc = 0
alter vpad dc = $vdd_value
op
let off_current = -i(vpad)
let off_sw_v = v(xstring.sw)
echo "figure off_current = $&off_current"
echo "figure off_sw_v = $&off_sw_v"
"""
    figures = simulate(folder, "string", deck("nentap_string", header, netlist, body, control),
                       ["current", "pad_v", "fb_v", "sw_v", "fb_b", "off_current", "off_sw_v"])
    current = figures["current"]
    if current <= 0 or figures["off_sw_v"] <= 0:
        raise fit.FitError(f"string current {current:g} A, open switch at {figures['off_sw_v']:g} V")
    return {"rf": (figures["pad_v"] - figures["fb_v"]) / current,
            "rg": (figures["fb_v"] - figures["sw_v"]) / current,
            "ron_ground": figures["sw_v"] / current,
            "goff_ground": abs(figures["off_current"]) / figures["off_sw_v"],
            "fb_c": capacitance(figures["fb_b"])}


def tgate(folder, header, netlist):
    body = f"""
vsupply vdd 0 {{vdd}}
xgate a b on onb vdd 0 nentap_tgate
von on 0 {{vdd}}
vonb onb 0 0
va a 0 dc {COMMON_MODE} ac 0
vb b 0 dc {COMMON_MODE} ac 0
"""
    control = f"""op
let vdd_now = v(vdd)
set vdd_value = $&vdd_now
dc vb {COMMON_MODE - 0.02:g} {COMMON_MODE + 0.02:g} 2m
wrdata tgate_on.txt i(vb)

* off, the far side at vdd as the pad can be in force mode
alter von dc = 0
alter vonb dc = $vdd_value
alter va dc = $vdd_value
op
let off_current = -i(va)
echo "figure off_current = $&off_current"
alter va dc = {COMMON_MODE}
op
{susceptance("vb", "off_b")}
echo "figure vdd = $vdd_value"
"""
    figures = simulate(folder, "tgate", deck("nentap_tgate", header, netlist, body, control),
                       ["off_current", "off_b", "vdd"])
    sweep = fit.read_wrdata(folder / "tgate_on.txt")
    conductance = -fit.slope_at(sweep["v-sweep"], sweep["i(vb)"], COMMON_MODE, 0.02)
    if conductance <= 0:
        raise fit.FitError(f"gate conductance is {conductance:g} S, not positive")
    return {"ron_gate": 1 / conductance,
            "goff_gate": abs(figures["off_current"]) / (figures["vdd"] - COMMON_MODE),
            "off_c": capacitance(figures["off_b"])}


# closed loop, transistors and model in the same fixture

LOAD = """
.param sel=0 force=0 sleep=0 node0=%(node)g node1=0.3 node2=0.6 node3=0.9
.param chop=%(chop)d phase=%(phase)d clk_mhz=%(clk_mhz)g
rload pad mid 10k
vmid mid 0 {vdd/2}
cload pad 0 50p
"""

LOOP_CONTROL = f"""op
let supply = -i(vsupply)
echo "figure supply = $&supply"
alter @vnode0[acmag] = 1
ac {LOOP_SWEEP}
wrdata %(name)s.txt v(pad)
"""


def load(chop=0, phase=1):
    return LOAD % {"node": COMMON_MODE, "chop": chop, "phase": phase, "clk_mhz": CHOP_CLK_MHZ}


def closed_loop(folder, header, netlist, name, fixture, phase=1, preload=()):
    body = load(phase=phase) + fixture
    figures = simulate(folder, name, deck(f"nentap closed loop, {name}", header, netlist, body,
                                          LOOP_CONTROL % {"name": name}, preload), ["supply"])
    data = fit.read_wrdata(folder / f"{name}.txt")
    return fit.bandwidth_3db(data["frequency"], data["v(pad)"]), figures["supply"]


def chopped(folder, header, netlist, fixture):
    """The transistors' mux_out less fb in chop mode, averaged over whole chop periods once the loop
    has settled."""
    period = CHOP_DIVIDE / (CHOP_CLK_MHZ * 1e6)
    settle, averaged = CHOP_PERIODS
    control = f"""tran {CHOP_STEP:g} {(settle + averaged) * period:.9g} 0 {CHOP_STEP:g}
let input = v(xdut.mux_out) - v(xdut.fb)
wrdata chop_transistor.txt input
"""
    simulate(folder, "chop_transistor", deck("nentap closed loop in chop mode", header, netlist,
                                             load(chop=1) + fixture, control))
    data = fit.read_wrdata(folder / "chop_transistor.txt")
    time, value = data["time"], data["input"]

    # the last period against the one before it
    last = fit.period_average(time, value, period, 1)
    before = fit.period_average(time, value, period, 1, end=time[-1] - period)
    if abs(last - before) > CHOP_SETTLED:
        raise fit.FitError(f"the average of mux_out less fb moves by {(last - before) * 1e6:.3g} uV "
                           "from one chop period to the next")
    return fit.period_average(time, value, period, averaged)


# power-down, transistors and model in the same fixture

# In power-down the pair's tail and drains, mux_out and an open pad are held by leakage alone, and at
# ss, -40 C Newton's method needs 700 to 1,000 iterations from the fixture's guesses, against the
# default limit of 100. The limit is raised for these decks only.
ASLEEP = f"""
.param sel=0 force=0 sleep=1 node0={COMMON_MODE} node1=0.3 node2=0.6 node3=0.9
.param chop=0 phase=1 clk_mhz={CHOP_CLK_MHZ}
.options itl1={ASLEEP_ITERATIONS}
"""


def hold(name, vector):
    """The mean of a vector over the second half of a transient from the operating point, which
    shows that the state holds."""
    return f"""tran 20n 10u
meas tran {name} avg {vector} from=5u to=10u"""


def asleep(folder, header, netlist, name, fixture, preload=()):
    supply_control = f"""{hold("supply", "i(vsupply)")}
let supply_off = -supply
echo "figure supply_off = $&supply_off"
"""
    supply = simulate(folder, f"{name}_supply",
                      deck(f"nentap in power-down, {name}, pad open", header, netlist,
                           ASLEEP + fixture, supply_control, preload), ["supply_off"])

    # the pad held at two levels, one transient each
    steps = []
    for index, share in enumerate(PAD_SHARES):
        steps.append(f"""alterparam pad_share = {share}
reset
{hold(f"out{index}", "i(vpad)")}
meas tran level{index} avg v(pad) from=5u to=10u
let into{index} = -out{index}
echo "figure pad{index} = $&into{index}"
echo "figure pad{index}_v = $&level{index}"
""")
    pad_body = ASLEEP + fixture + ".param pad_share=0.5\nvpad pad 0 {pad_share*vdd}\n"
    names = [f"pad{index}{suffix}" for index in range(len(PAD_SHARES)) for suffix in ("", "_v")]
    pad = simulate(folder, f"{name}_pad",
                   deck(f"nentap in power-down, {name}, pad held", header, netlist, pad_body,
                        "\n".join(steps), preload), names)
    return {"supply": supply["supply_off"],
            "pad": [(pad[f"pad{index}_v"], pad[f"pad{index}"]) for index in range(len(PAD_SHARES))]}


# The deck starts in power-down, the state that the fixture's guesses are made for. Its own sources
# then raise the requests of measure mode on node 0 through 1 ohm, over the fixture's 1 kohm, before
# the wake, so that the ready signal alone sets the delay.
WAKE = ASLEEP + f"""%(fixture)s
vrequest request 0 pwl(0 0 {WAKE_AT / 2:g} 0 {WAKE_AT / 2 + 1e-9:g} {{vddd}})
rrequest0 request mux_in0 1
rrequestd request drive_in 1
rrequestg request ground_in 1
vwake wake 0 pwl(0 {{vddd}} {WAKE_AT:g} {{vddd}} {WAKE_AT + 1e-9:g} 0)
rwake wake sleep_in 1
"""


def wake(folder, header, netlist, fixture):
    control = f"""tran 2n {WAKE_AT + 5e-6:g}
meas tran asleep_until when v(sleep_in)={{vddd/2}} fall=1
meas tran enabled_at when v(xdut.xbuffer.drive_en)={{vdd/2}} rise=1
let ready = enabled_at - asleep_until
echo "figure ready = $&ready"
"""
    figures = simulate(folder, "wake_transistor",
                       deck("nentap waking from power-down", header, netlist,
                            WAKE % {"fixture": fixture}, control), ["ready"])
    if not figures["ready"] > 0:
        raise fit.FitError(f"the drive turns on {figures['ready']:g} s after the wake")
    return figures["ready"]


def model_parameters(blocks, loads):
    output, stage, compensation = blocks["output"], blocks["input"], blocks["miller"]
    parameters = {
        "ron_gate": blocks["tgate"]["ron_gate"],
        "goff_gate": blocks["tgate"]["goff_gate"],
        "ron_ground": blocks["string"]["ron_ground"],
        "goff_ground": blocks["string"]["goff_ground"],
        "gm1": stage["gm1"],
        "itail": stage["itail"],
        "ro1": stage["ro1"],
        "vos": stage["vos"],
        "vos_phase2": stage["vos_phase2"],
        "vos_chop": blocks["chop"],
        "c_mux": stage["inp_c"] + GATES_ON_MUX_OUT * blocks["tgate"]["off_c"]
                 + loads.get("mux_out", 0.0),
        "c_fb": stage["inn_c"] + blocks["string"]["fb_c"] + loads.get("fb", 0.0),
        "c_vgn": stage["output_c"] + output["input_c"] + compensation["vgn_c"]
                 + loads.get("vgn", 0.0),
        "cc": compensation["cc"],
        "rz": compensation["rz"],
        "gm2": blocks["gm2"],
        "ro2": output["ro2"],
        "vgn0": blocks["vgn0"],
        "fp2": output["fp2"],
        "iq": output["iq"],
        "isource": output["isource"],
        "vsource": output["vsource"],
        "isink": output["isink"],
        "vsink": output["vsink"],
        "c_x": output["output_c"] + compensation["x_c"] + loads.get("x", 0.0),
        "rs": blocks["protect"]["rs"],
        "c_pad": blocks["protect"]["pad_c"] + blocks["tgate"]["off_c"] + loads.get("pad", 0.0),
        "rf": blocks["string"]["rf"],
        "rg": blocks["string"]["rg"],
        "isupply": stage["bias_current"] + stage["tail_current"] + output["cell_current"] - output["iq"],
        "isupply_off": blocks["asleep"]["supply"],
        "gpad_off": fit.leak_conductance(*blocks["asleep"]["pad"][0], *blocks["asleep"]["pad"][1]),
        "t_ready": blocks["ready"],
    }
    negative = [key for key, value in parameters.items() if value < 0 and not key.startswith("vos")]
    if negative:
        raise fit.FitError(f"negative parameters: {', '.join(negative)}")
    return parameters


# printed in engineering units
FIGURES = {
    "gm1": ("gm1_us", 1e6), "itail": ("itail_ua", 1e6), "ro1": ("ro1_mohm", 1e-6),
    "vos": ("offset_mv", 1e3), "vos_phase2": ("offset_phase2_mv", 1e3), "vos_chop": ("offset_chop_uv", 1e6),
    "c_mux": ("c_mux_ff", 1e15), "c_fb": ("c_fb_ff", 1e15),
    "c_vgn": ("c_vgn_ff", 1e15), "cc": ("cc_pf", 1e12), "rz": ("rz_kohm", 1e-3),
    "gm2": ("gm2_us", 1e6), "ro2": ("ro2_kohm", 1e-3), "vgn0": ("vgn0_v", 1.0),
    "fp2": ("fp2_mhz", 1e-6), "iq": ("iq_ua", 1e6),
    "isource": ("isource_ma", 1e3), "vsource": ("vsource_v", 1.0), "isink": ("isink_ma", 1e3),
    "vsink": ("vsink_v", 1.0), "c_x": ("c_x_ff", 1e15), "rs": ("rs_ohm", 1.0),
    "c_pad": ("c_pad_ff", 1e15), "rf": ("rf_kohm", 1e-3), "rg": ("rg_kohm", 1e-3),
    "ron_gate": ("ron_gate_ohm", 1.0), "goff_gate": ("goff_gate_ps", 1e12),
    "ron_ground": ("ron_ground_ohm", 1.0), "goff_ground": ("goff_ground_ps", 1e12),
    "isupply": ("isupply_ua", 1e6), "isupply_off": ("isupply_off_na", 1e9),
    "gpad_off": ("gpad_off_ps", 1e12), "t_ready": ("t_ready_us", 1e6),
}


def corner():
    values = {"corner": os.environ.get("SIGNOFF_CORNER"), "process": os.environ.get("SIGNOFF_PROCESS")}
    for key in ("vdd", "vddd", "temp"):
        try:
            values[key] = float(os.environ[f"SIGNOFF_{key.upper()}"])
        except (KeyError, ValueError):
            raise fit.FitError(f"SIGNOFF_{key.upper()} is not set to a number") from None
    missing = [key for key, value in values.items() if value is None]
    if missing:
        raise fit.FitError(f"SIGNOFF_{missing[0].upper()} is not set")
    return values


def main():
    try:
        header, netlist, folder = command_paths()
    except SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    try:
        where = corner()
        loads = fit.wire_loads(BUFFER.read_text(), "nentap_buffer")
        loads.update(fit.wire_loads(ANALOG.read_text(), "nentap_analog"))

        blocks = {}
        blocks["vgn0"], blocks["gm2"] = output_quiescent(folder, header, netlist)
        blocks["input"] = input_stage(folder, header, netlist, blocks["vgn0"])
        blocks["output"] = output_point(folder, header, netlist, blocks["vgn0"],
                                        blocks["input"]["vgn_low"], blocks["input"]["vgn_high"])
        blocks["miller"] = miller(folder, header, netlist, blocks["vgn0"])
        blocks["protect"] = protect(folder, header, netlist)
        blocks["string"] = string(folder, header, netlist)
        blocks["tgate"] = tgate(folder, header, netlist)
        fixture = fit.read_fixture(FIXTURE)
        blocks["asleep"] = asleep(folder, header, netlist, "asleep_transistor", fixture)
        blocks["ready"] = wake(folder, header, netlist, fixture)
        blocks["chop"] = chopped(folder, header, netlist, fixture)
        parameters = model_parameters(blocks, loads)
        unset = fit.parameter_names(MODEL.read_text()) - UNFITTED - set(parameters)
        if unset:
            raise fit.FitError(f"no block simulation sets {', '.join(sorted(unset))}")

        osdi = fit.compile_model(MODEL, folder)
        bw_transistor, supply_transistor = closed_loop(folder, header, netlist, "loop_transistor",
                                                       fixture)
        instance = fit.instance_line("nbuffer", parameters)
        model_deck = fit.model_fixture(fixture, instance) + f".model nentap_model {fit.MODULE}\n"
        bw_model, supply_model = closed_loop(folder, header, netlist, "loop_model", model_deck,
                                             preload=[f"pre_osdi {osdi}"])
        error = fit.error_pct(bw_transistor, bw_model)

        # chopper held in phase 2
        bw_transistor2, _ = closed_loop(folder, header, netlist, "loop_phase2_transistor", fixture,
                                        phase=2)
        bw_model2, _ = closed_loop(folder, header, netlist, "loop_phase2_model", model_deck, phase=2,
                                   preload=[f"pre_osdi {osdi}"])
        error2 = fit.error_pct(bw_transistor2, bw_model2)

        asleep_model = asleep(folder, header, netlist, "asleep_model", model_deck,
                              preload=[f"pre_osdi {osdi}"])
        fit.write_parameters(folder / "parameters.json", where, parameters)
    except (OSError, NetlistError, SimulationError, fit.FitError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    print(f"bw_transistor_hz = {bw_transistor:.6g}")
    print(f"bw_model_hz = {bw_model:.6g}")
    print(f"bw_error_pct = {error:.4g}")
    print(f"bw_transistor_phase2_hz = {bw_transistor2:.6g}")
    print(f"bw_model_phase2_hz = {bw_model2:.6g}")
    print(f"bw_error_phase2_pct = {error2:.4g}")
    print(f"idd_transistor_ua = {supply_transistor * 1e6:.6g}")
    print(f"idd_model_ua = {supply_model * 1e6:.6g}")

    # power-down, pad open for the supply and held at two levels for its own current
    print(f"idd_off_transistor_na = {blocks['asleep']['supply'] * 1e9:.6g}")
    print(f"idd_off_model_na = {asleep_model['supply'] * 1e9:.6g}")
    for index, ((level, transistor), (_, model)) in enumerate(zip(blocks["asleep"]["pad"],
                                                                   asleep_model["pad"])):
        print(f"vpad_off{index}_v = {level:.4g}")
        print(f"ipad_off{index}_transistor_na = {transistor * 1e9:.6g}")
        print(f"ipad_off{index}_model_na = {model * 1e9:.6g}")
    for key, value in parameters.items():
        name, scale = FIGURES[key]
        print(f"{name} = {value * scale:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
