import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from eggtimer import chain, confirm, post, spice, tables

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
SQUARE_LAW_SIZES = CASES / "chain" / "square_law.sizes.toml"
sys.path.insert(0, str(CASES / "tables"))
import square_law  # noqa: E402


@pytest.fixture(scope="module")
def synthetic():
    design = chain.load_design("sky130", SQUARE_LAW_SIZES)
    table = tables.Table.load(CASES / "tables" / "square_law.npz")
    return chain.build_model(chain.kit_for("sky130"), design, table, [0.0] * 2 * chain.STAGES)


# LEVELS AGAINST A HAND CALCULATION

def test_square_law_level_by_hand(synthetic):
    # tail 2/2 um: I = (300u/2)(0.7 - 0.5)^2 = 6 uA; load 1/1 um: gm = sqrt(2 x 100u x 3 uA) = 24.49 uS;
    # C_s = 8 fF/um2 x 2 x 0.5 um2 = 8 fF; t_d = 8 fF ln 2 / 24.49 uS = 0.2264 ns; f = 1/(10 t_d) = 441.7 MHz
    point = chain.operating_point(synthetic, [0.7])
    found = chain.square_law(synthetic, point)
    assert found["beta_tail"] == pytest.approx(300e-6, rel=1e-6, abs=0)
    assert found["vth_tail"] == pytest.approx(0.5, abs=1e-9)
    assert found["capacitance"] == pytest.approx(8e-15, rel=1e-9, abs=0)
    assert found["f_ring"][0] == pytest.approx(441.73e6, rel=1e-4, abs=0)


def test_small_signal_level_by_hand(synthetic):
    # gm = 24.49 uS at 3 uA a side. A node holds the load's cgg + cdd - 2 cgd = 8 + 2.333 - 2.667 fF, the pair's cdd
    # 3.333 fF and the next pair's cgg 8 fF, 19 fF in all; the fifth adds the buffer pair's 8 fF.
    # t = ln 2 (4 x 19 + 27) fF / 24.49 uS = 2.915 ns, f = 1/(2 t) = 171.5 MHz
    point = chain.operating_point(synthetic, [0.7])
    found = chain.small_signal(synthetic, point)
    assert point.tail[0] == pytest.approx(6e-6, rel=1e-6, abs=0)
    assert found["gm"][0] == pytest.approx(24.495e-6, rel=1e-4, abs=0)
    assert found["capacitance"][:, 0] == pytest.approx([19e-15] * 4 + [27e-15], rel=1e-6, abs=0)
    assert found["f_ring"][0] == pytest.approx(171.55e6, rel=1e-3, abs=0)
    # gds is zero in saturation, so the gain is gm of the 2/0.5 um pair over the load's: sqrt(1.2 m / 100 u). The
    # table's VSB steps of 0.3 V leave the pair's bias 2% off its current there.
    assert found["gain"][0] == pytest.approx(math.sqrt(12), rel=0.01, abs=0)


def test_large_signal_step_delay_by_hand(synthetic):
    # A square-law diode load stepped from full steering crosses at 0.9669 C/gm of the balanced stage:
    # tanh(x)(1 + x) = 1 at x = 0.6837, and t = sqrt(2) x C/gm. C = 19 fF, gm = 24.49 uS: 0.750 ns.
    point = chain.operating_point(synthetic, [0.7])
    assert chain.step_delay(synthetic, point)[0] == pytest.approx(0.750e-9, rel=2e-3, abs=0)


def test_small_signal_frequency_goes_as_the_root_of_the_tail_current(synthetic):
    point = chain.operating_point(synthetic, np.linspace(0.65, 0.9, 6))
    ratio = chain.small_signal(synthetic, point)["f_ring"] / np.sqrt(point.tail)
    assert np.all(np.isfinite(ratio))
    assert np.ptp(ratio) / np.mean(ratio) < 0.01


def test_large_signal_ring_runs_on_the_square_law_table(synthetic):
    found = chain.evaluate(synthetic, np.array([0.68, 0.72]))
    assert np.all(found.large_signal["settled"])
    # The ring's stages see no full step, so each delay lies between the letter's ln 2 C/gm and the step's
    # 0.967 C/gm. The small-signal level uses ln 2.
    factor = math.log(2) * found.small_signal["f_ring"] / found.large_signal["f_ring"]
    assert np.all((factor > math.log(2)) & (factor < 0.9669)), factor


# OPERATING POINT AND LOOKUP

def test_control_voltage_outside_the_table_fails(synthetic):
    with pytest.raises(chain.ChainError, match="vctrl = 1.85 V lies outside"):
        chain.operating_point(synthetic, [0.7, 1.85])
    with pytest.raises(chain.ChainError, match="vctrl = -0.01 V lies outside"):
        chain.operating_point(synthetic, [-0.01])


def test_a_tail_in_deep_triode_has_an_operating_point(synthetic):
    # At 1.8 V the tail's drain falls to some 70 mV, in deep triode at 1.3 V of overdrive. Its current is then the
    # square law's triode branch at that drain: beta (Vov Vds - Vds^2/2), beta 300 uA/V2.
    point = chain.operating_point(synthetic, [1.8, 0.7])
    drain = point.source[0]
    assert 0 < drain < 0.1
    expected = 300e-6 * (1.3 * drain - drain ** 2 / 2)
    assert point.tail[0] == pytest.approx(expected, rel=0.01, abs=0)
    assert np.isfinite(chain.small_signal(synthetic, point)["f_ring"][0])


