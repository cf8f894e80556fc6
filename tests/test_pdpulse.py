"""PD-pulse recovery (benches.pdpulse) on waveforms with a known answer."""

import numpy as np
import pytest

from benches import pdpulse
from benches.settle import SettleError

HEADER = "time v(vref) v(vdd) i p op1 op2 inj"


def pulse_run(width, overshoot=0.03, tau=4e-6, ip_during=1e-9):
    """Seven columns as the bench writes them. VREF is 1 V, pulled to 0.3 V while PD is
    high, then 1 + overshoot exp(-t / tau) from PD falling; I_P is 2 uA except during the
    pulse."""
    t_fall = pdpulse.PD_RISE_S + width
    t = np.union1d(np.linspace(0, t_fall + 320e-6, 32001),
                   np.linspace(pdpulse.PD_RISE_S, t_fall, 51))
    during = (t >= pdpulse.PD_RISE_S) & (t < t_fall)
    vref = np.where(t < pdpulse.PD_RISE_S, 1.0,
                    np.where(during, 0.3, 1.0 + overshoot * np.exp(-(t - t_fall) / tau)))
    ip = np.where(during, ip_during, 2e-6)
    zero = np.zeros_like(t)
    return np.column_stack([t, vref, 1.8 + zero, ip, zero, zero, zero])


def write_runs(folder, **kwargs):
    for name, width in pdpulse.PULSES.items():
        np.savetxt(folder / f"pdpulse_{name}", pulse_run(width, **kwargs), header=HEADER,
                   comments="")


def test_known_overshoot_and_settling():
    over, settle = pdpulse.pulse(pulse_run(2e-6), 2e-6, "2")
    assert over == pytest.approx(0.03, rel=1e-3)
    # band 0.1 % of final (1 V): t = tau ln(0.03 / 1e-3)
    assert settle == pytest.approx(4e-6 * np.log(30), rel=1e-3)


def test_rise_into_the_band_gives_no_overshoot():
    over, settle = pdpulse.pulse(pulse_run(50e-6, overshoot=-0.2), 50e-6, "50")
    assert over == pytest.approx(0.0, abs=1e-9)
    assert settle == pytest.approx(4e-6 * np.log(200), rel=1e-3)


def test_pulse_that_leaves_the_core_current_on_is_an_error():
    with pytest.raises(SettleError, match="did not fall"):
        pdpulse.pulse(pulse_run(0.1e-6, ip_during=1.5e-6), 0.1e-6, "0p1")


def test_core_off_at_the_end_is_an_error():
    data = pulse_run(0.5e-6)
    data[-1, 3] = 1e-9
    with pytest.raises(SettleError, match="not on"):
        pdpulse.pulse(data, 0.5e-6, "0p5")


def test_good_files_print_every_figure_and_the_worst(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pdpulse.main() == 0
    out = capsys.readouterr().out
    for name in pdpulse.PULSES:
        assert f"over_{name}_mv = 30" in out and f"t_{name}_us = 13.6" in out
    assert "over_max_mv = 30" in out and "t_max_us = 13.6" in out


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    (tmp_path / "pdpulse_50").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pdpulse.main() == 1
    assert "error: PD pulse" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    (tmp_path / "pdpulse_0p5").write_text("time v(vref)\n0 1.0\n1e-6 garbled\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pdpulse.main() == 1
    assert "error: PD pulse" in capsys.readouterr().out
