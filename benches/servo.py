#!/usr/bin/env python3
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BIAS = ROOT / "cells" / "nentap_bias.spice"

CELL = "nentap_output"
NET = "dr"
PROBE_NET = "dr_probe"
PROBE_SOURCES = ("vprobe", "iprobe")
SWEEP = "dec 50 1 10g"
FIGURES = ("dc_gain_db", "crossing_hz", "phase_margin_deg")
NGSPICE_FAILURES = re.compile(r"error|failed|abort|singular|too small|no such|not found",
                              re.IGNORECASE)


# the netlist helpers are shared with the output bias measurement
sys.path.insert(0, str(ROOT))
from nentap_measure.netlist import NetlistError, cell_bounds, logical_lines, nested, tokens_of  # noqa: E402
from nentap_measure.ngspice import SimulationError, command_paths, run_batch  # noqa: E402

ProbeError = NetlistError


def mos_nodes(tokens):
    if tokens[0][0].lower() not in "xm":
        return None
    names = [token for token in tokens if "=" not in token]
    if len(names) < 3:
        return None
    model = names[-1].lower()
    if "nmos" not in model and "pmos" not in model:
        return None
    nodes = names[1:-1]
    if len(nodes) != 4:
        raise ProbeError(f"{tokens[0]}: expected the pins d g s b, found {len(nodes)} nodes")
    return nodes


def split_gate_net(text, cell=CELL, net=NET, probe_net=PROBE_NET):
    groups = logical_lines(text)
    net = net.lower()
    probe_net = probe_net.lower()

    start, end = cell_bounds(groups, cell)

    # nets and device names in the body
    ports = [token.lower() for token in tokens_of(groups[start])[2:] if "=" not in token]
    nets = set(ports)
    names = set()
    for group in groups[start + 1:end]:
        tokens = tokens_of(group)
        if tokens and tokens[0][0] not in "*.":
            names.add(tokens[0].lower())
            nets.update(token.lower() for token in tokens[1:] if "=" not in token)
    if net not in nets:
        raise ProbeError(f"net {net} not found in {cell}")
    if probe_net in nets:
        raise ProbeError(f"net {probe_net} already exists in {cell}")
    taken = names.intersection(PROBE_SOURCES)
    if taken:
        raise ProbeError(f"{cell} already has a device named {', '.join(sorted(taken))}")

    # gates
    moved = []
    body = []
    for group, tokens, keyword, depth in nested(groups[start + 1:end]):
        nodes = mos_nodes(tokens) if tokens and depth == 0 and keyword[:1] not in "*." else None
        if nodes is None or nodes[1].lower() != net:
            body.extend(group)
            continue
        tokens[2] = probe_net
        body.append(" ".join(tokens))
        moved.append(tokens[0])
    if not moved:
        raise ProbeError(f"no MOS gate on net {net} in {cell}")

    probe = [
        f"{PROBE_SOURCES[0]} {net} {probe_net} dc 0 ac 0",
        f"{PROBE_SOURCES[1]} 0 {net} dc 0 ac 0",
    ]
    lines = [line for group in groups[:start + 1] for line in group]
    lines += body + probe
    lines += [line for group in groups[end:] for line in group]
    result = "\n".join(lines) + "\n"
    if result == text:
        raise ProbeError("the netlist is unchanged")
    return result, moved


def tian_control(node, vsource, isource, sweep=SWEEP):
    return f"""alter @{vsource}[acmag] = 1
alter @{isource}[acmag] = 0
ac {sweep}
let vx1 = v({node})
let ix1 = i({vsource})
set run1 = $curplot

alter @{vsource}[acmag] = 0
alter @{isource}[acmag] = 1
ac {sweep}
let t = -1/(1-1/(2*({{$run1}}.ix1*v({node})-{{$run1}}.vx1*i({vsource}))+{{$run1}}.vx1+i({vsource})))
let tdb = db(t)
let tph = 180/pi*cph(t)

let dc_gain_db = tdb[0]
let low_phase_deg = tph[0]
meas ac crossing_hz when tdb=0 fall=1
meas ac crossing_phase_deg find tph at=crossing_hz
let phase_margin_deg = 180 + crossing_phase_deg
echo "figure dc_gain_db = $&dc_gain_db"
echo "figure low_phase_deg = $&low_phase_deg"
echo "figure crossing_hz = $&crossing_hz"
echo "figure phase_margin_deg = $&phase_margin_deg"
"""


def run_ngspice(deck, folder, timeout=600):
    def problems(log):
        return [line for line in log.splitlines()
                if NGSPICE_FAILURES.search(line) and not line.startswith("figure ")]

    log = run_batch(deck, folder, problems, timeout)
    figures = {}
    for match in re.finditer(r"^figure (\w+) = (\S*)\s*$", log, re.MULTILINE):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise RuntimeError(f"figure {match.group(1)} has no value, see the log in {folder}") from error
    return figures


def loop_figures(figures):
    missing = [name for name in FIGURES + ("low_phase_deg",) if name not in figures]
    if missing:
        raise RuntimeError(f"missing figures: {', '.join(missing)}")

    # a loop that starts near 180 degrees is positive feedback, where the margin means nothing
    if abs(figures["low_phase_deg"]) > 90:
        raise RuntimeError(f"loop phase is {figures['low_phase_deg']:.1f} deg at the lowest "
                           "frequency, so the feedback is not negative")
    return {name: figures[name] for name in FIGURES}


def find_spiceinit(folder):
    for parent in [folder, *folder.parents]:
        candidate = parent / "spice" / ".spiceinit"
        if candidate.is_file():
            return candidate
    raise RuntimeError(f"no spice/.spiceinit above {folder}")


def servo_deck(header, netlist):
    return f"""nentap_output replica servo loop gain
.include {header}
.include {netlist}
.include {BIAS}

vsupply vdd 0 {{vdd}}
xbias vbp vbn 0 vdd vdd 0 nentap_bias
xdut vgn x drive_on drive_onb 0 vdd diode vbp vbn vdd 0 {CELL}

* level shifter inputs through 1 kohm
vdrive drive_source 0 {{vdd}}
rdrive drive_source drive_on 1k
rdriveb drive_onb 0 1k

* output pair at its quiescent point
vgate vgn 0 dc 0.7
vmid mid 0 {{vdd/2}}
rload x mid 10k

.control
op
let replica_gate = v(xdut.g20)
alter vgate dc = $&replica_gate
op

{tian_control(f"xdut.{NET}", f"v.xdut.{PROBE_SOURCES[0]}", f"i.xdut.{PROBE_SOURCES[1]}")}
.endc
.end
"""


def main():
    try:
        header, netlist, folder = command_paths()
    except SimulationError as error:
        print(f"servo: {error}", file=sys.stderr)
        return 1

    try:
        if not BIAS.is_file():
            raise RuntimeError(f"missing {BIAS}")
        probed, moved = split_gate_net(netlist.read_text())
        probed_path = folder / f"{CELL}.probed.spice"
        probed_path.write_text(probed)
        print(f"servo: probe on {NET} before the gate of {', '.join(moved)}")

        shutil.copy(find_spiceinit(folder), folder / ".spiceinit")
        deck = folder / "servo.sp"
        deck.write_text(servo_deck(header, probed_path))
        figures = loop_figures(run_ngspice(deck, folder))
    except (OSError, ProbeError, RuntimeError) as error:
        print(f"servo: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
