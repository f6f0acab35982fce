import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from eggtimer import chain, post, rings, size, tables

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
TARGETS = size.Targets(f_low=5e6, f_high=20e6, idd=30e-6, linearity=2e6, area=6000.0)


@pytest.fixture(scope="module")
def synthetic():
    design = chain.load_design("sky130", CASES / "chain" / "square_law.sizes.toml")
    table = tables.Table.load(CASES / "tables" / "square_law.npz")
    return chain.build_model(chain.kit_for("sky130"), design, table, [0.0] * 2 * chain.STAGES)


def corner(name, f_low=2e6, f_high=40e6, gain=1.4, linearity=1e6, idd=20e-6, toggle=0.2):
    return size.CornerFigures(name, f_low, f_high, gain, linearity, [], {2: idd}, {2: toggle}, {2: 0.01})


def passing_figures():
    return [corner("tt"), corner("ss_cold")]


# MARGINS

def test_margins_hold_for_a_passing_ring():
    margins = size.margins_of(passing_figures(), TARGETS, 2, area=1000.0)
    assert min(margins.values()) > 0


@pytest.mark.parametrize("name, key, past, inside", [
    ("f_high", "f_high", 22e6 * 0.999, 22e6 * 1.001),
    ("f_low", "f_low", 4.5e6 * 1.001, 4.5e6 * 0.999),
    ("linearity", "linearity", 1.5e6 * 1.001, 1.5e6 * 0.999),
    ("gain", "gain", chain.GAIN_LIMIT * 1.02 * 0.999, chain.GAIN_LIMIT * 1.02 * 1.001),
    ("idd_20mhz", "idd", 30e-6 * 0.82 * 1.001, 30e-6 * 0.82 * 0.999),
    ("toggle", "toggle", -0.001, 0.001),
])
def test_a_case_just_past_each_constraint_fails_it(name, key, past, inside):
    margins = size.margins_of([corner("tt"), corner("ss_cold", **{key: past})], TARGETS, 2, area=1000.0)
    assert margins[name] < 0
    assert all(value > 0 for other, value in margins.items() if other != name)
    assert size.margins_of([corner("tt"), corner("ss_cold", **{key: inside})], TARGETS, 2, area=1000.0)[name] > 0


def test_area_just_past_its_margin_fails():
    assert size.margins_of(passing_figures(), TARGETS, 2, area=6000 * 0.8 * 1.001)["area"] < 0
    assert size.margins_of(passing_figures(), TARGETS, 2, area=6000 * 0.8 * 0.999)["area"] > 0


def test_the_worst_corner_sets_each_margin_in_both_orders():
    good, bad = corner("tt", idd=10e-6, f_high=80e6), corner("ss_cold", idd=20e-6, f_high=30e6)
    for order in ([good, bad], [bad, good]):
        margins = size.margins_of(order, TARGETS, 2)
        assert margins["idd_20mhz"] == pytest.approx(1 - 20e-6 / (30e-6 * 0.82))
        assert margins["f_high"] == pytest.approx(30e6 / 22e6 - 1)


def test_a_corner_without_a_figure_is_no_pass():
    missing = size.CornerFigures("ss_cold", np.nan, 0.0, np.nan, np.inf, ["the ring runs at no sweep point"])
    margins = size.margins_of([corner("tt"), missing], TARGETS, 2)
    assert margins["f_high"] < 0 and margins["linearity"] == -np.inf and margins["idd_20mhz"] == -np.inf


# CHOICE

def candidate(name, idd, toggle=0.1, others=0.1):
    ring = size.Ring((0.15, 1.0, 1), (0.3, 1.0, name), (4.0, 1.0, 1))
    margins = {"f_high": others, "f_low": 0.5, "linearity": 0.5, "gain": 0.1, "idd_20mhz": 0.2, "toggle": toggle, "area": 0.5}
    return size.Candidate(ring, 2, margins, idd)


def test_the_least_current_wins_among_those_that_meet_every_rule_in_both_orders():
    cheap, dear, failing = candidate(1, 12e-6), candidate(2, 18e-6), candidate(3, 8e-6, others=-0.01)
    for order in ([cheap, dear, failing], [failing, dear, cheap]):
        pick, why = size.choose(order)
        assert pick is cheap and why == "every constraint met"


def test_the_nearest_to_the_toggle_rule_wins_when_none_meets_it_in_both_orders():
    near, far, broken = candidate(1, 20e-6, toggle=-0.2), candidate(2, 10e-6, toggle=-0.6), candidate(3, 5e-6, toggle=0.3, others=-0.1)
    for order in ([near, far, broken], [broken, far, near]):
        pick, why = size.choose(order)
        assert pick is near and "toggle" in why


def test_the_greatest_worst_margin_wins_when_none_meets_the_rest():
    first, second = candidate(1, 20e-6, toggle=-0.5, others=-0.3), candidate(2, 10e-6, toggle=-0.2, others=-0.2)
    for order in ([first, second], [second, first]):
        assert size.choose(order)[0] is second


