import argparse
import math
import shutil
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from eggtimer import confirm, post, spice, tables, views

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
SCRIPT = ".venv/bin/python tests/cases/rings/make_frequencies.py"
KIT = "sky130"
OUTPUT = HERE / "frequencies.csv"
RUNS = ROOT / "build" / "runs" / "rings"
COLUMNS = ("ring", "corner", "kind", "vctrl_v", "ring_mhz", "ring_ua")
JOBS = 4

# CONTROL GRID
# Control voltages are held as whole hundredths of a volt.
GRID_LOW = 10
GRID_HIGH = 90
COARSE_STEP = 5
BISECTION_STEPS = 3
POINT_SHARES = (0.1, 0.35, 0.65, 1.0)

# TRANSIENTS
# The longest estimate run holds ten periods at the floor, so a ring at or above the floor shows its rises in it. Near
# their edges the rings run on tails of a few nA or less and their nodes settle over milliseconds.
FIRST_LENGTH_S = 20e-9
DOUBLINGS = 14
FLOOR_HZ = 50e3
ESTIMATE_RISES = 6
ESTIMATE_PERIODS = 4
SETTLE_PERIODS = confirm.SETTLE_PERIODS
LONG_SETTLE_PERIODS = 100
MEASURED_PERIODS = confirm.MEASURED_PERIODS
TIME_POINTS = confirm.TIME_POINTS
ESTIMATE_POINTS = 500
KICK_V = confirm.KICK_V
STAGES = 5

# RUNNING RULE
# The kick starts a ring near its edge or near a stop above its own swing, and there the swing of a ring that runs can
# still fall after the settling periods. A ring whose swing falls gets a second run with LONG_SETTLE_PERIODS of
# settling, whose measured periods decide and are measured.
HYSTERESIS_V = 1e-3
STILL_V = 1e-3
SWING_V = 5e-3
FALL_TOLERANCE = 0.01
WINDOW_RISES = 4


class RingError(Exception):
    pass


@dataclass(frozen=True)
class Verdict:
    runs: bool
    frequency: float
    current: float
    doublings: int
    slow: bool = False
    falling: bool = False


@dataclass
class Task:
    ring: str
    corner: dict
    netlist: str
    ibias_ua: float
    options: str
    folder: Path
    verdicts: dict = field(default_factory=dict)
    simulations: int = 0
    transients: int = 0


# GRID

def grid(vdd):
    """Bottom and top of the control grid in hundredths of a volt."""
    supply = round(vdd * 100)
    return (supply * GRID_LOW + 50) // 100, supply * GRID_HIGH // 100


def coarse_scan(bottom, top):
    return list(range(bottom, top, COARSE_STEP)) + [top]


def points(edge, top):
    return [math.floor(edge + share * (top - edge) + 0.5) for share in POINT_SHARES]


# DECK

def tail_currents():
    return [f"@m.xdut.x{stage}.xm5.msky130_fd_pr__nfet_01v8[id]" for stage in range(1, STAGES + 1)]


def length_of(seconds):
    """A run length as the deck writes it."""
    return float(f"{seconds:.6g}")


