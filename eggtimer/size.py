import argparse
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from eggtimer import chain, layout, mismatch, post, tables, views

STAGES = chain.STAGES
LOG2 = math.log(2)


class SizeError(Exception):
    pass


# GRID

@dataclass(frozen=True)
class Choices:
    lengths: tuple
    fingers: tuple
    counts: tuple

    def sizes(self, shortest_fingered=0.0):
        """(L, finger W, nf) of every choice; a device of several fingers is offered only from shortest_fingered up,
        which the layout generator needs for its gate contacts."""
        return [(length, finger, count) for length in self.lengths for finger in self.fingers for count in self.counts
                if count == 1 or length >= shortest_fingered - 1e-9]


# Lengths and finger widths are the tables' own, so that no lookup interpolates in L or W. The tail stays at 1 um and
# longer, where its current follows vctrl without a short channel's DIBL.
GRIDS = {
    "sky130": {
        "load": Choices((0.15, 0.3, 0.5, 1.0), (0.42, 1.0, 2.0, 3.0), (1, 2, 3, 4)),
        "pair": Choices((0.15, 0.3, 0.5, 1.0), (1.0, 2.0, 3.0), (1, 2, 4, 6, 8)),
        "tail": Choices((1.0, 2.0, 4.0, 8.0), (0.42, 1.0, 2.0), (1, 2)),
    },
}
RING_ROLES = ("load", "pair", "tail")
FOLLOWER_TAILS = (1, 2, 3)
STARVE_TAILS = 1

# CONSTRAINTS

# A margin is a share of the row's limit, taken on the side that the row bounds.
# The gain's margin is small because the chain's small-signal gain errs low: on three case-ring points under the
# limit ngspice still runs.
# The supply current's margin covers the output path's model, which read 12 to 17% under the signoff run of the
# earlier hand-sized design at the five corners (Sizing search in the sizing note).
MARGINS = {"f_high": 0.10, "f_low": 0.10, "idd_20mhz": 0.18, "linearity": 0.25, "gain": 0.02, "area": 0.20}
OFFSET_SIGMAS = 3.5
# The toggle margin is the offset, in units of 3.5 sigma, that amp still follows, less one; it reads -2 where amp
# misses even without offset and is sought up to TOGGLE_CEILING.
TOGGLE_CEILING = 2.0
TOGGLE_STEPS = 10

# ngspice's ring frequency over the small-signal level's reads 0.473 to 1.605, median 0.663, at the 269 points of the
# case rings where ngspice runs. The screen keeps a candidate that could pass at either end and places it at the
# median.
SCREEN_RATIOS = (0.47, 0.66, 1.61)
SCREEN_CURRENTS = np.geomspace(20e-9, 60e-6, 72)
SHORT_LIST = 8
SOLVE_STEPS = 40
SWEEP_STEPS = post.SWEEP_STEPS
SPAN_POINTS = chain.PREDICTION_POINTS


@dataclass(frozen=True)
class Targets:
    f_low: float
    f_high: float
    idd: float
    linearity: float
    area: float


def limits_path(kit_name, root="."):
    return Path(root) / "signoff" / f"vco_{kit_name}.limits.toml"


def read_targets(kit_name, root="."):
    """The binding rows that the search holds, from the kit's locked limits file."""
    path = limits_path(kit_name, root)
    limits = chain.read_toml(path, "limits file not found")
    rows = {row.get("name"): row for row in limits.get("spec", []) if isinstance(row, dict)}
    bounds = {"f_low": "max", "f_high": "min", "idd_20mhz": "max", "linearity": "max", "area": "max"}
    found = {}
    for name, side in bounds.items():
        row = rows.get(name)
        if row is None:
            raise SizeError(f"{path}: no row {name}, which the search holds")
        value = row.get(side)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizeError(f"{path}: row {name} has no positive {side}")
        found[name] = float(value)
    units = {"f_low": 1e6, "f_high": 1e6, "idd_20mhz": 1e-6, "linearity": 1e6, "area": 1.0}
    return Targets(found["f_low"] * units["f_low"], found["f_high"] * units["f_high"], found["idd_20mhz"] * units["idd_20mhz"],
                   found["linearity"] * units["linearity"], found["area"])


# UNIT DEVICES

def drawable_length(kit_name):
    return layout.KITS[kit_name]["rules"]["l_min_fingers"]


def unit_size(name, model, length, finger, count=1):
    return views.Size(name, "", model, finger * count, length, count)


def capacitance(unit, strips, quantity, count, vgs, vds, vsb):
    """A capacitance of count fingers from one finger's table; drains shared between fingers lose their junction."""
    value = count * unit(quantity, vgs, vds, vsb)
    if quantity == "cdd":
        value = value - (count - strips(count)) * unit("cdb", vgs, vds, vsb)
    return value


# SCREEN