def test_no_candidate_is_an_error():
    with pytest.raises(size.SizeError, match="no candidate"):
        size.choose([])


# SCREEN HELPERS

def test_first_reaching_and_read_at_by_hand():
    values = np.array([[1.0, 3.0, 5.0, 7.0], [6.0, 7.0, 8.0, 9.0], [0.0, 1.0, 2.0, 2.5]])
    position = size.first_reaching(values, 4.0)
    assert position[0] == pytest.approx(1.5)
    assert np.isnan(position[1]) and np.isnan(position[2])
    assert size.read_at(values, np.array([1.5, 0.0, np.nan]))[:2] == pytest.approx([4.0, 6.0])


def test_small_linearity_matches_the_tune_bench_rule():
    vctrl = np.array([0.5, 0.6, 0.7, 0.8, 0.9, 1.0])
    output = np.array([1e6, 4e6, 9e6, 16e6, 25e6, 36e6])
    found = size.small_linearity(vctrl, output[None, :], TARGETS)[0]
    low, high = 0.6 + 0.1 / 5, 0.8 + 0.1 * 4 / 9
    points = [(low, 5e6), (0.7, 9e6), (0.8, 16e6), (high, 20e6)]
    assert found == pytest.approx(post.largest_deviation(points), rel=1e-9)
    assert size.small_linearity(vctrl, output[None, :] / 10, TARGETS)[0] == np.inf


def test_operating_currents_find_where_the_tail_carries_the_stage_current():
    currents = size.SCREEN_CURRENTS
    drains = np.arange(0.0, 1.01, 0.01)
    # The pair's source falls from 0.6 V to 0.2 V as the current rises; a tail of 2 uA at any drain above 0.1 V.
    source = np.linspace(0.6, 0.2, currents.size)[None, :]
    tail = np.where(drains > 0.1, 2e-6, 0.0)[None, None, :].repeat(3, axis=1)
    position = size.operating_currents(source, tail, drains)
    found = np.exp(np.interp(position[0, 0], np.arange(currents.size), np.log(currents)))
    assert found == pytest.approx(2e-6, rel=0.02)


# OUTPUT PATH AGAINST HAND CALCULATIONS

def test_steering_against_the_square_law_pair(synthetic):
    # The 2/0.5 um pair of 1.2 mA/V2 at 6 uA: I1 - I2 = (beta/2) dV sqrt(4 I/beta - dV^2), whatever its source's
    # body effect, and all of it on one side from dV = sqrt(2 I/beta) = 0.1 V.
    point = chain.operating_point(synthetic, [0.7])
    beta, total = 1.2e-3, np.array([6e-6])
    difference = np.array([[0.0, 0.05, -0.05, 0.12]])
    first, second = size.steering(synthetic, point, difference, point.common, total)
    assert (first + second)[0] == pytest.approx([6e-6] * 4, rel=0.01)
    expected = beta / 2 * 0.05 * math.sqrt(4 * 6e-6 / beta - 0.05 ** 2)
    assert (first - second)[0, 1] == pytest.approx(expected, rel=0.03)
    assert (first - second)[0, 2] == pytest.approx(-expected, rel=0.03)
    assert (first - second)[0, 0] == pytest.approx(0.0, abs=6e-8)
    assert second[0, 3] == pytest.approx(0.0, abs=6e-8)


@pytest.mark.parametrize("coefficients, expected", [
    # NMOS only: the buffer pair's 2 A^2 (2/0.5 um), the NMOS mirror's 2 A^2 (1/1 um) times (gm_m/gm_bp)^2 = 1/4 at
    # equal currents, and the ring pair's 2 A^2 (2/0.5 um) times the stage gain squared, 12: A sqrt(26.5).
    ({"nmos": 5e-3, "pmos": 0.0}, 5e-3 * math.sqrt(26.5)),
    # PMOS only: the four buffer loads' 4 B^2 (2/0.5 um) times (gm_l/gm_bp)^2 = 1/3, and the ring loads' 2 B^2
    # (1/1 um) one for one: B sqrt(10/3).
    ({"nmos": 0.0, "pmos": 5e-3}, 5e-3 * math.sqrt(10 / 3)),
])
def test_offset_sigma_against_a_hand_calculation(synthetic, coefficients, expected):
    mirror = synthetic.devices["buffer_pair"].size.__class__("buffer_mirror", "vco_buffer", "nfet_01v8", 1.0, 1.0, 1)
    table = tables.Table.load(CASES / "tables" / "square_law.npz")
    synthetic.devices["buffer_mirror"] = chain.Sized(table, "nmos", mirror, chain.kit_for("sky130").drain_strips, True)
    point = chain.operating_point(synthetic, [0.7])
    assert size.offset_sigma(synthetic, coefficients, point)[0] == pytest.approx(expected, rel=0.03)


