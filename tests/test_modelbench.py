"""The model bench's parsing, sign conventions and statistics (benches.modelbench); no simulation."""

import re

import numpy as np
import pytest

from benches import modelbench as mb
from benches import tcbench
from benches.tcbench import BenchError

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/models.spice
.option seed=1 reltol=1e-4 method=gear
.temp 27
"""


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


# ---- parsing
def test_rows_reads_tagged_lines_in_order():
    log = "noise\nmbb -40 1 2.5E-06\nother 3\nmbb 27 -3 4\n"
    table = tcbench.tagged(log, "mbb", 2, 2)
    assert table.tolist() == [[-40, 1, 2.5e-6], [27, -3, 4]]


def test_rows_marks_a_failed_op_only_when_allowed():
    log = "mbp -40 1 2\nmbp 27\n"
    table = tcbench.tagged(log, "mbp", 2, 2, may_fail=True)
    assert np.isnan(table[1, 1:]).all() and table[1, 0] == 27
    with pytest.raises(BenchError):
        tcbench.tagged(log, "mbp", 2, 2)


def test_rows_marks_a_failed_op_with_some_values_left_as_nan():
    # a failed op at ss_cold printed "mbp -35" and NAN for the differences only
    log = "mbp -40 1 2 3\nmbp -35 NAN NAN\n"
    table = tcbench.tagged(log, "mbp", 3, 2, may_fail=True)
    assert np.isnan(table[1, 1:]).all() and table[1, 0] == -35
    with pytest.raises(BenchError):
        tcbench.tagged(log, "mbp", 3, 2)


@pytest.mark.parametrize("log", ["mbb 27 1 x\n", "mbb 27 1\n", "mbb 27 1 2 3\n", "",
                                 "mbb 27 1 2\nmbb 30 1 2\n", "mbb 27 nan 2\n"])
def test_rows_refuses_garbled_missing_or_extra_values(log):
    with pytest.raises(BenchError):
        tcbench.tagged(log, "mbb", 2, 1)


def test_mismatch_header_switches_mismatch_on_with_the_seed():
    text = mb.with_mismatch(HEADER, 17)
    assert ".param MC_MM_SWITCH=1\n" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=17 reltol=1e-4 method=gear\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text


def test_mismatch_header_without_a_seed_gets_one():
    text = mb.with_mismatch(HEADER.replace("seed=1 ", ""), 3)
    assert text.rstrip().endswith(".option seed=3")


def test_mismatch_header_refuses_a_header_without_the_switch():
    with pytest.raises(BenchError):
        mb.with_mismatch(HEADER.replace("MC_MM_SWITCH", "MC_XX_SWITCH"), 1)


# ---- sign conventions
def feedback(lines, name):
    """(out+, out-, ctl+, ctl-, gain) of a VCVS line of a bench."""
    line = next(l for l in lines if l.split()[0] == name)
    _, p, n, cp, cn, gain = line.split()
    return p, n, cp, cn, float(gain)


def balance(lines, name, vos, a_ol=1e6, out0=0.6, target=0.62):
    """Solve a linear op-amp, out = out0 + a_ol (v(+in) - v(-in) - vos), in the bench's
    feedback; returns v(+in) - v(-in) and out."""
    p, n, cp, cn, k = feedback(lines, name)
    # v(p) - v(n) = k (v(cp) - v(cn)), cp the target and cn the output:
    # d = k (target - out), out = out0 + a_ol (d - vos)
    d = k * (target - out0 + a_ol * vos) / (1 + k * a_ol)
    return d, out0 + a_ol * (d - vos)


def test_op1_bench_balances_gp_and_reads_the_tap_side_minus_ea():
    lines, _ = mb.op1_bench()
    p, n, cp, cn, k = feedback(lines, "eo1_fb")
    # OP1's output rises with V(G1B) - V(G1A): G1B (the tap tree's side) is the driven input
    assert (p, n, cp, cn) == ("o1_g1b", "o1_g1a", "o1_gpref", "o1_gp") and k > 0
    assert mb.BLOCK_EXPR[mb.BLOCK_COLUMNS.index("e1")] == "v(o1_g1b) - v(o1_g1a)"
    d, gp = balance(lines, "eo1_fb", vos=0.3e-3)
    assert abs(d - 0.3e-3) < 1e-7 and abs(gp - 0.62) <= abs(d) / k + 1e-9 < mb.BALANCE_V
    d, _ = balance(lines, "eo1_fb", vos=-0.2e-3)
    assert abs(d + 0.2e-3) < 1e-7


def test_op2_bench_balances_gn_and_reads_nt_minus_ea():
    lines, sources = mb.op2_bench()
    p, n, cp, cn, k = feedback(lines, "eo2_fb")
    assert (p, n, cp, cn) == ("o2_nt", "o2_inn", "o2_gnref", "o2_gn") and k > 0
    assert ("bo2_inn", "o2_inn", "ea", "v") in sources
    assert mb.BLOCK_EXPR[mb.BLOCK_COLUMNS.index("e2")] == "v(o2_nt) - v(o2_inn)"
    d, gn = balance(lines, "eo2_fb", vos=-1.5e-3, target=0.6)
    assert abs(d + 1.5e-3) < 1e-7 and abs(gn - 0.6) <= abs(d) / k + 1e-9 < mb.BALANCE_V


def test_held_nodes_come_from_the_whole_circuit():
    for bench in (mb.op1_bench, mb.op2_bench, mb.mirror_bench):
        for name, _, key, kind in bench()[1]:
            assert key in mb.CIRCUIT and name.startswith("b") and kind in "vi", key


def test_mirror_ratios_from_known_currents():
    i = {1: 2.02, 2: 2.0, 3: 2.5, 4: 1.98, 5: 2.55, 6: 2.6, 7: 2.25}
    r = mb.mirror_ratios(i)
    assert r["r_mirror"] == pytest.approx(1.01) and r["m4"] == pytest.approx(0.99)
    assert r["m5"] == pytest.approx(1.02) and r["m6"] == pytest.approx(1.3)
    assert r["m7"] == pytest.approx(0.9)


def test_a_mirror_output_without_current_is_an_error():
    assert mb.source_current([2e-6, 1e-6]).tolist() == [2e-6, 1e-6]
    with pytest.raises(BenchError):
        mb.source_current([2e-6, -1e-9])


def test_the_unit_string_reads_each_unit_from_its_drop():
    row = [27.0] + [0.0] * len(mb.BLOCK_COLUMNS)
    for u in range(mb.STRING):
        row[1 + mb.BLOCK_COLUMNS.index(f"r_drop{u}")] = (3200.0 + u) * mb.I_STRING
    for k in range(1, 8):
        row[1 + mb.BLOCK_COLUMNS.index(f"i_mp{k}")] = 2e-6
    fig = mb.block_figures(np.array([row]))
    assert fig["unit_ohm_each"][:, 0] == pytest.approx([3200.0 + u for u in range(mb.STRING)])


# ---- statistics
def test_sample_sigma_uses_n_minus_one():
    assert mb.sample_sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0)
    for bad in ([1.0], [1.0, np.nan]):
        with pytest.raises(BenchError):
            mb.sample_sigma(bad)


def test_pooled_sigma_centres_each_instance_on_its_own_mean():
    groups = [[1.0, 2.0, 3.0], [101.0, 102.0, 103.0]]
    assert mb.pooled_sigma(groups) == pytest.approx(1.0)


def test_sigmas_refuse_runs_where_the_mismatch_did_not_take():
    row = [27.0] + [1e-6] * len(mb.BLOCK_COLUMNS)
    same = [mb.block_figures(np.array([row])) for _ in range(3)]
    with pytest.raises(BenchError):
        mb.sigmas(same)


def test_sigmas_of_known_samples():
    rng = np.random.default_rng(5)
    samples = []
    for _ in range(4):
        row = [27.0] + list(1e-6 * (1 + 0.01 * rng.standard_normal(len(mb.BLOCK_COLUMNS))))
        samples.append(mb.block_figures(np.array([row])))
    e1 = [s["e1"][0] for s in samples]
    s = mb.sigmas(samples)
    assert s["op1_vos_v"] == pytest.approx(np.std(e1, ddof=1))
    r = [s_["r_mirror"][0] for s_ in samples]
    assert s["r_mirror_rel"] == pytest.approx(np.std(r, ddof=1) / np.mean(r))


# ---- decks
def test_nodesets_are_renamed_to_the_benches():
    given = ["v(xdut.xop1.y)=0.6", "v(xdut.x1)=0.8", "v(xdut.xmir.s1)=1.5", "v(xdut.gp)=0.62",
             "v(xdut.g1b)=0.698", "v(vref)=1.0", "v(xdut.xst.o)=0", "v(xdut.xcore.tap32)=0.7"]
    got = mb.bench_nodesets(given)
    assert got == ["v(xo1.y)=0.6", "v(o1_x)=0.8", "v(xo1mir.s1)=1.5", "v(xo2mir.s1)=1.5", "v(xmi.s1)=1.5",
                   "v(o1_gp)=0.62", "v(o1_g1b)=0.698", "v(o1_tapo)=0.698",
                   "v(xo1core.tap32)=0.7"]


def test_circuit_deck_prints_the_operating_point_after_each_tc_line(signoff_env):
    text = mb.circuit_deck(40, [-40, 27], ["v(xdut.gp)=0.6"])
    lines = text.splitlines()
    tcp = next(i for i, l in enumerate(lines) if l.lstrip().startswith('echo "tcp '))
    mbp = next(i for i, l in enumerate(lines) if l.lstrip().startswith('echo "mbp '))
    assert tcp < mbp < lines.index("end")
    assert lines[mbp].count("$&mbp_") == len(mb.CIRCUIT)
    assert not any(l.startswith("save ") for l in lines)


def test_settled_circuit_deck_saves_the_mirror_probes(signoff_env):
    lines = mb.circuit_deck(40, [125], settle=True).splitlines()
    save = next(i for i, l in enumerate(lines) if l.startswith("save all "))
    assert save < next(i for i, l in enumerate(lines) if l.startswith("foreach t "))
    assert lines[save].count("@m.xdut.xmir.xmc") == 7
    assert "  let mbp_0 = mbq[n]" in lines


def test_block_deck_holds_each_temperature_at_its_own_values(signoff_env):
    temps = [-40, -35, 27, 30, 35, 40]
    op = {key: np.arange(1.0, 7.0) for key in mb.CIRCUIT}
    text = mb.block_deck(str(signoff_env / "header.spice"), op, temps, 0b100101, [])
    lines = text.splitlines()
    assert "vtrim0 TRIM0 0 dc {vdd*1}" in lines and "vtrim1 TRIM1 0 dc {vdd*0}" in lines
    assert "vtrim5 TRIM5 0 dc {vdd*1}" in lines
    assert ("bo1_gpref o1_gpref 0 v = pwl(temper, -40, 1, -35, 2, 27, 3, 30, 4, 35, 5, 40, 6)"
            in lines)
    assert "bo1_inj o1_gp 0 i = pwl(temper, -40, 1, -35, 2, 27, 3, 30, 4, 35, 5, 40, 6)" in lines
    runs = [l for l in lines if l == "op" or l.startswith(("dc temp", "option temp"))]
    assert runs == ["option temp=27", "op", "option temp=27", "op", "dc temp -35 -40 -5",
                    "option temp=27", "op", "dc temp 30 40 5"]
    assert len([l for l in lines if re.match(r' *echo "mbb ', l)]) == 3
    save = next(l for l in lines if l.startswith("save all "))
    assert save.split()[2:] == [mb.MIRROR_PROBE.format(k=k) for k in range(1, 8)]


def test_one_temperature_holds_constants():
    assert mb.held_source("bx", "n", "v", [27], [0.5]) == "bx n 0 v = 0.5"


def test_temperatures_leave_27_c_outwards():
    temps = sorted(set(range(-40, 126, 5)) | {27})
    assert mb.segments(temps, 27) == [(27, 0.0, 1), (25, -5.0, 14), (30, 5.0, 20)]
    assert mb.segments([27], 27) == [(27, 0.0, 1)]
    assert mb.segments([20, 27], 27) == [(27, 0.0, 1), (20, 0.0, 1)]
    with pytest.raises(BenchError):
        mb.segments([-40, -30, -25, 27], 27)


def test_r1_units_follow_the_core():
    gen = mb.core_gen()
    r1 = [float(x) for x in gen.taps()][::-1]
    assert r1[63] == pytest.approx(7.3889, abs=1e-4) and r1[32] == pytest.approx(8.2714, abs=1e-4)
    assert r1[0] == pytest.approx(9.4266, abs=1e-4)
    assert float(gen.value(gen.R2)) == 81.5 and float(gen.value(gen.R3)) == 66


# ---- the errors over temperature
TEMPS = sorted(set(range(-40, 126, 5)) | {27})


def test_components_of_two_known_shapes():
    """Curves made of two shapes with independent normal weights: two components, whose
    root sum of squares is the curves' rms at every temperature."""
    t = np.array(TEMPS, dtype=float) + 273.15
    hot = 40e-6 * (t / 300.15) * (1 + 5 * np.log(t / 303.15))
    cold = 30e-6 * (300.15 / t) ** 3
    rng = np.random.default_rng(2)
    z = rng.standard_normal((400, 2))
    dev = z[:, :1] * hot + z[:, 1:] * cold
    comps, left = mb.components(dev)
    assert comps.shape == (2, len(TEMPS)) and left <= mb.UNEXPLAINED
    np.testing.assert_allclose(np.sqrt((comps ** 2).sum(axis=0)), mb.rms(dev), rtol=1e-9)
    assert all(c[np.argmax(np.abs(c))] > 0 for c in comps)


