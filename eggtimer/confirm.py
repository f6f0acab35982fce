import argparse
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from eggtimer import chain, post, spice, tables, views

POINTS = (0, 4, 9)
SETTLE_PERIODS = 6
MEASURED_PERIODS = 8
TIME_POINTS = 2000
KICK_V = 0.1


class ConfirmError(Exception):
    pass


# DECK

def spice_options(kit_name, root="."):
    path = Path(root) / "signoff" / f"vco_{kit_name}.toml"
    settings = chain.read_toml(path, "signoff configuration not found").get("spice", {})
    options = settings.get("options", "")
    if not isinstance(options, str):
        raise ConfirmError(f"{path}: [spice] options = {options!r} is not a string")
    return options


def run_length(frequency):
    """Seconds of one transient: the settling and measured ring periods at the predicted ring frequency."""
    return (SETTLE_PERIODS + MEASURED_PERIODS) / frequency


def deck(kit_name, corner, netlist, runs, wiring, options, ibias_ua):
    """One ngspice run of the whole cell at each (vctrl, predicted ring frequency), the ring nets carrying the wiring
    allowance as capacitors to ground."""
    vdd = corner["vdd"]
    lines = [f"* confirm at {corner['name']}", tables.library_line(tables.kit_for(kit_name), corner["process"]),
             f".temp {corner['temp']}", f".include {Path(netlist).resolve()}",
             "xdut vctrl ibias out vdd 0 vco", f"vsup vdd 0 {vdd}", "vctl vctrl 0 0", f"iref vdd ibias {ibias_ua}u"]
    if options:
        lines.append(f".option {options}")
    for net, value in zip(chain.ring_nets(), wiring):
        if value:
            lines.append(f"cwire_{net} xdut.{net} 0 {value * 1e15:.4f}f")
    middle = 0.5 * vdd
    lines += [f".ic v(xdut.s1p)={middle + KICK_V:.3f} v(xdut.s1n)={middle - KICK_V:.3f}", ".control"]
    for index, (vctrl, frequency) in enumerate(runs):
        length = run_length(frequency)
        step = length / TIME_POINTS
        lines += [f"alter vctl dc={vctrl:.4f}", f"tran {step:.4g} {length:.4g} 0 {step:.4g}",
                  f"wrdata wave{index}.txt v(xdut.s1p)-v(xdut.s1n) v(out)", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT

def read_wave(path):
    """Time, ring difference and output of one transient."""
    rows = spice.read_rows(path, 4, None)
    if len(rows) < 10:
        raise ConfirmError(f"{path}: only {len(rows)} time points")
    data = np.array(rows)
    return data[:, 0], data[:, 1], data[:, 3]


def rising(times, values, level, start):
    """Times where values rise through level after start, by linear interpolation."""
    below, above = values[:-1] < level, values[1:] >= level
    index = np.flatnonzero(below & above & (times[:-1] >= start))
    return times[index] + (times[index + 1] - times[index]) * (level - values[index]) / (values[index + 1] - values[index])


def frequency(crossings):
    """Mean frequency of the rising crossings; 0 with fewer than three."""
    if len(crossings) < 3:
        return 0.0
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def measure(path, length, vdd):
    times, ring, out = read_wave(path)
    start = length * SETTLE_PERIODS / (SETTLE_PERIODS + MEASURED_PERIODS)
    return frequency(rising(times, ring, 0.0, start)), frequency(rising(times, out, 0.5 * vdd, start))


# RUNS

def confirm_corner(kit_name, corner, netlist, runs, wiring, options, ibias_ua, folder):
    text = deck(kit_name, corner, netlist, runs, wiring, options, ibias_ua)
    spice.simulate(tables.init_lines(tables.kit_for(kit_name)), text, folder)
    return [measure(Path(folder) / f"wave{index}.txt", run_length(frequency), corner["vdd"])
            for index, (_, frequency) in enumerate(runs)]


def confirm(kit_name, sizes=None, prediction=None, corner_names=None, points=POINTS, wiring=True, root=".", jobs=None):
    root = Path(root)
    chain.kit_for(kit_name)
    default = chain.design_dir(kit_name, root) / "vco.sizes.toml"
    sizes = Path(sizes) if sizes else default
    design = chain.load_design(kit_name, sizes)
    every = chain.corners(kit_name, root)
    names = [corner["name"] for corner in every]
    unknown = [name for name in corner_names or [] if name not in names]
    if unknown:
        raise ConfirmError(f"no corner {', '.join(unknown)} in signoff/vco_{kit_name}.limits.toml; it has {', '.join(names)}")
    chosen = [corner for corner in every if not corner_names or corner["name"] in corner_names]
    bad = [point for point in points if not 0 <= point < chain.PREDICTION_POINTS]
    if bad or not points:
        raise ConfirmError(f"points {bad or points} are not among 0 to {chain.PREDICTION_POINTS - 1}")
    prediction = Path(prediction) if prediction else chain.design_dir(kit_name, root) / "vco.prediction.csv"
    try:
        predicted = post.read_predictions(prediction, names)
        factors = post.ibias_factors(sizes, names)
    except post.Unreadable as error:
        raise ConfirmError(str(error)) from None

    folder = root / "build" / "runs" / "confirm"
    if sizes.resolve() == default.resolve():
        netlist = root / "build" / kit_name / "vco.spice"
        if not netlist.is_file():
            raise ConfirmError(f"{netlist}: schematic netlist not found; run 'python3 -m eggtimer.views --kit {kit_name}'")
    else:
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / f"{sizes.name.removesuffix('.sizes.toml')}.spice"
        netlist.write_text(spice.plain_netlist(kit_name, design.sizes))
    allowance = chain.read_wiring(kit_name, root) if wiring else [0.0] * 2 * chain.STAGES
    options = spice_options(kit_name, root)

    started = time.monotonic()
    jobs = jobs or len(os.sched_getaffinity(0))
    work = {corner["name"]: [(predicted[corner["name"]].points[point][0],
                              post.DIVIDE_RATIO * predicted[corner["name"]].points[point][1]) for point in points]
            for corner in chosen}
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(chosen)))) as pool:
        futures = {corner["name"]: pool.submit(confirm_corner, kit_name, corner, str(netlist), work[corner["name"]],
                                               allowance, options, design.ibias * 1e6 * factors[corner["name"]],
                                               str(folder / corner["name"]))
                   for corner in chosen}
        results = {name: future.result() for name, future in futures.items()}
    rows = []
    for corner in chosen:
        name = corner["name"]
        for point, (vctrl, ring), (found_ring, found_out) in zip(points, work[name], results[name]):
            rows.append({"corner": name, "point": point, "vctrl": vctrl, "predicted": ring / post.DIVIDE_RATIO,
                         "ring": found_ring / post.DIVIDE_RATIO, "out": found_out})
    simulated = sum(run_length(ring) for runs in work.values() for _, ring in runs)
    return rows, simulated, time.monotonic() - started


