import argparse
import csv
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "python3 -m eggtimer.post points"

# RUN KINDS
SWEEP, PREDICTION, DUTY = 0, 1, 2

# RUN SETTINGS
# A duty run measures only the periods that the counting rule needs, to keep the mismatch samples short.
SETTLE_PERIODS = 4
MEASURED_PERIODS = {SWEEP: 8, PREDICTION: 8, DUTY: 4}
# ngspice writes a few points of its own at the start of a run, so the step aims under the budget of 2000.
POINTS_PER_RUN = 1990
FLOOR_HZ = 2e6
SWEEP_STEPS = 19
SWEEP_LOW = 0.1
SWEEP_HIGH = 0.9
PREDICTION_POINTS = 10
DUTY_LOW, DUTY_HIGH = 0, 1
KICK_V = 0.2
SMALL_KICK_V = 0.005

# JUDGEMENT OF A RUN
FULL_SWING_PERIODS = 2
DIVIDE_RATIO = 2
RATIO_TOLERANCE = 0.01
SWING_LOW = 0.1
SWING_HIGH = 0.9
DYING_FALL = 0.1
LOW_TARGET_HZ = 5e6
HIGH_TARGET_HZ = 20e6
NOT_OSCILLATING_ERROR_PCT = 100.0

# FILES OF A RUN
RUNS_COLUMNS = ("run", "kind", "point", "vdd_v", "vctrl_v", "f_pred_hz", "f_run_hz", "length_s", "kick_v")
WAVE_COLUMNS = ("time", "v(out)", "v(xdut.s1p)", "v(xdut.s1n)", "i(vsup)", "v(vctrl)")
VCTRL_TOLERANCE_V = 1e-4

# PREDICTION FILE
PREDICTION_COLUMNS = ["corner", "kind", "point", "vctrl_v", "f_mhz"]
POINT_COUNTS = {"prediction": PREDICTION_POINTS, "duty": 2}


class Unreadable(Exception):
    pass


@dataclass(frozen=True)
class Prediction:
    """The ten prediction points and the two duty points of one corner, each as (vctrl, output frequency in Hz)."""

    points: tuple
    duty: tuple


@dataclass(frozen=True)
class Run:
    run: int
    kind: int
    point: int
    vdd: float
    vctrl: float
    f_pred: float
    f_run: float
    length: float
    kick: float


@dataclass(frozen=True)
class Wave:
    time: list
    out: list
    first_p: list
    first_n: list
    supply: list
    vctrl: list


@dataclass(frozen=True)
class Result:
    run: Run
    frequency: float = 0.0
    duty: float = 0.0
    supply_current: float = 0.0
    periods: int = 0

    @property
    def oscillates(self):
        return self.frequency > 0


# READING A RUN

def run_periods(kind):
    return SETTLE_PERIODS + MEASURED_PERIODS[kind]


def _numbers(path, names):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror or error}") from None
    if not lines or tuple(lines[0].split()) != names:
        raise Unreadable(f"{path}: the first line is not the header {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != len(names) or not all(map(math.isfinite, row)):
            raise Unreadable(f"{path}:{number}: not {len(names)} numbers: {line.strip()[:80]}")
        rows.append(row)
    return rows


def read_runs(folder, bench):
    path = Path(folder) / f"{bench}_runs.txt"
    runs = [Run(int(row[0]), int(row[1]), int(row[2]), *row[3:]) for row in _numbers(path, RUNS_COLUMNS)]
    if [run.run for run in runs] != list(range(len(runs))):
        raise Unreadable(f"{path}: the runs are not numbered 0, 1, 2 and so on")
    if any(run.kind not in MEASURED_PERIODS or run.length <= 0 or run.f_run <= 0 or run.vdd <= 0 for run in runs):
        raise Unreadable(f"{path}: a run has an unknown kind, or a length, frequency or supply that is not positive")
    for run in runs:
        periods = run_periods(run.kind)
        if not (math.isclose(run.f_run, max(run.f_pred, FLOOR_HZ), rel_tol=1e-5)
                and math.isclose(run.length * run.f_run, periods, rel_tol=1e-5)):
            raise Unreadable(f"{path}: run {run.run} does not last {periods} periods of the larger of its "
                             f"predicted frequency and {FLOOR_HZ / 1e6:g} MHz")
    return runs


def read_wave(folder, bench, run):
    path = Path(folder) / f"{bench}_{run.run}.txt"
    rows = _numbers(path, WAVE_COLUMNS)
    if len(rows) < 2:
        raise Unreadable(f"{path}: fewer than two time points")
    wave = Wave(*map(list, zip(*rows)))
    if any(later <= earlier for earlier, later in zip(wave.time, wave.time[1:])):
        raise Unreadable(f"{path}: time does not rise from line to line")
    if wave.time[-1] < run.length * (1 - 1e-6):
        raise Unreadable(f"{path}: ends at {wave.time[-1]:.4g} s, before the run's length of {run.length:.4g} s")
    if max(abs(value - run.vctrl) for value in wave.vctrl) > VCTRL_TOLERANCE_V:
        raise Unreadable(f"{path}: vctrl is not the {run.vctrl:g} V of run {run.run}")
    return wave


# EDGES AND AVERAGES

def _crossing(times, values, index, level):
    before, after = values[index - 1], values[index]
    return times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])


