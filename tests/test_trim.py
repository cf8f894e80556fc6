"""The production trim procedure: picks, refusals, ladders (micvref.trim)."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from micvref import trim

ROOT = Path(__file__).resolve().parent.parent


def uniform_ladder(step=0.0017):
    return [1 + (k - 32) * step for k in range(64)]


def write_ladder(path, ladder, order=None):
    codes = list(range(64)) if order is None else order
    path.write_text("# test ladder\ncode,ratio\n" + "".join(f"{k},{ladder[k]!r}\n" for k in codes))
    return path


def test_synthetic_ladder_known_code():
    ladder = uniform_ladder()
    reading = 1.0 / ladder[40]          # code 40 brings this part to exactly 1.000 V
    assert trim.pick_code(reading, ladder) == 40


def test_default_code_for_a_nominal_part():
    assert trim.pick_code(1.0, uniform_ladder()) == 32


@pytest.mark.parametrize("order", ["ascending", "descending"])
@pytest.mark.parametrize("nearer, share", [(20, 0.45), (21, 0.55)])
def test_worst_case_pick_unequal_steps_both_orders(tmp_path, order, nearer, share):
    """1.000 V falls between codes 20 and 21 of a ladder with unequal steps; the nearer wins,
    whatever order the rows are written in."""
    steps = [0.0016 + 0.0003 * (k % 3) for k in range(63)]        # 1.6, 1.9, 2.2 per mille
    ladder = [0.0]
    for s in steps:
        ladder.append(ladder[-1] + s)
    ladder = [1 + r - ladder[32] for r in ladder]
    rows = list(range(64)) if order == "ascending" else list(range(63, -1, -1))
    loaded = trim.read_ladder(write_ladder(tmp_path / "ladder.csv", ladder, rows))
    assert loaded == pytest.approx(ladder, rel=0, abs=1e-15)
    # choose the reading so that 1.000 V lies a share of the way from code 20 to code 21
    target_ratio = ladder[20] + share * (ladder[21] - ladder[20])
    reading = 1.0 / target_ratio
    assert trim.pick_code(reading, loaded) == nearer


@pytest.mark.parametrize("text", [None, "", "   "])
def test_missing_reading_fails(text):
    with pytest.raises(trim.TrimError, match="no VREF reading"):
        trim.parse_reading(text)


@pytest.mark.parametrize("text", ["abc", "0.98x7", "1,0", "0.9871 V", "--"])
def test_garbled_reading_fails(text):
    with pytest.raises(trim.TrimError, match="not a number"):
        trim.parse_reading(text)


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_non_finite_reading_fails(text):
    with pytest.raises(trim.TrimError, match="not finite"):
        trim.parse_reading(text)


@pytest.mark.parametrize("reading, why", [
    (987.1, "cannot be trimmed"),       # typed in millivolts
    (0.0, "not positive"),              # open probe
    (-0.5, "not positive"),
    (0.920, "cannot be trimmed"),       # a defective part: code 63 leaves it about 3 % low
    (1.080, "cannot be trimmed"),
])
def test_uncorrectable_readings_fail(reading, why):
    ladder = [1 + (k - 32) * 0.00172 for k in range(64)]
    with pytest.raises(trim.TrimError, match=why):
        trim.pick_code(reading, ladder)


def test_edge_of_range_within_one_step_is_accepted():
    ladder = uniform_ladder()
    # code 63 predicts 1.000 V minus 0.8 steps: still within one step, so it is picked
    reading = (1.0 - 0.8 * 0.0017) / ladder[63]
    assert trim.pick_code(reading, ladder) == 63


def test_non_monotonic_ladder_fails():
    ladder = uniform_ladder()
    ladder[10], ladder[11] = ladder[11], ladder[10]
    with pytest.raises(trim.TrimError, match="not monotonic"):
        trim.pick_code(1.0, ladder)


def test_ladder_file_errors(tmp_path):
    ladder = uniform_ladder()
    with pytest.raises(trim.TrimError, match="missing"):
        trim.read_ladder(write_ladder(tmp_path / "a.csv", ladder, list(range(63))))
    bad = tmp_path / "b.csv"
    bad.write_text("code,ratio\n0,abc\n")
    with pytest.raises(trim.TrimError, match="not 'code,ratio'"):
        trim.read_ladder(bad)
    with pytest.raises(trim.TrimError, match="cannot read"):
        trim.read_ladder(tmp_path / "none.csv")
    shifted = [r + 0.01 for r in ladder]
    with pytest.raises(trim.TrimError, match="not 1"):
        trim.read_ladder(write_ladder(tmp_path / "c.csv", shifted))


def test_committed_ladder_is_valid():
    ladder = trim.read_ladder()
    assert len(ladder) == 64 and ladder[32] == 1.0
    assert all(b > a for a, b in zip(ladder, ladder[1:]))


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "micvref.trim", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_prints_a_code():
    res = run_cli("1.0")
    assert res.returncode == 0, res.stderr
    assert res.stdout.startswith("code 32 ")


@pytest.mark.parametrize("args", [[], ["garbled"], ["987.1"], ["0"], ["nan"]])
def test_cli_refuses_with_no_code(args):
    res = run_cli(*args)
    assert res.returncode != 0
    assert res.stdout == ""
    assert "trim: error:" in res.stderr


def test_window_ends_and_one_step_beyond():
    ladder = trim.read_ladder()
    lo = 1.0 / (2 * ladder[63] - ladder[62])      # code 63 lands exactly one step short
    hi = 1.0 / (2 * ladder[0] - ladder[1])        # code 0 lands exactly one step over
    assert trim.pick_code(lo * (1 + 1e-7), ladder) == 63
    assert trim.pick_code(hi * (1 - 1e-7), ladder) == 0
    step_lo = lo * (ladder[63] - ladder[62])
    step_hi = hi * (ladder[1] - ladder[0])
    with pytest.raises(trim.TrimError):
        trim.pick_code(lo - step_lo, ladder)
    with pytest.raises(trim.TrimError):
        trim.pick_code(hi + step_hi, ladder)