def test_components_of_a_constant_spread_is_one_flat_curve():
    dev = np.outer(np.random.default_rng(4).standard_normal(50) * 1e-3, np.ones(len(TEMPS)))
    comps, left = mb.components(dev)
    assert comps.shape == (1, len(TEMPS)) and left == pytest.approx(0.0, abs=1e-12)
    np.testing.assert_allclose(comps[0], mb.rms(dev[:, 0]), rtol=1e-9)


@pytest.mark.parametrize("dev", [np.zeros((10, 5)), np.ones((1, 5)), np.array([[1.0, np.nan]] * 3)])
def test_components_refuse_curves_that_say_nothing(dev):
    with pytest.raises(BenchError):
        mb.components(dev)


def test_components_refuse_noise_that_needs_more_than_the_model_takes():
    dev = np.random.default_rng(6).standard_normal((200, len(TEMPS)))
    with pytest.raises(BenchError, match="components"):
        mb.components(dev)


def fake_figures(scale, nt=3):
    base = np.linspace(1.0, 2.0, nt)
    return {"e1": base * 1e-4 * scale, "e2": base * 2e-4 * scale,
            **{f"{r}_t": np.tile(1.0 + 0.01 * scale * base, (mb.MIRROR_COPIES, 1))
               for r in ("r_mirror", "m4", "m5", "m6", "m7")},
            "unit_ohm_each": np.full((mb.STRING, nt), 3200.0) * (1 + 0.001 * scale),
            "vq1": np.full((mb.PNP_GROUPS, nt), 0.7) + 1e-4 * scale,
            "vq8": np.full((mb.PNP_GROUPS, nt), 0.64) + 2e-5 * scale}