def screen_corner(kit_name, corner, wiring, buffer_size, coefficients, root="."):
    """Small-signal figures of every stage and tail of the grid at one corner.

    Returns the stage arrays over (load, pair, current) and the tail's current over (tail, vctrl, drain voltage).
    """
    kit = chain.kit_for(kit_name)
    grid = GRIDS[kit_name]
    table = tables.load(kit_name, corner["name"], root)
    vdd = float(table.axes["vgs"][-1])
    currents = SCREEN_CURRENTS
    strips = kit.drain_strips

    # LOADS
    shortest = drawable_length(kit_name)
    loads = grid["load"].sizes(shortest)
    common = np.empty((len(loads), currents.size))
    load_gm = np.empty_like(common)
    load_gds = np.empty_like(common)
    load_c = np.empty_like(common)
    units = {}
    for index, (length, finger, count) in enumerate(loads):
        key = (length, finger)
        if key not in units:
            units[key] = chain.Sized(table, "pmos", unit_size("load", "pfet_01v8", length, finger), strips, True)
        unit = units[key]
        drop = chain.diode_voltage(unit, currents / 2 / count, vdd)
        common[index] = vdd - drop
        load_gm[index] = count * unit("gm", drop, drop, 0.0)
        load_gds[index] = count * unit("gds", drop, drop, 0.0)
        load_c[index] = (capacitance(unit, strips, "cgg", count, drop, drop, 0.0)
                         + capacitance(unit, strips, "cdd", count, drop, drop, 0.0)
                         - capacitance(unit, strips, "cgd", count, drop, drop, 0.0)
                         - capacitance(unit, strips, "cdg", count, drop, drop, 0.0))

    # PAIRS
    pairs = grid["pair"].sizes(shortest)
    shape = (len(loads), len(pairs), currents.size)
    source, pair_gm, pair_gds, pair_c = (np.full(shape, np.nan) for _ in range(4))
    geometries = {}
    for index, (length, finger, count) in enumerate(pairs):
        geometries.setdefault((length, finger), []).append((index, count))
    for (length, finger), members in geometries.items():
        unit = chain.Sized(table, "nmos", unit_size("pair", "nfet_01v8", length, finger), strips, False)
        top = min(unit.axes[2][-1], vdd)
        counts = np.array([count for _, count in members], dtype=float)[None, :, None]
        level = np.broadcast_to(common[:, None, :], (len(loads), len(members), currents.size))
        wanted = np.broadcast_to(currents[None, None, :] / 2 / counts, level.shape)

        def excess(trial):
            overdrive = np.maximum(level - trial, 0.0)
            return np.nan_to_num(unit("id", overdrive, overdrive, trial), nan=np.inf) - wanted

        found = chain.bisect(excess, np.zeros(level.shape), np.minimum(level, top), SOLVE_STEPS)
        overdrive = level - found
        places = [index for index, _ in members]
        source[:, places] = found
        pair_gm[:, places] = counts * unit("gm", overdrive, overdrive, found)
        pair_gds[:, places] = counts * unit("gds", overdrive, overdrive, found)
        pair_c[:, places] = (capacitance(unit, strips, "cdd", counts, overdrive, overdrive, found)
                             + capacitance(unit, strips, "cgg", counts, overdrive, overdrive, found))

    # STAGES
    buffer = chain.Sized(table, "nmos", buffer_size, strips, False)
    overdrive = np.maximum(common[:, None, :] - source, 0.0)
    buffer_c = np.nan_to_num(buffer("cgg", overdrive, overdrive, source), nan=0.0) / STAGES
    node = load_c[:, None, :] + pair_c + buffer_c + float(np.mean(wiring))
    gm = load_gm[:, None, :]
    frequency = np.where(np.isfinite(source), gm / (2 * STAGES * LOG2 * node), np.nan)
    gain = pair_gm / (gm + load_gds[:, None, :] + pair_gds)

    # A stage's differential output offset: the load's threshold one for one, the pair's through its gain.
    load_sigma = np.array([coefficients["pmos"] / math.sqrt(finger * count * length) for length, finger, count in loads])
    pair_sigma = np.array([coefficients["nmos"] / math.sqrt(finger * count * length) for length, finger, count in pairs])
    offset = np.sqrt(2 * load_sigma[:, None, None] ** 2 + 2 * (pair_sigma[None, :, None] * pair_gm / gm) ** 2)
    swing = np.broadcast_to(currents[None, None, :] / gm, frequency.shape)

    # TAILS
    tails = grid["tail"].sizes(shortest)
    vctrl = np.array([vdd * (post.SWEEP_LOW + (post.SWEEP_HIGH - post.SWEEP_LOW) * step / (SWEEP_STEPS - 1))
                      for step in range(SWEEP_STEPS)])
    drains = np.arange(0.0, vdd + 1e-9, 0.01)
    tail_current = np.empty((len(tails), vctrl.size, drains.size))
    for index, (length, finger, count) in enumerate(tails):
        unit = chain.Sized(table, "nmos", unit_size("tail", "nfet_01v8", length, finger), strips, True)
        tail_current[index] = count * unit("id", vctrl[:, None], drains[None, :], 0.0)
    return {"corner": corner["name"], "vdd": vdd, "loads": loads, "pairs": pairs, "tails": tails, "source": source,
            "frequency": frequency, "gain": gain, "offset": offset, "swing": swing, "vctrl": vctrl, "drains": drains,
            "tail_current": tail_current}


def operating_currents(stage_source, tail_current, drains):
    """The tail current of every stage with every tail at each vctrl: where the tail, read at the pair's source for
    that current, carries that current. stage_source is (stages, currents), tail_current (tails, vctrl, drains);
    the result is (stages, tails, vctrl) of indices into SCREEN_CURRENTS as floats, NaN where none is found."""
    step = drains[1] - drains[0]
    position = np.clip(np.nan_to_num(stage_source, nan=-1.0) / step, 0, drains.size - 1.000001)
    index = position.astype(int)
    fraction = position - index
    found = np.full((stage_source.shape[0], tail_current.shape[0], tail_current.shape[1]), np.nan)
    valid = np.isfinite(stage_source)
    logs = np.log(SCREEN_CURRENTS)
    for tail in range(tail_current.shape[0]):
        curve = tail_current[tail]
        carried = curve[:, index] * (1 - fraction) + curve[:, index + 1] * fraction
        carried = np.moveaxis(carried, 0, 1)
        excess = np.where(valid[:, None, :], np.log(np.maximum(carried, 1e-30)) - logs[None, None, :], -np.inf)
        # The excess falls as the current rises, since the pair's source drops; the first sign change is taken.
        negative = excess <= 0
        first = np.argmax(negative, axis=-1)
        has = negative.any(axis=-1) & (first > 0)
        before = np.take_along_axis(excess, np.maximum(first - 1, 0)[..., None], axis=-1)[..., 0]
        after = np.take_along_axis(excess, first[..., None], axis=-1)[..., 0]
        share = np.where(np.isfinite(before) & (before != after), before / np.where(before != after, before - after, 1.0), 0.0)
        found[:, tail, :] = np.where(has, first - 1 + share, np.nan)
    return found


