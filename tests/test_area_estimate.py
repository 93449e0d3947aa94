import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import area_estimate as area  # noqa: E402
from nentap_measure.netlist import NetlistError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "area_cells.spice"


def test_device_footprints():
    # gate, one strip per finger and one more: 10 + 9 + 4.5
    assert area.device_area("sg13_hv_nmos", {"w": "10u", "l": "1u", "ng": "2"}) == pytest.approx(23.5)
    assert area.device_area("rppd", {"w": "1u", "l": "9u"}) == pytest.approx(10.0)
    assert area.device_area("cap_cmim", {"w": "8.8u", "l": "8.8u"}) == pytest.approx(100.0)


def test_blocks_scale_by_the_drawn_cell():
    cells = area.read_cells([CASE])

    # the drawn cell: 100 um2 of MIM kept, 5.6 um2 of devices drawn in 56 um2
    factor, blocks = area.estimate(cells, "top", "drawn", 156.0)
    assert factor == pytest.approx(10.0)
    assert blocks["leaf"][0] == 2
    assert blocks["leaf"][-1] == pytest.approx(2 * 10 * 33.5)
    assert blocks["drawn"][-1] == pytest.approx(156.0)


def test_a_larger_drawn_area_scales_up():
    cells = area.read_cells([CASE])
    small, _ = area.estimate(cells, "top", "drawn", 156.0)
    large, _ = area.estimate(cells, "top", "drawn", 212.0)
    assert large == pytest.approx(2 * small)


def test_bad_netlists_fail(tmp_path):
    with pytest.raises(NetlistError):
        area.read_cells([tmp_path / "absent.spice"])

    unknown = tmp_path / "unknown.spice"
    unknown.write_text(".subckt top a\nxq a 0 0 npn13G2 le=1u\n.ends\n")
    with pytest.raises(NetlistError):
        area.estimate(area.read_cells([unknown]), "top", "top", 10.0)

    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt top a\nxn a a 0 0 sg13_hv_nmos w=wide l=1u\n.ends\n")
    with pytest.raises(NetlistError):
        area.estimate(area.read_cells([garbled]), "top", "top", 10.0)

    multiplied = tmp_path / "multiplied.spice"
    multiplied.write_text(".subckt top a\nxn a a 0 0 sg13_hv_nmos w=1u l=1u m=2\n.ends\n")
    with pytest.raises(NetlistError):
        area.read_cells([multiplied])


def test_command_exits_2_without_the_top(tmp_path, capsys):
    assert area.main(["--drawn-area", "156", "--top", "absent", "--drawn", "drawn", str(CASE)]) == 2
    assert area.main(["--drawn-area", "156", "--top", "top", "--drawn", "drawn", str(CASE)]) == 0
    assert "analog_um2 = 826" in capsys.readouterr().out
