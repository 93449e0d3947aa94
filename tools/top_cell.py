#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

MODULE = "nentap_control"
TOP = "nentap"
TOP_PINS = ["node0", "node1", "node2", "node3", "pad", "clk", "rst_n", "en", "mode", "sel0", "sel1",
            "chop", "vddd", "vdd", "vss"]
ANALOG = ("xanalog node0 node1 node2 node3 pad mux_in0 mux_in1 mux_in2 mux_in3 "
          "force_in drive_in ground_in sleep_in chop_in1 chop_in2 vddd vdd vss nentap_analog")

# controller port bits and the top cell's nets they join
PORT_NETS = {
    "clk": "clk", "rst_n": "rst_n", "en": "en", "mode": "mode", "sel[0]": "sel0", "sel[1]": "sel1",
    "chop": "chop",
    "mux_on[0]": "mux_in0", "mux_on[1]": "mux_in1", "mux_on[2]": "mux_in2", "mux_on[3]": "mux_in3",
    "force_on": "force_in", "drive_on": "drive_in", "ground_on": "ground_in", "sleep": "sleep_in",
    "chop1": "chop_in1", "chop2": "chop_in2",
}
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vddd"}

# cells with no SPICE or no function in simulation
PHYSICAL_ONLY = re.compile(r"sg13g2_(fill|decap|antenna|tap)\w*$")
# the kit's output pin names, which alone may be left open
OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d+'[bBhHdD][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\],;.:])
""", re.VERBOSE | re.DOTALL)


class TopCellError(Exception):
    pass


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise TopCellError(f"line {line}: unreadable text {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(("name", value[1:], line))
        elif kind not in ("space", "comment"):
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            raise TopCellError("the netlist ends inside a module")
        return self.tokens[self.index]

    def take(self, kind=None, value=None):
        token = self.peek()
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind
            raise TopCellError(f"line {token[2]}: expected {wanted}, found {token[1]!r}")
        self.index += 1
        return token

    def accept(self, value):
        if self.index < len(self.tokens) and self.tokens[self.index][1] == value:
            self.index += 1
            return True
        return False

    def bit(self):
        token = self.peek()
        if token[0] == "constant":
            self.index += 1
            if token[1] not in CONSTANTS:
                raise TopCellError(f"line {token[2]}: unsupported constant {token[1]}")
            return token[1]
        name = self.take("name")[1]
        if self.accept("["):
            index = self.take("number")[1]
            self.take("symbol", "]")
            return f"{name}[{index}]"
        return name

    def declaration(self, direction, ports):
        width = None
        if self.accept("["):
            high = int(self.take("number")[1])
            self.take("symbol", ":")
            low = int(self.take("number")[1])
            self.take("symbol", "]")
            width = (high, low)
        while True:
            name = self.take("name")[1]
            if direction != "wire":
                if width:
                    step = 1 if width[0] >= width[1] else -1
                    for index in range(width[1], width[0] + step, step):
                        ports[f"{name}[{index}]"] = direction
                else:
                    ports[name] = direction
            if not self.accept(","):
                break
        self.take("symbol", ";")

    def instance(self, cell):
        name_token = self.take("name")
        self.take("symbol", "(")
        pins = {}
        if not self.accept(")"):
            while True:
                self.take("symbol", ".")
                pin = self.take("name")
                self.take("symbol", "(")
                if pin[1] in pins:
                    raise TopCellError(f"line {pin[2]}: pin {pin[1]} given twice")
                pins[pin[1]] = None if self.accept(")") else self.bit()
                if pins[pin[1]] is not None:
                    self.take("symbol", ")")
                if not self.accept(","):
                    break
            self.take("symbol", ")")
        self.take("symbol", ";")
        return {"cell": cell, "name": name_token[1], "pins": pins, "line": name_token[2]}

    def module(self):
        self.take("name", "module")
        name = self.take("name")[1]
        self.take("symbol", "(")
        while not self.accept(")"):
            self.take("name")
            self.accept(",")
        self.take("symbol", ";")
        ports = {}
        instances = []
        while True:
            token = self.peek()
            if token[1] == "endmodule":
                self.index += 1
                break
            if token[1] in ("input", "output", "wire"):
                self.index += 1
                self.declaration(token[1], ports)
            elif token[0] == "name" and token[1] not in ("assign", "inout", "reg", "module"):
                self.index += 1
                instances.append(self.instance(token[1]))
            else:
                raise TopCellError(f"line {token[2]}: unsupported statement at {token[1]!r}")
        return name, ports, instances


def read_netlist(text, module=MODULE):
    parser = Parser(tokenize(text))
    while parser.index < len(parser.tokens):
        name, ports, instances = parser.module()
        if name == module:
            return ports, instances
    raise TopCellError(f"the netlist has no module {module}")


def read_kit(text):
    cells = {}
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cells[words[1]] = words[2:]
    if not cells:
        raise TopCellError("the kit's SPICE has no subcircuit")
    return cells


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def top_cell(netlist_text, kit_text, command):
    ports, instances = read_netlist(netlist_text)
    kit = read_kit(kit_text)

    if set(ports) != set(PORT_NETS):
        raise TopCellError(f"{MODULE} has the ports {sorted(ports)}, expected {sorted(PORT_NETS)}")

    taken = set(TOP_PINS) | set(PORT_NETS.values())
    nets = dict(PORT_NETS)
    nets.update(CONSTANTS)
    names = {"xanalog"}
    lines = []
    left_out = 0

    for instance in instances:
        cell = instance["cell"]
        if PHYSICAL_ONLY.match(cell):
            left_out += 1
            continue
        if cell not in kit:
            raise TopCellError(f"line {instance['line']}: cell {cell} of {instance['name']} is not in the kit")

        name = "x" + spice_name(instance["name"])
        if name.lower() in names:
            raise TopCellError(f"line {instance['line']}: instance name {name} is used twice")
        names.add(name.lower())

        extra = set(instance["pins"]) - set(kit[cell])
        if extra:
            raise TopCellError(f"line {instance['line']}: {cell} has no pin {', '.join(sorted(extra))}")

        nodes = []
        for pin in kit[cell]:
            net = instance["pins"].get(pin)
            if pin in SUPPLIES and net is None:
                nodes.append(SUPPLIES[pin])
                continue
            if net is None:
                if pin not in OUTPUT_PINS:
                    raise TopCellError(f"line {instance['line']}: input {pin} of {instance['name']} is open")
                nodes.append(f"{name}_{pin.lower()}_open")
                continue
            if net not in nets:
                node = spice_name(net)
                if node.lower() in taken:
                    raise TopCellError(f"net {net} would share the node name {node}")
                taken.add(node.lower())
                nets[net] = node
            nodes.append(nets[net])
        lines.append(f"{name} {' '.join(nodes)} {cell}")

    if not lines:
        raise TopCellError(f"{MODULE} has no cell to simulate")

    header = [
        f"* generated by {command} from the routed netlist of {MODULE}, do not edit",
        "* fill, decap, antenna and tap cells are left out, as they have no function in simulation",
        f"* cells typed out: {len(lines)}, left out: {left_out}",
        f".subckt {TOP} {' '.join(TOP_PINS)}",
        ANALOG,
        "",
        "* controller on vddd, the kit's cells",
    ]
    return "\n".join(header + lines + [f".ends {TOP}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--kit", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    kit = arguments.kit
    if kit is None:
        if "PDK_ROOT" not in os.environ:
            print("top_cell: PDK_ROOT is not set", file=sys.stderr)
            return 1
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    try:
        text = top_cell(arguments.netlist.read_text(), kit.read_text(), "tools/top_cell.py")
    except (TopCellError, OSError) as error:
        print(f"top_cell: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