def test_sized_lookup_matches_the_square_law_and_marks_points_off_the_grid(synthetic):
    pair = synthetic.devices["pair"]
    expected = square_law.quantities("nmos", 0.5, 2.0, 1.013, 0.9, 0.3)
    # the current is refined to 5 mV of VGS and read linearly from there
    assert pair("id", 1.013, 0.9, 0.3) == pytest.approx(expected["id"], rel=1e-4, abs=0)
    assert pair("gm", 1.013, 0.9, 0.3) == pytest.approx(expected["gm"], rel=1e-6, abs=0)
    found = pair("id", [1.0, 1.0, 1.0, 1.0, 1.0], [0.9, 0.0, -0.01, 0.9, 0.9], [0.3, 0.3, 0.3, 1.85, -0.01])
    assert np.isfinite(found[0]) and found[1] == 0.0 and np.all(np.isnan(found[2:]))


def test_refine_on_the_logarithm_follows_an_exponential():
    # exp(3 V) sampled 0.5 V apart with its exact slopes: a cubic on the values misses the middle by 0.3%, one on the
    # logarithm is exact
    axis = np.array([0.0, 0.5, 1.0])
    values, slopes = np.exp(3 * axis)[None], 3 * np.exp(3 * axis)[None]
    fine_axis, curved = chain.refine(axis, values, slopes, 4, 1, logarithmic=True)
    assert curved[0] == pytest.approx(np.exp(3 * fine_axis), rel=1e-12, abs=0)
    _, plain = chain.refine(axis, values, slopes, 4, 1)
    assert abs(plain[0, 2] / np.exp(0.75) - 1) > 1e-3


@pytest.mark.parametrize("values, slopes", [
    # a square law's triode: the relative rates at the ends differ tenfold
    ([0.0225, 0.105, 0.125], [0.45, 0.2, 0.0]),
    # a value at the floor whose slope is far out of proportion
    ([1e-20, 1e-9, 2e-9], [1e-6, 1e-9, 1e-9]),
])
def test_refine_stays_linear_where_the_cell_is_not_exponential(values, slopes):
    axis = np.array([0.05, 0.3, 0.5])
    found = chain.refine(axis, np.array([values]), np.array([slopes]), 4, 1, logarithmic=True)[1]
    plain = chain.refine(axis, np.array([values]), np.array([slopes]), 4, 1)[1]
    assert found[0, :5] == pytest.approx(plain[0, :5], rel=1e-12, abs=0)


def test_hermite_at_a_fraction_matches_a_cubic():
    # 16 samples of a periodic cubic spline are enough to check the ends and a fraction inside each step
    phase = np.arange(16) / 16
    values, rates = np.sin(2 * math.pi * phase), 2 * math.pi * np.cos(2 * math.pi * phase)
    for fraction in (0.0, 0.3, 1.0):
        value, rate = chain.hermite(values, rates, 1 / 16, fraction)
        assert value == pytest.approx(np.sin(2 * math.pi * (phase + fraction / 16)), abs=2e-4)
        assert rate == pytest.approx(2 * math.pi * np.cos(2 * math.pi * (phase + fraction / 16)), abs=2e-2)
    assert chain.hermite(values, rates, 1 / 16, 1.0)[0] == pytest.approx(np.roll(values, -1), abs=1e-12)


def test_substeps_grow_with_the_sample_step(synthetic):
    # The bound is the pair's conductance at 0 V of VDS with its gate at the waves' top, over the least node
    # capacitance: with a step 100 times the node's time constant it asks for 100/2 substeps, capped at 16.
    point = chain.operating_point(synthetic, [0.7])
    stages = [chain.Stage(synthetic, point, stage, *chain.stage_curves(synthetic, point)) for stage in range(chain.STAGES)]
    waves = np.full((chain.STAGES, 2, 1, chain.SAMPLES), point.common[0])
    waves[:, 0] += 0.2
    sources = np.full((chain.STAGES, 1), point.source[0])
    pair, load = synthetic.devices["pair"], synthetic.devices["load"]
    drop = synthetic.vdd - point.common[0]
    conductance = float(pair("gds", point.common[0] + 0.2 - point.source[0], 0.0, point.source[0]) + load("gm", drop, drop, 0.0))
    least = min(float(np.min(stage.sides.values)) for stage in stages)
    valid = np.array([True])
    assert chain.substeps(synthetic, sources, waves, stages, np.array([0.5 * least / conductance]), valid) == 1
    assert chain.substeps(synthetic, sources, waves, stages, np.array([7 * least / conductance]), valid) == 4
    assert chain.substeps(synthetic, sources, waves, stages, np.array([100 * least / conductance]), valid) == chain.MOST_SUBSTEPS
    assert chain.substeps(synthetic, sources, waves, stages, np.array([100 * least / conductance]), ~valid) == 1


