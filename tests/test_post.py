import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from eggtimer import post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/post"
KIT = "sky130"
LIMITS = Path(f"signoff/vco_{KIT}.limits.toml")
SIZES = Path(f"designs/{KIT}/vco.sizes.toml")
PREDICTIONS = Path(f"designs/{KIT}/vco.prediction.csv")
PREDICTION_CASE = CASES / "prediction/vco.prediction.csv"
NETLIST = ROOT / f"build/{KIT}/vco.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
FACTORS = {"tt": 1.0, "ss_cold": 0.65, "ss_hot": 1.05, "ff_cold": 1.05, "ff_hot": 1.6}
SIZES_TEXT = "ibias_ua = 1.0\n\n[ibias_factor]\n" + "".join(f"{name} = {factor}\n" for name, factor in FACTORS.items())


# HELPERS

def run_post(task, folder=None, *arguments, seed=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if seed is not None:
        environment["SIGNOFF_SEED"] = seed
    return subprocess.run([sys.executable, "-m", "eggtimer.post", task, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(done):
    found = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def tune(case):
    done = run_post("tune", CASES / case)
    assert done.returncode == 0, done.stderr
    return {name: values[0] for name, values in figures(done).items()}


def duty(case, seed=None):
    done = run_post("duty", CASES / case, seed=seed)
    assert done.returncode == 0, done.stderr
    return figures(done)["duty_pct"]


def project_copy(folder, sizes=SIZES_TEXT):
    """A project with the committed limits, the given sizes file and the prediction of the case folder."""
    for path in (LIMITS, SIZES, PREDICTIONS):
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / LIMITS, folder / LIMITS)
    (folder / SIZES).write_text(sizes)
    shutil.copy(PREDICTION_CASE, folder / PREDICTIONS)
    return folder


def write_points(folder):
    return run_post("points", None, "--kit", KIT, "--root", str(folder))


def corners():
    return {entry["name"]: (entry["vdd"], entry["temp"]) for entry in tomllib.loads((ROOT / LIMITS).read_text())["corner"]}


def predictions():
    """{corner: {kind: [(vctrl, frequency)]}} of the case's prediction file, in the order of its points."""
    table = {}
    lines = [line for line in PREDICTION_CASE.read_text().splitlines() if not line.startswith("#")]
    for row in csv.DictReader(lines):
        points = table.setdefault(row["corner"], {}).setdefault(row["kind"], [])
        assert int(row["point"]) == len(points)
        points.append((float(row["vctrl_v"]), float(row["f_mhz"]) * 1e6))
    return table


def composed(text):
    """{corner: {vector: [values]}} from the control block of a points file, with its bias current under ibias."""
    found, corner = {}, None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("* corner "):
            corner = found.setdefault(words[2], {})
        elif words[:1] == ["compose"]:
            corner[words[1]] = [float(word.strip("()")) for word in words[3:]]
        elif words[:2] == ["let", "points_ibias"]:
            corner["ibias"] = float(words[3])
    return found


def ibias_ua():
    return tomllib.loads((ROOT / SIZES).read_text())["ibias_ua"]


def ngspice(folder, deck):
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing; build the views first")
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)},
                          capture_output=True, text=True, timeout=300)


def models(process):
    return f".lib {os.environ['PDK_ROOT']}/{KIT}A/libs.tech/combined/sky130.lib.spice {process}"


# TUNE FIGURES

def test_nominal_ring():
    found = tune("tune_nominal")
    assert found["f_low_mhz"] == pytest.approx(3.0, abs=1e-3)
    assert found["f_high_mhz"] == pytest.approx(99.0, abs=1e-3)
    assert found["idd_20mhz_ua"] == pytest.approx(18.0, abs=1e-3)
    assert found["lin_dev_mhz"] == pytest.approx(0.0, abs=1e-4)
    assert found["predict_err_pct"] == pytest.approx(100 / 11, abs=1e-3)


@pytest.mark.parametrize("case, name, value, limit, side", [
    ("tune_f_low_past", "f_low_mhz", 5.01, 5.0, "max"),
    ("tune_f_high_past", "f_high_mhz", 19.9, 20.0, "min"),
    ("tune_idd_past", "idd_20mhz_ua", 30.1, 30.0, "max"),
    ("tune_linearity_past", "lin_dev_mhz", 2.05, 2.0, "max"),
    ("tune_predict_past", "predict_err_pct", 20.1, 20.0, "max"),
])
def test_just_past_each_limit(case, name, value, limit, side):
    found = tune(case)[name]
    assert found == pytest.approx(value, abs=1e-3)
    assert found > limit if side == "max" else found < limit


