import numpy as np
import pytest

from benches import ladder_post
from micvref import trim


@pytest.fixture
def nominal():
    return trim.read_ladder()


def test_own_ladder_equal_to_nominal_costs_nothing(nominal):
    assert ladder_post.deviation_mv(nominal, nominal, 1.0) == 0
    assert ladder_post.trim_cost_mv(nominal, nominal) == 0


def test_a_steeper_ladder_deviates_at_its_ends(nominal):
    own = [1 + 1.05 * (r - 1) for r in nominal]
    span = max(abs(r - 1) for r in nominal)
    assert ladder_post.deviation_mv(own, nominal, 1.0) == pytest.approx(0.05 * span * 1e3, rel=1e-9)
    cost = ladder_post.trim_cost_mv(own, nominal)
    step = max(b - a for a, b in zip(nominal, nominal[1:])) * 1e3
    assert 0 < cost <= ladder_post.deviation_mv(own, nominal, 1.0) + step


def test_deviation_scales_with_the_corner_reading(nominal):
    own = [1 + 1.02 * (r - 1) for r in nominal]
    assert ladder_post.deviation_mv(own, nominal, 0.98) == pytest.approx(0.98 * ladder_post.deviation_mv(own, nominal, 1.0))


def test_post_reads_the_trim_bench_table(tmp_path, monkeypatch, capsys, nominal):
    codes = np.arange(64)
    np.savetxt(tmp_path / "ladder.dat", np.c_[codes, 0.999 * np.array(nominal)], header="v-sweep v(vref)", comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ladder_post.main() == 0
    out = capsys.readouterr().out
    assert "ladder_dev_mv = 0.0000" in out and "ladder_cost_mv = 0.0000" in out


def test_post_fails_on_a_short_table(tmp_path, monkeypatch):
    np.savetxt(tmp_path / "ladder.dat", np.c_[np.arange(10), np.ones(10)], header="v-sweep v(vref)", comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ladder_post.main() == 1
