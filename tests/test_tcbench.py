import numpy as np

from benches.tcbench import box_ppm, nodesets_from, off_points

ON = [1.0, 5e-6, 1.5e-6, 1e-4, 1e-4, 0.0]


def test_box_of_a_line_is_its_slope():
    temp = np.arange(-40.0, 126.0, 5.0)
    vref = 1.0 + 20e-6 * (temp - 27)
    assert abs(box_ppm(temp, vref) - 20.0) < 1e-9


def test_box_of_a_parabola_uses_its_peak_and_its_worse_end():
    temp = np.array(sorted(set(np.arange(-40.0, 126.0, 5.0)) | {27.0}))
    vref = 1.0 - 0.5e-6 * (temp - 40) ** 2
    expected = (0.5e-6 * 85 ** 2) / (1.0 - 0.5e-6 * 13 ** 2) / 165 * 1e6
    assert abs(box_ppm(temp, vref) - expected) < 1e-9


def test_failed_and_off_points_are_marked():
    table = np.array([[0.0] + ON,
                      [5.0] + [np.nan] * 6,
                      [10.0, 0.45] + ON[1:],
                      [15.0] + ON[:2] + [1e-9] + ON[3:],
                      [20.0] + ON[:3] + [3e-3] + ON[4:],
                      [25.0] + ON[:4] + [6e-3] + ON[5:],
                      [30.0] + ON[:4] + [0.1] + ON[5:]])
    assert off_points(table).tolist() == [False, True, True, True, True, False, True]


# ---- the result lines: one rule for the tc and model benches (tcbench.tagged)
import pytest

from benches import modelbench, tcbench
from benches.tcbench import BenchError


def canned(monkeypatch, log):
    monkeypatch.setattr(tcbench, "ngspice", lambda folder, name, text, errors_pass=False: log)


@pytest.mark.parametrize("line", ["tcp -35", "tcp -35 0.998 NAN", "tcp -35 nan nan nan nan nan nan"])
def test_a_part_printed_point_is_redone_when_its_op_may_fail(monkeypatch, tmp_path, line):
    canned(monkeypatch, "tcp -40 " + " ".join(map(str, ON)) + f"\n{line}\n")
    table = tcbench.simulate(tmp_path, "tc_sweep", "", 2, op_may_fail=True)
    assert table[1, 0] == -35 and np.isnan(table[1, 1:]).all()
    assert off_points(table).tolist() == [False, True]
    with pytest.raises(BenchError, match="part"):
        tcbench.simulate(tmp_path, "tc_read", "", 2)


@pytest.mark.parametrize("log", ["tcp -40 1 2 x 4 5 6\n", "tcp -40 1 2 3 4 5 6 7\n", "tcp\n", "",
                                 "tcp nan 1 2 3 4 5 6\n"])
def test_garbled_lines_fail_even_when_the_op_may_fail(monkeypatch, tmp_path, log):
    canned(monkeypatch, log)
    with pytest.raises(BenchError):
        tcbench.simulate(tmp_path, "tc_sweep", "", 1, op_may_fail=True)


def test_the_model_bench_reads_its_lines_by_the_same_rule(monkeypatch, tmp_path):
    width = len(modelbench.BLOCK_COLUMNS)
    canned(monkeypatch, "mbb 27 " + " ".join(["1e-6"] * (width - 1)) + "\n")
    with pytest.raises(BenchError, match="part"):
        modelbench.run_deck(tmp_path, "mb_blocks", "", 1)
    log = "mbp -40 1 2\nmbp -35 NAN\n"
    assert np.isnan(tcbench.tagged(log, "mbp", 2, 2, may_fail=True)[1, 1:]).all()


# ---- the points a transient gave
FELL_BACK = """Doing analysis at TEMP = 5.000000
tcp 5 1 2 3 4 5 6
Doing analysis at TEMP = 10.000000
Warning: gmin stepping failed
Note: Transient op started
Note: Transient op finished successfully
tcp 10 1 2 3 4 5 6
mbp 10 1 2
Doing analysis at TEMP = 15.000000
tcp 15 1 2 3 4 5 6
"""


def test_a_point_given_by_the_transient_fallback_is_counted():
    assert tcbench.by_fallback(FELL_BACK, "tcp").tolist() == [False, True, False]
    assert tcbench.transient_points(FELL_BACK, [False, False, False]) == 1
    # a point redone by the bench's own transient counts once, fallback or not
    assert tcbench.transient_points(FELL_BACK, [True, True, False]) == 2
    with pytest.raises(BenchError):
        tcbench.transient_points(FELL_BACK, [False, False])


def test_the_runner_keeps_ngspice_notes_beside_their_points(tmp_path):
    """A diode deck whose every op is ngspice's transient op, and one by Newton: the log
    holds each note before its point (on a pipe they would all come first or last)."""
    deck = "\n".join([
        "* fallback order", "v1 a 0 1", "d1 a b dd", "r1 b 0 1k", ".model dd d is=1e-14",
        ".control", "set num_threads=1", "optran 0 0 0 1n 2n 0",
        "foreach t -40 27", "  option temp=$t", "  op", '  echo "tcp $t $&v(b)"', "end",
        "optran 1 1 1 1n 2n 0", "option temp=125", "op", 'echo "tcp 125 $&v(b)"',
        ".endc", ".end", ""])
    log = tcbench.ngspice(tmp_path, "order", deck)
    assert tcbench.by_fallback(log, "tcp").tolist() == [True, True, False]
    assert (tmp_path / "order.log").read_text() == log


def test_nodesets_keep_each_net_once_without_pieces_or_device_nodes(tmp_path):
    names = ["vdd", "vref", "vdd", "xdut.ea", "xdut.xcore.r2_n8", "xdut.xcore.e8__n14",
             "xdut.xcore.r3_n1__t2", "xdut.xcore.x12.n1", "vdd#branch", "@m.xdut.x1[id]"]
    values = ["1.8", "1.0", "0", "0.6", "0.7", "0.8", "0.9", "0.1", "1e-6", "2e-6"]
    path = tmp_path / "op.dat"
    path.write_text(" ".join(names) + "\n" + " ".join(values) + "\n")
    assert nodesets_from(path) == ["v(vdd)=1.8", "v(vref)=1.0", "v(xdut.ea)=0.6",
                                   "v(xdut.xcore.r2_n8)=0.7"]