def test_refine_reproduces_a_cubic():
    axis = np.array([0.0, 0.5, 1.5, 2.0])
    values = np.stack([axis ** 3 - axis, 2 * axis ** 3])
    slopes = np.stack([3 * axis ** 2 - 1, 6 * axis ** 2])
    fine_axis, fine = chain.refine(axis, values, slopes, 4, 1)
    assert len(fine_axis) == 13 and fine_axis[-1] == 2.0
    assert fine[0] == pytest.approx(fine_axis ** 3 - fine_axis, abs=1e-12)
    assert fine[1] == pytest.approx(2 * fine_axis ** 3, abs=1e-12)


def test_curve_reads_rows_and_marks_voltages_off_its_grid():
    curve = chain.Curve(0.1, 0.1, [[0.0, 1.0, 2.0], [5.0, 3.0, 1.0]])
    assert curve(np.array([0.15, 0.25])) == pytest.approx([0.5, 2.0])
    assert np.all(np.isnan(curve(np.array([0.05, 0.31]))))


def test_driven_diode_voltage_rises_with_current(synthetic):
    load = synthetic.devices["load"]
    found = chain.diode_voltage(load, np.array([1e-6, 4e-6]), 1.8)
    # (100u/2)(V - 0.55)^2 = I
    assert found == pytest.approx([0.55 + math.sqrt(2e-6 / 100e-6), 0.55 + math.sqrt(8e-6 / 100e-6)], abs=2e-4)


# WAVEFORMS

def test_rising_crossing_takes_the_first_of_each_row():
    phase = np.arange(64) / 64
    rows = np.stack([np.sin(2 * math.pi * (phase - 0.25)), np.sin(2 * math.pi * (2 * phase - 0.1)), np.full(64, 0.1)])
    found = chain.rising_crossing(rows)
    assert found[0] == pytest.approx(0.25, abs=2e-3)
    assert found[1] == pytest.approx(0.05, abs=2e-3)
    assert np.isnan(found[2])


def test_symmetric_outputs_are_half_a_period_apart():
    phase = np.arange(8) / 8
    pair = np.stack([[1.0 + np.sin(2 * math.pi * phase)], [1.0 - np.sin(2 * math.pi * phase) + 0.02]])
    found = chain.symmetric(pair)
    assert found[1, 0] == pytest.approx(np.roll(found[0, 0], -4))
    assert found[0, 0] == pytest.approx(1.01 + np.sin(2 * math.pi * phase))


# REASONS

def reason_case(source=0.5, buffer_source=0.3, gain=1.5, finite=True, running=True, settled=True, tail=1e-6):
    point = chain.Point(np.array([0.7]), np.array([tail]), np.array([source]), np.array([1.2]),
                        np.array([buffer_source]), np.array([1.3]))
    large = {"finite": np.array([finite]), "running": np.array([running]), "settled": np.array([settled])}
    return chain.reasons(point, {"gain": np.array([gain])}, large)[0]


@pytest.mark.parametrize("changes, reason", [
    ({}, ""),
    ({"source": np.nan}, "no operating point"),
    ({"buffer_source": np.nan}, "no operating point"),
    ({"tail": 0.0}, "no operating point"),
    ({"gain": 1.2360}, "loop gain 1.236 under 1/cos(pi/5)"),
    ({"gain": np.nan}, "loop gain nan under 1/cos(pi/5)"),
    ({"finite": False}, "waveform leaves the tables"),
    ({"running": False}, "amplitude decays"),
    ({"settled": False}, f"no settled period in {chain.ITERATIONS} passes"),
    # the first cause found is the one given
    ({"gain": 1.0, "running": False}, "loop gain 1.000 under 1/cos(pi/5)"),
    ({"running": False, "settled": False}, "amplitude decays"),
])
def test_reasons_name_the_first_cause(changes, reason):
    assert reason_case(**changes) == reason


def test_loop_gain_just_above_the_limit_runs():
    assert reason_case(gain=chain.GAIN_LIMIT * 1.0001) == ""
    assert chain.GAIN_LIMIT == pytest.approx(1.2361, abs=1e-4)


def weak_ring(synthetic, tmp_path):
    """The synthetic ring with a wide load and a long pair: beta 400 against 300 uA/V2, a stage gain of 0.87."""
    text = SQUARE_LAW_SIZES.read_text()
    text = re.sub(r"(\[device\.load\]\n(?:.*\n)*?)w = 1.0\nl = 1.0", r"\g<1>w = 2.0\nl = 0.5", text, count=1)
    text = re.sub(r"(\[device\.pair\]\n(?:.*\n)*?)w = 2.0\nl = 0.5", r"\g<1>w = 2.0\nl = 2.0", text, count=1)
    path = tmp_path / "weak.sizes.toml"
    path.write_text(text)
    design = chain.load_design("sky130", path)
    return chain.build_model(chain.kit_for("sky130"), design, tables.Table.load(CASES / "tables" / "square_law.npz"),
                             [0.0] * 2 * chain.STAGES)


