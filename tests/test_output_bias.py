import math
import os
from pathlib import Path

import pytest

from nentap_measure.output_bias import (MeasureError, bias_figures, control_lines, failures,
                                        find_devices, find_widths, main, read_probes, spice_number)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXTRACTED = (CASES / "output_bias_extracted.spice").read_text()
CELL = (CASES / "output_bias_cell.spice").read_text()
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def test_schematic_devices():
    text = (ROOT / "cells" / "nentap_output.spice").read_text()
    assert find_devices(text) == {"mn": [("xmn", "sg13_hv_nmos")],
                                  "m20": [(f"xm20_{index}", "sg13_hv_nmos") for index in range(1, 5)]}
    assert find_widths(text) == {"mn": pytest.approx(114e-6), "m20": pytest.approx(4 * 2.28e-6)}


def test_extracted_devices():
    found = find_devices(EXTRACTED)
    assert found == {"mn": [("x1", "sg13_hv_nmos"), ("x2", "sg13_hv_nmos"), ("x18", "sg13_hv_nmos")],
                     "m20": [("x7", "sg13_hv_nmos")]}


def test_control_lines():
    lines = control_lines(find_devices(EXTRACTED))
    assert lines[0] == ("save @n.xdut.xbuffer.xoutput.x1.nsg13_hv_nmos[ide] "
                        "@n.xdut.xbuffer.xoutput.x2.nsg13_hv_nmos[ide] "
                        "@n.xdut.xbuffer.xoutput.x18.nsg13_hv_nmos[ide] "
                        "@n.xdut.xbuffer.xoutput.x7.nsg13_hv_nmos[ide]")
    assert lines[1:3] == ["tran 50n 60u",
                          "meas tran probe_mn0 avg @n.xdut.xbuffer.xoutput.x1.nsg13_hv_nmos[ide] from=40u to=60u"]
    assert lines[-1] == "meas tran probe_m200 avg @n.xdut.xbuffer.xoutput.x7.nsg13_hv_nmos[ide] from=40u to=60u"


SIMPLE = """\
.subckt nentap_output vgn x drive_on drive_onb vbp vbn vdd vss
xmn x vgn vss vss sg13_hv_nmos w=114u l=0.6u ng=50
xmp x vgp vdd vdd sg13_hv_pmos w=250u l=0.5u ng=50
xm20 g20 g20 vss vss sg13_hv_nmos w=2.28u l=0.6u
xdn g20 vss vss vss sg13_hv_nmos w=2.28u l=0.6u
.ends
"""


def test_simple_devices():
    assert find_devices(SIMPLE) == {"mn": [("xmn", "sg13_hv_nmos")], "m20": [("xm20", "sg13_hv_nmos")]}


def test_extracted_widths():
    assert find_widths(EXTRACTED) == {"mn": pytest.approx(114e-6), "m20": pytest.approx(2.28e-6)}


def test_width_times_multiplier():
    netlist = SIMPLE.replace("xm20 g20 g20 vss vss sg13_hv_nmos w=2.28u", "xm20 g20 g20 vss vss sg13_hv_nmos m=3 w=2.28u")
    assert find_widths(netlist)["m20"] == pytest.approx(3 * 2.28e-6)