def test_errors_over_t_are_against_the_nominal_and_every_copy_is_a_part():
    nominal = fake_figures(0.0)
    samples = [fake_figures(1.0), fake_figures(-2.0)]
    dev = mb.errors_over_t(samples, nominal)
    assert dev["vbe1_v"].shape == (2 * mb.PNP_GROUPS, 3)
    np.testing.assert_allclose(dev["vbe1_v"][:mb.PNP_GROUPS], 1e-4)
    np.testing.assert_allclose(dev["vbe8_v"][mb.PNP_GROUPS:], -4e-5)
    np.testing.assert_allclose(dev["e1_v"][1], -2e-4 * np.linspace(1.0, 2.0, 3))
    np.testing.assert_allclose(dev["m4_rel"][0], 0.01 * np.linspace(1.0, 2.0, 3))
    assert dev["m4_rel"].shape == (2 * mb.MIRROR_COPIES, 3) and dev["e1_v"].shape == (2, 3)
    assert dev["unit_rel"].shape == (2 * mb.STRING, 3)
    with pytest.raises(BenchError, match="did not take"):
        mb.errors_over_t([fake_figures(0.0)], nominal)


def test_pnp_copies_are_fed_the_core_currents_into_their_emitters():
    op = {"i_mp1": np.array([1.6e-6, 2.0e-6]), "i_mp2": np.array([1.7e-6, 2.1e-6])}
    lines = mb.pnp_copies(op, [-40, 125])
    assert f"xqu0 0 0 qu0 {mb.PNP}" in lines
    assert "bqu0 qu0 0 i = pwl(temper, -40, -1.6e-06, 125, -2e-06)" in lines
    assert "bqa3 qa3 0 i = pwl(temper, -40, -1.7e-06, 125, -2.1e-06)" in lines
    assert len([l for l in lines if l.startswith("xqa1_")]) == mb.ARRAY
    assert len([l for l in lines if l.startswith("xqu")]) == mb.PNP_GROUPS