def test_figures_left_out_where_their_span_is_not_reached():
    assert "lin_dev_mhz" not in tune("tune_f_low_past")
    found = tune("tune_f_high_past")
    assert "idd_20mhz_ua" not in found and "lin_dev_mhz" not in found


@pytest.mark.parametrize("case, name, value", [
    ("tune_nominal", "f_low_mhz", 3.0),
    ("tune_f_low_last", "f_low_mhz", 2.5),
    ("tune_predict_first", "predict_err_pct", 15.0),
    ("tune_predict_past", "predict_err_pct", 20.1),
])
def test_extreme_found_in_either_order(case, name, value):
    assert tune(case)[name] == pytest.approx(value, abs=1e-3)


@pytest.mark.parametrize("case, value", [
    ("tune_nominal", 99.0),
    ("tune_f_high_middle", 99.0),
    ("tune_f_low_last", 2.5),
    ("tune_f_low_past", 101.01),
    ("tune_f_high_low_fails", 99.0),
    ("tune_f_high_below_range", 4.42),
])
def test_f_high_is_the_top_sweep_point(case, value):
    assert tune(case)["f_high_mhz"] == pytest.approx(value, abs=1e-3)


@pytest.mark.parametrize("case", ["tune_missed_edge", "tune_f_high_gap", "tune_count_rule"])
def test_f_high_reads_zero_past_a_failing_point_above_5_mhz(case):
    found = tune(case)
    assert found["f_high_mhz"] == 0.0
    assert found["f_low_mhz"] > 0


def test_linearity_fit_holds_its_end_points():
    found = tune("tune_linearity_ends")["lin_dev_mhz"]
    assert found == pytest.approx(2.0, abs=1e-3)
    assert found != pytest.approx(0.6, abs=0.1)


def test_no_oscillation_is_a_result():
    done = run_post("tune", CASES / "tune_no_oscillation")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "f_high_mhz = 0\n"


def test_dying_ring_reads_zero():
    found = post.results(CASES / "tune_dying", "tune")
    assert found[17].run.point == 17 and found[17].frequency == pytest.approx(91e6, rel=1e-5)
    assert found[18].run.point == 18 and not found[18].oscillates
    assert tune("tune_dying")["f_high_mhz"] == 0.0


def test_small_start_must_grow():
    assert tune("tune_small_start_held")["predict_err_pct"] == pytest.approx(100.0)


def test_short_or_partial_swings_read_zero():
    assert tune("tune_count_rule")["f_low_mhz"] == pytest.approx(11.0, abs=1e-3)


def test_first_stage_needs_twice_the_periods_of_out():
    assert tune("tune_ring_count")["f_low_mhz"] == pytest.approx(11.0, abs=1e-3)


@pytest.mark.parametrize("case, name, value", [
    ("tune_missed_edge", "f_high_mhz", 0.0),
    ("tune_extra_edge", "f_low_mhz", 11.0),
    ("tune_ratio_inside", "f_low_mhz", 3.0),
    ("tune_ratio_inside", "f_high_mhz", 99.0),
    ("tune_ratio_past", "f_low_mhz", 11.0),
    ("tune_ratio_past", "f_high_mhz", 0.0),
])
def test_out_counts_only_at_half_the_ring(case, name, value):
    assert tune(case)[name] == pytest.approx(value, abs=1e-3)


@pytest.mark.parametrize("case", ["tune_undivided", "tune_latched"])
def test_ring_without_a_divided_output_is_a_result(case):
    done = run_post("tune", CASES / case)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "f_high_mhz = 0\n"


@pytest.mark.parametrize("case", ["tune_missing_file", "tune_truncated_file", "tune_garbled_line", "tune_wrong_count"])
def test_unreadable_tune_output_fails(case):
    done = run_post("tune", CASES / case)
    assert done.returncode != 0
    assert done.stdout == ""


def test_run_folder_must_be_named():
    assert run_post("tune").returncode != 0


# DUTY FIGURES