def full_swing_edges(times, values, vdd):
    """Rising and falling crossings of vdd/2, each counted only on a swing from below 10% to above 90% of vdd or back."""
    low, middle, high = SWING_LOW * vdd, vdd / 2, SWING_HIGH * vdd
    rises, falls = [], []
    state, last_up, last_down = None, None, None
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < middle <= after:
            last_up = _crossing(times, values, index, middle)
        elif before >= middle > after:
            last_down = _crossing(times, values, index, middle)
        if after < low and state != "low":
            if state == "high" and last_down is not None:
                falls.append(last_down)
            state, last_up = "low", None
        elif after > high and state != "high":
            if state == "low" and last_up is not None:
                rises.append(last_up)
            state, last_down = "high", None
    return rises, falls


def _value_at(times, values, moment):
    for index in range(1, len(times)):
        if times[index] >= moment:
            share = (moment - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def average(times, values, start, stop):
    inside = [(time, value) for time, value in zip(times, values) if start < time < stop]
    points = [(start, _value_at(times, values, start)), *inside, (stop, _value_at(times, values, stop))]
    area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
    return area / (stop - start)


def amplitude(wave, start, stop):
    difference = [p - n for time, p, n in zip(wave.time, wave.first_p, wave.first_n) if start <= time <= stop]
    return (max(difference) - min(difference)) / 2 if difference else 0.0


def ring_rises(wave, start):
    """Rising crossings of the first stage's differential signal through its mean from start to the end of the run."""
    difference = [p - n for p, n in zip(wave.first_p, wave.first_n)]
    level = average(wave.time, difference, start, wave.time[-1])
    crossings = [_crossing(wave.time, difference, index, level) for index in range(1, len(wave.time))
                 if difference[index - 1] < level <= difference[index]]
    return [time for time in crossings if time >= start]


# ONE RUN

def measure(run, wave):
    window = run.length * SETTLE_PERIODS / run_periods(run.kind)
    crossings = ring_rises(wave, window)
    rises, falls = full_swing_edges(wave.time, wave.out, run.vdd)
    rises = [time for time in rises if time >= window]
    periods = len(rises) - 1

    # Counts go before the ratio, since a latched ring has no period at either node and 0 is half of 0.
    if periods < FULL_SWING_PERIODS or len(crossings) - 1 < DIVIDE_RATIO * FULL_SWING_PERIODS:
        return Result(run, periods=max(periods, 0))

    # Divide ratio at out
    span = rises[-1] - rises[0]
    ring = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    if abs(periods / span / (ring / DIVIDE_RATIO) - 1) > RATIO_TOLERANCE:
        return Result(run, periods=periods)

    # A ring started small must have grown since the run's first output period; any other may not fall by more than a tenth.
    last = amplitude(wave, crossings[-2], crossings[-1])
    if run.kick < KICK_V:
        dying = last <= amplitude(wave, 0, run.length / run_periods(run.kind))
    else:
        dying = last < (1 - DYING_FALL) * amplitude(wave, crossings[0], crossings[1])
    if dying:
        return Result(run, periods=periods)

    high = sum(next(time for time in falls if time > rise) - rise for rise in rises[:-1])
    current = -average(wave.time, wave.supply, rises[0], rises[-1])
    return Result(run, ring / DIVIDE_RATIO, high / span, current, periods)


def results(folder, bench):
    return [measure(run, read_wave(folder, bench, run)) for run in read_runs(folder, bench)]


# FIGURES

def at_frequency(chain, target):
    """(vctrl, supply current) where the frequency first reaches target going up in vctrl, or None."""
    for index, result in enumerate(chain):
        if result.frequency >= target:
            if index == 0:
                return (result.run.vctrl, result.supply_current) if result.frequency == target else None
            below = chain[index - 1]
            share = (target - below.frequency) / (result.frequency - below.frequency)
            return (below.run.vctrl + share * (result.run.vctrl - below.run.vctrl),
                    below.supply_current + share * (result.supply_current - below.supply_current))
    return None


def largest_deviation(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
    return max(abs(y - mean_y - slope * (x - mean_x)) for x, y in points)


def prediction_error(result):
    if not result.oscillates:
        return NOT_OSCILLATING_ERROR_PCT
    return abs(result.frequency - result.run.f_pred) / result.run.f_pred * 100


def top_frequency(sweep, chain):
    """Frequency of the sweep's top point, or 0 where a sweep point from the 5 MHz point up to the top fails to count.

    A sweep point below the 5 MHz point may fail. A ring that starts above 5 MHz has no crossing, so its lowest
    running point stands for the 5 MHz point. A ring that never reaches 5 MHz is judged at its top point alone.
    """
    top = max(sweep, key=lambda result: result.run.vctrl)
    low = at_frequency(chain, LOW_TARGET_HZ)
    first = next((result for result in chain if result.frequency >= LOW_TARGET_HZ), top)
    start = low[0] if low else first.run.vctrl
    if any(not result.oscillates for result in sweep if result.run.vctrl >= start):
        return 0.0
    return top.frequency


def tune_figures(found):
    sweep = [result for result in found if result.run.kind == SWEEP]
    predicted = sorted((result for result in found if result.run.kind == PREDICTION), key=lambda result: result.run.point)
    if len(sweep) != SWEEP_STEPS or [result.run.point for result in predicted] != list(range(PREDICTION_POINTS)):
        raise Unreadable(f"tune ran {len(sweep)} sweep points and the prediction points {[result.run.point for result in predicted]}, "
                         f"not {SWEEP_STEPS} and 0 to {PREDICTION_POINTS - 1}")
    running = [result.frequency for result in sweep if result.oscillates]
    if not running:
        return {"f_high_mhz": 0.0}

    chain = sorted((result for result in found if result.oscillates), key=lambda result: result.run.vctrl)
    figures = {"f_low_mhz": min(running) / 1e6, "f_high_mhz": top_frequency(sweep, chain) / 1e6}
    high = at_frequency(chain, HIGH_TARGET_HZ)
    if high:
        figures["idd_20mhz_ua"] = high[1] * 1e6
    low = at_frequency(chain, LOW_TARGET_HZ)
    if low and high and low[0] < high[0]:
        span = [(low[0], LOW_TARGET_HZ), *((result.run.vctrl, result.frequency) for result in chain if low[0] < result.run.vctrl < high[0]),
                (high[0], HIGH_TARGET_HZ)]
        figures["lin_dev_mhz"] = largest_deviation(span) / 1e6
    figures["predict_err_pct"] = max(map(prediction_error, predicted))
    return figures


def nominal_run():
    """True in a run without mismatch, told by signoff's SIGNOFF_SEED."""
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    if not seed:
        return True
    try:
        return int(seed) == 0
    except ValueError:
        raise Unreadable(f"SIGNOFF_SEED = {seed!r} is not an integer") from None


def duty_pct(result, nominal):
    # A nominal run must lie outside the 5 to 20 MHz range, so that its two points bracket the range. Mismatch moves
    # the frequency of a sample, so a sample is judged by the counting rule alone.
    if result.run.point == DUTY_HIGH:
        outside = result.frequency >= HIGH_TARGET_HZ
    else:
        outside = result.frequency <= LOW_TARGET_HZ
    if not result.oscillates or (nominal and not outside):
        return 0.0
    return result.duty * 100


def duty_figures(found, nominal):
    ran = [(result.run.kind, result.run.point) for result in found]
    if ran != [(DUTY, DUTY_LOW), (DUTY, DUTY_HIGH)]:
        raise Unreadable(f"duty ran {ran}, not the duty points {DUTY_LOW} and {DUTY_HIGH} of kind {DUTY}")
    return [("duty_pct", duty_pct(result, nominal)) for result in found]


# POINTS OF EACH CORNER

def interpolate(points, vctrl):
    """The frequency at vctrl on the line through the ten prediction points, carried on straight below the first.

    Above the last point the last frequency holds. A ring that saturates there then still gets its full count of
    periods, where a line carried on upwards would shorten the run below half a period count.
    """
    if vctrl >= points[-1][0]:
        return points[-1][1]
    index = max(1, next(index for index, (x, _) in enumerate(points) if x >= vctrl))
    (x0, y0), (x1, y1) = points[index - 1], points[index]
    return y0 + (vctrl - x0) * (y1 - y0) / (x1 - x0)


def csv_rows(path, columns, error=None):
    """(row number, row) of a csv with comment lines, after its header, which must be columns."""
    error = error or Unreadable
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as failure:
        raise error(f"{path}: {failure.strerror or failure}") from None
    rows = list(csv.reader(lines))
    if not rows or rows[0] != columns:
        raise error(f"{path}: the header is not {','.join(columns)}")
    return list(enumerate(rows[1:], 2))


def read_predictions(path, corners):
    """{corner: Prediction} from a prediction csv, for each of the given corners."""
    rows = csv_rows(path, PREDICTION_COLUMNS)

    # Rows
    table = {}
    for number, row in rows:
        try:
            corner, kind, point, vctrl, frequency = row[0], row[1], int(row[2]), float(row[3]), float(row[4]) * 1e6
        except (ValueError, IndexError):
            raise Unreadable(f"{path}: row {number} is not a corner, a kind, a point and two numbers: {','.join(row)}") from None
        if len(row) != len(PREDICTION_COLUMNS) or corner not in corners:
            raise Unreadable(f"{path}: row {number} names an unknown corner or has more than {len(PREDICTION_COLUMNS)} columns")
        if kind not in POINT_COUNTS:
            raise Unreadable(f"{path}: row {number} has the kind {kind!r}, not one of {', '.join(POINT_COUNTS)}")
        if point in table.get((corner, kind), {}):
            raise Unreadable(f"{path}: row {number} repeats the {kind} point {point} of corner {corner}")
        if not (math.isfinite(vctrl) and math.isfinite(frequency) and frequency > 0):
            raise Unreadable(f"{path}: row {number} has no finite control voltage or no positive frequency")
        table.setdefault((corner, kind), {})[point] = (vctrl, frequency)

    # Corners
    found = {}
    for corner in corners:
        for kind, count in POINT_COUNTS.items():
            points = sorted(table.get((corner, kind), {}))
            if points != list(range(count)):
                raise Unreadable(f"{path}: corner {corner} has the {kind} points {points}, not 0 to {count - 1}")
        points = tuple(table[corner, "prediction"][point] for point in range(PREDICTION_POINTS))
        if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
            raise Unreadable(f"{path}: the control voltages of corner {corner} do not rise with the prediction point")
        duty = (table[corner, "duty"][DUTY_LOW], table[corner, "duty"][DUTY_HIGH])
        if not duty[0][0] < duty[1][0]:
            raise Unreadable(f"{path}: the low duty point of corner {corner} does not lie below its high duty point")
        found[corner] = Prediction(points, duty)
    return found


def ibias_factors(path, corners):
    """{corner: factor} on the nominal ibias_ua, from the [ibias_factor] table of a sizes file."""
    try:
        table = tomllib.loads(Path(path).read_text()).get("ibias_factor")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Unreadable(f"{path}: can't read the sizes file: {error}") from None
    if not isinstance(table, dict):
        raise Unreadable(f"{path}: no [ibias_factor] table")
    missing = [name for name in corners if name not in table]
    if missing:
        raise Unreadable(f"{path}: [ibias_factor] has no factor for {', '.join(missing)}")
    unknown = [name for name in table if name not in corners]
    if unknown:
        raise Unreadable(f"{path}: [ibias_factor] names {', '.join(unknown)}, which the limits file does not have")
    bad = [name for name in corners if isinstance(table[name], bool) or not isinstance(table[name], (int, float))
           or not (math.isfinite(table[name]) and table[name] > 0)]
    if bad:
        raise Unreadable(f"{path}: the ibias_factor of {', '.join(bad)} is not a positive number")
    return {name: float(table[name]) for name in corners}


def corner_runs(vdd, prediction):
    """The tune and duty runs of one corner, as (kind, point, vctrl, predicted frequency, kick)."""
    sweep = []
    for step in range(SWEEP_STEPS):
        vctrl = round(vdd * (SWEEP_LOW + (SWEEP_HIGH - SWEEP_LOW) * step / (SWEEP_STEPS - 1)), 4)
        sweep.append((SWEEP, step, vctrl, interpolate(prediction.points, vctrl), KICK_V))
    predicted = [(PREDICTION, point, vctrl, frequency, SMALL_KICK_V if point == 0 else KICK_V)
                 for point, (vctrl, frequency) in enumerate(prediction.points)]
    # The small start needs a reset of the circuit, so it runs last.
    tune = sweep + predicted[1:] + predicted[:1]
    duty = [(DUTY, point, vctrl, frequency, KICK_V) for point, (vctrl, frequency) in enumerate(prediction.duty)]
    return tune, duty


def _compose(name, values):
    # compose reads "1 -2" as 1 - 2, so a negative value is bracketed.
    return f"  compose {name} values " + " ".join(f"({value:.6g})" if value < 0 else f"{value:.6g}" for value in values)


def _bench_vectors(bench, runs):
    lengths = [run_periods(kind) / max(frequency, FLOOR_HZ) for kind, *_, frequency, _ in runs]
    return [_compose(f"{bench}_kind", [run[0] for run in runs]),
            _compose(f"{bench}_point", [run[1] for run in runs]),
            _compose(f"{bench}_vctrl", [run[2] for run in runs]),
            _compose(f"{bench}_fpred", [run[3] for run in runs]),
            _compose(f"{bench}_frun", [max(run[3], FLOOR_HZ) for run in runs]),
            _compose(f"{bench}_length", lengths),
            _compose(f"{bench}_step", [length / POINTS_PER_RUN for length in lengths]),
            _compose(f"{bench}_kick", [run[4] for run in runs])]


def points_text(kit, corners, predictions, currents):
    lines = [f"* Runs of the vco tune and duty benches at each corner. Generated by {GENERATOR} --kit {kit}",
             f"* from designs/{kit}/vco.prediction.csv and designs/{kit}/vco.sizes.toml.",
             f".param points_kick = {KICK_V:g}",
             ".csparam points_vdd = {vdd}",
             ".csparam points_kick_start = {points_kick}",
             ".control",
             "let corner_count = 0"]
    for name, (vdd, temp) in corners.items():
        tune, duty = corner_runs(vdd, predictions[name])
        lines += [f"* corner {name}",
                  f"if abs(points_vdd - {vdd:g}) < 1e-6 & abs($temp - ({temp:g})) < 1e-6",
                  "  let corner_count = corner_count + 1",
                  f"  let points_ibias = {currents[name]:.6g}",
                  *_bench_vectors("tune", tune),
                  *_bench_vectors("duty", duty),
                  "end"]
    return "\n".join([*lines, ".endc", ""])


def write_points(kit, root=ROOT):
    root = Path(root)
    limits = root / "signoff" / f"vco_{kit}.limits.toml"
    sizes = root / "designs" / kit / "vco.sizes.toml"
    try:
        corners = {entry["name"]: (float(entry["vdd"]), float(entry["temp"])) for entry in tomllib.loads(limits.read_text())["corner"]}
        ibias_ua = float(tomllib.loads(sizes.read_text())["ibias_ua"])
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise Unreadable(f"kit {kit}: can't read the corners of {limits} or ibias_ua of {sizes}: {error}") from None
    if len(set(corners.values())) != len(corners):
        raise Unreadable(f"{limits}: two corners share a supply and temperature, so a deck can't tell them apart")
    factors = ibias_factors(sizes, list(corners))
    currents = {name: ibias_ua * factors[name] * 1e-6 for name in corners}
    predictions = read_predictions(root / "designs" / kit / "vco.prediction.csv", list(corners))
    target = root / "build" / kit / "vco.points.sp"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(points_text(kit, corners, predictions, currents))
    return target


# COMMAND LINE

def _print(name, value):
    print(f"{name} = {value:.6g}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m eggtimer.post")
    parser.add_argument("task", choices=["tune", "duty", "points"])
    parser.add_argument("--kit", help="kit of the points file, for the task points")
    parser.add_argument("--root", default=ROOT, help=argparse.SUPPRESS)
    options = parser.parse_args(arguments)
    try:
        if options.task == "points":
            if not options.kit:
                parser.error("points needs --kit")
            print(f"wrote {write_points(options.kit, options.root)}")
            return 0
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise Unreadable("SIGNOFF_DIR is not set, so there is no run to read")
        if options.task == "tune":
            for name, value in tune_figures(results(folder, "tune")).items():
                _print(name, value)
        else:
            for name, value in duty_figures(results(folder, "duty"), nominal_run()):
                _print(name, value)
    except Unreadable as error:
        print(f"eggtimer.post {options.task}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