def test_a_ring_under_the_loop_gain_does_not_run(synthetic, tmp_path):
    model = weak_ring(synthetic, tmp_path)
    found = chain.evaluate(model, np.array([0.7, 0.8]))
    assert found.small_signal["gain"] == pytest.approx([0.866, 0.866], rel=0.02)
    assert all(reason.startswith("loop gain 0.8") and reason.endswith("under 1/cos(pi/5)") for reason in found.reasons)
    assert not np.any(found.runs)

    # forced to start, its amplitude dies away
    point = chain.operating_point(model, [0.7])
    small = chain.small_signal(model, point)
    large = chain.large_signal(model, point, 1 / small["f_ring"])
    assert not large["running"][0] and large["iterations"] < chain.ITERATIONS


def test_a_failing_point_leaves_the_others(synthetic, tmp_path):
    good = chain.evaluate(synthetic, np.array([0.7]))
    model = weak_ring(synthetic, tmp_path)
    # the good ring's point evaluated beside one outside the tail's conduction
    found = chain.evaluate(synthetic, np.array([0.3, 0.7]))
    assert found.reasons[0] and found.reasons[1] == ""
    # A batch runs until its last point settles, so a point alone stops a pass or two earlier, inside 1e-3.
    assert found.output("large_signal")[1] == pytest.approx(good.output("large_signal")[0], rel=2e-3, abs=0)
    assert model.name == "tt"


# PREDICTION POINTS

@pytest.mark.parametrize("values, target, expected", [
    ([2e6, 8e6, 14e6], 5e6, 0.65),
    ([2e6, 8e6, 14e6], 14e6, 0.8),
    ([2e6, 6e6, 4e6, 8e6], 5e6, 0.675),
    ([2e6, 4e6, 6e6, 8e6], 5e6, 0.75),
    ([np.nan, 4e6, 6e6, 8e6], 5e6, 0.75),
])
def test_crossing_takes_the_first_rise_through_the_target(values, target, expected):
    vctrl = [0.6, 0.7, 0.8, 0.9][:len(values)]
    assert chain.crossing(vctrl, values, target) == pytest.approx(expected)


def test_crossing_never_reached_is_none():
    assert chain.crossing([0.6, 0.7, 0.8], [2e6, 8e6, 19.99e6], 20e6) is None
    assert chain.crossing([0.6, 0.7, 0.8], [21e6, 22e6, 23e6], 20e6) is None


def fake_levels(monkeypatch, output):
    """Every level replaced by the given output frequency against vctrl, the small-signal level running 1.5 times fast."""
    def small(model, point):
        return {"f_ring": 1.5 * chain.DIVIDE_RATIO * output(point.vctrl)}

    def evaluate(model, vctrl):
        vctrl = np.asarray(vctrl, dtype=float)
        zeros = np.zeros(vctrl.shape)
        ring = {"f_ring": chain.DIVIDE_RATIO * output(vctrl)}
        square = ring | {"tail": zeros, "beta_tail": 0.0, "vth_tail": 0.0, "beta_load": 0.0, "capacitance": 0.0}
        ones = np.ones(vctrl.shape, dtype=bool)
        large = ring | {"settled": ones, "running": ones, "finite": ones, "least_source": zeros,
                        "swing": np.zeros((chain.STAGES, *vctrl.shape)), "ring_current": zeros}
        reasons = np.where(np.isfinite(ring["f_ring"]), "", "no operating point").astype(object)
        return chain.Evaluation(chain.Point(vctrl, *[zeros] * 4, 1.0), square, ring | {"gain": zeros}, large, reasons)

    monkeypatch.setattr(chain, "small_signal", small)
    monkeypatch.setattr(chain, "evaluate", evaluate)


def curved_law(vctrl):
    return 1e6 + 60e6 * np.maximum(vctrl - 0.5, 0) ** 1.5


def span_targets():
    return [5e6 / chain.DUTY_MARGIN, 5e6, 20e6, 20e6 * chain.DUTY_MARGIN]


def test_span_finds_the_ends_of_a_curved_law(synthetic, monkeypatch):
    fake_levels(monkeypatch, curved_law)
    ends = chain.span(synthetic, "tt")
    assert np.all(np.diff(ends) > 0)
    assert curved_law(ends) == pytest.approx(span_targets(), rel=chain.TARGET_TOLERANCE, abs=0)


@pytest.mark.parametrize("law, target", [
    (lambda vctrl: np.minimum(1e6 + 40e6 * np.maximum(vctrl - 0.5, 0), 19.9e6), "20"),
    (lambda vctrl: np.minimum(1e6 + 40e6 * np.maximum(vctrl - 0.5, 0), 21.9e6), "22"),
    (lambda vctrl: 4.8e6 + 40e6 * np.maximum(vctrl - 0.5, 0), "4.545"),
])
def test_span_that_misses_a_target_fails(synthetic, monkeypatch, law, target):
    fake_levels(monkeypatch, law)
    with pytest.raises(chain.ChainError, match=f"never reaches {target} MHz"):
        chain.span(synthetic, "tt")


def test_span_leaves_out_points_where_the_ring_does_not_run(synthetic, monkeypatch):
    fake_levels(monkeypatch, lambda vctrl: np.where(np.abs(vctrl - 0.7) < 0.015, np.nan, curved_law(vctrl)))
    ends = chain.span(synthetic, "tt")
    assert curved_law(ends) == pytest.approx(span_targets(), rel=chain.TARGET_TOLERANCE, abs=0)


