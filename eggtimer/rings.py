import argparse
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from eggtimer import chain, post, tables

LIMIT = 0.10
STEP_V = chain.CONTROL_STEP
COLUMNS = ["ring", "corner", "kind", "vctrl_v", "ring_mhz", "ring_ua"]
POINTS = ("point0", "point1", "point2", "point3")
# below_floor is one step under the edge where the ring is too slow to judge; stop is a point of the coarse scan
# above the edge where the ring does not run, and runs_nowhere a ring that runs at no point of the scan.
SINGLE_KINDS = POINTS + ("below_edge", "below_floor", "edge", "runs_nowhere")
REPEATED_KINDS = ("stop",)
TESTED = ("point0", "point3")


class RingsError(Exception):
    pass


def cases_dir(root="."):
    return Path(root) / "tests" / "cases" / "rings"


# FIXTURES

@dataclass(frozen=True)
class Measured:
    kind: str
    vctrl: float
    ring_hz: float
    ring_a: float


def read_frequencies(path, corners):
    """{(ring, corner): {kind: Measured}} from the case rings' ngspice fixture, every listed corner for each ring."""
    path = Path(path)
    found = {}
    for number, row in post.csv_rows(path, COLUMNS, RingsError):
        if len(row) != len(COLUMNS):
            raise RingsError(f"{path}: row {number} has {len(row)} columns, not {len(COLUMNS)}")
        ring, corner, kind = row[:3]
        try:
            vctrl, frequency, current = (float(value) for value in row[3:])
        except ValueError:
            raise RingsError(f"{path}: row {number} holds a value that is not a number: {','.join(row)}") from None
        if not all(math.isfinite(value) and value >= 0 for value in (vctrl, frequency, current)):
            raise RingsError(f"{path}: row {number} holds a negative or unbounded value: {','.join(row)}")
        if corner not in corners:
            raise RingsError(f"{path}: row {number} names the corner {corner!r}, which the limits file does not have")
        if kind not in SINGLE_KINDS + REPEATED_KINDS:
            raise RingsError(f"{path}: row {number} has the kind {kind!r}")
        case = found.setdefault((ring, corner), {})
        measured = Measured(kind, vctrl, frequency * 1e6, current * 1e-6)
        if kind in REPEATED_KINDS:
            case.setdefault(kind, []).append(measured)
        elif kind in case:
            raise RingsError(f"{path}: row {number} repeats the {kind} of {ring} at {corner}")
        else:
            case[kind] = measured
    rings = sorted({ring for ring, _ in found})
    for ring in rings:
        for corner in corners:
            case = found.get((ring, corner))
            if case is None:
                raise RingsError(f"{path}: ring {ring} has no rows at {corner}")
            if "runs_nowhere" not in case and not set(POINTS + ("edge",)) <= set(case):
                missing = sorted(set(POINTS + ("edge",)) - set(case))
                raise RingsError(f"{path}: ring {ring} at {corner} lacks {', '.join(missing)}")
    return found


def start_edge(case):
    """The lowest control voltage at which ngspice saw the ring run, None where it never ran."""
    return case["edge"].vctrl if "edge" in case else None


# JUDGEMENT

@dataclass(frozen=True)
class Compared:
    ring: str
    corner: str
    kind: str
    vctrl: float
    measured_hz: float
    predicted_hz: float
    reason: str
    error: float
    verdict: str

    @property
    def passes(self):
        return self.verdict in ("within", "both still", "at the edge")


def judge(measured_hz, predicted_hz, reason, vctrl, edge):
    """The chain's relative error and the verdict at one point.

    Where both run, the error is held to LIMIT. Where only one of the two runs, the point must lie within one sweep
    step of ngspice's start-up edge.
    """
    runs = reason == ""
    if runs and measured_hz > 0:
        error = predicted_hz / measured_hz - 1
        return error, "within" if abs(error) <= LIMIT + 1e-9 else "past"
    if not runs and measured_hz == 0:
        return math.nan, "both still"
    if edge is not None and abs(vctrl - edge) <= STEP_V + 1e-9:
        return math.nan, "at the edge"
    return math.nan, "chain stops" if not runs else "chain runs alone"


