import math
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from eggtimer import chain, rings

ROOT = Path(__file__).parents[1]
CORNERS = [corner["name"] for corner in chain.corners("sky130", ROOT)]
FIXTURE = rings.cases_dir(ROOT) / "frequencies.csv"


# FIXTURE FILE

def rows_for(ring, corner, edge=0.6, frequencies=(4.0, 20.0, 60.0, 120.0)):
    lines = [f"{ring},{corner},below_edge,{edge - 0.01:.2f},0.000,0.100", f"{ring},{corner},edge,{edge:.2f},2.500,0.300"]
    lines += [f"{ring},{corner},point{index},{edge + 0.1 * (index + 1):.2f},{value:.3f},{value / 10:.3f}"
              for index, value in enumerate(frequencies)]
    return lines


def write_fixture(path, lines, header=",".join(rings.COLUMNS)):
    path.write_text("\n".join(["# written by the test", header, *lines]) + "\n")
    return path


def test_fixture_reads_back(tmp_path):
    path = write_fixture(tmp_path / "frequencies.csv", rows_for("small", "tt") + rows_for("small", "ss_cold", 0.7))
    found = rings.read_frequencies(path, ["tt", "ss_cold"])
    assert found["small", "tt"]["point1"] == rings.Measured("point1", 0.8, 20e6, 2e-6)
    assert rings.start_edge(found["small", "ss_cold"]) == pytest.approx(0.7)


def test_stops_above_the_edge_read_back(tmp_path):
    stops = ["small,tt,stop,1.05,0.000,1.000", "small,tt,stop,1.10,0.000,1.200"]
    found = rings.read_frequencies(write_fixture(tmp_path / "frequencies.csv", rows_for("small", "tt") + stops), ["tt"])
    assert [entry.vctrl for entry in found["small", "tt"]["stop"]] == [1.05, 1.10]


def test_a_ring_that_never_runs_reads_back(tmp_path):
    path = write_fixture(tmp_path / "frequencies.csv", ["still,tt,runs_nowhere,1.62,0.000,0.000"])
    found = rings.read_frequencies(path, ["tt"])
    assert rings.start_edge(found["still", "tt"]) is None


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "lacks point3"),
    (lambda lines: lines[2:], "lacks edge"),
    (lambda lines: lines + [lines[-1]], "repeats the point3"),
    (lambda lines: [line.replace("point2", "point9") for line in lines], "has the kind 'point9'"),
    (lambda lines: [line.replace("2.500", "2.5x") for line in lines], "not a number"),
    (lambda lines: [line.replace("2.500", "-2.500") for line in lines], "negative or unbounded"),
    (lambda lines: [line.replace("2.500", "nan") for line in lines], "negative or unbounded"),
    (lambda lines: [line.replace(",tt,", ",nocorner,") for line in lines], "corner 'nocorner'"),
    (lambda lines: [line + ",1" for line in lines], "has 7 columns"),
])
def test_damaged_fixture_fails(tmp_path, change, message):
    path = write_fixture(tmp_path / "frequencies.csv", change(rows_for("small", "tt")))
    with pytest.raises(rings.RingsError, match=message):
        rings.read_frequencies(path, ["tt"])


def test_fixture_without_a_corner_or_header_fails(tmp_path):
    path = write_fixture(tmp_path / "frequencies.csv", rows_for("small", "tt"))
    with pytest.raises(rings.RingsError, match="ring small has no rows at ss_cold"):
        rings.read_frequencies(path, ["tt", "ss_cold"])
    write_fixture(path, rows_for("small", "tt"), header="ring,corner,kind,vctrl_v,ring_mhz")
    with pytest.raises(rings.RingsError, match="the header is not"):
        rings.read_frequencies(path, ["tt"])
    with pytest.raises(rings.RingsError, match="No such file"):
        rings.read_frequencies(tmp_path / "missing.csv", ["tt"])


# JUDGEMENT

@pytest.mark.parametrize("measured, predicted, verdict", [
    (10e6, 11.0e6, "within"), (10e6, 9.0e6, "within"), (10e6, 11.002e6, "past"), (10e6, 8.998e6, "past"),
    (11.0e6, 10e6, "within"), (9.0e6, 10e6, "past"),
])
def test_error_is_held_to_ten_percent(measured, predicted, verdict):
    error, found = rings.judge(measured, predicted, "", 0.8, 0.6)
    assert error == pytest.approx(predicted / measured - 1)
    assert found == verdict


