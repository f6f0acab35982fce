import math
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


def test_a_point_that_leaves_the_table_is_marked(synthetic):
    # at 1.8 V the tail would pull its drain below the table's first VDS of 50 mV
    point = chain.operating_point(synthetic, [1.8, 0.7])
    assert np.isnan(point.source[0]) and np.isfinite(point.source[1])
    assert np.isnan(chain.small_signal(synthetic, point)["f_ring"][0])


def test_sized_lookup_matches_the_square_law_and_marks_points_off_the_grid(synthetic):
    pair = synthetic.devices["pair"]
    expected = square_law.quantities("nmos", 0.5, 2.0, 1.013, 0.9, 0.3)
    # the current is refined to 5 mV of VGS and read linearly from there
    assert pair("id", 1.013, 0.9, 0.3) == pytest.approx(expected["id"], rel=1e-4, abs=0)
    assert pair("gm", 1.013, 0.9, 0.3) == pytest.approx(expected["gm"], rel=1e-9, abs=0)
    found = pair("id", [1.0, 1.0, 1.0, 1.0], [0.9, 0.04, 0.9, 0.9], [0.3, 0.3, 0.95, -0.01])
    assert np.isfinite(found[0]) and np.all(np.isnan(found[1:]))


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


def test_unsettled_points_fail():
    found = chain.Evaluation(chain.Point(np.array([0.6, 0.7]), *[np.zeros(2)] * 4, 1.0), {}, {},
                             {"settled": np.array([True, False])})
    with pytest.raises(chain.ChainError, match="did not settle .* at vctrl = 0.7000 V"):
        chain.unsettled(found, "tt")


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
        large = ring | {"settled": np.ones(vctrl.shape, dtype=bool), "least_source": zeros,
                        "swing": np.zeros((chain.STAGES, *vctrl.shape))}
        return chain.Evaluation(chain.Point(vctrl, *[zeros] * 4, 1.0), square, ring | {"gain": zeros}, large)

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
    rows = [{"corner": "tt", "kind": "prediction", "point": index, "vctrl": 0.6 + 0.01 * index, "large_signal": 5e6 + 1e6 * index}
            for index in range(chain.PREDICTION_POINTS)]
    rows += [{"corner": "tt", "kind": "duty", "point": 0, "vctrl": 0.59, "large_signal": 5e6 / 1.1},
             {"corner": "tt", "kind": "duty", "point": 1, "vctrl": 0.71, "large_signal": 22e6}]
    path = tmp_path / "vco.prediction.csv"
    chain.write_prediction(path, "sky130", "designs/sky130/vco.sizes.toml", rows)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by eggtimer predict --kit sky130")
    assert lines[1:3] == ["corner,kind,point,vctrl_v,f_mhz", "tt,prediction,0,0.6000,5.000"]
    assert lines[-2:] == ["tt,duty,0,0.5900,4.545", "tt,duty,1,0.7100,22.000"]
    found = post.read_predictions(path, ["tt"])["tt"]
    assert found.points[0] == pytest.approx((0.6, 5e6)) and found.points[9] == pytest.approx((0.69, 14e6))
    assert found.duty[0] == pytest.approx((0.59, 4.545e6)) and found.duty[1] == pytest.approx((0.71, 22e6))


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
    with pytest.raises(chain.ChainError, match="device pair .* l = 0.3 um lies outside"):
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


# BUFFER OPERATING POINT
# The follower on vctrl sits in triode at ss_cold, where the buffer pair's source is below 0.1 V. The drain is a listed
# miss: the buffer load's L of 0.26 um lies between the tables' lengths, and the lookup there reads the diode's
# voltage about 0.1 V low.
BUFFER_MISS = "miss:chain_buffer_drain_sky130"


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
    inside = point.buffer_drain[0] == pytest.approx((left + right) / 2, abs=0.01)
    assert not inside, f"{BUFFER_MISS} passes now; drop its row from signoff/pending"
    pytest.xfail(f"{BUFFER_MISS}: {point.buffer_drain[0]:.3f} V against {(left + right) / 2:.3f} V")


def test_buffer_miss_is_listed():
    assert BUFFER_MISS in (ROOT / "signoff" / "pending").read_text().split()
