import argparse
import math
import re
import sys
from pathlib import Path

from nentap_measure.netlist import NetlistError, cell_bounds, logical_lines, nested, tokens_of
from nentap_measure.ngspice import SimulationError, command_paths, run_batch

CELL = "nentap_output"
INSTANCE = "xdut.xbuffer.xoutput"
UNIT_WIDTH = 2.28e-6
TRAN = "50n 60u"
WINDOW = ("40u", "60u")
MOS_MODEL = re.compile(r"sg13_(hv|lv)_[np]mos")
NGSPICE_FAILURES = re.compile(r"error|fatal|failed|aborted|interrupted|too small|no such|not found|unable to|"
                              r"unknown subckt|undefined parameter|too (few|many) parameters", re.IGNORECASE)

# found by their nets, since an extracted netlist renumbers the devices
DEVICES = {
    "mn": {"label": "Mn", "drain": "x", "gate": "vgn", "source": "vss"},
    "m20": {"label": "M20", "drain": "g20", "gate": "g20", "source": "vss"},
}


SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

MeasureError = NetlistError


def net_of(node):
    # with wire resistance, a net's other pieces are NET__*
    return node.lower().split("__")[0]


def cell_body(groups, cell):
    start, end = cell_bounds(groups, cell)
    return groups[start + 1:end]


def subcircuit_names(groups):
    heads = [tokens_of(group)[:2] for group in groups]
    return {head[1].lower() for head in heads if len(head) == 2 and head[0].lower() == ".subckt"}


def mos_of(tokens, defined):
    """(nodes, model) of a MOS line, or None for any other element."""
    letter = tokens[0][0].lower()
    names = [token for token in tokens if "=" not in token]
    if letter == "m":
        if len(names) < 6:
            raise MeasureError(f"{tokens[0]}: expected the pins d g s b and a model")
        return (names[1:5], names[5].lower()) if MOS_MODEL.fullmatch(names[5].lower()) else None
    if letter != "x" or len(names) < 2:
        return None
    model = names[-1].lower()
    if model in defined:
        raise MeasureError(f"{tokens[0]} is an instance of {model}, whose devices are not searched")
    if not MOS_MODEL.fullmatch(model):
        return None
    if len(names) != 6:
        raise MeasureError(f"{tokens[0]}: expected the pins d g s b, found {len(names) - 2} nodes")
    return names[1:5], model


def matches(nodes, device):
    drain, gate, source = (net_of(node) for node in nodes[:3])
    # drain and source are one and the same to an extractor
    return gate == device["gate"] and {drain, source} == {device["drain"], device["source"]}


def matched_devices(text, cell=CELL, devices=DEVICES):
    """{key: [tokens]} of the MOS in the cell whose nets are those of each entry of devices."""
    groups = logical_lines(text)
    body = cell_body(groups, cell)
    defined = subcircuit_names(groups) - {cell}

    found = {key: [] for key in devices}
    for group, tokens, keyword, depth in nested(body):
        if not tokens or keyword[0] in "*." or depth:
            continue
        mos = mos_of(tokens, defined)
        if mos is None:
            continue
        nodes, model = mos
        for key, device in devices.items():
            if matches(nodes, device):
                found[key].append((tokens, model))
                break

    missing = [f"no MOS in {cell} has drain {device['drain']}, gate {device['gate']} "
               f"and source {device['source']} ({device['label']})"
               for key, device in devices.items() if not found[key]]
    if missing:
        raise MeasureError("; ".join(missing))
    return found


