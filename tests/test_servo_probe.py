import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("servo", ROOT / "benches" / "servo.py")
servo = importlib.util.module_from_spec(spec)
spec.loader.exec_module(servo)

NETLIST = """\
* cells
.subckt other dr y vss
xo y dr vss vss sg13_hv_nmos w=1u l=1u
.ends other
.subckt nentap_output dr y vdd vss
xa dr g vdd vdd sg13_hv_pmos w=4u l=0.5u
xb y dr vss vss sg13_hv_nmos
+ w=1u l=4u
mc y DR vss vss sg13_hv_pmos w=2u l=2u
xd dr bias vss vss sg13_hv_nmos w=1u l=2u
xr dr z vss rppd w=0.5u l=190u
xe z dr vss vss other
.ends
"""


def test_split_moves_only_gates_on_the_net():
    result, moved = servo.split_gate_net(NETLIST)
    assert moved == ["xb", "mc"]

    lines = result.splitlines()
    assert "xb y dr_probe vss vss sg13_hv_nmos w=1u l=4u" in lines
    assert "mc y dr_probe vss vss sg13_hv_pmos w=2u l=2u" in lines
    probe = lines.index("vprobe dr dr_probe dc 0 ac 0")
    assert lines[probe + 1] == "iprobe 0 dr dc 0 ac 0"
    assert lines[probe + 2] == ".ends"

    untouched = [line for line in NETLIST.splitlines()
                 if not line.startswith(("xb ", "+", "mc "))]
    assert [line for line in lines
            if not line.startswith(("xb ", "mc ", "vprobe ", "iprobe "))] == untouched


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("nentap_output", "nentap_input"), "no .subckt"),
    (NETLIST.replace(" dr", " dx").replace(" DR", " dx"), "net dr not found"),
    (NETLIST.replace("y dr vss vss sg13_hv_nmos", "y dx vss vss sg13_hv_nmos")
     .replace("mc y DR", "mc y dx"), "no MOS gate"),
    (NETLIST.replace("xd dr bias", "xd dr_probe bias"), "dr_probe already exists"),
    (NETLIST.replace("xd dr bias vss vss", "vprobe dr bias"), "already has a device"),
    (NETLIST.replace("\n.ends\n", "\n"), "no .ends"),
    (NETLIST + NETLIST.split(".ends other\n")[1], "defined 2 times"),
])
def test_split_fails_loudly(netlist, message):
    with pytest.raises(servo.ProbeError, match=message):
        servo.split_gate_net(netlist)


# inverting gain into 1 kohm, loaded by 10 kohm parallel 1 nF
LOOP = """\
.subckt loop
e1 n 0 0 b {gain}
rout n a 1k
{probe}
rl b 0 10k
cl b 0 1n
.ends
"""

TOP_PROBE = ("vi a b dc 0 ac 0\nii 0 a dc 0 ac 0", "a", "vi", "ii")
SUBCKT_PROBE = ("vprobe a b dc 0 ac 0\niprobe 0 a dc 0 ac 0",
                "xdut.a", "v.xdut.vprobe", "i.xdut.iprobe")
POLE_HZ = 1 / (2 * math.pi * 1e-9 * 1e3 * 10e3 / 11e3)


def run_loop(tmp_path, gain, probe):
    lines, node, vsource, isource = probe
    circuit = LOOP.format(gain=gain, probe=lines)
    if vsource == "vi":
        circuit = "\n".join(circuit.splitlines()[1:-1]) + "\n"
    else:
        circuit += "xdut loop\n"
    deck = tmp_path / "loop.sp"
    deck.write_text(f"""known loop
{circuit}
.control
op
{servo.tian_control(node, vsource, isource, "dec 50 1 1g")}
meas ac pole_phase_deg find tph at={POLE_HZ}
echo "figure pole_phase_deg = $&pole_phase_deg"
.endc
.end
""")
    return servo.run_ngspice(deck, tmp_path)


@pytest.mark.parametrize("probe", [TOP_PROBE, SUBCKT_PROBE], ids=["top", "subckt"])
@pytest.mark.parametrize("gain", [100, 40])
def test_tian_on_known_loop(tmp_path, gain, probe):
    figures = run_loop(tmp_path, gain, probe)
    loop = servo.loop_figures(figures)

    dc = gain * 10 / 11
    crossing = POLE_HZ * math.sqrt(dc ** 2 - 1)
    assert loop["dc_gain_db"] == pytest.approx(20 * math.log10(dc), abs=0.01)
    assert loop["crossing_hz"] == pytest.approx(crossing, rel=0.005)
    assert loop["phase_margin_deg"] == pytest.approx(
        180 - math.degrees(math.atan(crossing / POLE_HZ)), abs=0.1)
    assert figures["pole_phase_deg"] == pytest.approx(-45, abs=0.2)


def test_loop_without_crossing_fails(tmp_path):
    with pytest.raises(RuntimeError, match="failure"):
        run_loop(tmp_path, 0.5, TOP_PROBE)


def test_positive_feedback_fails(tmp_path):
    figures = run_loop(tmp_path, -100, TOP_PROBE)
    with pytest.raises(RuntimeError, match="not negative"):
        servo.loop_figures(figures)


EXTRACTED = (ROOT / "tests" / "cases" / "servo_extracted.spice").read_text()


def test_split_on_extracted_netlist():
    result, moved = servo.split_gate_net(EXTRACTED)
    assert moved == ["X24", "X150"]

    lines = result.splitlines()
    assert lines[3].startswith("X24 diode dr_probe vss vss sg13_hv_nmos ")
    assert any(line.startswith("X150 vss dr_probe diode vss sg13_hv_nmos ") for line in lines)

    # drains, the resistor bar and the coupling capacitors stay on the driven side
    for name in ("X71 dr ", "X92 vdd vdd dr ", "X122 net_166_21 dr ", "X149 dr ",
                 "Cw10 diode dr ", "Cw22 dr g20 "):
        assert any(line.startswith(name) for line in lines), name
    assert "dr_probe" not in "".join(line for line in lines if line[:1] in "C")


@pytest.mark.parametrize("netlist, message", [
    (re.sub(r"\bdr\b", "net_12_3", EXTRACTED), "net dr not found"),
    (EXTRACTED.replace("subckt nentap_output", "subckt nentap_outputs"), "no .subckt"),
])
def test_extracted_netlist_without_the_net_fails(netlist, message):
    with pytest.raises(servo.ProbeError, match=message):
        servo.split_gate_net(netlist)


def test_main_reports_a_missing_cell(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.replace("nentap_output", "nentap_other"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert servo.main() == 1
    captured = capsys.readouterr()
    assert "no .subckt nentap_output" in captured.err
    assert "phase_margin_deg" not in captured.out