@pytest.mark.parametrize("text, value", [("2.28u", 2.28e-6), ("114U", 114e-6), ("1e-6", 1e-6), ("3", 3.0),
                                         ("0.5meg", 5e5), ("20f", 20e-15), (".5n", 0.5e-9)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("old, new, message", [
    ("xm20 g20 g20 vss vss sg13_hv_nmos w=2.28u", "xm20 g20 g20 vss vss sg13_hv_nmos", "xm20 has no width"),
    ("w=2.28u", "w=2.28uu", "2.28uu is not a number"),
    ("w=2.28u", "w=0", "xm20 has a width of 0"),
])
def test_missing_or_garbled_width_fails(old, new, message):
    assert old in SIMPLE
    with pytest.raises(MeasureError, match=message):
        find_widths(SIMPLE.replace(old, new))


@pytest.mark.parametrize("old, new, message", [
    ("xmn x vgn vss", "xmn vgn x vss", r"^no MOS in nentap_output has drain x, gate vgn and source vss \(Mn\)$"),
    ("xmn x vgn vss", "xmn x vgn vdd", r"\(Mn\)$"),
    ("xmn x vgn vss vss sg13_hv_nmos", "xmn x vgn vss vss sg13_hv_diode", r"\(Mn\)$"),
    ("xm20 g20 g20 vss", "xm20 g20 vgn vss", r"^no MOS in nentap_output has drain g20, gate g20 and source vss \(M20\)$"),
    ("xm20 g20 g20 vss", "xm20 vdd g20 g20", r"\(M20\)$"),
    ("nentap_output vgn", "nentap_other vgn", "no .subckt nentap_output"),
    (".ends", "", "no .ends"),
    ("xmn x vgn vss vss", "xmn x vgn vss", "expected the pins d g s b, found 3"),
    ("xmn x vgn vss vss sg13_hv_nmos", "xmn x vgn vss vss unit_finger", "devices are not searched"),
])
def test_missing_or_garbled_netlist_fails(old, new, message):
    assert old in SIMPLE
    netlist = SIMPLE.replace(old, new, 1)
    if "unit_finger" in new:
        netlist += ".subckt unit_finger d g s b\n.ends\n"
    with pytest.raises(MeasureError, match=message):
        find_devices(netlist)


def test_both_missing_named():
    netlist = SIMPLE.replace("xmn x vgn", "xmn x vgp").replace("xm20 g20 g20", "xm20 g20 vbn")
    with pytest.raises(MeasureError, match=r"\(Mn\);.*\(M20\)$"):
        find_devices(netlist)


def test_cell_defined_twice():
    with pytest.raises(MeasureError, match="defined 2 times"):
        find_devices(SIMPLE + SIMPLE)


def measured(name, value, stop="6.000000e-05"):
    return f"probe_{name}{' ' * (16 - len(name))}=  {value} from=  4.000000e-05 to=  {stop}\n"


GOOD = {"mn0": "2.500000e-05", "mn1": "1.200000e-05", "mn2": "1.300000e-05", "m200": "1.000000e-06"}


def test_probe_sums():
    log = "".join(measured(name, value) for name, value in GOOD.items())
    assert read_probes(log, find_devices(EXTRACTED)) == {"mn": pytest.approx(5e-05), "m20": pytest.approx(1e-06)}


@pytest.mark.parametrize("name, line, message", [
    ("mn1", "", "no current for mn1"),
    ("mn1", measured("mn1", ""), "unreadable measure of mn1"),
    ("mn1", measured("mn1", "1.2e-05?"), "unreadable measure of mn1"),
    ("mn1", measured("mn1", "nan"), "mn1 is nan"),
    ("mn1", measured("mn1", "0.000000e+00", stop="0.000000e+00"), "no current was simulated for mn1"),
    ("m200", "probe_m200 = 1.0e-06\n", "unreadable measure of m200"),
])
def test_missing_or_garbled_probe_fails(name, line, message):
    log = "".join(line if other == name else measured(other, value) for other, value in GOOD.items())
    with pytest.raises(MeasureError, match=message):
        read_probes(log, find_devices(EXTRACTED))


def test_empty_log_fails():
    with pytest.raises(MeasureError, match="no current for mn0"):
        read_probes("", find_devices(EXTRACTED))


MN_WIDTH = 114e-6
UNIT = 2.28e-6


def test_ratio_known_answer():
    assert bias_figures(50e-6, 1e-6, MN_WIDTH, UNIT) == pytest.approx(
        {"mn_ua": 50.0, "m20_ua": 1.0, "m20_unit_ua": 1.0, "mn_ratio": 1.0})
    assert bias_figures(100e-6, 1e-6, MN_WIDTH, UNIT)["mn_ratio"] == pytest.approx(2.0)
    assert bias_figures(50e-6, 2e-6, MN_WIDTH, UNIT)["mn_ratio"] == pytest.approx(0.5)
    assert bias_figures(50e-6, 1e-6, MN_WIDTH / 2, UNIT)["mn_ratio"] == pytest.approx(2.0)


def test_ratio_of_four_replica_fingers():
    figures = bias_figures(50e-6, 4e-6, MN_WIDTH, 4 * UNIT)
    assert figures["m20_unit_ua"] == pytest.approx(1.0)
    assert figures["mn_ratio"] == pytest.approx(1.0)
    assert bias_figures(50e-6, 4e-6, MN_WIDTH, UNIT)["mn_ratio"] == pytest.approx(0.25)


@pytest.mark.parametrize("mn, m20", [(50e-6, 0.0), (50e-6, -1e-6), (math.nan, 1e-6), (50e-6, math.inf)])
def test_ratio_without_unit_current_fails(mn, m20):
    with pytest.raises(MeasureError):
        bias_figures(mn, m20, MN_WIDTH, UNIT)


def test_warning_before_gmin_stepping_passes():
    log = ("Warning: singular matrix:  check nodes xdut.fb and xdut.xstring.rf11\n"
           "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
           + measured("mn0", "2.500000e-05"))
    assert failures(log) == []


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xstray a b missing_cell",
    "Error: measure  probe_mn0  avg(TRIG) : out of interval",
    " meas tran probe_mn0 avg @n.xdut.x1.nsg13_hv_nmos[ide] from=40u to=60u failed!",
    "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"node0\"",
    "tran simulation(s) aborted",
])
def test_ngspice_failure_lines(line):
    log = f"Note: No compatibility mode selected!\n{line}\n" + measured("mn0", "2.500000e-05")
    assert failures(log) == [line]