def test_span_whose_end_does_not_run_fails(synthetic, monkeypatch):
    fake_levels(monkeypatch, lambda vctrl: np.where(curved_law(vctrl) > 21.5e6, np.nan, curved_law(vctrl)))
    with pytest.raises(chain.ChainError, match="never reaches 22 MHz|does not run at vctrl"):
        chain.span(synthetic, "tt")


def test_span_far_from_the_range_fails(synthetic, monkeypatch):
    fake_levels(monkeypatch, lambda vctrl: np.full(vctrl.shape, 200e6))
    with pytest.raises(chain.ChainError, match="never comes near 4.545 to 22 MHz"):
        chain.span(synthetic, "tt")


def test_corner_prediction_holds_both_kinds(synthetic, monkeypatch):
    fake_levels(monkeypatch, curved_law)
    monkeypatch.setattr(chain, "corner_model", lambda *arguments: synthetic)
    rows, _, _ = chain.predict_corner("sky130", SQUARE_LAW_SIZES, {"name": "tt"}, [0.0] * 2 * chain.STAGES)
    kinds = [("prediction", point) for point in range(chain.PREDICTION_POINTS)] + [("duty", 0), ("duty", 1)]
    assert [(row["kind"], row["point"]) for row in rows] == kinds
    vctrls = [row["vctrl"] for row in rows]
    assert np.diff(vctrls[:10]) == pytest.approx([(vctrls[9] - vctrls[0]) / 9] * 9)
    ends = [rows[index]["large_signal"] for index in (10, 0, 9, 11)]
    assert ends == pytest.approx(span_targets(), rel=chain.TARGET_TOLERANCE, abs=0)


def test_given_control_voltages_have_no_duty_points(synthetic, monkeypatch):
    fake_levels(monkeypatch, curved_law)
    monkeypatch.setattr(chain, "corner_model", lambda *arguments: synthetic)
    rows, _, _ = chain.predict_corner("sky130", SQUARE_LAW_SIZES, {"name": "tt"}, [0.0] * 2 * chain.STAGES, vctrls=[0.7, 0.8])
    assert [(row["kind"], row["point"], row["vctrl"]) for row in rows] == [("given", 0, 0.7), ("given", 1, 0.8)]


def test_prediction_csv_reads_back(tmp_path):
    rows = [{"corner": "tt", "kind": "prediction", "point": index, "vctrl": 0.6 + 0.01 * index, "large_signal": 5e6 + 1e6 * index,
             "reason": ""} for index in range(chain.PREDICTION_POINTS)]
    rows += [{"corner": "tt", "kind": "duty", "point": 0, "vctrl": 0.59, "large_signal": 5e6 / 1.1, "reason": ""},
             {"corner": "tt", "kind": "duty", "point": 1, "vctrl": 0.71, "large_signal": 22e6, "reason": ""}]
    path = tmp_path / "vco.prediction.csv"
    chain.write_prediction(path, "sky130", "designs/sky130/vco.sizes.toml", rows)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by eggtimer predict --kit sky130")
    assert lines[1:3] == ["corner,kind,point,vctrl_v,f_mhz", "tt,prediction,0,0.6000,5.000"]
    assert lines[-2:] == ["tt,duty,0,0.5900,4.545", "tt,duty,1,0.7100,22.000"]
    found = post.read_predictions(path, ["tt"])["tt"]
    assert found.points[0] == pytest.approx((0.6, 5e6)) and found.points[9] == pytest.approx((0.69, 14e6))
    assert found.duty[0] == pytest.approx((0.59, 4.545e6)) and found.duty[1] == pytest.approx((0.71, 22e6))


def test_prediction_csv_with_a_stopped_point_is_not_written(tmp_path):
    rows = [{"corner": "tt", "kind": "prediction", "point": 3, "vctrl": 0.63, "large_signal": 0.0, "reason": "amplitude decays"}]
    with pytest.raises(chain.ChainError, match="does not run at the prediction point 3, vctrl = 0.6300 V .amplitude decays"):
        chain.write_prediction(tmp_path / "vco.prediction.csv", "sky130", "vco.sizes.toml", rows)
    assert not (tmp_path / "vco.prediction.csv").exists()


def test_given_points_csv_holds_reasons(synthetic, monkeypatch, tmp_path):
    fake_levels(monkeypatch, lambda vctrl: np.where(vctrl < 0.65, np.nan, curved_law(vctrl)))
    monkeypatch.setattr(chain, "corner_model", lambda *arguments: synthetic)
    monkeypatch.setattr(chain, "corners", lambda *arguments: [{"name": "tt"}])
    path = tmp_path / "points.csv"
    assert chain.main(["--kit", "sky130", "--sizes", str(SQUARE_LAW_SIZES), "--no-wiring", "--vctrl", "0.6", "0.8",
                       "--csv", str(path), "--jobs", "1"]) == 0
    lines = path.read_text().splitlines()
    assert lines[0].endswith("no wiring allowance; large-signal level, 0 MHz where the ring does not run")
    assert lines[1] == "corner,point,vctrl_v,f_mhz,ring_ua,reason"
    assert lines[2] == "tt,0,0.6000,0.000,0.000,no operating point"
    assert lines[3].startswith(f"tt,1,0.8000,{curved_law(0.8) / 1e6:.3f},")