def along(values, position):
    """values (stages, currents) read at fractional current indices position (stages, tails, vctrl)."""
    return read_at(np.broadcast_to(values[:, None, None, :], position.shape + values.shape[-1:]), position)


def first_reaching(values, target):
    """Fractional index along the last axis where values first reach target from below; NaN where they never do or
    start above it."""
    reached = np.nan_to_num(values, nan=-np.inf) >= target
    first = np.argmax(reached, axis=-1)
    has = reached.any(axis=-1) & (first > 0)
    before = np.take_along_axis(values, np.maximum(first - 1, 0)[..., None], axis=-1)[..., 0]
    after = np.take_along_axis(values, first[..., None], axis=-1)[..., 0]
    with np.errstate(invalid="ignore", divide="ignore"):
        share = np.where(np.isfinite(before), (target - before) / (after - before), 0.0)
    return np.where(has, first - 1 + np.clip(share, 0.0, 1.0), np.nan)


def read_at(values, position):
    """values along their last axis at fractional positions of the same leading shape."""
    valid = np.isfinite(position)
    safe = np.where(valid, position, 0.0)
    index = np.minimum(safe.astype(int), values.shape[-1] - 2)
    low = np.take_along_axis(values, index[..., None], axis=-1)[..., 0]
    high = np.take_along_axis(values, index[..., None] + 1, axis=-1)[..., 0]
    return np.where(valid, low + (safe - index) * (high - low), np.nan)


def small_linearity(vctrl, output, targets):
    """Largest deviation from the least-squares line of the output against vctrl, over the sweep points inside the
    5 to 20 MHz span and the span's ends, for every candidate; infinite where the span is not crossed."""
    low = first_reaching(output, targets.f_low)
    high = first_reaching(output, targets.f_high)
    index = np.arange(vctrl.size, dtype=float)
    inside = (index > low[..., None]) & (index < high[..., None])
    x = np.concatenate([np.interp(low, index, vctrl)[..., None], np.broadcast_to(vctrl, output.shape),
                        np.interp(high, index, vctrl)[..., None]], axis=-1)
    y = np.concatenate([np.full(low.shape + (1,), targets.f_low), output, np.full(low.shape + (1,), targets.f_high)], axis=-1)
    weight = np.concatenate([np.isfinite(low)[..., None], inside, np.isfinite(high)[..., None]], axis=-1).astype(float)
    count = weight.sum(axis=-1)
    with np.errstate(invalid="ignore", divide="ignore"):
        mean_x = (weight * np.nan_to_num(x)).sum(axis=-1) / count
        mean_y = (weight * np.nan_to_num(y)).sum(axis=-1) / count
        dx, dy = np.nan_to_num(x) - mean_x[..., None], np.nan_to_num(y) - mean_y[..., None]
        slope = (weight * dx * dy).sum(axis=-1) / (weight * dx * dx).sum(axis=-1)
        deviation = np.max(weight * np.abs(dy - slope[..., None] * dx), axis=-1)
    return np.where(np.isfinite(low) & np.isfinite(high) & (count >= 3), deviation, np.inf)


def screen(corner_results, targets, follower_tails=2):
    """Candidates that could pass at every corner, each with its greatest screened supply current over the corners,
    ordered by the fifth stage's offset against its swing, then by that current."""
    low_ratio, middle_ratio, high_ratio = SCREEN_RATIOS
    first = corner_results[0]
    stages = [(load, pair) for load in range(len(first["loads"])) for pair in range(len(first["pairs"]))]
    count_stages, count_tails = len(stages), len(first["tails"])
    passing = np.ones((count_stages, count_tails), dtype=bool)
    worst = np.zeros((count_stages, count_tails))
    ratio = np.zeros((count_stages, count_tails))
    for result in corner_results:
        position = operating_currents(result["source"].reshape(count_stages, -1), result["tail_current"], result["drains"])
        output = along(result["frequency"].reshape(count_stages, -1), position) / chain.DIVIDE_RATIO
        gains = along(result["gain"].reshape(count_stages, -1), position)
        reach = np.nan_to_num(output[:, :, -1]) * high_ratio >= targets.f_high * (1 + MARGINS["f_high"])
        in_range = np.nan_to_num(output) * low_ratio >= targets.f_low
        gain_ok = np.all(~in_range | (np.nan_to_num(gains) >= chain.GAIN_LIMIT * (1 + MARGINS["gain"])), axis=-1)

        # Supply current at 20 MHz of output at the median ratio: five ring tails, and the follower's tails twice
        # over and the starving tail once, each read in saturation at half the supply.
        at = first_reaching(output * middle_ratio, targets.f_high)
        logs = np.log(SCREEN_CURRENTS)
        ring = STAGES * np.exp(np.interp(read_at(position, at), np.arange(logs.size), logs))
        middle = np.argmin(np.abs(result["drains"] - 0.5 * result["vdd"]))
        saturated = np.broadcast_to(result["tail_current"][None, :, :, middle], position.shape)
        supply = ring + (2 * follower_tails + STARVE_TAILS) * read_at(saturated, at)
        worst = np.maximum(worst, np.nan_to_num(supply, nan=np.inf))

        # The fifth stage's offset at 3.5 sigma against its swing I/g_m at the 20 MHz point, and the small-signal
        # line over the span against the linearity row.
        current_at = read_at(position, at)
        offset = along(result["offset"].reshape(count_stages, -1), current_at[..., None])[..., 0]
        swing = along(result["swing"].reshape(count_stages, -1), current_at[..., None])[..., 0]
        ratio = np.maximum(ratio, np.nan_to_num(OFFSET_SIGMAS * offset / swing, nan=np.inf))
        linear = small_linearity(result["vctrl"], output * middle_ratio, targets) <= targets.linearity
        passing &= reach & gain_ok & np.isfinite(supply) & linear
    passing &= worst <= targets.idd * (1 - MARGINS["idd_20mhz"])

    # The toggle rule is the hardest to meet, so the short list holds the candidates whose offset is least against
    # their swing; the large-signal level then takes the least current among those that meet every rule.
    order = sorted(zip(*np.nonzero(passing)), key=lambda item: (ratio[item], worst[item], item))
    return ([(stages[stage], int(tail), float(worst[stage, tail])) for stage, tail in order], int(passing.size),
            int(passing.sum()))