def compare_case(path, corner, case, kinds, root="."):
    """The chain's ring frequency at the given kinds of one case ring at one corner, without wiring."""
    kinds = [kind for kind in kinds if kind in case]
    if not kinds:
        return []
    design = chain.load_design("sky130", path)
    model = chain.corner_model(chain.kit_for("sky130"), design, corner, [0.0] * 2 * chain.STAGES, root)
    found = chain.evaluate(model, np.array([case[kind].vctrl for kind in kinds]))
    compared = []
    for index, kind in enumerate(kinds):
        reason = str(found.reasons[index])
        predicted = float(found.large_signal["f_ring"][index]) if not reason else 0.0
        error, verdict = judge(case[kind].ring_hz, predicted, reason, case[kind].vctrl, start_edge(case))
        compared.append(Compared(Path(path).name.removesuffix(".sizes.toml"), corner["name"], kind, case[kind].vctrl,
                                 case[kind].ring_hz, predicted, reason, error, verdict))
    return compared


def compare(kinds=POINTS, ring_names=None, corner_names=None, root=".", jobs=None):
    root = Path(root)
    every = chain.corners("sky130", root)
    measured = read_frequencies(cases_dir(root) / "frequencies.csv", [corner["name"] for corner in every])
    rings = sorted({ring for ring, _ in measured})
    unknown = [name for name in ring_names or [] if name not in rings]
    if unknown:
        raise RingsError(f"no case ring {', '.join(unknown)}; the fixture holds {', '.join(rings)}")
    chosen_rings = [ring for ring in rings if not ring_names or ring in ring_names]
    chosen = [corner for corner in every if not corner_names or corner["name"] in corner_names]
    work = [(cases_dir(root) / f"{ring}.sizes.toml", corner) for ring in chosen_rings for corner in chosen]
    jobs = jobs or len(os.sched_getaffinity(0))
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(work)))) as pool:
        futures = [pool.submit(compare_case, str(path), corner, measured[path.name.removesuffix(".sizes.toml"), corner["name"]],
                               list(kinds), str(root)) for path, corner in work]
        return [row for future in futures for row in future.result()]


# REPORT

def table_text(rows):
    lines = ["| ring | corner | point | vctrl (V) | ngspice (MHz) | chain (MHz) | error | verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        error = f"{row.error * 100:+.1f}%" if math.isfinite(row.error) else row.reason or "no run"
        lines.append(f"| {row.ring} | {row.corner} | {row.kind} | {row.vctrl:.2f} | {row.measured_hz / 1e6:.2f} | "
                     f"{row.predicted_hz / 1e6:.2f} | {error} | {row.verdict} |")
    return "\n".join(lines)


def summary_text(rows):
    judged = [row for row in rows if math.isfinite(row.error)]
    errors = np.array([row.error for row in judged]) * 100
    failing = [row for row in rows if not row.passes]
    if judged:
        spread = f"{errors.min():+.1f} to {errors.max():+.1f}%, median of magnitudes {np.median(np.abs(errors)):.1f}%"
    else:
        spread = "no point where both run"
    return (f"{len(rows)} points, {len(judged)} where both run: {spread}; {len(failing)} past "
            f"{LIMIT * 100:.0f}% or disagreeing on whether the ring runs")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eggtimer rings")
    parser.add_argument("--ring", action="append")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--points", choices=("all", "tested"), default="all")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    started = time.monotonic()
    kinds = POINTS if args.points == "all" else TESTED
    try:
        rows = compare(kinds, args.ring, args.corner, args.root, args.jobs)
    except (RingsError, chain.ChainError, tables.TableError) as error:
        print(f"rings: {error}", file=sys.stderr)
        return 1
    print(table_text(rows))
    print(summary_text(rows))
    print(f"compared in {time.monotonic() - started:.1f} s")
    return 0
