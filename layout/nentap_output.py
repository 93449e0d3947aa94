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
PORTS = ["vgn", "x", "drive_on", "drive_onb", "sleep", "sleepb", "diode", "vbp", "vbn", "vdd", "vss"]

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

    def tie_dummy(self, index):
        """Dummy gate joined below to the strips on both sides, which carry its own net."""
        assert self.diffusions[index] == self.diffusions[index + 1] == self.gates[index]
        _, _, pad0, pad1 = HEAD["bottom"]
        self.head(index, "bottom")
        left = self.strip_x[index] - STRIP / 2
        right = self.strip_x[index + 1] + STRIP / 2
        box(self.cell, METAL1, left, self.y0 + pad0, right, self.y0 + pad1)
        for x in (left, right - STRIP):
            box(self.cell, METAL1, x, self.y0 + pad0, x + STRIP, self.y0 + 0.1)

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


def paired(pairs, source):
    """Gates and strips of a row of finger pairs, each pair around its own drain, a dummy at each end."""
    gates = [source]
    nets = [source, source]
    for gate, drain in pairs:
        gates += [gate, gate]
        nets += [drain, source]
    return gates + [source], nets + [source]


def build(folder):
    top = gdstk.Cell(CELL)
    library = gdstk.Library(CELL, unit=1e-6, precision=1e-9)

    # bands
    y_n, y_p, y_s = 2.5, 15.8, 26.5
    ms_w = 1.5
    tie_p = (22.6, 23.2)
    channel = Channel(top, 6.8, ["vgn", "g20", "drive_on", "sd", "diode", "dr", "vgpr", "vgp", "sleepb"])

    # the two replica pairs of each output array sit a quarter in from either end, so that
    # their centre is the array's
    replicas = (6, 20)
    replica_gates = [index for pair in replicas for index in (2 * pair + 1, 2 * pair + 2)]

    # output nmos: 50 fingers of Mn, four of M20, dummies at both ends
    gates, nets = paired([("g20", "g20") if pair in replicas else ("vgn", "x") for pair in range(27)], "vss")
    mn = Row(top, "n", 3.0, y_n, 2.28, 0.6, gates, nets)
    mn.tie_dummy(0)
    mn.tie_dummy(len(gates) - 1)
    for index in replica_gates:
        mn.tie_gate(index, "bottom", index + 1 if index % 2 else index)
    mn.bar([index for index, net in enumerate(gates) if net == "vgn"])
    mn_x = mn.track("x", 0.2, 1.1, left=2.6)
    mn_vss = mn.track("vss", 1.35, 2.25, right=2.8)

    # output pmos: 50 fingers of Mp, four of Mp_r, dummies at both ends
    gates, nets = paired([("vgpr", "dr") if pair in replicas else ("vgp", "x") for pair in range(27)], "vdd")
    mp = Row(top, "p", 3.0, y_p, 5.0, 0.5, gates, nets)
    mp.tie_dummy(0)
    mp.tie_dummy(len(gates) - 1)
    mp_r_gates = []
    for first in replica_gates[::2]:
        mp_r_gates.append(mp.head(first, "lower", reach=-2.0))
        mp.head(first + 1, "lower")
        _, _, pad0, pad1 = HEAD["lower"]
        box(top, METAL1, mp.gate_x[first], y_p + pad0, mp.gate_x[first + 1] + mp.l, y_p + pad1)
    mp.bar([index for index, net in enumerate(gates) if net == "vgp"])
    mp_x = mp.track("x", 0.25, 1.6, left=2.6)
    mp_vdd = mp.track("vdd", 3.5, 4.95, right=2.8)

    # output node, both arrays joined on the left
    strap(top, 0.4, 2.2, [mn_x, mp_x], [METAL2, METAL2])
    ports = {"x": (METAL3, 1.3, 10.0)}

    # drain switches of Ms and Ms_r, pull-down, replica sinks (one unit of the bias's nmos diode a
    # finger of Mp_r), servo and the sleep pull on dr
    x = mn.x1 + 5.8
    sw = single(top, "n", x, y_n, 2.0, 0.6, "drive_on", "vss", "sd")
    swr = single(top, "n", sw.x1 + 4.0, y_n, 2.0, 0.6, "sleepb", "vss", "sdr")
    pd = single(top, "n", swr.x1 + 4.0, y_n, 2.0, 0.6, "drive_onb", "vss", "vgn")
    gates, nets = paired([("vbn", "dr")] * 2, "vss")
    sink = Row(top, "n", pd.x1 + 4.0, y_n, 1.0, 2.0, gates, nets)
    mx = single(top, "n", sink.x1 + 4.0, y_n, 1.0, 8.0, "dr", "vss", "diode")
    off_dr = single(top, "n", mx.x1 + 4.0, y_n, 1.0, 0.6, "sleep", "vss", "dr")
    for device in (sw, swr, pd, sink, mx, off_dr):
        for index, net in enumerate(device.diffusions):
            if net == "vss":
                x = device.strip_x[index]
                box(top, METAL1, x - STRIP / 2, 0.3, x + STRIP / 2, y_n + 0.1)
    sink.tie_dummy(0)
    sink.tie_dummy(len(gates) - 1)
    sw_gate = sw.head(0, "top", reach=-1.3)
    swr_gate = swr.head(0, "top", reach=-1.3)
    pd_gate = pd.head(0, "top", reach=-1.3)
    sink_left, _, sink_bar = sink.bar([1, 2, 3, 4])
    mx_gate = mx.head(0, "top", reach=-1.3)
    off_dr_gate = off_dr.head(0, "top", reach=-1.3)

    # substrate tie along the n band, joined to the sources of Mn
    n_end = off_dr.x1 + 3.0
    tap(top, 1.0, 0.0, n_end, 0.6)
    strap(top, mn.x1 + 0.6, mn.x1 + 2.6, [(0.0, 0.6), mn_vss], [METAL1, METAL2])
    ports["vss"] = (METAL3, mn.x1 + 1.6, 2.0)

    # current sources: the servo diode, then two units of xis around two of xisr, two fingers a unit
    gates = ["diode", "diode", "vdd"] + ["diode"] * 8 + ["vdd"]
    nets = ["vdd", "diode", "vdd", "vdd", "vgp", "vdd", "vgpr", "vdd", "vgpr", "vdd", "vgp", "vdd", "vdd"]
    source = Row(top, "p", mp.x1 + 4.4, y_p, 3.5, 7.0, gates, nets)
    source.tie_gate(0, "bottom", 1)
    source.tie_dummy(2)
    source.tie_dummy(11)
    source.bar([index for index, net in enumerate(gates) if net == "diode"])
    source_vdd = source.track("vdd", -0.6, 0.45, right=1.0)
    source.track("vgp", 1.5, 2.4, right=0.8)

    # replica feeds, one unit of the bias's pmos diode a finger of M20
    gates, nets = paired([("vbp", "g20")] * 2, "vdd")
    feed = Row(top, "p", source.x1 + 3.0, y_p, 2.0, 2.0, gates, nets)
    feed.tie_dummy(0)
    feed.tie_dummy(len(gates) - 1)
    feed_left, _, feed_bar = feed.bar([1, 2, 3, 4])
    feed_vdd = feed.track("vdd", -0.6, 0.45, right=1.0)

    # pull-up
    pull = single(top, "p", feed.x1 + 3.0, y_p, 2.0, 0.5, "drive_on", "vdd", "vgp")
    x = pull.strip_x[0]
    box(top, METAL1, x - STRIP / 2, y_p + 1.9, x + STRIP / 2, sum(tie_p) / 2)
    pull_gate = pull.head(0, "bottom", reach=-1.3)

    # sleep pull on vgpr, a gap wide enough that its drops clear the Ms band's sd drop
    off_vgpr = single(top, "p", pull.x1 + 4.0, y_p, 1.0, 0.5, "sleepb", "vdd", "vgpr")
    x = off_vgpr.strip_x[0]
    box(top, METAL1, x - STRIP / 2, y_p + 0.9, x + STRIP / 2, sum(tie_p) / 2)
    off_vgpr_gate = off_vgpr.head(0, "bottom", reach=-1.3)

    # vdd well and its tie, joined to the source tracks
    p_end = off_vgpr.x1 + 0.7
    box(top, NWELL, 2.38, y_p - 0.62, p_end, tie_p[1] + 0.62)
    tap(top, 3.0, tie_p[0], p_end - 0.7, tie_p[1], well=True)
    strap(top, mp.x1 + 0.6, mp.x1 + 2.6, [mp_vdd, tie_p], [METAL2, METAL1])
    ports["vdd"] = (METAL3, mp.x1 + 1.6, 21.5)
    for row, track in ((source, source_vdd), (feed, feed_vdd)):
        x = row.x1 + 0.6
        box(top, METAL1, x - 0.2, track[0], x + 0.2, sum(tie_p) / 2)
        via_column(top, x, *track, METAL1, METAL2, pitch=0.45)

    # level shifter Ms, a unit in each of two wells, and the replica Ms_r in a third between them
    ms_a = Row(top, "p", 2.0, y_s, ms_w, 24.0, ["vgp", "vgn"], ["vgp", "vgp", "sd"])
    ms_r = Row(top, "p", ms_a.x1 + 3.6, y_s, ms_w, 24.0, ["vgpr", "g20", "g20", "vgpr"],
               ["vgpr", "vgpr", "sdr", "vgpr", "vgpr"])
    ms_b = Row(top, "p", ms_r.x1 + 3.6, y_s, ms_w, 24.0, ["vgn", "vgp"], ["sd", "vgp", "vgp"])
    ms_a.tie_dummy(0)
    ms_r.tie_dummy(0)
    ms_r.tie_dummy(3)
    ms_b.tie_dummy(1)
    high = y_s + ms_w + 0.4
    for row, low_net, high_net, tie_strip in ((ms_a, "vgp", "sd", 0), (ms_r, "vgpr", "sdr", 0),
                                              (ms_b, "vgp", "sd", 2)):
        row.track(low_net, -0.6, 0.42)
        box(top, METAL2, row.x0, high, row.x1, high + 0.6)
        for index, x in enumerate(row.strip_x):
            if row.diffusions[index] == high_net:
                box(top, METAL1, x - STRIP / 2, y_s + 0.5, x + STRIP / 2, high + 0.5)
                box(top, VIA1, x - VIA / 2, high + 0.3 - VIA / 2, x + VIA / 2, high + 0.3 + VIA / 2)
        x = row.strip_x[tie_strip]
        box(top, METAL1, x - STRIP / 2, y_s + 0.5, x + STRIP / 2, high + 1.2)
        tap(top, row.x0, high + 0.9, row.x1, high + 1.5, well=True)
        box(top, NWELL, row.x0 - 0.62, y_s - 0.62, row.x1 + 0.62, high + 2.12)

    # gates of Ms and Ms_r, brought down below the wells
    for row, indices in ((ms_a, [1]), (ms_r, [1, 2]), (ms_b, [0])):
        _, _, pad0, pad1 = HEAD["lower"]
        for index in indices:
            row.head(index, "lower")
        box(top, METAL1, row.gate_x[indices[0]], y_s + pad0, row.gate_x[indices[-1]] + row.l, y_s + pad1)

    # thick gate oxide over every MOS band, clear of the resistor and the capacitor
    mos_end = max(n_end, p_end) + 1.0
    box(top, THICKOX, 0.0, -1.2, mos_end, 24.6)
    box(top, THICKOX, 0.0, 24.5, ms_b.x1 + 1.0, high + 2.7)

    # rz in ten straight rppd bars, joined head to head, and the compensation capacitor
    bar_cell = pcell("rppd", {"w": "0.5u", "l": "19u", "b": 0}, folder)
    library.add(bar_cell)
    bars_x = [mos_end + 3.0 + 2.0 * index for index in range(10)]
    for index, x in enumerate(bars_x):
        top.add(gdstk.Reference(bar_cell, (x, 2.0)))
        if index % 2 == 0 and index < 9:
            box(top, METAL1, x + 0.02, 21.13, bars_x[index + 1] + 0.48, 21.43)
        elif index % 2 == 1 and index < 9:
            box(top, METAL1, x + 0.02, 1.57, bars_x[index + 1] + 0.48, 1.87)
    cap_cell = pcell("cmim", {"w": "26u", "l": "26u"}, folder)
    library.add(cap_cell)
    cap_x = bars_x[-1] + 7.0
    top.add(gdstk.Reference(cap_cell, (cap_x, 0.0)))
    via(top, bars_x[-1] + 0.25, 1.72, METAL1, METAL5)
    box(top, METAL5, bars_x[-1], 1.4, cap_x, 2.05)
    label(top, METAL1, "cz", bars_x[-1] + 0.25, 1.72)

    # top plate out to the right and down to Metal4
    y_top = channel.y["vgpr"]
    plate = cap_x + 29.5
    box(top, TOPMETAL1, cap_x + 24.0, y_top - 0.9, plate + 1.1, y_top + 0.9)
    box(top, TOPVIA1, plate - 0.21, y_top - 0.21, plate + 0.21, y_top + 0.21)
    box(top, METAL5, plate - 0.31, y_top - 0.31, plate + 0.31, y_top + 0.31)
    box(top, VIA4, plate - VIA / 2, y_top - VIA / 2, plate + VIA / 2, y_top + VIA / 2)
    box(top, METAL4, cap_x - 2.7, y_top - 0.25, plate + 0.31, y_top + 0.25)
    via(top, cap_x - 2.5, y_top, METAL2, METAL4)
    channel.span["vgpr"].append(cap_x - 2.5)

    # channel drops, bottom band
    for index in replica_gates[1::2]:
        channel.drop("g20", mn.strip_x[index], y_n - 0.38)
    channel.drop("vgn", mn.gate_x[10] + 0.3, y_n + 2.28 + 1.0)
    box(top, METAL1, mn.gate_x[10] + 0.1, y_n + 2.5, mn.gate_x[10] + 0.5, y_n + 3.4)
    channel.drop("drive_on", sw.gate_x[0] - 0.8, sw_gate[1])
    channel.drop("sd", sw.strip_x[1], y_n + 1.0)
    channel.drop("sleepb", swr.gate_x[0] - 0.8, swr_gate[1])
    channel.drop("vgn", pd.strip_x[1], y_n + 1.0)
    for index in (2, 4):
        channel.drop("dr", sink.strip_x[index], y_n + 0.5)
    channel.drop("dr", mx.gate_x[0] - 0.8, mx_gate[1])
    channel.drop("diode", mx.strip_x[1], y_n + 0.5)
    channel.drop("dr", off_dr.strip_x[1], y_n + 0.5)

    # channel drops, p band
    channel.drop("vgp", mp.gate_x[30] + 0.25, y_p + 5.0 + 1.0)
    box(top, METAL1, mp.gate_x[30] + 0.05, y_p + 5.2, mp.gate_x[30] + 0.45, y_p + 6.15)
    for gate, index in zip(mp_r_gates, replica_gates[1::2]):
        channel.drop("vgpr", gate[0] - 1.8, gate[1])
        channel.drop("dr", mp.strip_x[index], y_p + 2.5)
    channel.drop("diode", source.strip_x[1], y_p + 0.95)
    for index in (6, 8):
        channel.drop("vgpr", source.strip_x[index], y_p + 0.95)
    channel.drop("vgp", source.x1 + 0.6 + 0.05, y_p + 1.95, bottom=METAL2)
    for index in (2, 4):
        channel.drop("g20", feed.strip_x[index], y_p + 0.95)
    channel.drop("drive_on", pull.gate_x[0] - 0.8, pull_gate[1])
    ports["drive_on"] = (METAL2, pull.gate_x[0] - 0.8, channel.y["drive_on"])
    channel.drop("vgp", pull.strip_x[1], y_p + 1.0)
    channel.drop("sleepb", off_vgpr.gate_x[0] - 0.8, off_vgpr_gate[1])
    ports["sleepb"] = (METAL2, off_vgpr.gate_x[0] - 0.8, channel.y["sleepb"])
    channel.drop("vgpr", off_vgpr.strip_x[1], y_p + 0.5)

    # gates that are ports of their own, labelled on Metal3 above their contacts
    for net, x, y in (("drive_onb", pd.gate_x[0] - 0.8, pd_gate[1]),
                      ("sleep", off_dr.gate_x[0] - 0.8, off_dr_gate[1]),
                      ("vbn", sink_left + 0.3, sink_bar), ("vbp", feed_left + 0.3, feed_bar)):
        via(top, x, y, METAL1, METAL3)
        ports[net] = (METAL3, x, y)

    # channel drops, Ms band, from below the gates and from the low and high tracks, each placed
    # clear of the drops of the p band below
    below = y_s - 1.7
    _, _, pad0, _ = HEAD["lower"]
    for row, net, index, shift in ((ms_a, "vgn", 1, 8.0), (ms_r, "g20", 1, 4.0), (ms_b, "vgn", 0, 1.0)):
        x = row.gate_x[index] + shift
        box(top, METAL1, x - 0.2, below, x + 0.2, y_s + pad0 + 0.1)
        channel.drop(net, x, below)
    for row, net, y, shift in ((ms_a, "vgp", y_s - 0.09, 9.0), (ms_a, "sd", high + 0.3, 20.0),
                               (ms_r, "vgpr", y_s - 0.09, 20.0), (ms_b, "vgp", y_s - 0.09, 4.5),
                               (ms_b, "sd", high + 0.3, 14.0)):
        channel.drop(net, row.gate_x[0] + shift, y, bottom=METAL2)

    # Ms_r's drain straight down to its switch
    sdr_x = swr.strip_x[1]
    via(top, sdr_x, high + 0.3, METAL2, METAL3)
    box(top, METAL3, sdr_x - PAD / 2, y_n + 1.0, sdr_x + PAD / 2, high + 0.3)
    via(top, sdr_x, y_n + 1.0, METAL1, METAL3)
    channel.drops.append(("sdr", sdr_x, y_n + 1.0, high + 0.3))

    # rz ends
    channel.drop("dr", bars_x[0] + 0.25, 1.72)
    channel.draw()
    ports["vgn"] = (METAL2, min(channel.span["vgn"]), channel.y["vgn"])
    ports["diode"] = (METAL2, min(channel.span["diode"]), channel.y["diode"])
    for net in PORTS:
        layer, x, y = ports[net]
        label(top, layer, net, x, y)

    # inner nets named for probes
    for net in ("dr", "g20", "vgp", "vgpr", "sd"):
        label(top, METAL2, net, min(channel.span[net]), channel.y[net])
    label(top, METAL2, "sdr", sdr_x, high + 0.3)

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
