"""Tian's loop gain (benches.loopgain) against loops whose gain is known."""

import numpy as np
import pytest

from benches import loopgain


def probe_runs(freq, a, ro, zl):
    """Both probe runs for a driver -A(s) with output resistance ro into a load zl that
    feeds back to the driver's input. True loop gain: A zl / (zl + ro)."""
    v_load = 1 / (1 + a + ro / zl)              # voltage run: V(load) - V(driver) = 1
    v_drv = v_load - 1
    v = ro / (1 + a + ro / zl)                  # current run: 1 A into the junction
    i_d = 1 - v / zl
    return v_drv, v_load, i_d


@pytest.mark.parametrize("ro", [1.0, 1e3, 1e6])
def test_tian_gives_the_true_loop_gain(ro):
    freq = np.logspace(0, 9, 400)
    s = 2j * np.pi * freq
    a = 1e4 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 1e6)))
    zl = 1 / (1 / 1e5 + s * 1e-12)
    v_drv, v_load, i_d = probe_runs(freq, a, ro, zl)
    t = loopgain.loop_gain(-v_drv / v_load, i_d)
    assert np.allclose(t, a * zl / (zl + ro), rtol=1e-9)


def test_margin_of_a_two_pole_loop():
    freq = np.logspace(0, 9, 2000)
    s = 2j * np.pi * freq
    t = 1e4 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 1e6)))
    m = loopgain.margins(freq, t)
    # crossover near 1 MHz x 0.786, phase margin 180 - 90 - atan(fc/1 MHz)
    fc = m["fc_hz"]
    assert m["pm_deg"] == pytest.approx(180 - 90 - np.degrees(np.arctan(fc / 1e6)), abs=0.2)
    assert m["t0_db"] == pytest.approx(80, abs=0.01)


def test_positive_feedback_is_an_error():
    freq = np.logspace(0, 6, 100)
    with pytest.raises(loopgain.LoopError, match="not negative feedback"):
        loopgain.margins(freq, -100 / (1 + 1j * freq / 10))


def test_no_loop_gain_is_an_error():
    freq = np.logspace(0, 6, 100)
    with pytest.raises(loopgain.LoopError, match="no loop gain"):
        loopgain.margins(freq, 0.5 / (1 + 1j * freq / 10))


def test_missing_run_is_an_error(tmp_path):
    with pytest.raises(loopgain.LoopError, match="missing"):
        loopgain.analyse(tmp_path)