# SIZES AND KITS

def test_unknown_kit_fails():
    with pytest.raises(chain.ChainError, match="unknown kit 'nokit'"):
        chain.kit_for("nokit")
    assert chain.main(["--kit", "nokit"]) == 1
    assert confirm.main(["--kit", "nokit"]) == 1


def test_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "vco.sizes.toml"
    path.write_text('kit = "sky130"\n[device.pair\nw = 8\n')
    with pytest.raises(chain.ChainError, match="not a readable TOML file"):
        chain.load_design("sky130", path)
    assert chain.main(["--kit", "sky130", "--sizes", str(path), "--no-wiring"]) == 1


def test_sizes_file_without_a_current_fails(tmp_path):
    path = tmp_path / "vco.sizes.toml"
    path.write_text(SQUARE_LAW_SIZES.read_text().replace("ibias_ua = 1.0", "ibias_ua = true"))
    with pytest.raises(chain.ChainError, match="ibias_ua = True is not a current"):
        chain.load_design("sky130", path)


def test_a_device_off_the_table_fails():
    design = chain.load_design("sky130", ROOT / "designs" / "sky130" / "vco.sizes.toml")
    table = tables.Table.load(CASES / "tables" / "square_law.npz")
    with pytest.raises(chain.ChainError, match=r"device pair .*L 0.3 um or finger width 3 um is not on the tables' grid"):
        chain.build_model(chain.kit_for("sky130"), design, table, [0.0] * 10)


def test_unknown_corner_fails():
    with pytest.raises(chain.ChainError, match="no corner nocorner"):
        chain.predict("sky130", corner_names=["nocorner"], root=ROOT)


# WIRING ALLOWANCE

def test_wiring_sums_each_ring_net():
    # 0.5 fF across the first pair counts twice; 1 fF from s2p to s3n, 216 degrees apart, counts 1 - cos 216 = 1.809;
    # 1 fF from s3p to s4p, 36 degrees apart, counts 1 - cos 36 = 0.191.
    totals = chain.wiring_from_extraction(CASES / "wiring" / "extracted.spice")
    assert totals["s1p"] == pytest.approx(2.5, rel=1e-9, abs=0)
    assert totals["s1n"] == pytest.approx(2.5, rel=1e-9, abs=0)
    assert totals["s2p"] == pytest.approx(3.809, rel=1e-4, abs=0)
    assert totals["s3n"] == pytest.approx(3.809, rel=1e-4, abs=0)
    assert totals["s3p"] == pytest.approx(2.191, rel=1e-4, abs=0)
    assert totals["s4p"] == pytest.approx(2.191, rel=1e-4, abs=0)
    assert totals["s5p"] == pytest.approx(7.0, rel=1e-9, abs=0)
    assert totals["s5n"] == pytest.approx(6.0, rel=1e-9, abs=0)
    assert "vctrl" not in totals


@pytest.mark.parametrize("first, second, weight", [
    ("s1p", "s1n", 2.0), ("s1n", "s1p", 2.0), ("s5p", "s1n", 1 - math.cos(math.pi / 5)),
    ("s5n", "s1n", 1 - math.cos(math.pi * 6 / 5)), ("s2p", "s4p", 1 - math.cos(math.pi * 2 / 5)),
])
def test_coupling_weight_follows_the_phase_difference(first, second, weight):
    # s5p feeds s1n: s1n lags s5p by one stage, pi/5
    assert chain.coupling_weight(first, second) == pytest.approx(weight, rel=1e-9, abs=0)


def test_wiring_missing_file_fails(tmp_path):
    with pytest.raises(chain.ChainError, match="not found"):
        chain.wiring_from_extraction(tmp_path / "vco.spice")


def test_wiring_garbled_value_fails():
    with pytest.raises(chain.ChainError, match="unreadable capacitor value"):
        chain.wiring_from_extraction(CASES / "wiring" / "garbled.spice")


def test_wiring_without_capacitors_fails(tmp_path):
    path = tmp_path / "vco.spice"
    path.write_text(".subckt vco a b\n.ends\n")
    with pytest.raises(chain.ChainError, match="no capacitor"):
        chain.wiring_from_extraction(path)


def wiring_file(root, nets, run=True):
    folder = root / "designs" / "sky130"
    folder.mkdir(parents=True)
    text = '[run]\ncommand = "signoff extract"\n\n' if run else ""
    (folder / "vco.wiring.toml").write_text(text + "[net_ff]\n" + "\n".join(f"{net} = {value}" for net, value in nets))