def test_the_bench_prints_the_seeds_sigmas_and_the_models_at_the_ends():
    temps = [-40.0, 27.0, 125.0]
    rng = np.random.default_rng(8)
    dev = {name: rng.standard_normal((40, 3)) * 1e-4 for name in
           ("e1_v", "e2_v", "r_rel", "m4_rel", "m5_rel", "m6_rel", "m7_rel", "unit_rel")}
    dev["vbe1_v"] = rng.standard_normal((40, 1)) * np.array([[90e-6, 70e-6, 140e-6]])
    dev["vbe8_v"] = rng.standard_normal((40, 1)) * np.array([[30e-6, 25e-6, 50e-6]])
    p = {"temps_c": temps, "curves": {n: mb.components(dev[n])[0].tolist() for n in ("vbe1_v", "vbe8_v")}}
    fig = mb.at_ends_figures(p, {"errors": dev, "unexplained": {"vbe1_v": 0.0}, "seed_temps": temps})
    for tag in ("m40", "27", "125"):
        assert fig[f"model_sigma_dvbe_{tag}_uv"] == pytest.approx(fig[f"sigma_dvbe_{tag}_uv"], rel=0.2)
    assert fig["sigma_q1_125_uv"] == pytest.approx(mb.rms(dev["vbe1_v"][:, 2]) * 1e6)
    # a pnp error proportional to T leaves nothing once its 27 C part is scaled by T/T0
    t_k = np.array(temps) + 273.15
    dev["vbe1_v"] = rng.standard_normal((40, 1)) * 70e-6 * t_k / 300.15
    dev["vbe8_v"] = np.zeros((40, 3))
    fig = mb.at_ends_figures(p, {"errors": dev, "unexplained": {"vbe1_v": 0.0}, "seed_temps": temps})
    assert fig["dvbe_not_ptat_m40_uv"] == pytest.approx(0.0, abs=1e-9)
    assert fig["dvbe_not_ptat_125_uv"] == pytest.approx(0.0, abs=1e-9)