def deck(task, runs, options=True):
    corner = task.corner
    vdd = corner["vdd"]
    middle = 0.5 * vdd
    lines = [f"* ring {task.ring} at {corner['name']}",
             tables.library_line(tables.kit_for(KIT), corner["process"]), f".temp {corner['temp']}",
             task.netlist.rstrip("\n"),
             "xdut vctrl ibias out vdd 0 vco", f"vsup vdd 0 {vdd}", "vctl vctrl 0 0",
             f"iref vdd ibias {task.ibias_ua:.6g}u"]
    if task.options and options:
        lines.append(f".option {task.options}")
    lines += [f".ic v(xdut.s1p)={middle + KICK_V:.3f} v(xdut.s1n)={middle - KICK_V:.3f}", ".control",
              f"save v(xdut.s1p) v(xdut.s1n) {' '.join(tail_currents())}"]
    for index, (vctrl, length, count) in enumerate(runs):
        step = length / count
        lines += [f"alter vctl dc={vctrl / 100:.2f}", f"tran {step:.6g} {length:.6g} 0 {step:.6g}",
                  f"let tails = {' + '.join(tail_currents())}",
                  f"wrdata wave{index}.txt v(xdut.s1p)-v(xdut.s1n) tails", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(task, runs, options=True):
    """Waves (time, difference, tail current) of one ngspice run over (vctrl, length, time points)."""
    folder = task.folder / f"{task.simulations:03d}"
    task.simulations += 1
    task.transients += len(runs)
    spice.simulate(tables.init_lines(tables.kit_for(KIT)), deck(task, runs, options), folder)
    return [read_wave(folder / f"wave{index}.txt", length, count) for index, (_, length, count) in enumerate(runs)]


def read_wave(path, length, count):
    data = np.array(spice.read_rows(path, 4, None))
    if len(data) < count // 2:
        raise RingError(f"{path}: only {len(data)} time points")
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise RingError(f"{path}: the two time columns differ")
    if data[-1, 0] < length * (1 - 1e-6):
        raise RingError(f"{path}: ends at {data[-1, 0]:.4g} s of {length:.4g} s")
    return data[:, 0], data[:, 1], data[:, 3]


# MEASUREMENT

def rises(times, values):
    """Rising zero crossings, each counted only on a swing from below -HYSTERESIS_V to above +HYSTERESIS_V."""
    found, state, last_up = [], None, None
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < 0 <= after:
            last_up = times[index - 1] + (0 - before) / (after - before) * (times[index] - times[index - 1])
        if after < -HYSTERESIS_V:
            state, last_up = "low", None
        elif after > HYSTERESIS_V and state != "high":
            if state == "low" and last_up is not None:
                found.append(last_up)
            state = "high"
    return np.array(found)


def average(times, values, start, stop):
    area = np.concatenate([[0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)])
    return (np.interp(stop, times, area) - np.interp(start, times, area)) / (stop - start)


def estimate(times, difference):
    """Ring frequency from the last periods of a run; 0 for a still ring, None where the run is too short to tell."""
    found = rises(times, difference)
    if len(found) >= ESTIMATE_RISES:
        return ESTIMATE_PERIODS / (found[-1] - found[-1 - ESTIMATE_PERIODS])
    if np.abs(difference[times >= times[-1] / 2]).max() < STILL_V:
        return 0.0
    return None


def measured_start(length, settle=SETTLE_PERIODS):
    return length * settle / (settle + MEASURED_PERIODS)


def judge(times, difference, tails, length, settle, doublings):
    """Verdict of a final run: the ring runs if its swing in the last half of the measured periods has not fallen
    below that of the first half. A falling swing is marked, with the frequency of the measured periods."""
    start = measured_start(length, settle)
    middle = (start + length) / 2
    first = np.ptp(difference[(times >= start) & (times < middle)])
    last = np.ptp(difference[times >= middle])
    found = rises(times, difference)
    found = found[found >= start]
    if last < SWING_V or len(found) < 2:
        return Verdict(False, 0.0, average(times, tails, start, length), doublings)
    frequency = (len(found) - 1) / (found[-1] - found[0])
    if last < first * (1 - FALL_TOLERANCE):
        return Verdict(False, frequency, average(times, tails, start, length), doublings, falling=True)
    if len(found) < WINDOW_RISES:
        raise RingError(f"only {len(found)} rises in the measured periods of a running ring; the estimate was off")
    if frequency < FLOOR_HZ:
        return Verdict(False, 0.0, average(times, tails, start, length), doublings, slow=True)
    return Verdict(True, frequency, average(times, tails, found[0], found[-1]), doublings)


def final_runs(task, estimates, settle):
    """Verdicts of final runs at {level: (frequency, doublings)}, each of settle and the measured periods."""
    periods = settle + MEASURED_PERIODS
    runs = [(level, length_of(periods / frequency), TIME_POINTS * periods // (SETTLE_PERIODS + MEASURED_PERIODS))
            for level, (frequency, _) in estimates.items()]
    verdicts = {}
    for (level, length, _), wave in zip(runs, simulate(task, runs)):
        try:
            verdicts[level] = judge(*wave, length, settle, estimates[level][1])
        except RingError as error:
            raise RingError(f"{task.ring} at {task.corner['name']}, vctrl {level / 100:.2f} V: {error}") from None
    return verdicts


# SEARCH

def first_doubling(task, vctrl):
    """Runs below a running control voltage start at its length, since the ring slows as vctrl falls."""
    above = [level for level, verdict in task.verdicts.items() if level > vctrl and verdict.runs]
    return task.verdicts[min(above)].doublings if above else 0


def evaluate(task, levels):
    """Verdicts at control voltages: estimate runs doubling in length, then a final run at the estimate."""
    pending = {level: first_doubling(task, level) for level in sorted(set(levels)) if level not in task.verdicts}
    estimates = {}
    for _ in range(DOUBLINGS + 1):
        if not pending:
            break
        runs = [(level, length_of(FIRST_LENGTH_S * 2 ** doubling), ESTIMATE_POINTS)
                for level, doubling in pending.items()]
        # Estimate runs leave out the bench's tight charge tolerance, which held a still ring at sub-nA currents to
        # steps so small that one run took over 20 minutes. Only the final runs measure.
        for (level, length, _), (times, difference, tails) in zip(runs, simulate(task, runs, options=False)):
            frequency = estimate(times, difference)
            doubling = pending.pop(level)
            current = average(times, tails, measured_start(length), length)
            if frequency is None and doubling < DOUBLINGS:
                pending[level] = doubling + 1
            elif frequency is None:
                task.verdicts[level] = Verdict(False, 0.0, current, doubling, slow=True)
            elif frequency == 0:
                task.verdicts[level] = Verdict(False, 0.0, current, doubling)
            else:
                estimates[level] = (frequency, doubling)

    if estimates:
        task.verdicts.update(final_runs(task, estimates, SETTLE_PERIODS))
    falling = {level: (task.verdicts[level].frequency, task.verdicts[level].doublings) for level in estimates
               if task.verdicts[level].falling}
    if falling:
        for level, verdict in final_runs(task, falling, LONG_SETTLE_PERIODS).items():
            if verdict.falling:
                verdict = Verdict(False, 0.0, verdict.current, verdict.doublings)
            task.verdicts[level] = verdict
    return [task.verdicts[level] for level in levels]


def run_task(name, netlist, ibias_ua, corner, options):
    folder = RUNS / name / corner["name"]
    if folder.exists():
        shutil.rmtree(folder)
    task = Task(name, corner, netlist, ibias_ua, options, folder)
    started = time.monotonic()

    bottom, top = grid(corner["vdd"])
    coarse = coarse_scan(bottom, top)
    evaluate(task, coarse)
    running = [level for level in coarse if task.verdicts[level].runs]
    rows = []
    if not running:
        rows.append(row(task, "runs_nowhere", top))
        return rows, task.simulations, task.transients, time.monotonic() - started

    # Start-up edge
    high = running[0]
    if high > bottom:
        low = coarse[coarse.index(high) - 1]
        for _ in range(BISECTION_STEPS):
            if high - low == 1:
                break
            middle = (low + high) // 2
            if evaluate(task, [middle])[0].runs:
                high = middle
            else:
                low = middle
        if high - low != 1:
            raise RingError(f"{name} at {corner['name']}: edge not found to 0.01 V in {BISECTION_STEPS} steps")
        rows.append(row(task, "below_floor" if task.verdicts[low].slow else "below_edge", low))
    rows.append(row(task, "edge", high))

    # Four points
    levels = points(high, top)
    evaluate(task, levels)
    rows += [row(task, f"point{index}", level) for index, level in enumerate(levels)]

    # Stops above the edge
    rows += [row(task, "stop", level) for level in coarse if level > high and not task.verdicts[level].runs]
    return rows, task.simulations, task.transients, time.monotonic() - started


def row(task, kind, level):
    verdict = task.verdicts[level]
    return {"ring": task.ring, "corner": task.corner["name"], "kind": kind, "vctrl_v": f"{level / 100:.2f}",
            "ring_mhz": f"{verdict.frequency / 1e6:.4f}", "ring_ua": f"{verdict.current * 1e6:.4f}"}


# FILE

def csv_text(rows):
    lines = [f"# Generated by {SCRIPT} from tests/cases/rings/*.sizes.toml and the corners of "
             f"signoff/vco_{KIT}.limits.toml; do not edit.", ",".join(COLUMNS)]
    lines += [",".join(entry[column] for column in COLUMNS) for entry in rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make_frequencies.py")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        return generate(args.jobs)
    except (RingError, spice.SpiceError, tables.TableError, views.ViewsError, post.Unreadable,
            confirm.ConfirmError) as error:
        print(f"make_frequencies: {error}", file=sys.stderr)
        return 1


def generate(jobs):
    paths = sorted(HERE.glob("*.sizes.toml"))
    if not paths:
        raise RingError(f"{HERE}: no *.sizes.toml")
    corners = tables.corners(tables.kit_for(KIT), ROOT)
    names = [corner["name"] for corner in corners]
    options = confirm.spice_options(KIT, ROOT)

    # Rings as read at the start
    texts = {path: path.read_text() for path in paths}
    rings = []
    for path in paths:
        sizes = views.load_sizes(path, views.kit_for(KIT))
        factors = post.ibias_factors(path, names)
        ibias_ua = tomllib.loads(texts[path])["ibias_ua"]
        rings.append((path.name.removesuffix(".sizes.toml"), spice.plain_netlist(KIT, sizes), ibias_ua, factors))

    started = time.monotonic()
    rows, simulations, transients = [], 0, 0
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [(name, corner, pool.submit(run_task, name, netlist, ibias_ua * factors[corner["name"]], corner,
                                              options))
                   for name, netlist, ibias_ua, factors in rings for corner in corners]
        try:
            for name, corner, future in futures:
                found, runs, count, seconds = future.result()
                rows += found
                simulations += runs
                transients += count
                print(f"{name:24} {corner['name']:8} {runs:3d} ngspice runs, {count:4d} transients, {seconds:6.1f} s",
                      flush=True)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    # The sizes files are shared with the chain's tests, so a file edited during the run leaves the old csv in place.
    changed = [path.name for path in paths if not path.is_file() or path.read_text() != texts[path]]
    if changed or sorted(HERE.glob("*.sizes.toml")) != paths:
        raise RingError(f"the rings changed during the run ({', '.join(changed) or 'files added'}); run again")
    OUTPUT.write_text(csv_text(rows))
    print(f"{OUTPUT.relative_to(ROOT)}: {len(rows)} rows from {len(futures)} rings and corners, {simulations} ngspice "
          f"runs, {transients} transients, in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