def test_read_wiring_keeps_each_net(tmp_path):
    wiring_file(tmp_path, [(net, 2.0 if net == "s2n" else 1.0) for net in chain.ring_nets()])
    allowance = chain.read_wiring("sky130", tmp_path)
    assert allowance[3] == pytest.approx(2e-15, rel=1e-9, abs=0)
    assert allowance[2] == pytest.approx(1e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("nets, run, message", [
    ([(net, 1.0) for net in chain.ring_nets() if net != "s4n"], True, "no allowance for s4n"),
    ([(net, "true" if net == "s1p" else 1.0) for net in chain.ring_nets()], True, "no allowance for s1p"),
    ([(net, 1.0) for net in chain.ring_nets()], False, "names no run"),
])
def test_read_wiring_damaged_fails(tmp_path, nets, run, message):
    wiring_file(tmp_path, nets, run)
    with pytest.raises(chain.ChainError, match=message):
        chain.read_wiring("sky130", tmp_path)


def test_committed_wiring_names_its_run():
    assert len(chain.read_wiring("sky130", ROOT)) == 2 * chain.STAGES


# THE DESIGN ON THE KIT'S TABLES

DESIGN_SIZES = ROOT / "designs" / "sky130" / "vco.sizes.toml"


def design_at(name):
    """The drawn design, one of its corners and the chain's model of it there."""
    design = chain.load_design("sky130", DESIGN_SIZES)
    corner = next(corner for corner in chain.corners("sky130", ROOT) if corner["name"] == name)
    model = chain.corner_model(chain.kit_for("sky130"), design, corner, chain.read_wiring("sky130", ROOT), ROOT)
    return design, corner, model


@pytest.fixture(scope="module")
def design_tt():
    return design_at("tt")


def test_committed_prediction_is_the_chains(design_tt):
    _, corner, model = design_tt
    names = [corner["name"] for corner in chain.corners("sky130", ROOT)]
    committed = post.read_predictions(ROOT / "designs" / "sky130" / "vco.prediction.csv", names)["tt"]
    ends = [committed.duty[0], committed.points[0], committed.points[9], committed.duty[1]]
    found = chain.evaluate(model, np.array([vctrl for vctrl, _ in ends]))
    assert found.output("large_signal") == pytest.approx([frequency for _, frequency in ends], rel=2e-3, abs=0)
    assert [frequency for _, frequency in ends] == pytest.approx(span_targets(), rel=1e-3)


def test_operating_point_against_ngspice(design_tt, tmp_path):
    _, corner, model = design_tt
    vctrl = 0.74
    point = chain.operating_point(model, [vctrl])
    kit = tables.kit_for("sky130")
    deck = [f"* operating point at {vctrl} V", tables.library_line(kit, "tt"), ".temp 27",
            f".include {ROOT / 'build' / 'sky130' / 'vco.spice'}", "xdut vctrl ibias out vdd 0 vco", "vsup vdd 0 1.8",
            f"vctl vctrl 0 {vctrl}", "iref vdd ibias 1u", ".control", "op",
            "echo $&@m.xdut.x2.xm5.msky130_fd_pr__nfet_01v8[id] $&v(xdut.x2.tail) $&v(xdut.s2p) >> op.txt",
            "quit", ".endc", ".end"]
    folder = spice.simulate(tables.init_lines(kit), "\n".join(deck) + "\n", tmp_path / "op")
    tail, source, common = spice.read_rows(folder / "op.txt", 3, 1)[0]
    assert point.tail[0] == pytest.approx(tail, rel=0.02, abs=0)
    assert point.source[0] == pytest.approx(source, abs=0.01)
    assert point.common[0] == pytest.approx(common, abs=0.01)


def test_large_signal_against_a_transient(design_tt, tmp_path):
    design, corner, model = design_tt
    vctrl = 0.74
    found = chain.evaluate(model, np.array([vctrl]))
    ring = float(found.large_signal["f_ring"][0])
    netlist = ROOT / "build" / "sky130" / "vco.spice"
    text = confirm.deck("sky130", corner, netlist, [(vctrl, ring)], chain.read_wiring("sky130", ROOT),
                        confirm.spice_options("sky130", ROOT), 1.0)
    text = text.replace("wrdata wave0.txt v(xdut.s1p)-v(xdut.s1n) v(out)",
                        "wrdata wave0.txt v(xdut.s1p)-v(xdut.s1n) v(out)\nwrdata swing0.txt v(xdut.s5p)-v(xdut.s5n)\n"
                        + "wrdata tail0.txt " + " ".join(f"v(xdut.x{stage}.tail)" for stage in range(1, 6)))
    folder = spice.simulate(tables.init_lines(tables.kit_for("sky130")), text, tmp_path / "transient")
    measured, _ = confirm.measure(folder / "wave0.txt", confirm.run_length(ring), corner["vdd"])
    assert ring == pytest.approx(measured, rel=0.05, abs=0)

    data = np.loadtxt(folder / "swing0.txt")
    settled = data[:, 0] > confirm.run_length(ring) * confirm.SETTLE_PERIODS / (confirm.SETTLE_PERIODS + confirm.MEASURED_PERIODS)
    swing = np.ptp(data[settled, 1])
    assert found.large_signal["swing"][chain.STAGES - 1, 0] == pytest.approx(swing, rel=0.25, abs=0)

    tails = np.loadtxt(folder / "tail0.txt")
    assert found.large_signal["least_source"][0] == pytest.approx(tails[settled][:, 1::2].min(), abs=0.01)


def test_ring_current_against_a_transient(tmp_path):
    # At the top of ss_cold's sweep the tails sit near triode and the running ring draws more than the still one.
    # The chain's figure is the five tails' current averaged over its own period, against the same average over the
    # transient's measured periods.
    design, corner, model = design_at("ss_cold")
    vctrl = round(0.9 * corner["vdd"], 2)
    found = chain.evaluate(model, np.array([vctrl]))
    assert found.runs[0]
    ring = float(found.large_signal["f_ring"][0])
    factor = post.ibias_factors(DESIGN_SIZES, [entry["name"] for entry in chain.corners("sky130", ROOT)])["ss_cold"]
    text = confirm.deck("sky130", corner, ROOT / "build" / "sky130" / "vco.spice", [(vctrl, ring)],
                        chain.read_wiring("sky130", ROOT), confirm.spice_options("sky130", ROOT), design.ibias * 1e6 * factor)
    currents = [f"@m.xdut.x{stage}.xm5.msky130_fd_pr__nfet_01v8[id]" for stage in range(1, chain.STAGES + 1)]
    text = text.replace(".control\n", ".control\nsave v(xdut.s1p) v(xdut.s1n) v(out) " + " ".join(currents) + "\n", 1)
    text = text.replace("wrdata wave0.txt v(xdut.s1p)-v(xdut.s1n) v(out)",
                        "wrdata wave0.txt v(xdut.s1p)-v(xdut.s1n) v(out)\nwrdata current0.txt " + " + ".join(currents))
    folder = spice.simulate(tables.init_lines(tables.kit_for("sky130")), text, tmp_path / "current")
    data = np.loadtxt(folder / "current0.txt")
    start = confirm.run_length(ring) * confirm.SETTLE_PERIODS / (confirm.SETTLE_PERIODS + confirm.MEASURED_PERIODS)
    kept = data[:, 0] >= start
    measured = np.trapezoid(data[kept, 1], data[kept, 0]) / np.ptp(data[kept, 0])
    assert found.ring_current[0] == pytest.approx(measured, rel=0.03, abs=0)
    still = chain.STAGES * found.point.tail[0]
    assert abs(still / measured - 1) > 2 * abs(found.ring_current[0] / measured - 1)


# BUFFER OPERATING POINT
# The follower on vctrl sits in triode at ss_cold, where the buffer pair's source is below 0.1 V.


@pytest.fixture(scope="module", params=[("tt", 0.80), ("ss_cold", 0.90)], ids=["tt", "ss_cold"])
def buffer_point(request, tmp_path_factory):
    name, vctrl = request.param
    design, corner, model = design_at(name)
    # The bench's bias is read from the sizes file apart from the chain, so that a wrong factor in the chain shows.
    factor = post.ibias_factors(DESIGN_SIZES, [entry["name"] for entry in chain.corners("sky130", ROOT)])[name]
    kit = tables.kit_for("sky130")
    deck = [f"* buffer operating point at {name}, {vctrl} V", tables.library_line(kit, corner["process"]),
            f".temp {corner['temp']}", f".include {ROOT / 'build' / 'sky130' / 'vco.spice'}",
            "xdut vctrl ibias out vdd 0 vco", f"vsup vdd 0 {corner['vdd']}", f"vctl vctrl 0 {vctrl}",
            f"iref vdd ibias {design.ibias * factor}", ".control", "op",
            "echo $&v(xdut.x6.tail) $&v(xdut.x6.left) $&v(xdut.x6.right) >> op.txt", "quit", ".endc", ".end"]
    folder = spice.simulate(tables.init_lines(kit), "\n".join(deck) + "\n", tmp_path_factory.mktemp("op") / name)
    return chain.operating_point(model, [vctrl]), spice.read_rows(folder / "op.txt", 3, 1)[0]


def test_buffer_source_against_ngspice(buffer_point):
    point, (source, _, _) = buffer_point
    assert point.buffer_source[0] == pytest.approx(source, abs=0.01)


def test_buffer_drain_against_ngspice(buffer_point):
    point, (_, left, right) = buffer_point
    assert point.buffer_drain[0] == pytest.approx((left + right) / 2, abs=0.01)


def test_output_wiring_sums_each_capacitor_once_a_net(tmp_path):
    # 1 fF on amp, 2 fF on mid, 3 fF from clk to vss, 4 fF between two divider nets (once for the divider), 5 fF
    # from out to clk (once for each), 6 fF on a ring net alone.
    path = tmp_path / "vco.spice"
    path.write_text("* extracted\nc1 x6_amp vss 1f\nc2 x6_mid vss 2f\nc3 clk vss 3f\nc4 x7_q x7_qb 4f\n"
                    "c5 out clk 5f\nc6 s1p vss 6f\n")
    assert chain.output_wiring_from_extraction(path) == pytest.approx({"amp": 1.0, "mid": 2.0, "clk": 8.0, "divider": 9.0})
    path.write_text("* extracted\nc1 x6_amp vss 1f\nc2 x6_mid vss 2f\nc3 clk vss 3f\n")
    with pytest.raises(chain.ChainError, match="no capacitor on the output path's divider"):
        chain.output_wiring_from_extraction(path)
    path.write_text("* extracted\nc1 x6_amp vss one\n")
    with pytest.raises(chain.ChainError, match="unreadable capacitor value"):
        chain.output_wiring_from_extraction(path)