@pytest.mark.parametrize("case, values", [
    ("duty_nominal", [48.0, 52.0]),
    ("duty_low_past", [44.9, 50.0]),
    ("duty_high_past", [50.0, 55.1]),
    ("duty_still", [48.0, 0.0]),
])
def test_duty_at_both_points(case, values):
    assert duty(case) == pytest.approx(values, abs=1e-3)


@pytest.mark.parametrize("case, values", [
    ("duty_missed_edge", [0.0, 52.0]),
    ("duty_extra_edge", [48.0, 0.0]),
    ("duty_latched", [0.0, 52.0]),
    ("duty_ring_still", [48.0, 0.0]),
])
def test_duty_reads_zero_without_a_divided_output(case, values):
    assert duty(case) == pytest.approx(values, abs=1e-3)


@pytest.mark.parametrize("case, seed, values", [
    ("duty_inside", None, [48.0, 52.0]),
    ("duty_outside", None, [0.0, 0.0]),
    ("duty_outside", "0", [0.0, 0.0]),
    ("duty_inside", "17", [48.0, 52.0]),
    ("duty_outside", "17", [48.0, 52.0]),
])
def test_nominal_duty_points_lie_outside_the_range(case, seed, values):
    assert duty(case, seed) == pytest.approx(values, abs=1e-3)


@pytest.mark.parametrize("seed, nominal", [(None, True), ("", True), ("0", True), ("17", False)])
def test_nominal_run_from_the_seed(monkeypatch, seed, nominal):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    if seed is not None:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert post.nominal_run() is nominal


def test_garbled_seed_fails():
    done = run_post("duty", CASES / "duty_nominal", seed="seventeen")
    assert done.returncode != 0 and "SIGNOFF_SEED" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("case", ["duty_missing_file", "duty_truncated_file", "duty_garbled_line"])
def test_unreadable_duty_output_fails(case):
    done = run_post("duty", CASES / case)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("kind, periods, readable", [
    (post.DUTY, 8, True), (post.DUTY, 12, False), (post.PREDICTION, 12, True), (post.PREDICTION, 8, False),
])
def test_run_length_follows_its_bench(tmp_path, kind, periods, readable):
    (tmp_path / "duty_runs.txt").write_text(" ".join(post.RUNS_COLUMNS) + f"\n0 {kind} 0 1.8 0.68 5e+06 5e+06 {periods / 5e6:g} 0.2\n")
    if readable:
        assert post.read_runs(tmp_path, "duty")[0].length == pytest.approx(periods / 5e6)
    else:
        with pytest.raises(post.Unreadable, match=f"does not last {post.run_periods(kind)} periods"):
            post.read_runs(tmp_path, "duty")


# PREDICTION FILE

@pytest.mark.parametrize("old, new, message", [
    ("tt,duty,1,0.8206,22.000\n", "", r"corner tt has the duty points \[0\]"),
    ("tt,prediction,4,0.7315,10.351\n", "", r"corner tt has the prediction points \[0, 1, 2, 3, 5"),
    ("ss_hot,duty,0,", "ss_hot,spare,0,", "the kind 'spare'"),
    ("corner,kind,point,vctrl_v,f_mhz", "corner,point,kind,vctrl_v,f_mhz", "the header is not"),
    ("corner,kind,point,vctrl_v,f_mhz", "corner kind point vctrl_v f_mhz", "the header is not"),
    ("tt,prediction,3,0.7163,8.796\n", "tt,prediction,3,0.7163,8.796\ntt,prediction,3,0.7163,8.796\n", "repeats the prediction point 3"),
    ("tt,duty,0,0.6642,4.545\n", "tt,duty,0,0.6642,4.545\ntt,duty,0,0.6642,4.545\n", "repeats the duty point 0"),
    ("tt,prediction,5,0.7466,", "tt,prediction,5,0.7300,", "do not rise"),
    ("tt,duty,0,0.6642,", "tt,duty,0,0.8300,", "low duty point of corner tt"),
    ("tt,prediction,2,0.7012,7.384", "tt,prediction,2,0.7012,0.000", "no positive frequency"),
    ("ff_hot,duty,1,0.8023,22.000", "ff_hot,duty,1,0.8023,-22.000", "no positive frequency"),
    ("ff_hot,duty,1,0.8023,22.000", "ff_hot,duty,1,0.8023", "not a corner, a kind, a point and two numbers"),
])
def test_damaged_prediction_fails(tmp_path, old, new, message):
    text = PREDICTION_CASE.read_text()
    assert old in text
    path = tmp_path / "vco.prediction.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(post.Unreadable, match=message):
        post.read_predictions(path, list(corners()))