# OUTPUT PATH

@dataclass
class OutputPath:
    """The buffer's and the divider's figures at each point of one corner, for one follower."""
    supply: np.ndarray
    toggle: np.ndarray
    offset: float


def offset_sigma(model, coefficients, point):
    """Input-referred sigma of the buffer's offset, with the fifth stage's own, from the Pelgrom coefficients."""
    devices, vdd = model.devices, model.vdd

    def sigma(role, polarity):
        size = devices[role].size
        return coefficients[polarity] / math.sqrt(size.w * size.l)

    buffer_pair, ring_pair = devices["buffer_pair"], devices["pair"]
    overdrive = np.maximum(point.common - point.buffer_source, 0.0)
    gm_pair = buffer_pair("gm", overdrive, np.maximum(point.buffer_drain - point.buffer_source, 0.0), point.buffer_source)
    drop = vdd - point.buffer_drain
    gm_load = devices["buffer_load"]("gm", drop, drop, 0.0)
    mirror_gate = chain.diode_voltage(devices["buffer_mirror"], 0.5 * buffer_current(model, point), vdd)
    gm_mirror = devices["buffer_mirror"]("gm", mirror_gate, mirror_gate, 0.0)
    buffer = (2 * sigma("buffer_pair", "nmos") ** 2 + 4 * (sigma("buffer_load", "pmos") * gm_load / gm_pair) ** 2
              + 2 * (sigma("buffer_mirror", "nmos") * gm_mirror / gm_pair) ** 2)
    ring_drop = vdd - point.common
    ring_overdrive = point.common - point.source
    ring_gm = ring_pair("gm", ring_overdrive, ring_overdrive, point.source)
    ring_load = devices["load"]("gm", ring_drop, ring_drop, 0.0)
    stage = (2 * sigma("pair", "nmos") ** 2 + 2 * (sigma("load", "pmos") * ring_load / ring_gm) ** 2) * (ring_gm / ring_load) ** 2
    return np.sqrt(buffer + stage)


def buffer_current(model, point):
    """The buffer pair's tail: the floor mirrored from ibias and the follower on vctrl, read at the pair's source."""
    devices = model.devices
    gate = float(chain.diode_voltage(devices["bias"], model.ibias, model.vdd))
    return (devices["buffer_tail"]("id", gate, point.buffer_source, 0.0)
            + devices["buffer_follow"]("id", point.vctrl, point.buffer_source, 0.0))


def steering(model, point, difference, level, total):
    """The buffer pair's two drain currents for each sample of the input difference, about the input's level."""
    pair = model.devices["buffer_pair"]
    drain = point.buffer_drain[:, None]
    high_gate, low_gate = level[:, None] + difference / 2, level[:, None] - difference / 2

    def excess(trial):
        first = pair("id", np.maximum(high_gate - trial, 0.0), np.maximum(drain - trial, 0.0), trial)
        second = pair("id", np.maximum(low_gate - trial, 0.0), np.maximum(drain - trial, 0.0), trial)
        return np.nan_to_num(first + second, nan=np.inf) - total[:, None]

    top = np.minimum(np.maximum(high_gate, low_gate), pair.axes[2][-1])
    source = chain.bisect(excess, np.zeros(difference.shape), top, SOLVE_STEPS)
    first = pair("id", np.maximum(high_gate - source, 0.0), np.maximum(drain - source, 0.0), source)
    second = pair("id", np.maximum(low_gate - source, 0.0), np.maximum(drain - source, 0.0), source)
    return first, second


def toggle_margin(period, into, capacitance, vdd, threshold):
    """How far amp's weaker lobe over one period reaches past the first inverter's threshold, as a share of the way.

    amp gathers the charge of each lobe of the mirrored current difference. From the rail where the other lobe left
    it, each lobe must carry amp across the threshold, where the first inverter, and after it clk, switches.
    """
    step = period / into.shape[-1]
    rising = np.sum(np.maximum(into, 0.0), axis=-1) * step / (capacitance * threshold)
    falling = np.sum(np.maximum(-into, 0.0), axis=-1) * step / (capacitance * (vdd - threshold))
    return np.minimum(rising, falling) - 1


def inverter_threshold(model, point):
    """amp's level at which the first inverter switches, with mid at half the supply: where first_p's current falls to
    what first_n can sink through the starving devices."""
    devices, vdd = model.devices, model.vdd
    half = 0.5 * vdd
    gate = float(chain.diode_voltage(devices["bias"], model.ibias, vdd))
    starve = (devices["buffer_starve"]("id", gate, half, 0.0) + devices["starve_follow"]("id", point.vctrl, half, 0.0))
    first_n, first_p = devices["first_n"], devices["first_p"]

    def pull_up_excess(amp):
        return first_p("id", vdd - amp, half, 0.0) - np.minimum(first_n("id", amp, half, 0.0), starve)

    threshold = chain.bisect(pull_up_excess, np.zeros(starve.shape), np.full(starve.shape, vdd), SOLVE_STEPS)
    return threshold, starve


def crossing_share(period, into, capacitance, vdd, low, high):
    """Share of a period that amp spends between low and high, from amp integrated over two periods between the
    rails."""
    step = period / into.shape[-1]
    amp = np.zeros(into.shape[0])
    inside = np.zeros(into.shape[0])
    for turn in range(2):
        for sample in range(into.shape[-1]):
            amp = np.clip(amp + into[:, sample] * step / capacitance, 0.0, vdd)
            if turn == 1:
                inside += (amp > low) & (amp < high)
    return inside / into.shape[-1]


