#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk

ACTIV = (1, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def box(cell, layer, left, bottom, right, top):
    cell.add(gdstk.rectangle((left, bottom), (right, top), layer=layer[0], datatype=layer[1]))


def tie(cell, left, bottom, right, top):
    box(cell, ACTIV, left, bottom, right, top)
    box(cell, PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)


def n_plus(cell, left, right, bottom=0.0, top=1.0):
    box(cell, ACTIV, left, bottom, right, top)


# lu.b, a tie from (0, 0) to (1, 1) and n+ areas to its right

def latchup_case(*areas):
    def draw(cell):
        tie(cell, 0, 0, 1, 1)
        for left, right in areas:
            n_plus(cell, left, right)
    return draw


def latchup_nsd(cell):
    tie(cell, 0, 0, 1, 1)
    n_plus(cell, 6, 8)
    box(cell, NSD, 5.8, -0.2, 8.2, 1.2)


def latchup_diagonal(cell):
    tie(cell, 0, 0, 1, 1)
    n_plus(cell, 4, 4.5, 5, 5.5)


def latchup_wells(cell):
    tie(cell, 0, 0, 1, 1)
    n_plus(cell, 4, 13)
    tie(cell, 14, 0, 15, 1)
    box(cell, NWELL, 13.5, -1, 16, 2)
    n_plus(cell, 40, 41)
    box(cell, NWELL, 39, -1, 42, 2)
    n_plus(cell, 50, 51)
    box(cell, PWELL_BLOCK, 49, -1, 52, 2)


def latchup_no_tie(cell):
    n_plus(cell, 0, 2)


# wide line at x = 0, a neighbour to its right for a positive gap and to its left otherwise

def wide_case(layer, width, *neighbours, length=5.0):
    def draw(cell):
        box(cell, layer, 0, 0, width, length)
        for gap, neighbour_width, run in neighbours:
            if gap > 0:
                box(cell, layer, width + gap, 0, width + gap + neighbour_width, run)
            else:
                box(cell, layer, gap - neighbour_width, 0, gap, run)
    return draw


def wide_threshold(cell):
    for layer in (METAL1, METAL2):
        wide_case(layer, 0.35, (0.2, 0.2, 5))(cell)


def wide_pair(cell):
    box(cell, METAL2, 0, 0, 0.5, 5)
    box(cell, METAL2, 0.7, 0, 1.2, 5)


def wide_stack(cell):
    for layer, gap in ((METAL3, 0.23), (METAL4, 0.22), (METAL5, 0.2)):
        wide_case(layer, 0.5, (gap, 0.2, 5))(cell)


def no_layers(cell):
    box(cell, (63, 0), 0, 0, 1, 1)


CASES = {
    "lub_pass": latchup_nsd,
    "lub_fail": latchup_case((20, 26)),
    "lub_below": latchup_case((17, 20.9)),
    "lub_above": latchup_case((17, 21.1)),
    "lub_near_far": latchup_case((3, 7), (9, 15)),
    "lub_far_near": latchup_case((9, 15), (3, 7)),
    "lub_diagonal": latchup_diagonal,
    "lub_wells": latchup_wells,
    "lub_no_tie": latchup_no_tie,
    "metal1_pass": wide_case(METAL1, 0.5, (0.25, 0.2, 5)),
    "metal1_fail": wide_case(METAL1, 0.5, (0.2, 0.2, 5)),
    "metal1_below": wide_case(METAL1, 0.5, (0.215, 0.2, 5)),
    "metal1_above": wide_case(METAL1, 0.5, (0.225, 0.2, 5)),
    "metal1_narrow": wide_case(METAL1, 0.28, (0.2, 0.28, 5)),
    "metal1_exact": wide_case(METAL1, 0.3, (0.2, 0.3, 5)),
    "threshold": wide_threshold,
    "metal1_short_run": wide_case(METAL1, 0.5, (0.2, 0.2, 0.5)),
    "metal2_short_run": wide_case(METAL2, 0.5, (0.22, 0.2, 0.9), (-0.3, 0.2, 5)),
    "metal2_long_run": wide_case(METAL2, 0.5, (0.22, 0.2, 1.1), (-0.3, 0.2, 5)),
    "metal2_near_far": wide_case(METAL2, 0.5, (0.22, 0.2, 5), (-0.3, 0.2, 5)),
    "metal2_far_near": wide_case(METAL2, 0.5, (-0.3, 0.2, 5), (0.22, 0.2, 5)),
    "metal2_pair": wide_pair,
    "metal2_very_wide": wide_case(METAL2, 12, (0.4, 0.2, 20), length=30),
    "metal2_very_wide_short": wide_case(METAL2, 12, (0.4, 0.2, 8), length=30),
    "metal2_very_wide_pass": wide_case(METAL2, 12, (0.65, 0.2, 20), length=30),
    "stack": wide_stack,
    "topmetal2_fail": wide_case(TOPMETAL2, 6, (4, 2, 60), length=60),
    "topmetal2_pass": wide_case(TOPMETAL2, 6, (5.5, 2, 60), length=60),
    "topmetal2_short_run": wide_case(TOPMETAL2, 6, (4, 2, 40), length=60),
    "topmetal2_narrow": wide_case(TOPMETAL2, 4.9, (4, 2, 60), length=60),
    "no_layers": no_layers,
}


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, draw in CASES.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(name)
        draw(cell)
        paths[name] = folder / f"{name}.gds"
        library.write_gds(paths[name])
    (folder / "garbled.gds").write_text("HEADER 600\nBGNLIB\n")
    paths["garbled"] = folder / "garbled.gds"
    return paths


if __name__ == "__main__":
    for path in write_cases(sys.argv[1] if len(sys.argv) > 1 else "build/work/rule_cases").values():
        print(path)
