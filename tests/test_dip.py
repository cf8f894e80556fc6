"""Supply-dip recovery (benches.dip) on waveforms with a known answer."""

import numpy as np
import pytest

from benches import dip
from benches.settle import SettleError

VDD = 1.8
T_RETURN = 211e-6          # VDD starts back up from 1.3 V
T_REGAIN = T_RETURN + (1.62 - 1.3) / (VDD - 1.3) * 1e-6   # VDD crosses 1.62 V


def dip_run(overshoot=0.2, tau=3e-6, bottom=1.3, vdd_final=VDD):
    """Seven columns as the bench writes them: time, VREF, VDD, I_P, OP1 input, OP2 input,
    injection. VREF is 1 V except for an exponential overshoot from the regain instant."""
    t = np.linspace(0, 530e-6, 53001)
    vdd = np.interp(t, [0, 10e-6, 11e-6, T_RETURN, T_RETURN + 1e-6, 1],
                    [vdd_final, vdd_final, bottom, bottom, vdd_final, vdd_final])
    vref = np.where(t < T_REGAIN, 1.0, 1.0 + overshoot * np.exp(-(t - T_REGAIN) / tau))
    on = np.ones_like(t)
    return np.column_stack([t, vref, vdd, 2e-6 * on, 0 * on, 0 * on, 0 * on])


def test_exponential_recovery():
    got = dip.recovery(dip_run())
    # the band is 0.1 % of final (1 V): t = tau ln(0.2 / 1e-3)
    assert got["t_dip_us"] == pytest.approx(3.0 * np.log(0.2 / 1e-3), rel=1e-3)
    assert got["dip_overshoot_mv"] == pytest.approx(200, rel=1e-3)
    assert got["dip_vfinal_mv"] == pytest.approx(1000, abs=1e-6)


def test_regain_on_the_return_and_at_its_end():
    data = dip_run()
    assert dip.regain(data[:, 0], data[:, 2]) == pytest.approx(T_REGAIN, abs=2e-9)
    # a corner at exactly 1.62 V regains it at the end of the return
    flat = dip_run(vdd_final=1.62)
    assert dip.regain(flat[:, 0], flat[:, 2]) == pytest.approx(T_RETURN + 1e-6, abs=2e-8)


def test_no_dip_is_an_error():
    with pytest.raises(SettleError, match="not to 1.3 V"):
        dip.recovery(dip_run(bottom=1.5))


def test_core_off_after_the_dip_is_an_error():
    data = dip_run()
    data[-1, 3] = 1e-9         # no core current at the end
    with pytest.raises(SettleError, match="not on"):
        dip.recovery(data)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dip.main() == 1
    assert "error: supply dip" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "dip").write_text("time v(vref)\n0 1.0\n1e-6 garbled\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dip.main() == 1
    assert "error: supply dip" in capsys.readouterr().out


def test_good_file_prints_figures(tmp_path, monkeypatch, capsys):
    header = "time v(vref) v(vdd) i p op1 op2 inj"
    np.savetxt(tmp_path / "dip", dip_run(), header=header, comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dip.main() == 0
    out = capsys.readouterr().out
    assert "t_dip_us = 15.89" in out and "dip_overshoot_mv = 200" in out