def test_prediction_reads_both_kinds():
    found = post.read_predictions(PREDICTION_CASE, list(corners()))
    expected = predictions()
    assert set(found) == set(corners())
    for name, prediction in found.items():
        assert list(prediction.points) == expected[name]["prediction"]
        assert list(prediction.duty) == expected[name]["duty"]


# POINTS FILE

def test_points_of_every_corner(tmp_path):
    done = write_points(project_copy(tmp_path))
    assert done.returncode == 0, done.stderr
    text = (tmp_path / f"build/{KIT}/vco.points.sp").read_text()
    assert "ibias_ua" not in text
    tables, expected = composed(text), predictions()
    assert set(tables) == set(corners())
    for name, (vdd, _) in corners().items():
        table, points, duty_points = tables[name], expected[name]["prediction"], expected[name]["duty"]
        assert table["ibias"] == pytest.approx(FACTORS[name] * 1e-6, rel=1e-6)
        assert len(table["tune_vctrl"]) == 29 and len(table["duty_vctrl"]) == 2
        sweep = [vdd * (0.1 + 0.8 * step / 18) for step in range(19)]
        assert table["tune_vctrl"][:19] == pytest.approx(sweep, abs=1e-4)
        assert table["tune_vctrl"][19:] == pytest.approx([vctrl for vctrl, _ in points[1:] + points[:1]])
        assert table["tune_fpred"][19:] == pytest.approx([frequency for _, frequency in points[1:] + points[:1]])
        assert table["duty_kind"] == [2, 2] and table["duty_point"] == [0, 1]
        assert table["duty_vctrl"] == pytest.approx([vctrl for vctrl, _ in duty_points])
        assert table["duty_fpred"] == pytest.approx([frequency for _, frequency in duty_points])
        for bench, periods in (("tune", 12), ("duty", 8)):
            for frequency, length, step in zip(table[f"{bench}_fpred"], table[f"{bench}_length"], table[f"{bench}_step"]):
                assert length == pytest.approx(periods / max(frequency, 2e6), rel=1e-5)
                assert step == pytest.approx(length / 1990, rel=1e-5)
        assert table["tune_kick"] == [0.2] * 28 + [0.005]
        above = [frequency for vctrl, frequency in zip(table["tune_vctrl"][:19], table["tune_fpred"][:19]) if vctrl >= points[9][0]]
        assert above and above == pytest.approx([points[9][1]] * len(above))


def test_points_of_unknown_kit_fail(tmp_path):
    done = run_post("points", None, "--kit", "nokit", "--root", str(project_copy(tmp_path)))
    assert done.returncode != 0
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("row", ["tt,prediction,4,", "ff_cold,duty,1,"])
def test_points_with_a_missing_point_fail(tmp_path, row):
    project_copy(tmp_path)
    path = tmp_path / PREDICTIONS
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(row)) + "\n")
    assert write_points(tmp_path).returncode != 0


def test_points_of_indistinct_corners_fail(tmp_path):
    project_copy(tmp_path)
    path = tmp_path / LIMITS
    path.write_text(path.read_text().replace("temp = 125", "temp = -40", 1))
    assert write_points(tmp_path).returncode != 0


@pytest.mark.parametrize("old, new, message", [
    ("ff_hot = 1.6\n", "", "no factor for ff_hot"),
    ("ss_cold = 0.65\n", "ss_cold = 0.0\n", "ibias_factor of ss_cold is not a positive number"),
    ("ss_cold = 0.65\n", "ss_cold = -0.65\n", "ibias_factor of ss_cold is not a positive number"),
    ("ss_cold = 0.65\n", 'ss_cold = "0.65"\n', "ibias_factor of ss_cold is not a positive number"),
    ("ff_hot = 1.6\n", "ff_hot = 1.6\nsf_hot = 1.2\n", "names sf_hot, which the limits file does not have"),
    ("[ibias_factor]\n", "[bias_factor]\n", r"no \[ibias_factor\] table"),
])
def test_points_with_a_bad_bias_factor_fail(tmp_path, old, new, message):
    assert old in SIZES_TEXT
    project_copy(tmp_path, SIZES_TEXT.replace(old, new))
    done = write_points(tmp_path)
    assert done.returncode != 0
    assert re.search(message, done.stderr), done.stderr
    assert not (tmp_path / "build").exists()


