"""Wake-up time (benches.settle) on waveforms with a known answer."""

import numpy as np
import pytest

from benches import settle


def test_exponential_settling():
    t = np.linspace(0, 400e-6, 40001)
    tau = 5e-6
    vref = np.where(t < 10e-6, 0.0, 1.0 - np.exp(-(t - 10e-6) / tau))
    got = settle.settle_time(t, vref, 10e-6)
    # final is vref[-1], about 1; band 0.1 %: t = tau ln(1/0.001)
    assert got == pytest.approx(tau * np.log(1 / 1e-3), rel=1e-3)


def test_overshoot_counts_until_the_last_exit():
    t = np.linspace(0, 400e-6, 40001)
    vref = np.ones_like(t)
    vref[(t > 30e-6) & (t < 40e-6)] = 1.002          # outside the band until 40 us
    assert settle.settle_time(t, vref, 10e-6) == pytest.approx(30e-6, abs=2e-8)


def test_always_inside_gives_zero():
    t = np.linspace(0, 400e-6, 1001)
    assert settle.settle_time(t, np.ones_like(t), 10e-6) == 0.0


def test_short_run_is_an_error():
    t = np.linspace(0, 200e-6, 1001)
    with pytest.raises(settle.SettleError, match="under 300 us"):
        settle.settle_time(t, np.ones_like(t), 10e-6)


def test_vdd_crossing_on_a_ramp_and_at_its_end():
    t = np.linspace(0, 2e-3, 20001)
    ramp = np.clip((t - 10e-6) / 1e-3, 0, 1)
    assert settle.vdd_crossing(t, 1.8 * ramp) == pytest.approx(10e-6 + 0.9e-3, abs=2e-7)
    # a corner at exactly 1.62 V reaches the level at the ramp's end
    assert settle.vdd_crossing(t, 1.62 * ramp) == pytest.approx(1.01e-3, abs=2e-7)


def test_missing_run_is_an_error(tmp_path):
    with pytest.raises(settle.SettleError, match="missing"):
        settle.read_run(tmp_path / "wake_pd")


def test_ramp_error_window():
    t = np.linspace(0, 1.5e-3, 15001)
    vdd = 1.8 * np.clip((t - 10e-6) / 1e-3, 0, 1)
    vref = np.where(t < 1.01e-3, 1.0005, 1.0)        # 0.5 mV high while the ramp lasts
    t_event = settle.vdd_crossing(t, vdd)
    assert settle.ramp_error(t, vref, vdd, t_event) == pytest.approx(0.5e-3, rel=1e-6)
    flat = 1.62 * np.clip((t - 10e-6) / 1e-3, 0, 1)  # VDD of 1.62 V: the window is empty
    assert settle.ramp_error(t, np.ones_like(t), flat, settle.vdd_crossing(t, flat)) == 0.0


def test_wound_time_runs_from_the_release(tmp_path, monkeypatch, capsys):
    t = np.linspace(0, 350e-6, 35001)
    tau = 5e-6
    t0 = settle.WOUND_RELEASE_S
    vref = np.where(t < t0, 0.8, 1.0 - 0.2 * np.exp(-(t - t0) / tau))
    on = np.ones_like(t)
    data = np.column_stack([t, vref, 1.62 * on, 2e-6 * on, 0 * on, 0 * on, 0 * on])
    np.savetxt(tmp_path / "wound", data, header="time v(vref) v(vdd) i p op1 op2 inj", comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["wound"]) == 0
    # band 0.1 % of final (1 V) from the release: tau ln(0.2 / 1e-3) = 26.49 us
    assert "t_wound_us = 26.49" in capsys.readouterr().out


def test_wound_run_that_ends_too_soon_after_the_release_fails(tmp_path, monkeypatch, capsys):
    t = np.linspace(0, 320e-6, 3201)
    on = np.ones_like(t)
    data = np.column_stack([t, on, 1.62 * on, 2e-6 * on, 0 * on, 0 * on, 0 * on])
    np.savetxt(tmp_path / "wound", data, header="time v(vref) v(vdd) i p op1 op2 inj", comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["wound"]) == 1
    assert "under 300 us" in capsys.readouterr().out
