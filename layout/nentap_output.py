#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELL = "nentap_output"
PORTS = ["vgn", "x", "drive_on", "drive_onb", "vbp", "vbn", "vdd", "vss"]

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}
STACK = [METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5]

# kit rules used below (SG13G2 layout rules, sections 5 and 6)
CONTACT = 0.16
CONTACT_PITCH = 0.36
CONTACT_TO_GATE = 0.11
ACTIVE_OVER_CONTACT = 0.07
STRIP = 0.29
VIA = 0.19
PAD = 0.39
HEAD = {"top": (0.30, 0.46, 0.25, 0.51), "bottom": (-0.46, -0.30, -0.51, -0.25),
        "lower": (-0.95, -0.79, -1.00, -0.74)}

# the kit's PCells, generated in KLayout's Python one at a time
PCELL_SCRIPT = """
import os, sys
kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib
layout = pya.Layout()
cell = layout.create_cell(sys.argv[1], "SG13_dev", eval(sys.argv[2]))
top = layout.create_cell("top")
top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
layout.write(sys.argv[3])
"""


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0],
                         texttype=TEXT[layer][1]))


def via(cell, x, y, bottom, top):
    # vias and pads from one metal to another, centred on (x, y)
    first, last = STACK.index(bottom), STACK.index(top)
    for index in range(first, last + 1):
        layer = STACK[index]
        size = VIA if index % 2 else PAD
        box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_column(cell, x, y0, y1, bottom, top, pitch=0.5):
    count = max(1, int((y1 - y0 - PAD) / pitch) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        via(cell, x, start + index * pitch, bottom, top)


def strap(cell, x0, x1, joins, bottom_layers):
    """Metal3 strap for supply or output current, 0.4 mA a via, with via arrays at each join."""
    low = min(y0 for y0, _ in joins)
    high = max(y1 for _, y1 in joins)
    box(cell, METAL3, x0, low, x1, high)
    for (y0, y1), bottom in zip(joins, bottom_layers):
        x = x0 + 0.3
        while x <= x1 - 0.3 + 1e-9:
            via_column(cell, x, y0, y1, bottom, METAL3)
            x += 0.5
        # pads between the columns merged, so that no notch is left
        middle = (y0 + y1) / 2
        span = max(y1 - y0, PAD) / 2
        for layer in STACK[STACK.index(bottom) + 2:STACK.index(METAL3):2]:
            box(cell, layer, x0 + 0.1, middle - span, x1 - 0.1, middle + span)


def pcell(device, params, folder):
    path = Path(folder) / f"{device}_{abs(hash(repr(params)))}.gds"
    with tempfile.NamedTemporaryFile("w", suffix=".py", delete=False) as script:
        script.write(PCELL_SCRIPT)
    env = dict(os.environ, PYTHONPYCACHEPREFIX=str(Path(folder) / "pycache"))
    python = os.environ.get("PYTHON_EXE", "python3")
    run = subprocess.run([python, script.name, device, repr(params), str(path)],
                         capture_output=True, text=True, env=env)
    os.unlink(script.name)
    if run.returncode != 0 or not path.is_file():
        sys.exit(f"layout: PCell {device} {params} failed\n{run.stdout}{run.stderr}")
    library = gdstk.read_gds(str(path))
    cell = next(c for c in library.cells if c.name == device)
    cell.name = f"{device}_{len(pcell.made)}"
    pcell.made.append(cell)
    return cell


pcell.made = []


class Row:
    """One diffusion strip of fingers at a common pitch, gates listed left to right."""

    def __init__(self, cell, kind, x0, y0, width, length, gates, diffusions):
        assert len(diffusions) == len(gates) + 1
        self.cell, self.kind = cell, kind
        self.x0, self.y0, self.w, self.l = x0, y0, width, length
        self.gates, self.diffusions = gates, diffusions
        end = ACTIVE_OVER_CONTACT + CONTACT + CONTACT_TO_GATE
        inner = CONTACT + 2 * CONTACT_TO_GATE
        self.gate_x = [x0 + end + index * (length + inner) for index in range(len(gates))]
        self.x1 = self.gate_x[-1] + length + end
        self.strip_x = ([x0 + ACTIVE_OVER_CONTACT + CONTACT / 2]
                        + [gate + length + inner / 2 for gate in self.gate_x[:-1]]
                        + [self.x1 - ACTIVE_OVER_CONTACT - CONTACT / 2])
        self.draw()

    def draw(self):
        cell, y0, y1 = self.cell, self.y0, self.y0 + self.w
        box(cell, ACTIV, self.x0, y0, self.x1, y1)
        for gate in self.gate_x:
            box(cell, GATPOLY, gate, y0 - 0.18, gate + self.l, y1 + 0.18)
        count = int((self.w - 2 * ACTIVE_OVER_CONTACT - CONTACT) / CONTACT_PITCH) + 1
        first = y0 + self.w / 2 - (count - 1) * CONTACT_PITCH / 2
        for x in self.strip_x:
            for index in range(count):
                y = first + index * CONTACT_PITCH
                box(cell, CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
            box(cell, METAL1, x - STRIP / 2, y0 + 0.02, x + STRIP / 2, y1 - 0.02)
        if self.kind == "p":
            box(cell, PSD, self.x0 - 0.18, y0 - 0.40, self.x1 + 0.18, y1 + 0.40)

    def head(self, index, side, reach=0.0):
        """Gate contact above or below the strip; reach stretches its Metal1 pad sideways."""
        contact0, contact1, pad0, pad1 = HEAD[side]
        base = self.y0 + self.w if side == "top" else self.y0
        gate = self.gate_x[index]
        centre = gate + self.l / 2
        poly_end = base + (contact1 + 0.07 if side == "top" else contact0 - 0.07)
        box(self.cell, GATPOLY, gate, base, gate + self.l, poly_end)
        box(self.cell, CONT, centre - CONTACT / 2, base + contact0,
            centre + CONTACT / 2, base + contact1)
        left, right = gate, gate + self.l
        if reach < 0:
            left += reach
        else:
            right += reach
        box(self.cell, METAL1, left, base + pad0, right, base + pad1)
        return centre, base + (pad0 + pad1) / 2

    def tie_gate(self, index, side, strip):
        """Gate joined to one of its own diffusions (diode or dummy) through a pad below."""
        contact0, contact1, pad0, pad1 = HEAD[side]
        x = self.strip_x[strip]
        gate = self.gate_x[index]
        reach = x + STRIP / 2 - gate - self.l if strip > index else x - STRIP / 2 - gate
        centre, y = self.head(index, side, reach)
        box(self.cell, METAL1, x - STRIP / 2, self.y0 + pad0, x + STRIP / 2, self.y0 + 0.1)
        return centre, y

    def bar(self, indices, side="top"):
        """Metal1 bar over the heads of the listed gates."""
        for index in indices:
            self.head(index, side)
        _, _, pad0, pad1 = HEAD[side]
        base = self.y0 + self.w if side == "top" else self.y0
        left = self.gate_x[min(indices)]
        right = self.gate_x[max(indices)] + self.l
        box(self.cell, METAL1, left, base + pad0, right, base + pad1)
        return left, right, base + (pad0 + pad1) / 2

    def track(self, net, y0, y1, left=0.0, right=0.0):
        """Metal2 track along the row, with Via1 on every strip of the net."""
        box(self.cell, METAL2, self.x0 - left, self.y0 + y0, self.x1 + right, self.y0 + y1)
        low = max(y0 + 0.1, 0.07) + VIA / 2
        high = min(y1 - 0.1, self.w - 0.07) - VIA / 2
        for index, x in enumerate(self.strip_x):
            if self.diffusions[index] != net:
                continue
            y = low
            while y <= high + 1e-9:
                box(self.cell, VIA1, x - VIA / 2, self.y0 + y - VIA / 2,
                    x + VIA / 2, self.y0 + y + VIA / 2)
                y += 0.41
        return self.y0 + y0, self.y0 + y1

    def strip_via(self, index, y, top=METAL3):
        """A lone strip brought up to Metal3 at height y above the strip's bottom."""
        via(self.cell, self.strip_x[index], self.y0 + y, METAL1, top)
        return self.strip_x[index], self.y0 + y



class Channel:
    """Metal2 tracks between the n and p bands, reached by Metal3 drops typed per pin."""

    def __init__(self, cell, y0, nets, pitch=0.9, width=0.4):
        self.cell = cell
        self.y = {net: y0 + index * pitch + width / 2 for index, net in enumerate(nets)}
        self.width = width
        self.span = {net: [] for net in nets}
        self.drops = []

    def drop(self, net, x, y, bottom=METAL1):
        """Metal3 from a pin at (x, y) to the net's track; the pin gets a via stack."""
        track = self.y[net]
        if bottom is not None:
            via(self.cell, x, y, bottom, METAL3)
        box(self.cell, METAL3, x - PAD / 2, min(y, track) - PAD / 2, x + PAD / 2,
            max(y, track) + PAD / 2)
        via(self.cell, x, track, METAL2, METAL3)
        self.span[net].append(x)
        self.drops.append((net, x, min(y, track), max(y, track)))

    def draw(self):
        for net, xs in self.span.items():
            if xs:
                y = self.y[net]
                box(self.cell, METAL2, min(xs) - PAD / 2, y - self.width / 2,
                    max(xs) + PAD / 2, y + self.width / 2)
        self.check()

    def check(self):
        # two drops of different nets must not touch on Metal3
        for index, (net, x, low, high) in enumerate(self.drops):
            for other, x2, low2, high2 in self.drops[index + 1:]:
                if net != other and abs(x - x2) < PAD + 0.21 and low < high2 + 0.6 and low2 < high + 0.6:
                    sys.exit(f"layout: Metal3 drops of {net} at {x:.2f} and {other} at {x2:.2f} collide")


def tap(cell, x0, y0, x1, y1, well=None):
    """Substrate tie (p+) or well tie (n+, well given as its enclosure)."""
    box(cell, ACTIV, x0, y0, x1, y1)
    count = int((x1 - x0 - 0.3) / CONTACT_PITCH) + 1
    first = (x0 + x1) / 2 - (count - 1) * CONTACT_PITCH / 2
    yc = (y0 + y1) / 2
    for index in range(count):
        x = first + index * CONTACT_PITCH
        box(cell, CONT, x - CONTACT / 2, yc - CONTACT / 2, x + CONTACT / 2, yc + CONTACT / 2)
    box(cell, METAL1, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    if well is None:
        box(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)


def single(cell, kind, x0, y0, width, length, gate, source, drain):
    return Row(cell, kind, x0, y0, width, length, [gate], [source, drain])


def build(folder):
    top = gdstk.Cell(CELL)
    library = gdstk.Library(CELL, unit=1e-6, precision=1e-9)

    # bands
    y_n, y_p, y_s = 2.5, 15.8, 26.5
    tie_p = (22.6, 23.2)
    channel = Channel(top, 6.8, ["vgn", "g20", "drive_on", "sd", "diode", "dr", "vgpr", "vgp"])

    # output nmos: 50 fingers of Mn, the replica M20 near the centre, dummies at both ends
    gates = ["vss"] + ["vgn"] * 24 + ["g20", "vss"] + ["vgn"] * 26 + ["vss"]
    nets = ["vss", "vss"] + ["x", "vss"] * 12 + ["g20", "vss"] + ["x", "vss"] * 13 + ["vss"]
    mn = Row(top, "n", 3.0, y_n, 2.28, 0.6, gates, nets)
    mn.tie_gate(0, "bottom", 0)
    mn.tie_gate(53, "bottom", 54)
    g20 = mn.tie_gate(25, "bottom", 26)
    # the dummy beside M20's drain takes the lower pad, clear of M20's own
    mn.tie_gate(26, "lower", 27)
    mn.bar([index for index, net in enumerate(gates) if net == "vgn"])
    mn_x = mn.track("x", 0.2, 1.1, left=2.6)
    mn_vss = mn.track("vss", 1.35, 2.25, right=2.8)

    # output pmos: 50 fingers of Mp, the replica Mp_r near the centre, dummies at both ends
    gates = ["vdd"] + ["vgp"] * 24 + ["vgpr", "vdd"] + ["vgp"] * 26 + ["vdd"]
    nets = ["vdd", "vdd"] + ["x", "vdd"] * 12 + ["dr", "vdd"] + ["x", "vdd"] * 13 + ["vdd"]
    mp = Row(top, "p", 3.0, y_p, 5.0, 0.5, gates, nets)
    mp.tie_gate(0, "bottom", 0)
    mp.tie_gate(53, "bottom", 54)
    mp.tie_gate(26, "bottom", 27)
    mp_r_gate = mp.head(25, "lower", reach=-2.0)
    mp.bar([index for index, net in enumerate(gates) if net == "vgp"])
    mp_x = mp.track("x", 0.25, 1.6, left=2.6)
    mp_vdd = mp.track("vdd", 3.5, 4.95, right=2.8)

    # output node, both arrays joined on the left
    strap(top, 0.4, 2.2, [mn_x, mp_x], [METAL2, METAL2])
    ports = {"x": (METAL3, 1.3, 10.0)}

    # substrate tie along the n band, joined to the sources of Mn
    tap(top, 1.0, 0.0, 106.0, 0.6)
    strap(top, mn.x1 + 0.6, mn.x1 + 2.6, [(0.0, 0.6), mn_vss], [METAL1, METAL2])
    ports["vss"] = (METAL3, mn.x1 + 1.6, 2.0)

    # servo and pull-down nmos
    sw = single(top, "n", 62.0, y_n, 2.0, 0.6, "drive_on", "vss", "sd")
    pd = single(top, "n", 67.0, y_n, 2.0, 0.6, "drive_onb", "vss", "vgn")
    sink = single(top, "n", 72.0, y_n, 1.0, 2.0, "vbn", "vss", "dr")
    mx = single(top, "n", 78.0, y_n, 1.0, 4.0, "dr", "vss", "diode")
    for device in (sw, pd, sink, mx):
        x = device.strip_x[0]
        box(top, METAL1, x - STRIP / 2, 0.3, x + STRIP / 2, y_n + 0.1)
    sw_gate = sw.head(0, "top", reach=-1.3)
    pd_gate = pd.head(0, "top", reach=-1.3)
    sink_gate = sink.head(0, "top", reach=-1.3)
    mx_gate = mx.head(0, "top", reach=-1.3)

    # current sources: seven units of xis with the replica xisr among them
    gates = ["vdd"] + ["diode"] * 4 + ["diode", "vdd"] + ["diode"] * 3 + ["vgp"]
    nets = ["vdd", "vdd"] + ["vgp", "vdd"] * 2 + ["vgpr", "vdd"] + ["vgp", "vdd", "vgp"] + ["vgp"]
    source = Row(top, "p", 56.0, y_p, 2.0, 2.0, gates, nets)
    source.tie_gate(0, "bottom", 0)
    source.tie_gate(6, "lower", 7)
    source.tie_gate(10, "bottom", 11)
    left, right, bar_y = source.bar([index for index, net in enumerate(gates) if net == "diode"])
    source_vdd = source.track("vdd", -0.6, 0.45, right=1.0)
    source_vgp = source.track("vgp", 1.55, 2.6, right=0.8)

    # small pmos: replica feed, servo diode, pull-up
    feed = single(top, "p", 86.0, y_p, 2.0, 2.0, "vbp", "vdd", "g20")
    diode = single(top, "p", 90.5, y_p, 2.0, 2.0, "diode", "vdd", "diode")
    pull = single(top, "p", 95.0, y_p, 2.0, 0.5, "drive_on", "vdd", "vgp")
    for device in (feed, diode, pull):
        x = device.strip_x[0]
        box(top, METAL1, x - STRIP / 2, y_p + 1.9, x + STRIP / 2, sum(tie_p) / 2)
    feed_gate = feed.head(0, "bottom", reach=-1.3)
    diode.tie_gate(0, "bottom", 1)
    pull_gate = pull.head(0, "bottom", reach=-1.3)

    # vdd well and its tie, joined to the source tracks
    box(top, NWELL, 2.38, y_p - 0.62, 98.1, tie_p[1] + 0.62)
    tap(top, 3.0, tie_p[0], 97.4, tie_p[1], well=True)
    strap(top, mp.x1 + 0.6, mp.x1 + 2.6, [mp_vdd, tie_p], [METAL2, METAL1])
    ports["vdd"] = (METAL3, mp.x1 + 1.6, 21.5)
    x = source.x1 + 0.6
    box(top, METAL1, x - 0.2, source_vdd[0], x + 0.2, sum(tie_p) / 2)
    via_column(top, x, *source_vdd, METAL1, METAL2, pitch=0.45)

    # level shifter Ms in its own well, the replica Ms_r in another between its halves
    wells = []
    ms_a = Row(top, "p", 2.0, y_s, 1.0, 16.0, ["vgp"] + ["vgn"] * 4 + ["vgp"],
               ["vgp", "vgp", "sd", "vgp", "sd", "vgp", "vgp"])
    ms_r = Row(top, "p", ms_a.x1 + 3.6, y_s, 1.0, 16.0, ["vss", "g20", "vgpr"],
               ["vss", "vss", "vgpr", "vgpr"])
    ms_b = Row(top, "p", ms_r.x1 + 3.6, y_s, 1.0, 16.0, ["vgp"] + ["vgn"] * 3 + ["sd"],
               ["vgp", "vgp", "sd", "vgp", "sd", "sd"])
    ms_a.tie_gate(0, "bottom", 0)
    ms_a.tie_gate(5, "bottom", 6)
    ms_r.tie_gate(0, "bottom", 0)
    ms_r.tie_gate(2, "bottom", 3)
    ms_b.tie_gate(0, "bottom", 0)
    ms_b.tie_gate(4, "bottom", 5)
    ms_r_gate = ms_r.head(1, "bottom")
    bars = [row.bar([1, 2, 3, 4][:len(row.gates) - 2], side="bottom") for row in (ms_a, ms_b)]
    for row, low_net, high_net, tie_strip in ((ms_a, "vgp", "sd", 0), (ms_r, "vss", "vgpr", 3),
                                              (ms_b, "vgp", "sd", 0)):
        row.track(low_net, -0.6, 0.42)
        box(top, METAL2, row.x0, y_s + 1.4, row.x1, y_s + 2.0)
        for index, x in enumerate(row.strip_x):
            if row.diffusions[index] == high_net:
                box(top, METAL1, x - STRIP / 2, y_s + 0.5, x + STRIP / 2, y_s + 1.9)
                box(top, VIA1, x - VIA / 2, y_s + 1.6 - VIA / 2, x + VIA / 2, y_s + 1.6 + VIA / 2)
        x = row.strip_x[tie_strip]
        box(top, METAL1, x - STRIP / 2, y_s + 0.5, x + STRIP / 2, y_s + 2.7)
        tap(top, row.x0, y_s + 2.4, row.x1, y_s + 3.0, well=True)
        box(top, NWELL, row.x0 - 0.62, y_s - 0.62, row.x1 + 0.62, y_s + 3.62)
        wells.append(row)

    # thick gate oxide over every MOS band, clear of the resistor and the capacitor
    box(top, THICKOX, 0.0, -1.2, 163.0, 24.6)
    box(top, THICKOX, 0.0, 24.5, ms_b.x1 + 1.0, y_s + 4.2)

    # rz in ten straight rppd bars, joined head to head, and the compensation capacitor
    bar_cell = pcell("rppd", {"w": "0.5u", "l": "19u", "b": 0}, folder)
    library.add(bar_cell)
    bars_x = [166.0 + 2.0 * index for index in range(10)]
    for index, x in enumerate(bars_x):
        top.add(gdstk.Reference(bar_cell, (x, 2.0)))
        if index % 2 == 0 and index < 9:
            box(top, METAL1, x + 0.02, 21.13, bars_x[index + 1] + 0.48, 21.43)
        elif index % 2 == 1 and index < 9:
            box(top, METAL1, x + 0.02, 1.57, bars_x[index + 1] + 0.48, 1.87)
    cap_cell = pcell("cmim", {"w": "26u", "l": "26u"}, folder)
    library.add(cap_cell)
    top.add(gdstk.Reference(cap_cell, (191.0, 0.0)))
    via(top, bars_x[-1] + 0.25, 1.72, METAL1, METAL5)
    box(top, METAL5, bars_x[-1], 1.4, 191.0, 2.05)
    label(top, METAL1, "cz", bars_x[-1] + 0.25, 1.72)

    # top plate out to the right and down to Metal4
    y_top = channel.y["vgpr"]
    box(top, TOPMETAL1, 215.0, y_top - 0.9, 221.6, y_top + 0.9)
    box(top, TOPVIA1, 220.29, y_top - 0.21, 220.71, y_top + 0.21)
    box(top, METAL5, 220.19, y_top - 0.31, 220.81, y_top + 0.31)
    box(top, VIA4, 220.5 - VIA / 2, y_top - VIA / 2, 220.5 + VIA / 2, y_top + VIA / 2)
    box(top, METAL4, 188.3, y_top - 0.25, 220.81, y_top + 0.25)
    via(top, 188.5, y_top, METAL2, METAL4)
    channel.span["vgpr"].append(188.5)

    # channel drops, bottom band
    channel.drop("g20", g20[0], g20[1])
    box(top, METAL1, g20[0] - PAD / 2, g20[1] - 0.13, mn.strip_x[26] + STRIP / 2, g20[1] + PAD / 2)
    channel.drop("vgn", mn.gate_x[10] + 0.3, y_n + 2.28 + 1.0)
    box(top, METAL1, mn.gate_x[10] + 0.1, y_n + 2.5, mn.gate_x[10] + 0.5, y_n + 3.4)
    channel.drop("drive_on", sw.gate_x[0] - 0.8, sw_gate[1])
    channel.drop("sd", sw.strip_x[1], y_n + 1.0)
    channel.drop("vgn", pd.strip_x[1], y_n + 1.0)
    channel.drop("dr", sink.strip_x[1], y_n + 0.5)
    channel.drop("dr", mx.gate_x[0] - 0.8, mx_gate[1])
    channel.drop("diode", mx.strip_x[1], y_n + 0.5)

    # channel drops, p band
    channel.drop("vgp", mp.gate_x[40] + 0.25, y_p + 5.0 + 1.0)
    box(top, METAL1, mp.gate_x[40] + 0.05, y_p + 5.2, mp.gate_x[40] + 0.45, y_p + 6.15)
    channel.drop("vgpr", mp_r_gate[0] - 1.8, mp_r_gate[1])
    channel.drop("dr", mp.strip_x[26], y_p + 2.5)
    channel.drop("vgpr", source.strip_x[6], y_p + 0.95)
    channel.drop("diode", source.gate_x[2] + 1.0, y_p + 3.3)
    box(top, METAL1, source.gate_x[2] + 0.8, bar_y, source.gate_x[2] + 1.2, y_p + 3.5)
    channel.drop("vgp", source.x1 + 0.6 + 0.05, y_p + 2.075, bottom=METAL2)
    channel.drop("g20", feed.strip_x[1], y_p + 1.0)
    channel.drop("diode", diode.strip_x[1], y_p + 1.0)
    channel.drop("drive_on", pull.gate_x[0] - 0.8, pull_gate[1])
    ports["drive_on"] = (METAL2, pull.gate_x[0] - 0.8, channel.y["drive_on"])
    channel.drop("vgp", pull.strip_x[1], y_p + 1.0)

    # gates that are ports of their own, labelled on Metal3 above their contacts
    for net, device, gate in (("drive_onb", pd, pd_gate), ("vbn", sink, sink_gate),
                              ("vbp", feed, feed_gate)):
        x = device.gate_x[0] - 0.8
        via(top, x, gate[1], METAL1, METAL3)
        ports[net] = (METAL3, x, gate[1])

    # channel drops, Ms band
    for left, _, y in bars:
        box(top, METAL1, left + 0.3, y, left + 0.7, y - 1.0)
        channel.drop("vgn", left + 0.5, y - 1.0)
    channel.drop("vgp", 99.0, y_s - 0.09, bottom=METAL2)
    channel.drop("sd", 100.0, y_s + 1.7, bottom=METAL2)
    vss_x = ms_r.x0 + 1.0
    via(top, vss_x, y_s - 0.09, METAL2, METAL3)
    box(top, METAL3, vss_x - PAD / 2, 0.3, vss_x + PAD / 2, y_s - 0.09)
    via(top, vss_x, 0.3, METAL1, METAL3)
    channel.drop("vgpr", ms_r.x1 - 1.0, y_s + 1.7, bottom=METAL2)
    box(top, METAL1, ms_r_gate[0] - 0.2, ms_r_gate[1], ms_r_gate[0] + 0.2, ms_r_gate[1] - 1.0)
    channel.drop("g20", ms_r_gate[0], ms_r_gate[1] - 1.0)
    channel.drop("vgp", ms_b.x0 + 2.0, y_s - 0.09, bottom=METAL2)
    channel.drop("sd", ms_b.x0 + 3.0, y_s + 1.7, bottom=METAL2)

    # rz ends
    channel.drop("dr", bars_x[0] + 0.25, 1.72)
    channel.draw()
    ports["vgn"] = (METAL2, min(channel.span["vgn"]), channel.y["vgn"])
    for net in PORTS:
        layer, x, y = ports[net]
        label(top, layer, net, x, y)

    # inner nets named for probes
    for net in ("dr", "g20", "vgp", "vgpr", "diode", "sd"):
        label(top, METAL2, net, min(channel.span[net]), channel.y[net])

    library.add(top)
    return library


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / f"{CELL}.gds"))
    args = parser.parse_args()
    out = Path(args.out)
    folder = out.parent / "pcells"
    folder.mkdir(parents=True, exist_ok=True)
    library = build(folder)
    library.write_gds(str(out))
    print(f"layout: wrote {out}")


if __name__ == "__main__":
    main()
