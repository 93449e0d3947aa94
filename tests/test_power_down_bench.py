import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subcircuit(text, name):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    heads = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    assert len(heads) == 1, f"no single subcircuit {name}"
    ports = lines[heads[0]].split()[2:]
    body = []
    for line in lines[heads[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line.split(";")[0].split())
    return ports, [tokens for tokens in body if tokens[0].lower().startswith("x")]


def bench_instances(text):
    lines = []
    instance = False
    for line in text.splitlines():
        if line.startswith("+"):
            if instance:
                lines[-1] += " " + line[1:]
        else:
            instance = line.startswith("x")
            if instance:
                lines.append(line)
    return [line.split() for line in lines]


def normal(tokens, nets=None):
    nets = nets or {}
    names = [nets.get(net, net) for net in tokens[1:-1]]
    names = ["vss" if net == "0" else "vdd" if re.fullmatch(r"vdd_\w+", net) else net for net in names]
    return tokens[0], tuple(names), tokens[-1]


def macro_instances():
    analog_ports, analog = subcircuit((ROOT / "cells" / "nentap_analog.spice").read_text(), "nentap_analog")
    buffer_ports, buffer = subcircuit((ROOT / "cells" / "nentap_buffer.spice").read_text(), "nentap_buffer")
    flat = []
    for tokens in analog:
        if tokens[-1] == "nentap_buffer":
            nets = dict(zip(buffer_ports, tokens[1:-1]))
            flat += [normal(child, nets) for child in buffer]
        else:
            flat.append(normal(tokens))
    return flat


# the power-down bench places the macro's blocks one by one, each on a vdd meter of its own
def test_power_down_bench_places_the_macro_as_it_is():
    bench = [normal(tokens) for tokens in bench_instances((ROOT / "benches" / "power_down.sp").read_text())]
    assert sorted(bench) == sorted(macro_instances())


def test_a_changed_connection_is_seen():
    bench = [normal(tokens) for tokens in bench_instances((ROOT / "benches" / "power_down.sp").read_text())]
    changed = [(name, nets[::-1], cell) if name == "xready" else (name, nets, cell) for name, nets, cell in bench]
    assert sorted(changed) != sorted(macro_instances())
    assert len(macro_instances()) == 29