def table_text(rows):
    lines = [f"{'corner':8} {'point':>5} {'vctrl V':>8} {'predicted':>10} {'ring / 2':>10} {'out':>10} {'error':>8}"
             "  (MHz)"]
    for row in rows:
        error = f"{(row['predicted'] / row['ring'] - 1) * 100:+7.2f}%" if row["ring"] > 0 else "  no run"
        lines.append(f"{row['corner']:8} {row['point']:5d} {row['vctrl']:8.4f} {row['predicted'] / 1e6:10.3f} "
                     f"{row['ring'] / 1e6:10.3f} {row['out'] / 1e6:10.3f} {error:>8}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eggtimer confirm")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--sizes")
    parser.add_argument("--prediction")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--points", type=int, nargs="+", default=list(POINTS))
    parser.add_argument("--no-wiring", action="store_true")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        rows, simulated, seconds = confirm(args.kit, args.sizes, args.prediction, args.corner, args.points,
                                           not args.no_wiring, args.root, args.jobs)
    except (ConfirmError, chain.ChainError, spice.SpiceError, tables.TableError, views.ViewsError) as error:
        print(f"confirm: {error}", file=sys.stderr)
        return 1
    print(table_text(rows))
    print(f"{len(rows)} transient{'' if len(rows) == 1 else 's'}, {simulated * 1e6:.2f} us simulated, in {seconds:.1f} s")
    return 0