# DECKS

STAND_IN = """.subckt vco vctrl ibias out vdd vss
vbias ibias vss 0
rp vdd s1p 100k
rpg s1p vss 100k
rn vdd s1n 100k
rng s1n vss 100k
rout out vss 1meg
.ends"""


@pytest.mark.parametrize("bench", ["tune", "duty"])
def test_bench_feeds_its_corner_bias_at_every_run(tmp_path, bench):
    """A resistive stand-in for the cell draws vdd / 100 kohm, so the rest of the supply current is the bias.

    The tune bench resets the circuit before its small start, and the bias must survive that.
    """
    done = write_points(project_copy(tmp_path))
    assert done.returncode == 0, done.stderr
    vdd, temp = corners()["ss_cold"]
    body = (ROOT / f"benches/{bench}.sp").read_text().replace("$ROOT", str(tmp_path))
    folder = tmp_path / "run"
    folder.mkdir()
    deck = "\n".join([f"* {bench} bench on a stand-in", f".temp {temp}", f".param vdd={vdd}", STAND_IN, "* " + body, ".end", ""])
    done = ngspice(folder, deck)
    assert done.returncode == 0, done.stdout[-2000:]
    runs = post.read_runs(folder, bench)
    assert len(runs) == (29 if bench == "tune" else 2)
    for run in runs:
        wave = post.read_wave(folder, bench, run)
        assert -wave.supply[-1] == pytest.approx(vdd / 100e3 + FACTORS["ss_cold"] * 1e-6, rel=1e-4), run


def deck_at(tmp_path, process, vdd, temp):
    project_copy(tmp_path)
    done = write_points(tmp_path)
    assert done.returncode == 0, done.stderr
    body = (ROOT / "benches/duty.sp").read_text().replace("$ROOT", str(tmp_path))
    folder = tmp_path / "run"
    folder.mkdir()
    deck = "\n".join([f"* duty bench at {vdd} V and {temp} C", models(process), f".temp {temp}", f".param vdd={vdd}",
                      f".include {NETLIST}", "* " + body, ".end", ""])
    return folder, ngspice(folder, deck)


def test_duty_deck_runs_its_corner(tmp_path):
    vdd, temp = corners()["ff_hot"]
    folder, done = deck_at(tmp_path, "ff", vdd, temp)
    assert done.returncode == 0, done.stdout[-2000:]
    runs = post.read_runs(folder, "duty")
    points = predictions()["ff_hot"]["duty"]
    assert [run.vctrl for run in runs] == pytest.approx([points[0][0], points[1][0]], abs=1e-4)
    assert [run.vdd for run in runs] == pytest.approx([vdd, vdd])
    assert [(run.kind, run.point) for run in runs] == [(post.DUTY, 0), (post.DUTY, 1)]
    result = run_post("duty", folder)
    assert result.returncode == 0, result.stderr
    assert len(figures(result)["duty_pct"]) == 2


def test_deck_at_no_corner_fails_loudly(tmp_path):
    folder, done = deck_at(tmp_path, "tt", 1.8, 50)
    assert done.returncode != 0
    assert re.search(r"(?m)^Error: ", done.stdout)
    assert not (folder / "duty_runs.txt").exists()


# AGAINST NGSPICE

def crossings(times, values, level, upward):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if upward else (before >= level > after):
            found.append(times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1]))
    return found


def printed(text):
    """{vector: [values]} of the tables that the ngspice command print wrote."""
    columns, found = [], {}
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["Index", "time"]:
            columns = words[1:]
            for name in columns:
                found.setdefault(name, [])
        elif columns and len(words) == len(columns) + 1 and words[0].isdigit():
            index = int(words[0])
            for name, word in zip(columns, words[1:]):
                if index == len(found[name]):
                    found[name].append(float(word))
    return found


def ground_devices():
    """(instance, device) of each NMOS with its source on vss, less the ibias diode.

    By Kirchhoff's law their drain currents and ibias add up to all that vdd delivers.
    """
    cells = {"vco_stage": [f"x{stage}" for stage in range(1, 6)], "vco_buffer": ["x6"], "vco_divider": ["x7"]}
    found, cell = [], None
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        elif cell in cells and len(words) > 5 and words[5] == "sky130_fd_pr__nfet_01v8" and words[3] == "vss" and words[1] != "ibias":
            found += [(instance, words[0].lower()) for instance in cells[cell]]
    return found