def test_toggle_margin_by_hand():
    # A square wave of +-2 uA over a 100 ns period gives 100 fC a lobe; 50 fF and a threshold of 1.2 V of 1.8 V need
    # 60 fC to rise and 30 fC to fall, so the rising lobe leaves 100/60 - 1 of margin.
    into = np.concatenate([np.full(16, 2e-6), np.full(16, -2e-6)])[None, :]
    margin = size.toggle_margin(np.array([100e-9]), into, 50e-15, 1.8, 1.2)
    assert margin[0] == pytest.approx(100 / 60 - 1)
    lopsided = np.concatenate([np.full(16, 2e-6), np.full(16, -0.5e-6)])[None, :]
    assert size.toggle_margin(np.array([100e-9]), lopsided, 50e-15, 1.8, 1.2)[0] == pytest.approx(25 / 30 - 1)


def test_crossing_share_by_hand():
    # 2 uA into 50 fF climbs 1.8 V in 45 ns; over a 100 ns period of 32 samples amp spends 0.6/1.8 of each climb
    # and of each fall between 0.6 V and 1.2 V.
    into = np.concatenate([np.full(16, 2e-6), np.full(16, -2e-6)])[None, :]
    share = size.crossing_share(np.array([100e-9]), into, 50e-15, 1.8, 0.6, 1.2)
    assert share[0] == pytest.approx(2 * 15e-9 / 100e-9, abs=2 / 32)


# INPUTS

def copy_root(tmp_path, names=("signoff", "designs")):
    for name in names:
        shutil.copytree(ROOT / name, tmp_path / name)
    return tmp_path


def test_targets_come_from_the_limits_file():
    targets = size.read_targets("sky130", ROOT)
    found = (targets.f_low, targets.f_high, targets.idd, targets.linearity, targets.area)
    assert found == pytest.approx((5e6, 20e6, 30e-6, 2e6, 6000.0), rel=1e-12)


def test_a_limits_file_without_a_row_fails(tmp_path):
    root = copy_root(tmp_path, ("signoff",))
    path = root / "signoff" / "vco_sky130.limits.toml"
    path.write_text(path.read_text().replace('name = "linearity"', 'name = "straightness"'))
    with pytest.raises(size.SizeError, match="no row linearity"):
        size.read_targets("sky130", root)


def test_a_garbled_fixed_file_fails(tmp_path):
    root = copy_root(tmp_path, ("designs",))
    path = size.fixed_path("sky130", root)
    names = [corner["name"] for corner in chain.corners("sky130", ROOT)]
    path.write_text(path.read_text().replace("[device.bias]", "[device.bias"))
    with pytest.raises(chain.ChainError, match="not a readable TOML file"):
        size.read_fixed("sky130", names, root)
    path.write_text((ROOT / "designs" / "sky130" / "vco.fixed.toml").read_text().replace("[device.clock_p]", "[device.clock_q]"))
    with pytest.raises(size.SizeError, match="missing clock_p"):
        size.read_fixed("sky130", names, root)


def test_a_garbled_sizes_file_fails_before_the_prediction(tmp_path):
    path = tmp_path / "vco.sizes.toml"
    path.write_text((ROOT / "designs" / "sky130" / "vco.sizes.toml").read_text().replace("[device.tail]", "[device.tail"))
    with pytest.raises(chain.ChainError, match="not a readable TOML file"):
        chain.load_design("sky130", path)


def test_an_unknown_kit_fails():
    with pytest.raises(size.SizeError, match="unknown kit 'nokit'"):
        size.search("nokit", ROOT)


# SCREEN RATIO

def test_the_screen_ratios_bound_the_case_rings():
    every = chain.corners("sky130", ROOT)
    measured = rings.read_frequencies(rings.cases_dir(ROOT) / "frequencies.csv", [corner["name"] for corner in every])
    ratios = []
    for (ring, name), case in sorted(measured.items()):
        kinds = [kind for kind in rings.POINTS if kind in case and case[kind].ring_hz > 0]
        if not kinds:
            continue
        corner = next(entry for entry in every if entry["name"] == name)
        design = chain.load_design("sky130", rings.cases_dir(ROOT) / f"{ring}.sizes.toml")
        model = chain.corner_model(chain.kit_for("sky130"), design, corner, [0.0] * 2 * chain.STAGES, ROOT)
        point = chain.operating_point(model, np.array([case[kind].vctrl for kind in kinds]))
        small = chain.small_signal(model, point)["f_ring"]
        ratios += [case[kind].ring_hz / frequency for kind, frequency in zip(kinds, small)]
    low, middle, high = size.SCREEN_RATIOS
    assert low <= min(ratios) and max(ratios) <= high
    assert middle == pytest.approx(np.median(ratios), abs=0.01)
