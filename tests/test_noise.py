import math
import subprocess

import numpy as np
import pytest

from benches import noise
from benches.tcbench import BenchError

FREQ = 0.1 * 10 ** (np.arange(126) / 25)  # the bench's sweep, 0.1 Hz to 10 kHz
CORE = """.subckt core VDD VSS VREF
X0 VSS VSS VSS sky130_fd_pr__res_high_po w=2 l=18.5
X7 n2 VSS VSS sky130_fd_pr__res_high_po w=2 l=18.5
X3 VREF n1 VSS sky130_fd_pr__res_high_po w=2 l=18.5
X4 VREF VSS n1 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15
X5 n1 n2 VSS sky130_fd_pr__res_high_po w=2 l=18.5
X9 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends core
"""
ON = "tcp 27 0.9999 5.07e-06 2.05e-06 9.5e-06 3.3e-06 5e-12"


def test_white_density_integrates_to_its_bandwidth():
    density = 50e-9
    rms = math.sqrt(noise.band_power(FREQ, np.full(FREQ.size, density ** 2)))
    assert rms == pytest.approx(density * math.sqrt(9.9), rel=1e-9)


@pytest.mark.parametrize("freq", [FREQ, 0.05 * 10 ** (np.arange(40) / 7)])
def test_flicker_density_integrates_to_log_of_the_band(freq):
    k = 30e-6  # V/sqrt(Hz) at 1 Hz
    rms = math.sqrt(noise.band_power(freq, k ** 2 / freq))
    assert rms == pytest.approx(k * math.sqrt(math.log(100)), rel=1e-9)


def test_density_between_points_is_log_log():
    freq = np.array([0.5, 2.0])
    assert noise.density_at(freq, 1.0 / freq, 1.0) == pytest.approx(1.0, rel=1e-12)


def test_a_sweep_short_of_the_band_fails():
    with pytest.raises(BenchError):
        noise.band_power(FREQ[FREQ >= 0.2], np.ones(int(np.sum(FREQ >= 0.2))))


def test_r3_is_the_chain_from_vref_to_vss():
    assert noise.r3_units(CORE) == ["x3", "x5", "x7"]


def test_r3_on_the_rc_extraction_follows_the_pieces_of_each_net():
    rc = (CORE.replace("X3 VREF n1", "X3 VREF__t12 n1__t3").replace("X5 n1 n2", "X5 n1__t4 n2")
          .replace(".ends", "R0 VREF VREF__t12 3.2\nR1 n1__t3 n1__t4 1.1\n.ends"))
    assert noise.r3_units(rc) == ["x3", "x5", "x7"]


def test_a_broken_r3_chain_fails():
    with pytest.raises(BenchError):
        noise.r3_units(CORE.replace("X5 n1 n2", "X5 n1 n3"))


def spectra(path, devices, total_scale=1.0, extra=""):
    """A wrdata file as the bench writes it: scale, every vector with its name."""
    names = ["frequency", "frequency", "inoise_spectrum"]
    cols = [FREQ, FREQ, FREQ * 0 + 1e-12]
    for name, psd in devices.items():
        names.append(f"onoise_{name}")
        cols.append(psd)
        names.append(f"onoise_{name}{'.id' if name.startswith('m.') else '_thermal'}")
        cols.append(psd)
    names.append("onoise_spectrum")
    cols.append(total_scale * sum(devices.values()))
    rows = "\n".join(" ".join(f"{v:.12e}" for v in row) for row in np.column_stack(cols))
    path.write_text(" ".join(names) + "\n" + rows + extra + "\n")


def full_devices(with_r3=True):
    devices = {"q.xdut.xcore.x9.qsky130_fd_pr__pnp_05v5_w3p40l3p40": (30e-6) ** 2 / FREQ,
               "m.xdut.xop1.xm1.msky130_fd_pr__nfet_01v8_lvt": (10e-6) ** 2 / FREQ,
               "r.xdut.xcore.x0.rbody": FREQ * 0.0}
    if with_r3:
        for unit in ("x3", "x5", "x7"):
            devices[f"r.xdut.xcore.{unit}.rbody"] = np.full(FREQ.size, (50e-9) ** 2 / 3)
    return devices


def test_devices_add_up_and_generators_are_not_counted_twice(tmp_path):
    spectra(tmp_path / "s.dat", full_devices())
    freq, vectors = noise.read_spectra(tmp_path / "s.dat")
    own = noise.devices(vectors)
    assert len(own) == 6
    assert "m.xdut.xop1.xm1.msky130_fd_pr__nfet_01v8_lvt" in own
    assert noise.instance("m.xdut.xop1.xm1.msky130_fd_pr__nfet_01v8_lvt") == "xdut.xop1.xm1"