def find_devices(text, cell=CELL, devices=DEVICES):
    """{key: [(device, model)]} of the MOS in the cell whose nets are those of each entry of devices."""
    return {key: [(tokens[0].lower(), model) for tokens, model in pairs]
            for key, pairs in matched_devices(text, cell, devices).items()}


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.lower())
    if not match:
        raise MeasureError(f"{text} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def device_width(tokens):
    """Drawn width of a MOS line, times its multiplier; the kit's w already spans every finger."""
    values = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
    if "w" not in values:
        raise MeasureError(f"{tokens[0]} has no width")
    width = spice_number(values["w"]) * spice_number(values.get("m", "1"))
    if not width > 0:
        raise MeasureError(f"{tokens[0]} has a width of {width}")
    return width


def find_widths(text, cell=CELL, devices=DEVICES):
    """{key: total width} of the devices that find_devices names."""
    return {key: sum(device_width(tokens) for tokens, _ in pairs)
            for key, pairs in matched_devices(text, cell, devices).items()}


def current_vector(instance, device, model):
    # the kit wraps each MOS in a subcircuit around one PSP instance named n<model>; PSP reports
    # ide with drain and source in the order of the bias, so it is the current into x or g20
    # whichever pin the netlist calls drain
    return f"@n.{instance}.{device}.n{model}[ide]"


def control_lines(found, instance=INSTANCE, tran=TRAN, window=WINDOW):
    vectors = {f"{key}{index}": current_vector(instance, device, model)
               for key, pairs in found.items() for index, (device, model) in enumerate(pairs)}
    lines = [f"save {' '.join(vectors.values())}", f"tran {tran}"]
    lines += [f"meas tran probe_{name} avg {vector} from={window[0]} to={window[1]}"
              for name, vector in vectors.items()]
    return lines


def bench_deck(header, netlist, testbench, found, instance=INSTANCE):
    return "\n".join([
        "nentap output bias",
        f'.include "{header}"',
        f'.include "{netlist}"',
        Path(testbench).read_text().rstrip("\n"),
        "",
        ".control",
        *control_lines(found, instance),
        ".endc",
        ".end",
        "",
    ])


def read_probes(log, found):
    values = {}
    for match in re.finditer(r"^probe_(\w+) += +(\S*)(.*)$", log, re.MULTILINE):
        name, value, window = match.groups()
        times = re.fullmatch(r"\s*from= *(\S+) +to= *(\S+)\s*", window)
        try:
            number, start, stop = float(value), float(times[1]), float(times[2])
        except (TypeError, ValueError):
            raise MeasureError(f"unreadable measure of {name}: {match.group(0).strip()}") from None

        # ngspice averages a vector that it never saved to 0 over an empty window
        if not stop > start:
            raise MeasureError(f"no current was simulated for {name}: {match.group(0).strip()}")
        values[name] = number

    currents = {}
    for key, pairs in found.items():
        total = 0.0
        for index in range(len(pairs)):
            name = f"{key}{index}"
            if name not in values:
                raise MeasureError(f"ngspice printed no current for {name}")
            if not math.isfinite(values[name]):
                raise MeasureError(f"the current of {name} is {values[name]}")
            total += values[name]
        currents[key] = total
    return currents


def bias_figures(mn, m20, mn_width, m20_width, unit_width=UNIT_WIDTH):
    """Mn's current against as many M20 unit currents as Mn has unit fingers, from current densities."""
    if not (math.isfinite(mn) and math.isfinite(m20)):
        raise MeasureError(f"currents not finite: Mn {mn}, M20 {m20}")
    if m20 <= 0:
        raise MeasureError(f"M20 carries {m20 * 1e6:.6g} uA, so there is no unit current")
    return {"mn_ua": mn * 1e6, "m20_ua": m20 * 1e6, "m20_unit_ua": m20 * unit_width / m20_width * 1e6,
            "mn_ratio": (mn / mn_width) / (m20 / m20_width)}


def failures(log):
    # a singular matrix before gmin stepping is only a warning, and the probes' own lines are ours
    return [line for line in log.splitlines()
            if NGSPICE_FAILURES.search(line) and not line.startswith(("Warning:", "Note:", "probe_"))]


def run_ngspice(deck, folder, timeout=600):
    return run_batch(deck, folder, failures, timeout)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nentap_measure.output_bias",
        description="Quiescent current of Mn against the unit current of M20, from a transient")
    parser.add_argument("testbench", help="circuit around the cells, without title or control")
    parser.add_argument("--instance", default=INSTANCE, help=f"path of the {CELL} instance")
    options = parser.parse_args(arguments)

    try:
        header, netlist, folder = command_paths()
    except SimulationError as error:
        print(f"output_bias: {error}", file=sys.stderr)
        return 1

    try:
        text = netlist.read_text()
        found = find_devices(text)
        widths = find_widths(text)
        deck = folder / "output_bias.sp"
        deck.write_text(bench_deck(header, netlist, options.testbench, found, options.instance.lower()))
        currents = read_probes(run_ngspice(deck, folder), found)
        figures = bias_figures(currents["mn"], currents["m20"], widths["mn"], widths["m20"])
    except (OSError, MeasureError, SimulationError) as error:
        print(f"output_bias: {error}", file=sys.stderr)
        return 1

    for key, pairs in found.items():
        print(f"output_bias: {DEVICES[key]['label']} is {', '.join(device for device, _ in pairs)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
