#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nentap_measure.netlist import NetlistError, logical_lines, tokens_of  # noqa: E402

# one contacted source or drain strip for each finger, and the heads of a resistor bar
DIFFUSION_UM = 0.9
RESISTOR_HEADS_UM = 1.0
MIM_ENCLOSURE_UM = 0.6

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
IGNORED = ("cparasitic",)
MIM = ("cap_cmim",)


def value_um(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"cannot read the size {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0) * 1e6


def device_area(model, params):
    """Footprint in um2 of one device, before spacing, ties and wiring."""
    try:
        width, length = value_um(params["w"]), value_um(params["l"])
    except KeyError as error:
        raise NetlistError(f"{model} without {error}") from error
    if model in MOS:
        fingers = int(params.get("ng", "1"))
        return width * length + width * DIFFUSION_UM + (width / fingers) * DIFFUSION_UM
    if model == "rppd":
        return width * (length + RESISTOR_HEADS_UM)
    if model == "cap_cmim":
        return (width + 2 * MIM_ENCLOSURE_UM) * (length + 2 * MIM_ENCLOSURE_UM)
    raise NetlistError(f"no footprint for the device {model}")


def read_cells(paths):
    """Each subcircuit's devices and instances, as (model, params) pairs."""
    cells = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"missing netlist {path}")
        current = None
        for group in logical_lines(path.read_text()):
            tokens = tokens_of(group)
            if not tokens or tokens[0].startswith("*"):
                continue
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                current = tokens[1].lower()
                cells[current] = []
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x") and current is not None:
                names = [token for token in tokens if "=" not in token]
                params = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
                if "m" in params:
                    raise NetlistError(f"{tokens[0]}: m= is not used in this project")
                cells[current].append((names[-1].lower(), params))
            elif not keyword.startswith("."):
                raise NetlistError(f"{path}: unexpected line {' '.join(tokens)!r}")
    return cells


def split_area(cells, name, counts=None):
    """Footprint of a cell and everything below it, MIM capacitors apart, and each leaf's instance count."""
    counts = {} if counts is None else counts
    devices = mim = 0.0
    for model, params in cells[name]:
        if model in IGNORED:
            continue
        if model in cells:
            counts[model] = counts.get(model, 0) + 1
            inner_devices, inner_mim = split_area(cells, model, counts)
            devices += inner_devices
            mim += inner_mim
        elif model in MIM:
            mim += device_area(model, params)
        else:
            devices += device_area(model, params)
    return devices, mim


def estimate(cells, top, drawn, drawn_area):
    """Scale each block's device footprint by the drawn cell's ratio; MIM capacitors keep their own."""
    drawn_devices, drawn_mim = split_area(cells, drawn)
    factor = (drawn_area - drawn_mim) / drawn_devices
    counts = {}
    split_area(cells, top, counts)
    blocks = {}
    for name, count in sorted(counts.items()):
        leaves = [(model, params) for model, params in cells[name] if model not in cells and model not in IGNORED]
        if not leaves:
            continue
        devices = sum(device_area(model, params) for model, params in leaves if model not in MIM)
        mim = sum(device_area(model, params) for model, params in leaves if model in MIM)
        blocks[name] = (count, devices, mim, count * (factor * devices + mim))
    return factor, blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description="area of the analog macro, scaled from the drawn core")
    parser.add_argument("--top", default="nentap_analog")
    parser.add_argument("--drawn", default="nentap_output")
    parser.add_argument("--drawn-area", type=float, required=True, help="the drawn cell's LVS area in um2")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)

    try:
        cells = read_cells(args.netlists)
        for name in (args.top, args.drawn):
            if name not in cells:
                raise NetlistError(f"no subcircuit {name}")
        factor, blocks = estimate(cells, args.top, args.drawn, args.drawn_area)
    except (NetlistError, ValueError) as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        return 2

    print(f"factor = {factor:.3f}")
    for name, (count, devices, mim, area) in blocks.items():
        print(f"{name}_um2 = {area:.0f}  ({count} x ({devices:.0f} um2 of devices, {mim:.0f} um2 of MIM))")
    print(f"analog_um2 = {sum(block[-1] for block in blocks.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