@pytest.fixture
def kit(tmp_path, monkeypatch):
    osdi = sorted((KIT / "osdi").glob("*.osdi"))
    assert osdi, f"no compiled models in {KIT / 'osdi'}"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    header = tmp_path / "header.spice"
    header.write_text(f".lib {KIT / 'models' / 'cornerMOShv.lib'} mos_tt\n"
                      ".option reltol=1e-4 method=gear\n.temp 27\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def run_main(folder, monkeypatch, cell=CELL, testbench=CASES / "output_bias_bench.inc", instance="xdut"):
    netlist = folder / "cells.spice"
    netlist.write_text(cell)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return main([str(testbench), "--instance", instance])


def printed(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


# x and g20 are fed by ideal sources, so the parts of Mn sink 50 uA and M20 1 uA in all
def test_known_currents_through_ngspice(kit, monkeypatch, capsys):
    assert run_main(kit, monkeypatch) == 0
    output = capsys.readouterr().out
    assert "output_bias: Mn is x1, x2, x3\noutput_bias: M20 is x4\n" in output
    figures = printed(output)
    assert figures["mn_ua"] == pytest.approx(50.0, rel=1e-4)
    assert figures["m20_ua"] == pytest.approx(1.0, rel=1e-4)
    assert figures["mn_ratio"] == pytest.approx(1.0, rel=1e-4)


def test_part_of_mn_missed_reads_half(kit, monkeypatch, capsys):
    cell = CELL.replace("X1 vss vgn", "X1 vss vgn_copy")
    assert cell != CELL
    assert run_main(kit, monkeypatch, cell) == 0
    assert printed(capsys.readouterr().out)["mn_ua"] == pytest.approx(25.0, rel=0.01)


def test_missing_device_prints_no_figure(kit, monkeypatch, capsys):
    assert run_main(kit, monkeypatch, CELL.replace("X4 vss g20 g20", "X4 vss vdd g20")) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("output_bias: no MOS in nentap_output has drain g20")


def test_wrong_instance_prints_no_figure(kit, monkeypatch, capsys):
    assert run_main(kit, monkeypatch, instance="xdut.xoutput") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("output_bias: no current was simulated for mn0")


def test_ngspice_failure_prints_no_figure(kit, monkeypatch, capsys):
    testbench = kit / "broken.inc"
    testbench.write_text((CASES / "output_bias_bench.inc").read_text() + "xstray a b missing_cell\n")
    assert run_main(kit, monkeypatch, testbench=testbench) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("output_bias: ngspice")


def test_unset_environment_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main([str(CASES / "output_bias_bench.inc")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_NETLIST is not set" in captured.err