def test_devices_that_miss_the_total_fail(tmp_path):
    spectra(tmp_path / "s.dat", full_devices(), total_scale=1.01)
    with pytest.raises(BenchError):
        noise.devices(noise.read_spectra(tmp_path / "s.dat")[1])


@pytest.mark.parametrize("extra", ["\n1.0 2.0 nan", "\n1.0 2.0 oops", "\n1.0 2.0"])
def test_garbled_spectra_fail(tmp_path, extra):
    spectra(tmp_path / "s.dat", full_devices(), extra=extra)
    with pytest.raises(BenchError):
        noise.read_spectra(tmp_path / "s.dat")


def test_missing_spectra_or_total_fail(tmp_path):
    with pytest.raises(BenchError):
        noise.read_spectra(tmp_path / "none.dat")
    (tmp_path / "s.dat").write_text("frequency onoise_a\n1 2\n3 4\n")
    with pytest.raises(BenchError):
        noise.read_spectra(tmp_path / "s.dat")


def fake_ngspice(tmp_path, monkeypatch, log, full=None, quiet=None):
    """Stands in for ngspice: writes the given spectra and answers with the given log."""
    (tmp_path / "core.spice").write_text(CORE)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "core.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")

    def run(args, cwd, **kwargs):
        if full is not None:
            spectra(cwd / "noise_full.dat", full)
        if quiet is not None:
            spectra(cwd / "noise_quiet.dat", quiet)
        return subprocess.CompletedProcess(args, 0, log, "")

    monkeypatch.setattr(subprocess, "run", run)


def test_estimate_of_known_spectra(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, f"{ON}\n{ON}\n", full_devices(), full_devices(with_r3=False))
    figures = noise.estimate(tmp_path)
    rms = math.sqrt((30e-6 ** 2 + 10e-6 ** 2) * math.log(100) + (50e-9) ** 2 * 9.9)
    assert figures["noise_rms_uv"] == pytest.approx(rms * 1e6, rel=1e-6)
    assert figures["noise_pp_uv"] == pytest.approx(6.6 * figures["noise_rms_uv"], rel=1e-12)
    assert figures["noise_1hz_nv"] == pytest.approx(math.sqrt(1e-9 + 50e-9 ** 2) * 1e9, rel=1e-9)
    assert figures["r3_rms_nv"] == pytest.approx(50 * math.sqrt(9.9), rel=1e-9)
    assert figures["r_share_pct"] == pytest.approx(figures["r3_share_pct"])
    assert "contributor 1: xdut.xcore.x9 (pnp_05v5_W3p40L3p40 on VSS VSS EA), 90 %" in capsys.readouterr().out


def test_silent_resistors_fail(tmp_path, monkeypatch):
    silent = full_devices()
    for unit in ("x3", "x5", "x7"):
        silent[f"r.xdut.xcore.{unit}.rbody"] = FREQ * 0.0
    fake_ngspice(tmp_path, monkeypatch, f"{ON}\n{ON}\n", silent, full_devices(with_r3=False))
    with pytest.raises(BenchError, match="no noise"):
        noise.estimate(tmp_path)


def test_r3_still_noisy_in_the_quiet_run_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, f"{ON}\n{ON}\n", full_devices(), full_devices())
    with pytest.raises(BenchError, match="still makes noise"):
        noise.estimate(tmp_path)


@pytest.mark.parametrize("log", [
    f"{ON}\nError: bad syntax\n{ON}\n",                     # an ngspice error
    f"{ON}\n",                                             # one operating point of two
    f"{ON}\n{ON.replace('0.9999', 'oops')}\n",             # a garbled line
    f"{ON}\n{ON.replace('0.9999', '0.45')}\n",             # the core off
    f"{ON}\n{ON}\nWarning from checkvalid: vector onoise_spectrum is not available\n",
])
def test_failed_or_garbled_ngspice_output_fails(tmp_path, monkeypatch, log):
    fake_ngspice(tmp_path, monkeypatch, log, full_devices(), full_devices(with_r3=False))
    with pytest.raises(BenchError):
        noise.estimate(tmp_path)


def test_no_spectra_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, f"{ON}\n{ON}\n")
    with pytest.raises(BenchError, match="missing"):
        noise.estimate(tmp_path)


def test_main_prints_an_error_and_exits_non_zero(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, "Error: bad syntax\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main() == 1
    assert capsys.readouterr().out.startswith("error: noise bench:")