def amp_capacitance(model, wiring):
    devices, vdd = model.devices, model.vdd
    half = 0.5 * vdd
    return (devices["buffer_load"]("cdd", half, half, 0.0) + devices["buffer_mirror"]("cdd", half, half, 0.0)
            + devices["first_n"]("cgg", half, half, 0.0) + devices["first_p"]("cgg", half, half, 0.0) + wiring["amp"])


def switched_capacitance(model, wiring):
    """Charge per ring period over vdd, of the buffer's logic and the divider.

    mid and clk swing once each ring period, and the divider's nets on average half as often; every gate and drain
    on them is read at half the supply.
    """
    devices, vdd = model.devices, model.vdd
    half = 0.5 * vdd

    def gates(role, count=1):
        return count * devices[role]("cgg", half, half, 0.0)

    def drains(role, count=1):
        return count * devices[role]("cdd", half, half, 0.0)

    mid = drains("first_n") + drains("first_p") + gates("clock_n") + gates("clock_p") + wiring["mid"]
    clock = drains("clock_n") + drains("clock_p") + 2 * gates("nand_n") + 2 * gates("nand_p") + wiring["clk"]
    divider = 0.5 * (11 * gates("nand_n") + 11 * gates("nand_p") + 13 * drains("nand_n") + 13 * drains("nand_p")
                     + gates("out_n") + gates("out_p") + drains("out_n") + drains("out_p") + wiring["divider"])
    return mid + clock + divider


def output_path(model, point, large, wiring, coefficients):
    """Supply current of the output path and the toggle margin at 3.5 sigma of offset, at each point."""
    devices, vdd = model.devices, model.vdd
    running = np.isfinite(large["f_ring"]) & (large["f_ring"] > 0)
    period = np.where(running, 1 / np.where(running, large["f_ring"], 1.0), 1e-6)
    total = buffer_current(model, point)
    difference = np.nan_to_num(large["last_difference"], nan=0.0)
    level = np.where(np.isfinite(large["last_level"]), large["last_level"], point.common)
    sigma = offset_sigma(model, coefficients, point)
    capacitance = amp_capacitance(model, wiring)
    threshold, starve = inverter_threshold(model, point)

    # The offset, in sigmas, up to which amp still swings rail to rail in both lobes, by bisection.
    def swings(multiple):
        margins = [toggle_margin(period, np.subtract(*steering(model, point, difference + sign * multiple[:, None] * sigma[:, None],
                                                               level, total)), capacitance, vdd, threshold)
                   for sign in (1, -1)]
        return np.minimum(*margins) >= 0

    low, high = np.zeros(period.shape), np.full(period.shape, TOGGLE_CEILING * OFFSET_SIGMAS)
    reached = swings(low)
    for _ in range(TOGGLE_STEPS):
        middle = 0.5 * (low + high)
        holds = swings(middle)
        low, high = np.where(holds, middle, low), np.where(holds, high, middle)
    sigmas = np.where(reached, low, -OFFSET_SIGMAS)
    first, second = steering(model, point, difference, level, total)

    # The pair's current, its copy into the NMOS mirror, and the branch through amp, which carries the lesser side.
    # The starved inverter conducts while amp lies between the two devices' thresholds.
    low = float(devices["first_n"]("vth", 0.5 * vdd, 0.5 * vdd, 0.0))
    high = vdd - float(devices["first_p"]("vth", 0.5 * vdd, 0.5 * vdd, 0.0))
    crossing = crossing_share(period, first - second, capacitance, vdd, low, high)
    supply = (model.ibias + total + np.mean(second, axis=-1) + np.mean(np.minimum(first, second), axis=-1)
              + crossing * starve + switched_capacitance(model, wiring) * vdd / period)
    margin = np.where(running, sigmas / OFFSET_SIGMAS - 1, np.nan)
    return OutputPath(np.where(running, supply, np.nan), margin, float(np.nanmax(sigma)))


# DESIGNS

FIXED_ROLES = ("bias", "buffer_tail", "buffer_pair", "buffer_load", "buffer_mirror", "first_n", "first_p", "buffer_starve",
               "clock_n", "clock_p", "nand_n", "nand_p", "out_n", "out_p")
CELLS = {"load": "vco_stage", "pair": "vco_stage", "tail": "vco_stage", "buffer_follow": "vco_buffer",
         "starve_follow": "vco_buffer"}


def fixed_path(kit_name, root="."):
    return Path(root) / "designs" / kit_name / "vco.fixed.toml"


@dataclass(frozen=True)
class Fixed:
    path: str
    ibias: float
    factors: dict
    sizes: dict
    vdd: float