def test_over_t_deck_holds_the_mirror_and_feeds_the_copies_at_every_temperature(signoff_env):
    temps = [-40, 27, 125]
    op = {key: np.array([1.0, 2.0, 3.0]) for key in mb.CIRCUIT}
    op["i_mp1"], op["i_mp2"] = np.array([1.6e-6, 2e-6, 2.6e-6]), np.array([1.6e-6, 2e-6, 2.6e-6])
    text = mb.over_t_deck(str(signoff_env / "header.spice"), op, temps, ["v(xdut.xmir.s1)=1.5", "v(xdut.gp)=0.6"])
    lines = text.splitlines()
    assert "bmi0_gp mi0_gp 0 v = pwl(temper, -40, 1, 27, 2, 125, 3)" in lines
    assert f"bmi{mb.MIRROR_COPIES - 1}_ibn mi{mb.MIRROR_COPIES - 1}_ibn 0 v = pwl(temper, -40, 1, 27, 2, 125, 3)" in lines
    assert len([l for l in lines if l.startswith("xmi")]) == mb.MIRROR_COPIES
    assert "bqu11 qu11 0 i = pwl(temper, -40, -1.6e-06, 27, -2e-06, 125, -2.6e-06)" in lines
    assert ".nodeset v(xmi0.s1)=1.5" in lines and not any("o1_gp" in l for l in lines)
    runs = [l for l in lines if l == "op" or l.startswith(("dc temp", "option temp"))]
    assert runs == ["option temp=27", "op", "option temp=-40", "op", "option temp=125", "op"]
    echo = next(l for l in lines if l.lstrip().startswith('echo "mbt '))
    assert echo.count("$&mbx_") == len(mb.OVER_T_COLUMNS)
    row = np.array([[27.0] + [0.001] * len(mb.RATIOS) * mb.MIRROR_COPIES
                    + [0.7] * mb.PNP_GROUPS + [0.64] * mb.PNP_GROUPS])
    fig = mb.over_t_figures(row)
    assert fig["m6_t"].shape == (mb.MIRROR_COPIES, 1) and fig["m6_t"][2, 0] == pytest.approx(1.301)
    assert fig["vq8"].shape == (mb.PNP_GROUPS, 1)


def test_a_block_input_cannot_follow_temperature_from_one_temperature():
    temps = [-40.0, 27.0, 125.0]
    dev = np.ones((3, 1))
    with pytest.raises(BenchError, match="only at"):
        mb.on_grid(dev, "e1_v", temps)
    np.testing.assert_array_equal(mb.on_grid(np.ones((3, 3)), "m4_rel", temps), np.ones((3, 3)))