def spice_options():
    """The simulator settings that signoff gives every bench of the configuration."""
    return tomllib.loads((ROOT / "signoff/vco_sky130.toml").read_text())["spice"]["options"]


def twenty_megahertz():
    """Control voltage of the predicted 20 MHz point at tt, from the committed prediction."""
    return post.read_predictions(ROOT / PREDICTIONS, list(corners()))["tt"].points[9][0]


@pytest.fixture(scope="module")
def ring_run(tmp_path_factory):
    """One transient of the schematic at tt's 20 MHz point, written as the benches write it, and printed.

    A 0.4 pF load on out makes its rise slower than its fall, so that a swapped edge would show in the duty. The drain
    currents spike at each edge, so this run takes eight times the benches' points for their average to come within a
    percent.
    """
    folder = tmp_path_factory.mktemp("ring")
    vdd, vctrl, f_run = 1.8, twenty_megahertz(), 20e6
    length = 12 / f_run
    sinks = [f"@m.xdut.{instance}.{device}.msky130_fd_pr__nfet_01v8[id]" for instance, device in ground_devices()]
    deck = "\n".join([
        "* ring against the post script", models("tt"), ".temp 27", f".param vdd={vdd}", f".include {NETLIST}",
        f".options {spice_options()}",
        "xdut vctrl ibias out vdd 0 vco", "vsup vdd 0 {vdd}", f"vctl vctrl 0 {vctrl}", f"iib vdd ibias {ibias_ua()}u",
        "cload out 0 0.4p", ".ic v(xdut.s1p)=1.3 v(xdut.s1n)=1.1",
        ".control", "set wr_singlescale", "set wr_vecnames", "set nobreak", "set width=200",
        "save v(out) v(xdut.s1p) v(xdut.s1n) i(vsup) v(vctrl) " + " ".join(sinks),
        f"tran {length / 16000:g} {length:g} 0 {length / 16000:g}",
        "wrdata ring_0.txt v(out) v(xdut.s1p) v(xdut.s1n) i(vsup) v(vctrl)",
        "let sinks = " + " + ".join(sinks),
        "let first = v(xdut.s1p) - v(xdut.s1n)",
        "print v(out) first sinks", ".endc", ".end", ""])
    done = ngspice(folder, deck)
    assert done.returncode == 0, done.stdout[-2000:]
    (folder / "ring_runs.txt").write_text(" ".join(post.RUNS_COLUMNS) + f"\n0 1 9 {vdd} {vctrl} {f_run:g} {f_run:g} {length:g} 0.2\n")
    run = post.read_runs(folder, "ring")[0]
    result = post.measure(run, post.read_wave(folder, "ring", run))
    table = printed(done.stdout)
    rises = [time for time in crossings(table["time"], table["v(out)"], vdd / 2, True) if time >= length / 3]
    falls = crossings(table["time"], table["v(out)"], vdd / 2, False)
    assert result.oscillates and len(rises) >= 5, "the ring must run at this point for the comparison to mean anything"
    return vdd, result, table, rises, falls


def test_frequency_against_printed_crossings(ring_run):
    _, result, table, rises, _ = ring_run
    counted = (len(rises) - 1) / (rises[-1] - rises[0])
    assert result.frequency == pytest.approx(counted, rel=2e-3)

    # The first stage runs at twice the output frequency.
    first = [time for time in crossings(table["time"], table["first"], 0.0, True) if time >= rises[0]]
    assert result.frequency == pytest.approx((len(first) - 1) / (first[-1] - first[0]) / 2, rel=5e-3)


def test_duty_against_printed_crossings(ring_run):
    _, result, _, rises, falls = ring_run
    high = sum(min(time for time in falls if time > rise) - rise for rise in rises[:-1])
    counted = high / (rises[-1] - rises[0])
    assert abs(counted - 0.5) > 0.01, "at 50% a swapped edge would go unseen; choose a load with a skewed duty"
    assert result.duty == pytest.approx(counted, abs=2e-3)


