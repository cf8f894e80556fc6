"""The README's section on the mismatch runs (doc.mc): reading the runs, the tail count."""

import numpy as np
import pytest

from doc import mc


def values(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def test_samples_of_a_corner_by_number(tmp_path):
    values(tmp_path, ["tc_trimmed,tt,21.8,ppm/C,configured",
                      "tc_trimmed_mismatch,tt sample 2,34.0,ppm/C,configured",
                      "tc_trimmed_mismatch,tt sample 1,29.0,ppm/C,configured",
                      "tc_trimmed_mismatch_corners,tt sample 1,29.0,ppm/C,configured"])
    assert mc.samples(tmp_path, mc.TC_ROWS, "tt") == {1: 29.0, 2: 34.0}


@pytest.mark.parametrize("lines", [
    ["tc_trimmed_mismatch,tt sample 1,29.0,ppm/C,c", "tc_trimmed_mismatch_corners,tt sample 1,30.0,ppm/C,c"],
    ["tc_trimmed_mismatch,tt sample 1,n/a,ppm/C,c"],
    ["tc_trimmed,tt,21.8,ppm/C,c"],
])
def test_two_values_a_sample_a_garbled_one_or_none_fail(tmp_path, lines):
    values(tmp_path, lines)
    with pytest.raises(mc.McError):
        mc.samples(tmp_path, mc.TC_ROWS, "tt")


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(mc.McError, match="missing"):
        mc.values(tmp_path / "tc_tt")
    with pytest.raises(mc.McError, match="missing"):
        mc.model_parts(tmp_path / "model_params.json")
    with pytest.raises(mc.McError, match="stamp"):
        mc.section(tmp_path)


def test_samples_above_the_models_tail_and_the_chance_of_as_many():
    draws = np.arange(0.0, 1001.0)               # 99th percentile 990
    tr = {k: 10.0 * k for k in range(1, 31)}
    tr[7], tr[11] = 995.0, 1200.0
    line, over = mc.beside("tt", "box TC, ppm/C", tr, draws, "{:.1f}")
    assert over == ["7 (995.0)", "11 (1200.0)"]
    cells = [c.strip() for c in line.strip("|").split("|")]
    assert cells[7] == "2 (0.3)"
    # two or more of 30 above a 1 % tail: 1 - 0.99^30 - 30 x 0.01 x 0.99^29
    assert float(cells[8]) == pytest.approx(1 - 0.99 ** 30 - 30 * 0.01 * 0.99 ** 29, rel=0.01)