@pytest.mark.parametrize("measured, reason, vctrl, edge, verdict", [
    (0.0, "amplitude decays", 0.5, 0.6, "both still"),
    (0.0, "amplitude decays", 0.5, None, "both still"),
    (5e6, "amplitude decays", 0.61, 0.6, "at the edge"),
    (5e6, "amplitude decays", 0.62, 0.6, "chain stops"),
    (0.0, "", 0.59, 0.6, "at the edge"),
    (0.0, "", 0.58, 0.6, "chain runs alone"),
    (0.0, "", 0.58, None, "chain runs alone"),
])
def test_a_ring_that_runs_on_one_side_only(measured, reason, vctrl, edge, verdict):
    error, found = rings.judge(measured, 0.0 if reason else 5e6, reason, vctrl, edge)
    assert math.isnan(error) and found == verdict
    assert rings.Compared("r", "tt", "point0", vctrl, measured, 0.0, reason, error, found).passes == \
        (verdict in ("both still", "at the edge"))


# CASE RINGS AGAINST NGSPICE
# Each case ring at every corner, at the points of rings.TESTED; all four points are compared by `eggtimer rings`
# outside CI and tabled in the sizing note. A ring and point past the limit is a listed miss.

# Points past the limit in `eggtimer rings --points tested`, each with the row that lists its ring and corner
MISSES = {
    ("large_pair_small_load", "ff_cold", "point3"): "miss:chain_large_pair_small_load_ff_cold",
    ("large_pair_small_load", "ff_hot", "point3"): "miss:chain_large_pair_small_load_ff_hot",
    ("large_pair_small_load", "ss_cold", "point3"): "miss:chain_large_pair_small_load_ss_cold",
    ("large_pair_small_load", "tt", "point3"): "miss:chain_large_pair_small_load_tt",
    ("long_pair", "ff_cold", "point3"): "miss:chain_long_pair_ff_cold",
    ("long_pair", "ff_hot", "point3"): "miss:chain_long_pair_ff_hot",
    ("long_pair", "ss_hot", "point3"): "miss:chain_long_pair_ss_hot",
    ("long_pair", "tt", "point3"): "miss:chain_long_pair_tt",
    ("long_tail", "ff_cold", "point3"): "miss:chain_long_tail_ff_cold",
    ("long_tail", "ff_hot", "point3"): "miss:chain_long_tail_ff_hot",
    ("long_tail", "ss_hot", "point3"): "miss:chain_long_tail_ss_hot",
    ("long_tail", "tt", "point3"): "miss:chain_long_tail_tt",
    ("long_tail_and_pair", "ff_hot", "point3"): "miss:chain_long_tail_and_pair_ff_hot",
    ("long_tail_and_pair", "ss_hot", "point3"): "miss:chain_long_tail_and_pair_ss_hot",
    ("long_tail_and_pair", "tt", "point3"): "miss:chain_long_tail_and_pair_tt",
    ("minimum_pair", "tt", "point0"): "miss:chain_minimum_pair_tt",
    ("very_strong_load", "ff_hot", "point3"): "miss:chain_very_strong_load_ff_hot",
    ("very_strong_load", "ss_cold", "point3"): "miss:rings_fixture_still_rule",
    ("weak_load", "ss_cold", "point3"): "miss:chain_weak_load_ss_cold",
}


@pytest.fixture(scope="module")
def compared():
    jobs = len(os.sched_getaffinity(0))
    return {(row.ring, row.corner, row.kind): row for row in rings.compare(rings.TESTED, root=ROOT, jobs=jobs)}


def case_names():
    return sorted({ring for ring, _ in rings.read_frequencies(FIXTURE, CORNERS)})


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("ring", case_names())
def test_chain_against_ngspice(compared, ring, corner):
    for kind in rings.TESTED:
        row = compared.get((ring, corner, kind))
        if row is None:
            continue
        name = MISSES.get((ring, corner, kind))
        if name is None:
            assert row.passes, (f"{ring} at {corner}, {kind} ({row.vctrl:.2f} V): chain {row.predicted_hz / 1e6:.2f} "
                                f"MHz ({row.reason or 'runs'}) against ngspice {row.measured_hz / 1e6:.2f} MHz, {row.verdict}")
        else:
            assert not row.passes, f"{name} passes now; drop its row from signoff/pending"


def test_misses_are_listed():
    listed = (ROOT / "signoff" / "pending").read_text().split()
    assert all(name in listed for name in MISSES.values())


def test_fixture_holds_every_ring_and_corner():
    found = rings.read_frequencies(FIXTURE, CORNERS)
    sizes = sorted(path.name.removesuffix(".sizes.toml") for path in rings.cases_dir(ROOT).glob("*.sizes.toml"))
    assert sorted({ring for ring, _ in found}) == sizes
    assert len(sizes) >= 12