def test_supply_current_against_device_currents(ring_run):
    _, result, table, rises, _ = ring_run
    start, stop = rises[0], rises[-1]
    times, sinks = table["time"], table["sinks"]
    area = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right > left:
            slope = (sinks[index] - sinks[index - 1]) / (times[index] - times[index - 1])
            middle = sinks[index - 1] + slope * ((left + right) / 2 - times[index - 1])
            area += middle * (right - left)
    drawn = area / (stop - start) + ibias_ua() * 1e-6
    assert result.supply_current == pytest.approx(drawn, rel=1e-2)


# Toggles of each switched node in one period of the first stage: the clock and the buffer's inverter output switch
# every period, and the flip-flop's nodes every other one.
SWITCHED_NODES = {"xdut.clk": 1.0, "xdut.x6.mid": 1.0, "xdut.x7.x1": 0.5, "xdut.x7.x2": 0.5, "xdut.x7.x3": 0.5,
                  "xdut.x7.x4": 0.5, "xdut.x7.q": 0.5, "xdut.x7.qb": 0.5, "out": 0.5}


def test_supply_current_against_tails_legs_and_switched_nodes(tmp_path):
    """At the 20 MHz point the supply current is the ring's tail currents, the buffer's bias, tail, follower and mirror legs,
    and C V f of every switched node. The tails and legs are current sources, so the still ring's operating point
    gives them; each node's capacitance is read at 1 GHz with a unit current injected into it."""
    vdd, vctrl, f_run = 1.8, twenty_megahertz(), 20e6
    length = 12 / f_run
    nfet = "@m.xdut.{}.msky130_fd_pr__nfet_01v8[id]"
    pfet = "@m.xdut.{}.msky130_fd_pr__pfet_01v8[id]"
    tails = [nfet.format(f"x{stage}.xm5") for stage in range(1, 6)]
    legs = [nfet.format("x6.xm2"), nfet.format("x6.xm16"), pfet.format("x6.xm7"), pfet.format("x6.xm8")]
    sources = {node: f"iprobe{index}" for index, node in enumerate(SWITCHED_NODES)}
    deck = [
        "* running ring against its tails, legs and switched nodes", models("tt"), ".temp 27", f".param vdd={vdd}",
        f".include {NETLIST}", f".options {spice_options()}",
        "xdut vctrl ibias out vdd 0 vco", "vsup vdd 0 {vdd}", f"vctl vctrl 0 {vctrl}", f"iib vdd ibias {ibias_ua()}u",
        *(f"{source} 0 {node} dc 0 ac 0" for node, source in sources.items()),
        ".ic v(xdut.s1p)=1.2 v(xdut.s1n)=1.0",
        ".control", "set wr_singlescale", "set wr_vecnames", "op",
        "let held = " + " + ".join(tails + legs), "print held"]
    for node, source in sources.items():
        deck += [f"alter @{source}[acmag]=1", "ac lin 1 1e9 1e9", f"let node = imag(1/v({node}))/(2*pi*1e9)",
                 f"echo capacitance {node} $&node", f"alter @{source}[acmag]=0", "destroy all"]
    deck += [f"tran {length / 1990:g} {length:g} 0 {length / 1990:g}",
             "wrdata ring_0.txt v(out) v(xdut.s1p) v(xdut.s1n) i(vsup) v(vctrl)", ".endc", ".end", ""]
    done = ngspice(tmp_path, "\n".join(deck))
    assert done.returncode == 0, done.stdout[-2000:]
    held = float(next(line for line in done.stdout.splitlines() if line.startswith("held =")).split("=")[1])
    capacitance = {line.split()[1]: float(line.split()[2]) for line in done.stdout.splitlines() if line.startswith("capacitance ")}
    assert set(capacitance) == set(SWITCHED_NODES) and all(value > 0 for value in capacitance.values())

    (tmp_path / "ring_runs.txt").write_text(" ".join(post.RUNS_COLUMNS) + f"\n0 1 9 {vdd} {vctrl} {f_run:g} {f_run:g} {length:g} 0.2\n")
    run = post.read_runs(tmp_path, "ring")[0]
    result = post.measure(run, post.read_wave(tmp_path, "ring", run))
    assert result.oscillates
    switched = sum(capacitance[node] * vdd * 2 * result.frequency * rate for node, rate in SWITCHED_NODES.items())

    # The bias device carries ibias, which the source from vdd feeds, so it counts once. The inverters' crossover
    # current is left out; it stays within the tolerance.
    estimate = held + ibias_ua() * 1e-6 + switched
    assert result.supply_current == pytest.approx(estimate, rel=0.1), (result.supply_current, held, switched)