def read_fixed(kit_name, corner_names, root="."):
    """The parts that the search does not size: the output path's devices, ibias and its factor at each corner."""
    path = fixed_path(kit_name, root)
    data = chain.read_toml(path, "fixed parts not found")
    if data.get("kit") != kit_name:
        raise SizeError(f"{path}: written for kit {data.get('kit')!r}, not {kit_name!r}")
    devices = data.get("device")
    if not isinstance(devices, dict):
        raise SizeError(f"{path}: no [device.NAME] tables")
    missing = [role for role in FIXED_ROLES if role not in devices]
    extra = sorted(set(devices) - set(FIXED_ROLES))
    if missing or extra:
        raise SizeError(f"{path}: the fixed devices must be {', '.join(FIXED_ROLES)}; "
                        f"{'missing ' + ', '.join(missing) if missing else 'extra ' + ', '.join(extra)}")
    kit = views.kit_for(kit_name)
    used = {device.size: (cell.name, device.polarity) for cell in views.LEAF_CELLS for device in cell.devices}
    try:
        sizes = {role: views.read_size(path, role, devices[role], *used[role], kit) for role in FIXED_ROLES}
        factors = post.ibias_factors(path, corner_names)
    except (views.ViewsError, post.Unreadable) as error:
        raise SizeError(str(error)) from None
    ibias, vdd = data.get("ibias_ua"), data.get("vdd")
    for name, value in (("ibias_ua", ibias), ("vdd", vdd)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SizeError(f"{path}: {name} = {value!r} is not a positive number")
    return Fixed(str(path), float(ibias) * 1e-6, factors, sizes, float(vdd))


@dataclass(frozen=True, order=True)
class Ring:
    load: tuple
    pair: tuple
    tail: tuple

    def size(self, role, follower_tails=None):
        length, finger, count = getattr(self, role) if role in RING_ROLES else self.tail
        if role == "buffer_follow":
            count = count * follower_tails
        elif role == "starve_follow":
            count = count * STARVE_TAILS
        model = "pfet_01v8" if role == "load" else "nfet_01v8"
        return views.Size(role, CELLS[role], model, round(finger * count, 2), length, count)

    def sizes(self, fixed, follower_tails):
        found = dict(fixed.sizes)
        for role in RING_ROLES + ("buffer_follow", "starve_follow"):
            found[role] = self.size(role, follower_tails)
        return found

    def text(self):
        return ", ".join(f"{role} {getattr(self, role)[1] * getattr(self, role)[2]:g}/{getattr(self, role)[0]:g} um "
                         f"nf {getattr(self, role)[2]}" for role in RING_ROLES)


# LARGE SIGNAL

@dataclass
class CornerFigures:
    corner: str
    f_low: float
    f_high: float
    gain: float
    linearity: float
    reasons: list
    idd: dict = field(default_factory=dict)
    toggle: dict = field(default_factory=dict)
    offset: dict = field(default_factory=dict)


OUTPUT_ROLES = ("buffer_mirror", "first_n", "first_p", "buffer_starve", "starve_follow", "clock_n", "clock_p", "nand_n",
                "nand_p", "out_n", "out_p")


def with_output_path(kit, model, sizes, table):
    """The model with the output path's devices beyond the chain's, each with its source on its bulk."""
    symbols = views.kit_for(kit.name).symbols
    for role in OUTPUT_ROLES:
        size = sizes[role]
        # A logic device of 0.84 um is off the tables' finger widths; its charge is read as two fingers of 0.42 um,
        # which differ from it only in a shared drain.
        if not table.on_grid(size.l, size.w / size.nf):
            fingers = [width for width in table.axes["w"] if math.isclose(size.w / width, round(size.w / width))]
            if not fingers:
                raise SizeError(f"device {role} ({size.w:g}/{size.l:g} um) is no whole count of the tables' fingers")
            size = replace(size, nf=round(size.w / fingers[0]))
        model.devices[role] = chain.Sized(table, chain.TABLE_DEVICES[symbols[size.model][0]], size, kit.drain_strips, True)
    return model


def sweep_points(vdd):
    return np.array([round(vdd * (post.SWEEP_LOW + (post.SWEEP_HIGH - post.SWEEP_LOW) * step / (SWEEP_STEPS - 1)), 4)
                     for step in range(SWEEP_STEPS)])


def corner_figures(kit_name, ring, fixed, corner, wiring, output_wiring, coefficients, targets, root="."):
    """The search's figures of one ring at one corner from the large-signal level, for every follower."""
    kit = chain.kit_for(kit_name)
    table = tables.load(kit_name, corner["name"], root)
    factor = fixed.factors[corner["name"]]
    middle = FOLLOWER_TAILS[len(FOLLOWER_TAILS) // 2]
    sizes = ring.sizes(fixed, middle)
    model = with_output_path(kit, chain.build_model(kit, chain.Design(fixed.path, sizes, fixed.ibias), table, wiring, factor),
                             sizes, table)

    # The followers differ in buffer_follow alone, so the other devices and their refined tables are shared.
    models = {tails: model if tails == middle else
              replace(model, devices={**model.devices, "buffer_follow": chain.Sized(
                  table, "nmos", ring.size("buffer_follow", tails), kit.drain_strips, True)})
              for tails in FOLLOWER_TAILS}
    vdd = model.vdd
    sweep = sweep_points(vdd)

    # The span's points are placed from the small-signal level at the median ratio, widened by a sweep step each
    # side, and run in one batch with the sweep.
    still = chain.operating_point(model, sweep)
    estimate = chain.small_signal(model, still)["f_ring"] / chain.DIVIDE_RATIO * SCREEN_RATIOS[1]
    ends = [chain.crossing(sweep, estimate, target) for target in (targets.f_low, targets.f_high)]
    step = sweep[1] - sweep[0]
    low_end = max((ends[0] if ends[0] is not None else sweep[0]) - step, sweep[0])
    high_end = min((ends[1] if ends[1] is not None else sweep[-1]) + step, sweep[-1])
    extra = low_end + (high_end - low_end) * (np.arange(SPAN_POINTS) + 0.5) / SPAN_POINTS
    vctrl = np.concatenate([sweep, extra])
    found = chain.evaluate(model, vctrl)
    order = np.argsort(vctrl, kind="stable")
    ordered, output = vctrl[order], chain.running_output(found)[order]
    running, gains = found.runs[order], found.small_signal["gain"][order]
    on_sweep = order < SWEEP_STEPS

    figures = CornerFigures(corner["name"], np.nan, 0.0, np.nan, np.inf, [])
    if not running[on_sweep].any():
        figures.reasons.append("the ring runs at no sweep point")
        return figures
    figures.f_low = float(np.nanmin(output[on_sweep]))
    low = chain.crossing(ordered, output, targets.f_low)
    high = chain.crossing(ordered, output, targets.f_high)
    start = low if low is not None else float(ordered[np.flatnonzero(running)[0]])
    above = ordered >= start
    figures.gain = float(np.nanmin(np.where(above, gains, np.nan)))
    if np.all(running[above]):
        figures.f_high = float(output[on_sweep][-1])
    else:
        figures.reasons.append(f"the ring stops at {ordered[above & ~running][0]:.3f} V, above the 5 MHz point")
    if low is None or high is None:
        figures.reasons.append("the sweep does not span 5 to 20 MHz")
        return figures
    inside = (ordered > low) & (ordered < high)
    points = [(low, targets.f_low)] + list(zip(ordered[inside], output[inside])) + [(high, targets.f_high)]
    if np.all(np.isfinite([frequency for _, frequency in points])):
        figures.linearity = post.largest_deviation(points)
    else:
        figures.reasons.append("the ring stops inside the 5 to 20 MHz span")

    # OUTPUT PATH
    # The 20 MHz point's supply is interpolated between the points on either side of it.
    for tails, each in models.items():
        point = chain.operating_point(each, found.point.vctrl)
        path = output_path(each, point, found.large_signal, output_wiring, coefficients)
        supply = (found.ring_current + path.supply)[order]
        figures.idd[tails] = float(np.interp(high, ordered[running], supply[running]))
        figures.toggle[tails] = float(np.min(np.where(above & running, path.toggle[order], np.inf)))
        figures.offset[tails] = path.offset
    return figures


# CHOICE

def margins_of(figures, targets, tails, area=None):
    """Each constraint's margin over the corners, positive where it is met with the margin held."""
    found = {
        "f_high": min(f.f_high for f in figures) / (targets.f_high * (1 + MARGINS["f_high"])) - 1,
        "f_low": 1 - max(f.f_low for f in figures) / (targets.f_low * (1 - MARGINS["f_low"])),
        "linearity": 1 - max(f.linearity for f in figures) / (targets.linearity * (1 - MARGINS["linearity"])),
        "gain": min(f.gain for f in figures) / (chain.GAIN_LIMIT * (1 + MARGINS["gain"])) - 1,
        "idd_20mhz": 1 - max(f.idd.get(tails, np.inf) for f in figures) / (targets.idd * (1 - MARGINS["idd_20mhz"])),
        "toggle": min(f.toggle.get(tails, -np.inf) for f in figures),
    }
    if area is not None:
        found["area"] = 1 - area / (targets.area * (1 - MARGINS["area"]))
    return {name: (float(value) if np.isfinite(value) else -np.inf) for name, value in found.items()}


@dataclass(frozen=True)
class Candidate:
    ring: Ring
    tails: int
    margins: dict
    idd: float


def choose(candidates):
    """The candidate of least supply current among those that meet every constraint.

    Where none meets the toggle rule, the one that comes nearest it among those meeting the rest is taken; where
    none meets the rest either, the one whose worst margin is greatest.
    """
    if not candidates:
        raise SizeError("no candidate to choose from")
    every = [candidate for candidate in candidates if min(candidate.margins.values()) >= 0]
    if every:
        return min(every, key=lambda candidate: (candidate.idd, candidate.ring, candidate.tails)), "every constraint met"
    others = [candidate for candidate in candidates
              if min(value for name, value in candidate.margins.items() if name != "toggle") >= 0]
    if others:
        return (max(others, key=lambda candidate: (candidate.margins["toggle"], -candidate.idd)),
                "no candidate meets the toggle rule; the nearest to it that meets the rest")
    return (max(candidates, key=lambda candidate: (min(candidate.margins.values()), -candidate.idd)),
            "no candidate meets every constraint; the one whose worst margin is greatest")


# AREA

def drawn_area(kit_name, sizes_text, folder, root="."):
    """Area in um2 of the layout that the generator draws from a sizes file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "vco.sizes.toml"
    path.write_text(sizes_text)
    try:
        frame = layout.build(kit_name, path, folder / "vco.gds", Path(root).resolve())
    except layout.LayoutError as error:
        raise SizeError(f"{path}: the layout generator failed: {error}") from None
    return frame.width() * frame.height()


# SIZES FILE

def sizes_text(kit_name, fixed, ring, tails, margins=None, figures=None, choice=None, counts=None):
    lines = [f"# Generated by eggtimer size --kit {kit_name}; edit designs/{kit_name}/vco.fixed.toml or the search, "
             "not this file.",
             f'kit = "{kit_name}"', 'cell = "vco"', f"vdd = {fixed.vdd:g}", f"ibias_ua = {fixed.ibias * 1e6:g}", "",
             "# The reference's current at each corner, as a share of ibias_ua, until the reference itself is sized",
             "[ibias_factor]"]
    lines += [f"{name} = {value:g}" for name, value in fixed.factors.items()]
    if margins is not None:
        lines += ["", "# SEARCH", "[search]", f'choice = "{choice}"']
        lines += [f"{name} = {value}" for name, value in counts.items()]
        lines += ["", "# Each constraint's margin: the share of the row's limit, after the search's own margin, that"
                  " the worst corner leaves.", "[margin]"]
        lines += [f"{name} = {value:.4f}" if np.isfinite(value) else f"{name} = -inf" for name, value in margins.items()]
        lines += ["", "[predicted]"]
        lines += [f"{name} = {value}" for name, value in figures.items()]
    sizes = ring.sizes(fixed, tails)
    groups = (("STAGE", ("pair", "load", "tail")),
              ("BUFFER", ("bias", "buffer_tail", "buffer_follow", "buffer_pair", "buffer_load", "buffer_mirror", "first_n",
                          "first_p", "buffer_starve", "starve_follow", "clock_n", "clock_p")),
              ("DIVIDER", ("nand_n", "nand_p", "out_n", "out_p")))
    for title, roles in groups:
        lines += ["", f"# {title}"]
        for role in roles:
            size = sizes[role]
            cell = CELLS.get(role) or fixed_cell(role)
            lines += [f"[device.{role}]", f'cell = "{cell}"', f'model = "{size.model}"', f"w = {size.w:g}",
                      f"l = {size.l:g}", f"nf = {size.nf}", ""]
        lines.pop()
    return "\n".join(lines) + "\n"


def fixed_cell(role):
    for cell in views.LEAF_CELLS:
        if any(device.size == role for device in cell.devices):
            return cell.name
    raise SizeError(f"no cell holds the device {role}")


# SEARCH

def search(kit_name, root=".", jobs=None, out=None, short_list=SHORT_LIST):
    started = time.monotonic()
    root = Path(root)
    if kit_name not in GRIDS:
        raise SizeError(f"unknown kit '{kit_name}'; the search has a grid for {', '.join(sorted(GRIDS))}")
    targets = read_targets(kit_name, root)
    every = chain.corners(kit_name, root)
    fixed = read_fixed(kit_name, [corner["name"] for corner in every], root)
    wiring = chain.read_wiring(kit_name, root)
    output_wiring = chain.read_output_wiring(kit_name, root)
    try:
        coefficients = mismatch.coefficients(kit_name, str(root))
    except mismatch.MismatchError as error:
        raise SizeError(str(error)) from None
    jobs = jobs or len(os.sched_getaffinity(0))
    timing = {}

    # SCREEN
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(every)))) as pool:
        futures = [pool.submit(screen_corner, kit_name, corner, wiring, fixed.sizes["buffer_pair"], coefficients, str(root))
                   for corner in every]
        screened = [future.result() for future in futures]
    ordered, screened_count, kept = screen(screened, targets)
    timing["screen"] = time.monotonic() - started
    first = screened[0]
    rings = []
    # One ring a stage, its best tail, so that the short list spans different stages.
    stages = set()
    for (load, pair), tail, _ in ordered:
        if (load, pair) in stages:
            continue
        stages.add((load, pair))
        rings.append(Ring(first["loads"][load], first["pairs"][pair], first["tails"][tail]))
        if len(rings) == short_list:
            break
    if not rings:
        raise SizeError(f"the small-signal screen keeps none of {screened_count} candidates")

    # LARGE SIGNAL
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(rings) * len(every)))) as pool:
        futures = {(ring, corner["name"]): pool.submit(corner_figures, kit_name, ring, fixed, corner, wiring, output_wiring,
                                                       coefficients, targets, str(root))
                   for ring in rings for corner in every}
        figures = {ring: [futures[ring, corner["name"]].result() for corner in every] for ring in rings}

        # AREA
        work = root / "build" / kit_name / "size"
        areas = {(ring, tails): pool.submit(drawn_area, kit_name, sizes_text(kit_name, fixed, ring, tails),
                                            work / f"ring{index}_tails{tails}", str(root))
                 for index, ring in enumerate(rings) for tails in FOLLOWER_TAILS}
        areas = {key: future.result() for key, future in areas.items()}
    timing["large_signal"] = time.monotonic() - started - timing["screen"]

    candidates = []
    for ring in rings:
        for tails in FOLLOWER_TAILS:
            margins = margins_of(figures[ring], targets, tails, areas[ring, tails])
            idd = max(corner.idd.get(tails, np.inf) for corner in figures[ring])
            candidates.append(Candidate(ring, tails, margins, idd))
    pick, why = choose(candidates)
    counts = {"grid": screened_count, "screened_in": kept, "large_signal_rings": len(rings),
              "large_signal_candidates": len(candidates), "large_signal_points": len(rings) * len(every) * (SWEEP_STEPS + SPAN_POINTS)}
    chosen = figures[pick.ring]
    predicted = {
        "f_high_mhz": round(min(corner.f_high for corner in chosen) / 1e6, 2),
        "f_low_mhz": round(max(corner.f_low for corner in chosen) / 1e6, 3),
        "idd_20mhz_ua": round(pick.idd * 1e6, 2),
        "linearity_mhz": round(max(corner.linearity for corner in chosen) / 1e6, 3),
        "least_gain": round(min(corner.gain for corner in chosen), 3),
        "area_um2": round(areas[pick.ring, pick.tails], 1),
        "offset_sigma_mv": round(max(corner.offset[pick.tails] for corner in chosen) * 1e3, 2),
    }
    text = sizes_text(kit_name, fixed, pick.ring, pick.tails, pick.margins, predicted, why, counts)
    return {"text": text, "pick": pick, "why": why, "candidates": candidates, "figures": figures, "counts": counts,
            "timing": timing, "fixed": fixed}


def write(kit_name, found, out, root=".", jobs=None):
    """The sizes file and the prediction csv of the pick, into the folder out."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "vco.sizes.toml"
    path.write_text(found["text"])
    rows, _, _, seconds = chain.predict(kit_name, sizes=path, root=root, jobs=jobs, csv_path=None)
    chain.write_prediction(out / "vco.prediction.csv", kit_name, "vco.sizes.toml beside it", rows, "eggtimer size")
    return path, out / "vco.prediction.csv", seconds


def report_text(found):
    lines = [f"{'ring':58} {'tails':>5} {'idd uA':>7} " + " ".join(f"{name:>10}" for name in found["candidates"][0].margins)]
    for candidate in found["candidates"]:
        lines.append(f"{candidate.ring.text():58} {candidate.tails:5d} {candidate.idd * 1e6:7.2f} "
                     + " ".join(f"{value:10.3f}" for value in candidate.margins.values()))
    pick = found["pick"]
    lines.append(f"picked: {pick.ring.text()}, follower of {pick.tails} ring tails ({found['why']})")
    for ring, corners in found["figures"].items():
        for corner in corners:
            if corner.reasons:
                lines.append(f"{ring.text()} at {corner.corner}: {'; '.join(corner.reasons)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eggtimer size")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", help="folder for vco.sizes.toml and vco.prediction.csv (default designs/KIT)")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        found = search(args.kit, args.root, args.jobs)
        out = Path(args.out) if args.out else Path(args.root) / "designs" / args.kit
        sizes, prediction, seconds = write(args.kit, found, out, args.root, args.jobs)
    except (SizeError, chain.ChainError, tables.TableError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    print(report_text(found))
    counts, timing = found["counts"], found["timing"]
    print(f"screened {counts['grid']} candidates in {timing['screen']:.1f} s, {counts['screened_in']} kept; large signal "
          f"on {counts['large_signal_rings']} rings in {timing['large_signal']:.1f} s; prediction in {seconds:.1f} s")
    print(f"wrote {sizes}\nwrote {prediction}")
    print(f"sized in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
