import numpy as np
import pytest

from nentap_measure import op_compare


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_the_largest_difference_is_found_in_either_order(tmp_path):
    first = write(tmp_path, "a.txt", "pad = 1.650000e+00\nxdut.fb = 8.25e-01\nvsupply#branch = -1e-4\n")
    second = write(tmp_path, "b.txt", "pad = 1.652000e+00\nxdut.fb = 8.24e-01\nvsupply#branch = -2e-4\n")
    for one, other in ((first, second), (second, first)):
        difference, node = op_compare.largest_difference(op_compare.read_print(one), op_compare.read_print(other))
        assert node == "pad"
        assert difference == pytest.approx(2e-3, rel=1e-9)


def test_internal_nodes_and_currents_are_left_out(tmp_path):
    path = write(tmp_path, "a.txt", "pad = 1.0\nn.xdut.xm1#dint = 5.0\nvsupply#branch = 3.0\n")
    assert op_compare.read_print(path) == {"pad": 1.0}


def test_different_node_sets_fail(tmp_path):
    first = op_compare.read_print(write(tmp_path, "a.txt", "pad = 1.0\nfb = 0.5\n"))
    second = op_compare.read_print(write(tmp_path, "b.txt", "pad = 1.0\n"))
    with pytest.raises(op_compare.CompareError, match="different nodes"):
        op_compare.largest_difference(first, second)


@pytest.mark.parametrize("text", ["pad = one\n", "pad = nan\n", "no values here\n", ""])
def test_garbled_or_empty_solutions_fail(tmp_path, text):
    with pytest.raises(op_compare.CompareError):
        op_compare.read_print(write(tmp_path, "a.txt", text))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(op_compare.CompareError, match="cannot read"):
        op_compare.read_print(str(tmp_path / "absent.txt"))
    assert op_compare.main(["op", str(tmp_path / "absent.txt"), str(tmp_path / "b.txt"), "--label", "x"]) == 1


def test_the_period_average_of_a_square_wave():
    # 1 V for the first quarter of each 4 us period, then 0 V, over three periods
    time = np.arange(0, 12.0001, 0.001) * 1e-6
    values = ((time * 1e6) % 4 < 1).astype(float)
    assert op_compare.period_average(time, values, 4e-6) == pytest.approx(0.25, abs=1e-3)
    assert op_compare.period_average(time, 2 * values, 4e-6) == pytest.approx(0.5, abs=2e-3)


def test_a_record_shorter_than_a_period_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(op_compare.CompareError, match="shorter than one period"):
        op_compare.period_average(time, time, 2e-6)


def test_tables_are_compared_by_their_period_averages(tmp_path, capsys):
    time = np.linspace(0, 8e-6, 801)
    square = ((time * 1e6) % 4 < 2).astype(float)

    def table(name, shift):
        rows = ["time pad time xdut.fb"] + [f"{t:.9e} {p:.9e} {t:.9e} {f:.9e}"
                                           for t, p, f in zip(time, square + shift, 1 - square)]
        return write(tmp_path, name, "\n".join(rows) + "\n")

    assert op_compare.main(["chop", table("a.txt", 0), table("b.txt", 3e-3), "--period", "4e-6",
                            "--label", "phases"]) == 0
    out = capsys.readouterr().out
    assert "largest difference at pad" in out
    value = float(out.split("phases_mv = ")[1])
    assert value == pytest.approx(3.0, rel=1e-3)


def test_a_ragged_table_fails(tmp_path):
    path = write(tmp_path, "a.txt", "time pad\n0 1\n1e-6\n2e-6 1\n")
    with pytest.raises(op_compare.CompareError, match="rows do not match"):
        op_compare.read_table(path)
