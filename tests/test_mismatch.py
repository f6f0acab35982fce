import math
import re

import numpy as np
import pytest

from eggtimer import mismatch, spice, tables

CARD = "sky130A/libs.ref/sky130_fd_pr/spice/{model}__mismatch.corner.spice"

# Measured with seed 1 against the hand estimate sqrt(vth0_slope^2 + voff_slope^2) / sqrt(W L).
#
# | device | vth0_slope mV | voff_slope mV | hand estimate mV um | measured mV um | ratio |
# |---|---|---|---|---|---|
# | nmos | 3.356 | 7.0 | 7.763 | 4.405 | 0.57 |
# | pmos | 5.856 | 0.0 | 5.856 | 6.103 | 1.04 |
#
# The nfet at 1 uA and W/L = 1 sits close to strong inversion, where voff moves VGS by only 0.26 V/V. With the other
# slopes set to zero, vth0 alone gives 3.44 mV um, voff alone 1.84 and toxe alone 1.80, which add to 4.30 in
# quadrature. The pfet's voff_slope is zero in its card, and its toxe (1.95) and nfactor (0.32) terms lift it 4%
# over vth0 alone (5.68). The bins at W = L = 1 um use the plain slopes, not slope1 or slope2. Seeds 1 to 7 gave
# ratios of 0.53 to 0.61 for nmos and 0.98 to 1.13 for pmos.
RATIO = {"nmos": 0.57, "pmos": 1.04}
RATIO_TOLERANCE = 0.2


def never_build(*args, **kwargs):
    raise AssertionError("the cache was measured again")


def card_slopes(model):
    path = tables.pdk_root() / CARD.format(model=model)
    text = path.read_text()
    slopes = []
    for name in ("vth0_slope", "voff_slope"):
        match = re.search(rf"^\.param\s+{model}__{name}\s*=\s*(\S+)\s*$", text, re.M)
        assert match, f"{path}: no {name}"
        slopes.append(float(match[1]))
    return slopes


def good_record():
    record = mismatch.header(mismatch.kit_for("sky130"))
    record.update({"nmos_avt_mv_um": 4.0, "nmos_vgs_mean_v": 0.66, "nmos_vgs_nominal_v": 0.66,
                   "pmos_avt_mv_um": 6.0, "pmos_vgs_mean_v": 1.1, "pmos_vgs_nominal_v": 1.1})
    return record


# MEASUREMENT

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    root = tmp_path_factory.mktemp("mismatch")
    path, record, _ = mismatch.build("sky130", root)
    return root, path, record


@pytest.mark.parametrize("device", mismatch.DEVICES)
def test_coefficient_against_the_model_card(measured, device):
    _, _, record = measured
    kit = mismatch.kit_for("sky130")
    vth0, voff = card_slopes(kit.models[device])
    hand = math.hypot(vth0, voff) * 1e3 / math.sqrt(mismatch.WIDTH_UM * mismatch.LENGTH_UM)
    ratio = record[f"{device}_avt_mv_um"] / hand
    assert ratio == pytest.approx(RATIO[device], rel=RATIO_TOLERANCE), (record[f"{device}_avt_mv_um"], hand)


def test_measured_cache_reads_back_in_volt_micron(measured, monkeypatch):
    root, _, record = measured
    monkeypatch.setattr(mismatch, "build", never_build)
    found = mismatch.coefficients("sky130", root)
    assert found == {device: pytest.approx(record[f"{device}_avt_mv_um"] * 1e-3, rel=1e-12)
                     for device in mismatch.DEVICES}


def test_seed_fixes_the_samples(tmp_path):
    assert mismatch.seed_line() in mismatch.deck(mismatch.kit_for("sky130"), "tt_mm")
    deck = "\n".join(["* seed", mismatch.seed_line(), ".param sample = agauss(0, 1, 1)", "r1 a 0 {10 + sample}",
                      "v1 a 0 1", ".control", "op", "print i(v1) > current.txt", "quit", ".endc", ".end"]) + "\n"
    currents = []
    for run in ("first", "second"):
        folder = spice.simulate(["set ngbehavior=hsa"], deck, tmp_path / run)
        match = re.fullmatch(r"i\(v1\) = (\S+)\s*", (folder / "current.txt").read_text())
        assert match, folder / "current.txt"
        currents.append(float(match[1]))
    assert currents[0] == currents[1]


# READER

def test_good_cache_is_read_without_a_run(tmp_path, monkeypatch):
    mismatch.write(mismatch.cache_path("sky130", tmp_path), good_record())
    monkeypatch.setattr(mismatch, "build", never_build)
    assert mismatch.coefficients("sky130", tmp_path) == {"nmos": pytest.approx(4e-3), "pmos": pytest.approx(6e-3)}


def test_cache_of_other_models_is_measured_again(tmp_path, monkeypatch):
    record = good_record()
    record["models_sha256"] = "0" * 64
    mismatch.write(mismatch.cache_path("sky130", tmp_path), record)
    fresh = good_record()
    fresh["nmos_avt_mv_um"] = 5.0
    monkeypatch.setattr(mismatch, "build", lambda kit_name, root=".": (None, fresh, 0.0))
    assert mismatch.coefficients("sky130", tmp_path)["nmos"] == pytest.approx(5e-3)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"nmos_avt_mv_um = ", "nmos_avt_mv_um = = ", "not a readable TOML file"),
    (r"pmos_avt_mv_um = .*\n", "", "incomplete, no pmos_avt_mv_um"),
    (r"nmos_avt_mv_um = .*", "nmos_avt_mv_um = 0.0", "nmos_avt_mv_um = 0.0 is not a positive number"),
    (r"samples = .*", 'samples = "many"', "samples = 'many' is not a positive number"),
])
def test_bad_cache_fails(tmp_path, monkeypatch, pattern, replacement, message):
    path = mismatch.cache_path("sky130", tmp_path)
    mismatch.write(path, good_record())
    path.write_text(re.sub(pattern, replacement, path.read_text(), count=1))
    monkeypatch.setattr(mismatch, "build", never_build)
    with pytest.raises(mismatch.MismatchError, match=re.escape(message)):
        mismatch.coefficients("sky130", tmp_path)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="'nokit'"):
        mismatch.coefficients("nokit", tmp_path)


# STATISTICS

def test_sigma_of_a_known_spread():
    values = 0.5 + 0.004 * np.tile([1.0, -1.0], 100)
    expected = 0.004 * math.sqrt(200 / 199)
    assert mismatch.sigma(values) == pytest.approx(expected, rel=1e-12)
    assert mismatch.pelgrom_mv_um(values, 4.0, 1.0) == pytest.approx(2 * expected * 1e3, rel=1e-12)


@pytest.mark.parametrize("values", [[0.5], [0.5, math.nan]])
def test_sigma_refuses_too_few_or_unfinished_values(values):
    with pytest.raises(mismatch.MismatchError):
        mismatch.sigma(values)
