import argparse
import csv
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from eggtimer import tables, views
from eggtimer import post
from eggtimer.post import DIVIDE_RATIO

STAGES = 5
GAIN_LIMIT = 1 / math.cos(math.pi / STAGES)
LEVELS = ("square_law", "small_signal", "large_signal")
SQUARE_LAW_OVERDRIVE = 0.2

# LOOKUP
GATE_REFINE = 4
DRAIN_REFINE = 8
BODY_REFINE = 3
LOG_STEEPEST = 8.0
LOG_RATE_RATIO = 2.0
NODE_STEP = 0.002
SOLVE_STEPS = 50

# LARGE SIGNAL
SAMPLES = 32
WARM_START = 3 * SAMPLES // 4
ITERATIONS = 60
SETTLED = 1e-4
START_V = 0.05
STILL_V = 1e-3
DECAY = 0.97
DECAY_PASSES = 5
DECAY_LEVEL = 0.1
COMMON_SHARE = 0.5
NEWTON_STEPS = 1
NEWTON_DELTA = 1e-3
NEWTON_LIMIT = 0.02
STABLE_STEP = 2.0
MOST_SUBSTEPS = 16

# STEP DELAY
STEP_V = 0.3
STEP_RESOLUTION = 400
STEP_LIMIT = 8000

# PREDICTION
PREDICTION_POINTS = 10
F_LOW_MHZ = 5.0
F_HIGH_MHZ = 20.0
DUTY_MARGIN = 1.1
CONTROL_LOW, CONTROL_HIGH, CONTROL_STEP = 0.1, 0.9, 0.01
WINDOW = 2.5
REFINEMENTS = 4
TARGET_TOLERANCE = 2e-4


class ChainError(Exception):
    pass


# KITS

@dataclass(frozen=True)
class KitChain:
    name: str
    drain_strips: object


def half_up(fingers):
    return (fingers + 1) // 2


# A finger of the table carries the drain diffusion of one finger. The kit's xschem symbol shares drains between
# neighbouring fingers, so nf fingers have int((nf + 1)/2) drain strips of that area and perimeter.
KITS = {
    "sky130": KitChain(name="sky130", drain_strips=half_up),
}


def kit_for(name):
    if name not in KITS:
        raise ChainError(f"unknown kit '{name}'; the chain is written for: {', '.join(sorted(KITS))}")
    return KITS[name]


def design_dir(kit_name, root="."):
    return Path(root) / "designs" / kit_name


def read_toml(path, missing):
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"{path}: {missing}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ChainError(f"{path}: not a readable TOML file ({error})") from None


def corners(kit_name, root="."):
    try:
        return tables.corners(tables.kit_for(kit_name), root)
    except tables.TableError as error:
        raise ChainError(str(error)) from None


# SIZES

@dataclass(frozen=True)
class Design:
    path: str
    sizes: dict
    ibias: float


def load_design(kit_name, path):
    kit_for(kit_name)
    try:
        sizes = views.load_sizes(path, views.kit_for(kit_name))
    except views.ViewsError as error:
        raise ChainError(str(error)) from None
    ibias = read_toml(path, "sizes file not found").get("ibias_ua")
    if isinstance(ibias, bool) or not isinstance(ibias, (int, float)) or not ibias > 0:
        raise ChainError(f"{path}: ibias_ua = {ibias!r} is not a current")
    return Design(str(path), sizes, float(ibias) * 1e-6)


# SIZED DEVICES

SCALED = ("id", "gm", "gds", "cgg", "cgd", "cdg", "cdd")


def locate(axis, values, step=None):
    """Cell index and fraction inside the cell of each value, and a mask of the values off the axis. An axis of even
    steps is given its step, which spares the search."""
    if step is None:
        index = np.minimum(np.maximum(np.searchsorted(axis, values, side="right") - 1, 0), len(axis) - 2)
        low = axis[index]
        fraction = np.minimum(np.maximum((values - low) / (axis[index + 1] - low), 0.0), 1.0)
    else:
        position = (values - axis[0]) / step
        position = np.where(position == position, position, 0.0)
        index = np.minimum(np.maximum(position, 0), len(axis) - 2).astype(np.intp)
        fraction = np.minimum(np.maximum(position - index, 0.0), 1.0)
    outside = (values < axis[0] - tables.GRID_TOLERANCE) | (values > axis[-1] + tables.GRID_TOLERANCE)
    return index, fraction, outside | np.isnan(values)


def even_step(axis):
    """The step of an axis of even steps, None for another."""
    steps = np.diff(axis)
    return float(steps.mean()) if np.allclose(steps, steps.mean(), rtol=1e-6, atol=1e-12) else None


def refine(axis, values, slopes, factor, dimension, logarithmic=False):
    """Values on an axis with factor points to each cell, by cubic Hermite interpolation on the table's slopes.

    With logarithmic set, a cell whose ends are both positive is interpolated on the logarithm of the values, which
    follows a current that grows exponentially with VDS or VSB in weak inversion. A cell that reaches zero, such as
    the first VDS cell, stays linear.
    """
    values, slopes = np.moveaxis(values, dimension, 0), np.moveaxis(slopes, dimension, 0)
    widths = np.diff(axis).reshape((-1,) + (1,) * (values.ndim - 1))
    positive = values > 0
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        logs = np.log(np.where(positive, values, 1.0))
        log_slopes = np.where(positive, slopes / np.where(positive, values, 1.0), 0.0)
    # A cell is taken on the logarithm only where it looks exponential, its two ends growing at like relative
    # rates. A value at the model's noise floor, or a square law's triode, stays linear.
    steep = np.abs(log_slopes * np.concatenate([widths, widths[-1:]])) > LOG_STEEPEST
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = log_slopes[1:] / log_slopes[:-1]
    alike = (ratio >= 1 / LOG_RATE_RATIO) & (ratio <= LOG_RATE_RATIO)
    logarithmic_cells = logarithmic & positive[:-1] & positive[1:] & ~steep[:-1] & ~steep[1:] & alike
    parts, points = [], []
    for index in range(factor):
        t = index / factor
        h00, h10, h01, h11 = 2 * t ** 3 - 3 * t ** 2 + 1, t ** 3 - 2 * t ** 2 + t, -2 * t ** 3 + 3 * t ** 2, t ** 3 - t ** 2
        linear = h00 * values[:-1] + h10 * widths * slopes[:-1] + h01 * values[1:] + h11 * widths * slopes[1:]
        if np.any(logarithmic_cells):
            exponent = h00 * logs[:-1] + h10 * widths * log_slopes[:-1] + h01 * logs[1:] + h11 * widths * log_slopes[1:]
            curved = np.exp(np.where(logarithmic_cells, exponent, 0.0))
            linear = np.where(logarithmic_cells, curved, linear)
        parts.append(linear)
        points.append(axis[:-1] + t * np.diff(axis))
    fine = np.stack(parts, axis=1).reshape((-1,) + values.shape[1:])
    fine = np.concatenate([fine, values[-1:]])
    fine_axis = np.append(np.stack(points, axis=1).reshape(-1), axis[-1])
    return fine_axis, np.moveaxis(fine, 0, dimension)


class Sized:
    """One device of the design on one corner's table: nf fingers of w/nf each, looked up by VGS, VDS and VSB.

    L and the finger width must be values of the table's grid, so that nothing is interpolated between lengths or
    widths. The lookup is multilinear in the voltages and gives NaN off the grid, so that a point that leaves the
    table is marked instead of extrapolated. The drain current, gm and gds are first refined between the grid's
    points by cubic Hermite interpolation on the logarithm, with slopes from the table's own derivatives. Linear
    interpolation between VDS points 0.44 V apart put a 3/0.15 um load's gm 23% high at ff_cold in weak inversion.
    """

    def __init__(self, table, device, size, strips, grounded=False):
        self.size = size
        finger = size.w / size.nf
        if not table.on_grid(size.l, finger):
            listed = (", ".join(f"{value:g}" for value in table.axes["l"]), ", ".join(f"{value:g}" for value in table.axes["w"]))
            raise ChainError(f"device {size.name} ({size.w:g}/{size.l:g} um, nf {size.nf}): L {size.l:g} um or finger "
                             f"width {finger:g} um is not on the tables' grid (L {listed[0]}; W {listed[1]}); the "
                             "chain reads only the grid's lengths and widths")
        self.table, self.device, self.strips = table, device, strips
        self.place = (int(table.places("l", size.l)), int(table.places("w", finger)))
        self.axes = [np.asarray(table.axes[axis], dtype=float) for axis in ("vgs", "vds", "vsb")]
        # A device whose source sits on its bulk keeps only the first two VSB planes, which spares most of the
        # refinement.
        self.bodies = 2 if grounded else len(self.axes[2])
        self.axes[2] = self.axes[2][:self.bodies]
        self.planes = {}
        self.grids = {}

    def plane(self, quantity):
        """The device's raw table over VGS, VDS and VSB, scaled to its fingers."""
        if quantity not in self.planes:
            nf = self.size.nf
            found = self.table.arrays[f"{self.device}_{quantity}"][self.place][:, :, :self.bodies].astype(float)
            if quantity in SCALED + ("gmb",):
                found = found * nf
            if quantity == "cdd":
                found = found - (nf - self.strips(nf)) * self.table.arrays[f"{self.device}_cdb"][self.place][:, :, :self.bodies]
            elif quantity == "cdb":
                found = found * self.strips(nf)
            self.planes[quantity] = found
        return self.planes[quantity]

    def refined(self):
        """id, gm and gds refined on VSB and VDS, and id on VGS as well."""
        gate, drain, body = self.axes
        current, gm, gds, gmb = (self.plane(quantity) for quantity in ("id", "gm", "gds", "gmb"))
        body_axis, current = refine(body, current, -gmb, BODY_REFINE, 2, True)
        _, gm = refine(body, gm, -np.gradient(gmb, gate, axis=0), BODY_REFINE, 2, True)
        _, gds = refine(body, gds, np.gradient(gds, body, axis=2), BODY_REFINE, 2, True)
        drain_axis, current = refine(drain, current, gds, DRAIN_REFINE, 1, True)
        _, gm_fine = refine(drain, gm, np.gradient(gds, gate, axis=0), DRAIN_REFINE, 1, True)
        _, gds_fine = refine(drain, gds, np.gradient(gds, drain, axis=1), DRAIN_REFINE, 1, True)
        gate_axis, current = refine(gate, current, gm_fine, GATE_REFINE, 0, True)
        _, gm_fine = refine(gate, gm_fine, np.gradient(gm_fine, gate, axis=0), GATE_REFINE, 0, True)
        _, gds_fine = refine(gate, gds_fine, np.gradient(gds_fine, gate, axis=0), GATE_REFINE, 0, True)
        # A cubic through a kink, such as a square law at its threshold, can dip under zero there.
        for quantity, values in (("id", current), ("gm", gm_fine), ("gds", gds_fine)):
            self.grids[quantity] = Grid.of([gate_axis, drain_axis, body_axis], np.maximum(values, 0.0))

    def grid(self, quantity):
        """Axes, their even steps, and the values flattened, of one quantity."""
        if quantity not in self.grids:
            if quantity in ("id", "gm", "gds"):
                self.refined()
            else:
                self.grids[quantity] = Grid.of(self.axes, self.plane(quantity))
        return self.grids[quantity]

    def __call__(self, quantity, vgs, vds, vsb):
        vgs, vds, vsb = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float),
                                            np.asarray(vsb, dtype=float))
        grid = self.grid(quantity)
        (i, fi, oi), (j, fj, oj), (k, fk, ok) = (locate(axis, values, step) for axis, values, step
                                                 in zip(grid.axes, (vgs, vds, vsb), grid.steps))
        rows, columns = grid.shape[1] * grid.shape[2], grid.shape[2]
        base = i * rows + j * columns + k
        flat = grid.values

        def along_body(offset):
            low = flat[base + offset]
            return low + fk * (flat[base + offset + 1] - low)

        near_low, far_low = along_body(0), along_body(rows)
        near = near_low + fj * (along_body(columns) - near_low)
        far = far_low + fj * (along_body(rows + columns) - far_low)
        return np.where(oi | oj | ok, np.nan, near + fi * (far - near))


@dataclass
class Grid:
    axes: list
    steps: list
    values: np.ndarray
    shape: tuple

    @classmethod
    def of(cls, axes, array):
        return cls(axes, [even_step(axis) for axis in axes], np.ascontiguousarray(array).reshape(-1), array.shape)


class Curve:
    """Values of each point on a uniform grid of one voltage, read linearly, NaN off the grid."""

    def __init__(self, start, step, values):
        self.start = start
        self.step = step
        self.values = np.atleast_2d(np.asarray(values, dtype=float))
        self.flat = self.values.reshape(-1)
        self.offsets = np.arange(self.values.shape[0]) * self.values.shape[1]
        self.last = self.values.shape[1] - 1

    def __call__(self, voltage):
        position = (np.asarray(voltage, dtype=float) - self.start) / self.step
        inside = (position >= -1e-9) & (position <= self.last + 1e-9)
        index = np.minimum(np.maximum(np.where(inside, position, 0.0), 0), self.last - 1).astype(np.intp)
        place = index + self.offsets if self.values.shape[0] > 1 else index
        low = self.flat[place]
        return np.where(inside, low + (position - index) * (self.flat[place + 1] - low), np.nan)


# CORNER MODEL

ROLES = ("pair", "load", "tail", "bias", "buffer_tail", "buffer_follow", "buffer_pair", "buffer_load")
FLOATING = ("pair", "buffer_pair")
TABLE_DEVICES = {"n": "nmos", "p": "pmos"}


@dataclass
class Corner:
    name: str
    vdd: float
    ibias: float
    devices: dict
    wiring: np.ndarray
    cox: float
    source: str


def oxide_capacitance(table):
    """Cox per um2, from the longest and widest NMOS of the table in strong inversion."""
    length, width = table.axes["l"][-1], table.axes["w"][-1]
    return table("nmos", "cgg", length, width, table.axes["vgs"][-1], table.axes["vds"][0], 0.0) / (length * width)


def corner_model(kit, design, corner, wiring, root="."):
    try:
        table = tables.load(kit.name, corner["name"], root)
    except tables.TableError as error:
        raise ChainError(str(error)) from None
    vdd = float(corner["vdd"])
    if not math.isclose(table.axes["vgs"][-1], vdd, abs_tol=1e-6):
        raise ChainError(f"{table.source}: built for vdd = {table.axes['vgs'][-1]:g} V, the corner has {vdd:g} V")
    try:
        factor = post.ibias_factors(design.path, [entry["name"] for entry in corners(kit.name, root)])[corner["name"]]
    except post.Unreadable as error:
        raise ChainError(str(error)) from None
    return build_model(kit, design, table, wiring, factor)


def build_model(kit, design, table, wiring, ibias_factor=1.0):
    """The design's devices on one table; the supply is the table's top VGS."""
    symbols = views.kit_for(kit.name).symbols
    devices = {role: Sized(table, TABLE_DEVICES[symbols[design.sizes[role].model][0]], design.sizes[role],
                           kit.drain_strips, role not in FLOATING) for role in ROLES}
    return Corner(table.corner["name"], float(table.axes["vgs"][-1]), design.ibias * ibias_factor, devices,
                  np.asarray(wiring, dtype=float), oxide_capacitance(table), table.source)


# OPERATING POINT

def bisect(residual, low, high, steps=SOLVE_STEPS):
    """Where a falling residual first reaches zero between low and high, for each point; NaN where the ends do not
    bracket it. A residual that stays at zero beyond the root, as a square-law current does below threshold, ends
    the bracket as well as a negative one."""
    low, high = (np.array(value, dtype=float) for value in np.broadcast_arrays(low, high))
    bracketed = (residual(low) > 0) & (residual(high) <= 0)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        above = residual(middle) > 0
        low, high = np.where(above, middle, low), np.where(above, high, middle)
    return np.where(bracketed, 0.5 * (low + high), np.nan)


def diode_voltage(device, current, top):
    """|VGS| of a diode-connected device at each current."""
    voltage = np.arange(device.axes[1][0], top + 1e-9, 0.001)
    curve = device("id", voltage, voltage, 0.0)
    rising = np.maximum.accumulate(np.log(np.maximum(curve, 1e-30)))
    return np.interp(np.log(np.maximum(current, 1e-30)), rising, voltage, left=np.nan, right=np.nan)


@dataclass
class Point:
    vctrl: np.ndarray
    tail: np.ndarray
    source: np.ndarray
    common: np.ndarray
    buffer_source: np.ndarray
    buffer_drain: np.ndarray


def check_control(model, vctrl):
    axis = model.devices["tail"].axes[0]
    outside = (vctrl < axis[0]) | (vctrl > axis[-1]) | ~np.isfinite(vctrl)
    if np.any(outside):
        raise ChainError(f"{model.name}: vctrl = {vctrl[outside][0]:g} V lies outside the table's VGS grid "
                         f"({axis[0]:g} to {axis[-1]:g} V)")


def operating_point(model, vctrl):
    """The still, balanced ring at each control voltage.

    The tail's current is read at its own drain voltage, so a tail in triode is covered down to a drain at 0 V. NaN
    marks a point without a solution on the tables, such as a load that cannot carry the tail's current.
    """
    devices, vdd = model.devices, model.vdd
    vctrl = np.atleast_1d(np.asarray(vctrl, dtype=float))
    check_control(model, vctrl)

    def level(source):
        current = devices["tail"]("id", vctrl, source, 0.0)
        return current, vdd - diode_voltage(devices["load"], current / 2, vdd)

    def residual(source):
        current, common = level(source)
        # A load that cannot carry the tail's current even at vdd asks for a lower source, as a negative residual.
        common = np.where(np.isnan(common) & np.isfinite(current), -np.inf, common)
        overdrive = common - source
        # A pair whose gate sits below its source carries next to nothing, which is all that the bracket needs.
        pair_current = np.where(overdrive < 0.0, 0.0, devices["pair"]("id", overdrive, overdrive, source))
        return pair_current - current / 2

    pair = devices["pair"]
    top = min(pair.axes[2][-1], vdd)
    source = bisect(residual, np.zeros(vctrl.shape), np.full(vctrl.shape, top))
    tail, common = level(source)

    # BUFFER PAIR
    # The buffer's tail is a floor mirrored from ibias beside a device on vctrl, both with their drains on the pair's
    # source. Both are read at that drain, so a buffer whose tail starves on a low common level is covered.
    bias_gate = float(diode_voltage(devices["bias"], model.ibias, vdd))
    floor, follow, buffer = devices["buffer_tail"], devices["buffer_follow"], devices["buffer_pair"]

    def sides(source):
        return 0.5 * (floor("id", bias_gate, source, 0.0) + follow("id", vctrl, source, 0.0))

    def drains(source):
        return vdd - diode_voltage(devices["buffer_load"], sides(source), vdd)

    def buffer_residual(source):
        overdrive = np.maximum(common - source, 0.0)
        drain = np.maximum(drains(source) - source, 0.0)
        return np.nan_to_num(buffer("id", overdrive, drain, source), nan=-1.0) - sides(source)

    buffer_source = bisect(buffer_residual, np.zeros(vctrl.shape), np.minimum(common, buffer.axes[2][-1]))
    return Point(vctrl, tail, source, common, buffer_source, drains(buffer_source))


# NODE CAPACITANCE

def load_capacitance(model, voltage):
    """A diode-connected load: gate and drain are one node, whose charge moves by cgg - cgd + cdd - cdg.

    The two transcapacitances differ in saturation, where the drain takes a share of the channel's charge from the
    gate; counting cgd twice in place of cgd and cdg put a 0.42/2 um load's node 10 to 20% heavy.
    """
    load = model.devices["load"]
    drop = model.vdd - voltage
    return (load("cgg", drop, drop, 0.0) + load("cdd", drop, drop, 0.0) - load("cgd", drop, drop, 0.0)
            - load("cdg", drop, drop, 0.0))


def node_capacitance(model, point, voltage, stage):
    """Capacitance of one ring node against its own voltage, the other terminals at the still ring's levels.

    It holds the load, the own pair's drain, the next pair's gate, the wiring and, on the fifth stage, the buffer's
    pair. voltage is (points, values) or (points,).
    """
    pair = model.devices["pair"]
    source = point.source.reshape((-1,) + (1,) * (np.ndim(voltage) - 1))
    common = point.common.reshape(source.shape)
    # A node below the pair's source reads the pair's capacitances at 0 V, where the device is off.
    below = np.maximum(voltage - source, 0.0)
    total = (load_capacitance(model, voltage) + pair("cdd", common - source, below, source)
             + pair("cgg", below, common - source, source))
    if stage == STAGES - 1:
        buffer = model.devices["buffer_pair"]
        buffer_source = point.buffer_source.reshape(source.shape)
        buffer_drain = point.buffer_drain.reshape(source.shape)
        total = total + buffer("cgg", np.maximum(voltage - buffer_source, 0.0),
                               np.maximum(buffer_drain - buffer_source, 0.0), buffer_source)
    return total


def wiring_of(model, stage, side):
    return model.wiring[2 * stage + side]


# SQUARE LAW

def square_law(model, point):
    """The letter's eqs. 1 to 4 with beta and Vth read from the tables at one bias point and C_s = Cox W L."""
    devices, vdd = model.devices, model.vdd

    def beta_and_threshold(device):
        vth = float(device("vth", 0.5 * vdd, 0.5 * vdd, 0.0))
        overdrive = SQUARE_LAW_OVERDRIVE
        current = float(device("id", vth + overdrive, 0.5 * vdd, 0.0))
        return 2 * current / overdrive ** 2, vth

    beta_tail, vth_tail = beta_and_threshold(devices["tail"])
    beta_load, _ = beta_and_threshold(devices["load"])
    tail = 0.5 * beta_tail * np.maximum(point.vctrl - vth_tail, 0.0) ** 2
    gm = np.sqrt(2 * beta_load * tail / 2)
    pair = devices["pair"].size
    capacitance = model.cox * pair.w * pair.l
    with np.errstate(divide="ignore"):
        delay = np.where(gm > 0, capacitance * math.log(2) / np.where(gm > 0, gm, 1.0), np.inf)
    return {"f_ring": 1 / (2 * STAGES * delay), "tail": tail, "beta_tail": beta_tail, "vth_tail": vth_tail,
            "beta_load": beta_load, "capacitance": capacitance}


# SMALL SIGNAL

def small_signal(model, point):
    """t_d = R_L C_s ln 2 for each stage, R_L = 1/g_m of the diode at half the tail current."""
    load = model.devices["load"]
    drop = model.vdd - point.common
    gm = load("gm", drop, drop, 0.0)
    delay = np.zeros(point.vctrl.shape)
    capacitance = []
    for stage in range(STAGES):
        own = node_capacitance(model, point, point.common, stage)
        wiring = 0.5 * (wiring_of(model, stage, 0) + wiring_of(model, stage, 1))
        capacitance.append(own + wiring)
        delay = delay + math.log(2) * capacitance[-1] / gm
    with np.errstate(divide="ignore", invalid="ignore"):
        ring = np.where(gm > 0, 1 / (2 * delay), 0.0)
    ring = np.where(np.isfinite(point.source), ring, np.nan)
    pair = model.devices["pair"]
    overdrive = point.common - point.source
    # The stage's gain sees the diode's whole conductance, gds included, and the pair's output conductance.
    gain = pair("gm", overdrive, overdrive, point.source) / (gm + load("gds", drop, drop, 0.0)
                                                            + pair("gds", overdrive, overdrive, point.source))
    return {"f_ring": ring, "gm": gm, "capacitance": np.array(capacitance), "gain": gain}


# LARGE SIGNAL

class Stage:
    """Node currents and capacitances of one stage for every point, as curves of the node voltage."""

    def __init__(self, model, point, stage, voltages, tail_curve, load_curve):
        self.tail = tail_curve
        self.load = load_curve
        grid = np.broadcast_to(voltages, (point.vctrl.size, voltages.size))
        capacitance = node_capacitance(model, point, grid, stage)
        self.sides = Curve(voltages[0], NODE_STEP, np.concatenate([capacitance + wiring_of(model, stage, side)
                                                                   for side in (0, 1)]))
        pair = model.devices["pair"]
        overdrive = point.common - point.source
        self.own_coupling = pair("cdg", overdrive, overdrive, point.source)
        self.next_coupling = pair("cgd", overdrive, overdrive, point.source)
        self.pair = pair

    def source(self, inputs, outputs, guess):
        """The pair's common source, where both sides together carry the tail's current; Newton from guess."""
        gates = np.stack(inputs)[:, None, :]
        drains = np.stack(outputs[::-1])[:, None, :]
        source = guess
        for _ in range(NEWTON_STEPS):
            trial = np.stack([source, source + NEWTON_DELTA])[None, :, :]
            # The side that is off has its gate below the source; it is read at 0 V of VGS.
            currents = self.pair("id", np.maximum(gates - trial, 0.0), np.maximum(drains - trial, 0.0), trial)
            residual = currents.sum(axis=0) - self.tail(trial[0])
            slope = (residual[1] - residual[0]) / NEWTON_DELTA
            step = np.where(slope < 0, -residual[0] / np.where(slope < 0, slope, -1.0), 0.0)
            # A step is held to NEWTON_LIMIT, so that a flat stretch of the residual cannot throw the source off
            # the table's grid.
            step = np.clip(step, -NEWTON_LIMIT, NEWTON_LIMIT)
            step = np.maximum(step, -source)
            source = source + step
            sides = currents[:, 0, :] + (currents[:, 1, :] - currents[:, 0, :]) / NEWTON_DELTA * step
        return source, sides

    def rates(self, outputs, inputs, input_slopes, next_slopes, guess):
        """dV/dt of outp and outn. The pair on inp pulls outn, the pair on inn pulls outp."""
        source, sides = self.source(inputs, outputs, guess)
        into = (self.load(outputs) - sides[::-1] + self.own_coupling * np.asarray(input_slopes)[::-1]
                + self.next_coupling * np.asarray(next_slopes))
        return into / self.sides(outputs.reshape(-1)).reshape(outputs.shape), source


def stage_curves(model, point):
    """The node-voltage grid, the tail's current against its drain and the load's against its node."""
    vdd = model.vdd
    voltages = np.arange(0.0, vdd + NODE_STEP / 2, NODE_STEP)
    tail = Curve(0.0, NODE_STEP, model.devices["tail"]("id", point.vctrl[:, None], voltages[None, :], 0.0))
    load = Curve(0.0, NODE_STEP, model.devices["load"]("id", vdd - voltages, vdd - voltages, 0.0))
    return voltages, tail, load


def hermite(values, rates, step, fraction=0.5):
    """Values and slopes of a sampled periodic waveform at a fraction of each sample step, by cubic Hermite
    interpolation on its samples and their slopes."""
    following, following_rates = np.roll(values, -1, axis=-1), np.roll(rates, -1, axis=-1)
    t = fraction
    value = ((2 * t ** 3 - 3 * t ** 2 + 1) * values + (t ** 3 - 2 * t ** 2 + t) * step * rates
             + (3 * t ** 2 - 2 * t ** 3) * following + (t ** 3 - t ** 2) * step * following_rates)
    rate = ((6 * t ** 2 - 6 * t) * (values - following) / step + (3 * t ** 2 - 4 * t + 1) * rates
            + (3 * t ** 2 - 2 * t) * following_rates)
    return value, rate


def substeps(model, sources, waves, stages, step, valid):
    """Integration steps per sample, enough that RK4 stays stable on the fastest node.

    A pair in triode pulls its drain with a conductance far above the load's, and on a small node that time constant
    falls below the sample step. The bound takes the pair's conductance at 0 V of VDS with its gate at the highest
    level of the waves and the load's at the lowest, against the smallest capacitance of the node.
    """
    pair, load = model.devices["pair"], model.devices["load"]
    finite = np.isfinite(waves)
    source = np.where(valid, np.min(np.where(np.isfinite(sources), sources, np.inf), axis=0), 0.0)
    highest = np.where(valid, np.max(np.where(finite, waves, -np.inf), axis=(0, 1, 3)), model.vdd)
    drop = model.vdd - np.where(valid, np.min(np.where(finite, waves, np.inf), axis=(0, 1, 3)), model.vdd)
    conductance = (pair("gds", np.clip(highest - source, 0.0, model.vdd), 0.0, source)
                   + load("gm", np.clip(drop, 0.0, model.vdd), np.clip(drop, 0.0, model.vdd), 0.0))
    least = np.min([np.nanmin(stage.sides.values, axis=-1).reshape(2, -1) for stage in stages], axis=(0, 1))
    rate = np.where(valid, step * conductance / least, 0.0)
    return int(min(max(np.ceil(np.nanmax(rate, initial=0.0) / STABLE_STEP), 1), MOST_SUBSTEPS))


def symmetric(pair):
    """outp and outn of a stage made mirror images half a period apart, as the crossed ring makes them."""
    half = pair.shape[-1] // 2
    outp = 0.5 * (pair[0] + np.roll(pair[1], half, axis=-1))
    return np.stack([outp, np.roll(outp, -half, axis=-1)])


def rising_crossing(difference):
    """Phase of the first rising zero crossing of each row over one period, NaN without one."""
    following = np.roll(difference, -1, axis=-1)
    rising = (difference < 0) & (following >= 0)
    found = rising.any(axis=-1)
    index = np.argmax(rising, axis=-1)
    rows = np.arange(difference.shape[0])
    low, high = difference[rows, index], following[rows, index]
    with np.errstate(divide="ignore", invalid="ignore"):
        phase = (index + low / (low - high)) / difference.shape[-1]
    return np.where(found, phase, np.nan)


def large_signal(model, point, start_period):
    """The ring's period from one stage at a time, driven by the waveform that the previous stage gives.

    Each output is one node: C(V) dV/dt is the diode's current less the pair's, with the pair's source where both
    sides carry the tail's current at its own drain voltage. The stages are integrated in turn over one period,
    the fifth feeding the first crossed, and the period is set to twice the sum of the stage delays until it holds.
    """
    count = point.vctrl.size
    valid = np.isfinite(point.source) & np.isfinite(start_period) & (start_period > 0)
    period = np.where(valid, start_period, 1e-6)
    vdd = model.vdd
    curves = stage_curves(model, point)
    stages = [Stage(model, point, stage, *curves) for stage in range(STAGES)]
    common = np.where(valid, point.common, 0.5 * vdd)
    source0 = np.where(valid, point.source, 0.5 * vdd)

    phase = np.arange(SAMPLES) / SAMPLES
    waves = np.empty((STAGES, 2, count, SAMPLES))
    slopes = np.zeros_like(waves)
    for stage in range(STAGES):
        shape = np.sin(2 * math.pi * (phase - stage / (2 * STAGES)))
        waves[stage, 0] = common[:, None] + START_V * shape
        waves[stage, 1] = common[:, None] - START_V * shape
        slopes[stage, 0] = START_V * 2 * math.pi / period[:, None] * np.cos(2 * math.pi * (phase - stage / (2 * STAGES)))
        slopes[stage, 1] = -slopes[stage, 0]
    sources = np.tile(source0, (STAGES, 1))
    tails = np.zeros((STAGES, count, SAMPLES))
    settled = np.zeros(count, dtype=bool)
    falling = np.zeros(count, dtype=int)
    dying = np.zeros(count, dtype=bool)
    left = np.zeros(count, dtype=bool)
    amplitude = np.full(count, START_V)

    for iterations in range(1, ITERATIONS + 1):
        step = period / SAMPLES
        parts = substeps(model, sources, waves, stages, step, valid & ~settled & ~dying & ~left)
        least_source = np.full(count, np.inf)
        moved = np.zeros(count)
        for stage in range(STAGES):
            before = (stage - 1) % STAGES
            inputs = waves[before, ::-1] if stage == 0 else waves[before]
            input_rates = slopes[before, ::-1] if stage == 0 else slopes[before]
            following = (stage + 1) % STAGES
            # The next pair's drain sits on the other side; across the crossing the sides swap back.
            drains = waves[following] if stage == STAGES - 1 else waves[following, ::-1]
            drain_rates = slopes[following] if stage == STAGES - 1 else slopes[following, ::-1]
            if stage == 0:
                entry = rising_crossing(inputs[0] - inputs[1])
            # Inputs and slopes at every half substep, the last being the next sample
            driven = []
            for index in range(2 * parts + 1):
                fraction = index / (2 * parts)
                value, rate = hermite(inputs, input_rates, step[:, None], fraction)
                driven.append((value, rate, hermite(drains, drain_rates, step[:, None], fraction)[1]))
            # A quarter period of run-in from the last solution lets the start's error die out before a period is kept.
            state = waves[stage][:, :, WARM_START].copy()
            source = sources[stage].copy()
            new_waves = np.empty((2, count, SAMPLES))
            new_slopes = np.empty((2, count, SAMPLES))
            interval = step / parts
            for sample in list(range(WARM_START, SAMPLES)) + list(range(SAMPLES)):
                for part in range(parts):
                    at, middle, end = ([term[:, :, sample] for term in driven[2 * part + offset]] for offset in (0, 1, 2))
                    k1, source = stages[stage].rates(state, *at, source)
                    if part == 0:
                        tails[stage, :, sample] = stages[stage].tail(source)
                        new_waves[:, :, sample] = state
                        new_slopes[:, :, sample] = k1
                    k2, source = stages[stage].rates(state + 0.5 * interval * k1, *middle, source)
                    k3, source = stages[stage].rates(state + 0.5 * interval * k2, *middle, source)
                    k4, source = stages[stage].rates(state + interval * k3, *end, source)
                    least_source = np.fmin(least_source, source)
                    state = state + interval / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            # A stage's common level moves by only COMMON_SHARE of its change each pass. Where the tail sits in deep
            # triode the common mode sees the stage's full gain, and a loop of five inverting stages taken whole
            # would swing it further round each pass, though the circuit holds it. The share converges for common
            # mode gains from -3 to 1.
            new_waves = symmetric(new_waves)
            old_level, new_level = waves[stage].mean(axis=(0, 2)), new_waves.mean(axis=(0, 2))
            moved = np.maximum(moved, np.abs(new_level - old_level))
            waves[stage] = new_waves + ((COMMON_SHARE - 1) * (new_level - old_level))[None, :, None]
            slopes[stage] = symmetric(new_slopes)
            sources[stage] = source

        crossings = np.array([rising_crossing(waves[stage, 0] - waves[stage, 1]) for stage in range(STAGES)])
        previous = np.concatenate([entry[None], crossings[:-1]])
        delays = np.mod(crossings - previous, 1.0)
        total = delays.sum(axis=0)
        new_amplitude = np.ptp(waves[STAGES - 1, 0] - waves[STAGES - 1, 1], axis=-1) / 2
        change = np.abs(total - 0.5)
        # A point keeps its verdict once it has settled or died, while the batch runs on for the others.
        decided = settled | dying
        left = left | (~decided & ~np.all(np.isfinite(waves), axis=(0, 1, 3)))
        # A fading wave can show crossings far apart; the period moves by at most a factor of two a pass.
        new_period = np.where(np.isfinite(total) & ~decided, period * np.clip(2 * total, 0.5, 2.0), period)
        slopes = slopes * (period / new_period)[None, None, :, None]
        period = new_period
        settled = settled | (~dying & (change < SETTLED) & (moved < SETTLED * model.vdd)
                             & (np.abs(new_amplitude - amplitude) < SETTLED * np.maximum(new_amplitude, STILL_V)))
        falling = np.where((new_amplitude < DECAY_LEVEL * START_V) & (new_amplitude < DECAY * amplitude), falling + 1, 0)
        dying = dying | (~settled & ((falling >= DECAY_PASSES) | (new_amplitude < STILL_V)))
        amplitude = np.where(decided, amplitude, new_amplitude)
        if np.all(settled | ~valid | ~(amplitude >= STILL_V) | dying | left):
            break

    finite = valid & ~left
    running = finite & (amplitude >= STILL_V) & ~dying & np.isfinite(period)
    ring = np.where(running & settled, 1 / period, 0.0)
    ring = np.where(finite, ring, np.nan)
    swing = (waves[:, 0] - waves[:, 1]).max(axis=-1) - (waves[:, 0] - waves[:, 1]).min(axis=-1)
    return {"f_ring": ring, "settled": settled, "running": running, "finite": finite, "iterations": iterations,
            "swing": swing, "delays": delays * period, "least_source": least_source,
            "ring_current": tails.mean(axis=-1).sum(axis=0), "last_difference": waves[STAGES - 1, 0] - waves[STAGES - 1, 1],
            "last_level": waves[STAGES - 1].mean(axis=(0, 2))}


def held_levels(stage, model, inputs):
    """outp, outn and the common source of one stage whose inputs are held, for each point."""
    pair, vdd = stage.pair, model.vdd
    floor = pair.axes[1][0]

    def pair_current(gate, drain, source):
        return np.where(gate - source < pair.axes[0][0], 0.0, pair("id", gate - source, drain - source, source))

    def output(gate, source):
        # Where neither the load nor the pair conducts at the source, the node is left at the source.
        found = bisect(lambda v: stage.load(v) - pair_current(gate, v, source), source + floor, vdd - 2 * floor)
        return np.where(np.isnan(found), source, found)

    def residual(source):
        outn, outp = output(inputs[0], source), output(inputs[1], source)
        return pair_current(inputs[0], outn, source) + pair_current(inputs[1], outp, source) - stage.tail(source)

    source = bisect(residual, np.full(inputs[0].shape, floor), np.minimum(np.max(inputs, axis=0), pair.axes[2][-1]))
    return np.stack([output(inputs[1], source), output(inputs[0], source)]), source


def step_delay(model, point, stage_index=1, step=STEP_V):
    """The letter's stage delay: the outputs settled on one input, the input stepped by 2 step differentially, and
    the time until the two outputs cross.

    The step carries no charge through the pair's gate-drain coupling, as in the letter's RC model.
    """
    stage = Stage(model, point, stage_index, *stage_curves(model, point))
    before = np.stack([point.common - step, point.common + step])
    state, source = held_levels(stage, model, before)
    after = before[::-1]
    small = small_signal(model, point)
    interval = small["capacitance"][stage_index] / small["gm"] / STEP_RESOLUTION
    still = np.zeros_like(after)
    elapsed = np.full(point.vctrl.shape, np.nan)
    for index in range(STEP_LIMIT):
        k1, source = stage.rates(state, after, still, still, source)
        k2, source = stage.rates(state + 0.5 * interval * k1, after, still, still, source)
        k3, source = stage.rates(state + 0.5 * interval * k2, after, still, still, source)
        k4, source = stage.rates(state + interval * k3, after, still, still, source)
        following = state + interval / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        difference, next_difference = state[0] - state[1], following[0] - following[1]
        crossed = np.isnan(elapsed) & (difference < 0) & (next_difference >= 0)
        elapsed = np.where(crossed, interval * (index + difference / (difference - next_difference)), elapsed)
        state = following
        if not np.any(np.isnan(elapsed)):
            break
    return elapsed


# LEVELS

@dataclass
class Evaluation:
    point: Point
    square_law: dict
    small_signal: dict
    large_signal: dict
    reasons: np.ndarray

    def output(self, level):
        return getattr(self, level)["f_ring"] / DIVIDE_RATIO

    @property
    def runs(self):
        return self.reasons == ""

    @property
    def ring_current(self):
        """The ring's supply current: the average over the chain's own period where it runs, the still ring's
        elsewhere."""
        return np.where(self.runs, self.large_signal["ring_current"], STAGES * self.point.tail)


def reasons(point, small, large):
    """Why the ring does not run at each point, or an empty string where it runs."""
    found = np.full(point.vctrl.shape, "", dtype=object)
    for index in range(point.vctrl.size):
        if not (np.isfinite(point.source[index]) and np.isfinite(point.common[index])
                and np.isfinite(point.buffer_source[index]) and point.tail[index] > 0):
            found[index] = "no operating point"
        elif not small["gain"][index] >= GAIN_LIMIT:
            found[index] = f"loop gain {small['gain'][index]:.3f} under 1/cos(pi/5)"
        elif not large["finite"][index]:
            found[index] = "waveform leaves the tables"
        elif not large["running"][index]:
            found[index] = "amplitude decays"
        elif not large["settled"][index]:
            found[index] = f"no settled period in {ITERATIONS} passes"
    return found


def evaluate(model, vctrl):
    """The three levels at each control voltage, and at each the reason why the ring does not run, if it does not."""
    point = operating_point(model, vctrl)
    small = small_signal(model, point)
    starts = (small["gain"] >= GAIN_LIMIT) & (small["f_ring"] > 0) & (point.tail > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        start = np.where(starts, 1 / small["f_ring"], np.nan)
    large = large_signal(model, point, start)
    return Evaluation(point, square_law(model, point), small, large, reasons(point, small, large))


# PREDICTION

def crossing(vctrl, values, target):
    """The control voltage where the output first reaches target, between neighbouring points."""
    for index in range(1, len(values)):
        low, high = values[index - 1], values[index]
        if np.isfinite(low) and np.isfinite(high) and low < target <= high:
            return float(np.interp(target, [low, high], [vctrl[index - 1], vctrl[index]]))
    return None


def control_grid(vdd):
    return np.round(np.arange(CONTROL_LOW * vdd, CONTROL_HIGH * vdd + 1e-9, CONTROL_STEP), 4)


def running_output(found):
    """The large-signal output where the ring runs, NaN where it does not."""
    return np.where(found.runs, found.output("large_signal"), np.nan)


def span(model, corner_name):
    """The control voltages of the predicted 5/1.1, 5, 20 and 20 x 1.1 MHz output, from the large-signal level.

    The middle two bound the prediction points, and the outer two are the duty points. A control voltage where the
    ring does not run is left out of the search for them.
    """
    targets = np.array([F_LOW_MHZ / DUTY_MARGIN, F_LOW_MHZ, F_HIGH_MHZ, F_HIGH_MHZ * DUTY_MARGIN]) * 1e6
    grid = control_grid(model.vdd)
    point = operating_point(model, grid)
    small = small_signal(model, point)["f_ring"] / DIVIDE_RATIO
    # The small-signal level runs fast by about half, so a window of 2.5 around the outer targets brackets the
    # large-signal span.
    inside = np.flatnonzero((small >= targets[0] / WINDOW) & (small <= targets[-1] * WINDOW))
    if inside.size == 0:
        raise ChainError(f"{corner_name}: the small-signal level never comes near {targets[0] / 1e6:.4g} to "
                         f"{targets[-1] / 1e6:.4g} MHz between {grid[0]:g} and {grid[-1]:g} V of vctrl")
    chosen = grid[max(inside[0] - 1, 0):inside[-1] + 2:2]
    values = running_output(evaluate(model, chosen))
    ends = []
    for target in targets:
        vctrl = crossing(chosen, values, target)
        if vctrl is None:
            raise ChainError(f"{corner_name}: the large-signal level never reaches {target / 1e6:.4g} MHz between "
                             f"{chosen[0]:g} and {chosen[-1]:g} V of vctrl")
        ends.append(vctrl)
    ends = np.array(ends)
    known = np.isfinite(values)
    slopes = np.gradient(values[known], chosen[known]) if known.sum() > 1 else np.zeros(known.sum())
    for _ in range(REFINEMENTS):
        found = evaluate(model, ends)
        if not np.all(found.runs):
            index = np.flatnonzero(~found.runs)[0]
            raise ChainError(f"{corner_name}: the ring does not run at vctrl = {ends[index]:.4f} V "
                             f"({found.reasons[index]}), the control voltage for {targets[index] / 1e6:.4g} MHz")
        reached = found.output("large_signal")
        if np.all(np.abs(reached / targets - 1) < TARGET_TOLERANCE):
            break
        slope = np.interp(ends, chosen[known], slopes)
        ends = ends + (targets - reached) / slope
    return ends


def predict_corner(kit_name, design_path, corner, wiring, root=".", vctrls=None):
    """The three levels at the ten prediction points and the two duty points of one corner, or at the given control
    voltages as rows of the kind given. A point where the ring does not run gives its reason instead of a frequency."""
    started = time.monotonic()
    kit = kit_for(kit_name)
    design = load_design(kit_name, design_path)
    model = corner_model(kit, design, corner, wiring, root)
    if vctrls is None:
        duty_low, low, high, duty_high = span(model, corner["name"])
        vctrls = [*(low + (high - low) * np.arange(PREDICTION_POINTS) / (PREDICTION_POINTS - 1)), duty_low, duty_high]
        names = [("prediction", point) for point in range(PREDICTION_POINTS)] + [("duty", 0), ("duty", 1)]
    else:
        names = [("given", point) for point in range(len(vctrls))]
    found = evaluate(model, np.asarray(vctrls, dtype=float))
    rows = []
    for index, (vctrl, (kind, point)) in enumerate(zip(found.point.vctrl, names)):
        row = {"corner": corner["name"], "kind": kind, "point": point, "vctrl": float(vctrl),
               "reason": str(found.reasons[index]), "ring_ua": float(found.ring_current[index] * 1e6),
               "source": float(found.point.source[index]),
               "least_source": float(found.large_signal["least_source"][index]),
               "swing": float(found.large_signal["swing"][STAGES - 1, index])}
        row.update({level: float(found.output(level)[index]) for level in LEVELS})
        if row["reason"]:
            row["large_signal"] = 0.0
        row["small_tail_ua"] = float(STAGES * found.square_law["tail"][index] * 1e6)
        row["gain"] = float(found.small_signal["gain"][index])
        rows.append(row)
    square = found.square_law
    note = (f"{corner['name']}: square law with beta {square['beta_tail'] * 1e6:.1f} uA/V2 and Vth {square['vth_tail']:.3f} V "
            f"(tail), beta {square['beta_load'] * 1e6:.1f} uA/V2 (load), C_s {square['capacitance'] * 1e15:.2f} fF")
    return rows, note, time.monotonic() - started


# WIRING ALLOWANCE

def ring_nets():
    return [f"s{stage}{side}" for stage in range(1, STAGES + 1) for side in "pn"]


def read_wiring(kit_name, root="."):
    """Capacitance of each ring net in F, in the order of ring_nets."""
    path = design_dir(kit_name, root) / "vco.wiring.toml"
    data = read_toml(path, f"wiring allowance not found; run 'eggtimer wiring --kit {kit_name}'")
    nets = data.get("net_ff", {})
    missing = [net for net in ring_nets() if isinstance(nets.get(net), bool) or not isinstance(nets.get(net), (int, float))]
    if missing:
        raise ChainError(f"{path}: no allowance for {', '.join(missing)}")
    if "run" not in data:
        raise ChainError(f"{path}: names no run that produced it")
    return [nets[net] * 1e-15 for net in ring_nets()]


def read_output_wiring(kit_name, root="."):
    """{net: capacitance in F} of the output path's nets."""
    path = design_dir(kit_name, root) / "vco.wiring.toml"
    data = read_toml(path, f"wiring allowance not found; run 'eggtimer wiring --kit {kit_name}'")
    nets = data.get("output_ff", {})
    missing = [net for net in OUTPUT_NETS if isinstance(nets.get(net), bool) or not isinstance(nets.get(net), (int, float))]
    if missing:
        raise ChainError(f"{path}: no output-path allowance for {', '.join(missing)}")
    return {net: nets[net] * 1e-15 for net in OUTPUT_NETS}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", word.lower())
    if not match:
        return None
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match[1]) * scale.get(match[2], 1.0)


def ring_phase(net):
    """Phase of a ring net's first harmonic: each stage lags the one before by pi/N, and outn is outp turned over."""
    stage, side = int(net[1:-1]), net[-1]
    return (stage - 1) * math.pi / STAGES + (math.pi if side == "n" else 0.0)


def coupling_weight(first, second):
    """What a capacitor between two ring nets weighs on either, against one to ground: 1 - cos of their phase
    difference. Across a stage's own pair it is 2, between outputs of neighbouring stages 0.19 on the same side and
    1.81 on opposite sides. The ring's nets swing alike, so their amplitudes cancel."""
    return 1.0 - math.cos(ring_phase(first) - ring_phase(second))


def capacitors(path):
    """(first node, second node, farads) of every capacitor of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"{path}: extracted netlist not found; run 'signoff extract' first")
    found = []
    for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ChainError(f"{path}: unreadable capacitor '{line}'")
        value = spice_number(words[3])
        if value is None:
            raise ChainError(f"{path}: unreadable capacitor value in '{line}'")
        found.append((words[1], words[2], value))
    if not found:
        raise ChainError(f"{path}: no capacitor found")
    return found


def wiring_from_extraction(path):
    totals = dict.fromkeys(ring_nets(), 0.0)
    for first, second, value in capacitors(path):
        weight = coupling_weight(first, second) if {first, second} <= set(totals) else 1.0
        for node in (first, second):
            if node in totals:
                totals[node] += weight * value * 1e15
    return totals


# The output path's nets by their names in the extracted netlist; the divider holds every net of x7 and out.
OUTPUT_NETS = {"amp": ("x6_amp",), "mid": ("x6_mid",), "clk": ("clk",), "divider": ("x7_", "out")}


def output_group(node):
    for name, patterns in OUTPUT_NETS.items():
        if any(node == pattern or (pattern.endswith("_") and node.startswith(pattern)) for pattern in patterns):
            return name
    return None


def output_wiring_from_extraction(path):
    """Capacitance in fF of every extracted capacitor on the output path's nets, each capacitor counted once a net."""
    totals = dict.fromkeys(OUTPUT_NETS, 0.0)
    found = set()
    for first, second, value in capacitors(path):
        for name in {output_group(first), output_group(second)} - {None}:
            totals[name] += value * 1e15
            found.add(name)
    missing = sorted(set(OUTPUT_NETS) - found)
    if missing:
        raise ChainError(f"{path}: no capacitor on the output path's {', '.join(missing)}")
    return totals


def write_wiring(kit_name, root="."):
    root = Path(root)
    source = Path("build") / "extracted" / "vco.spice"
    layout = Path("build") / kit_name / "vco.gds"
    totals = wiring_from_extraction(root / source)
    if not (root / layout).is_file():
        raise ChainError(f"{root / layout}: layout not found")
    lines = [f"# Generated by eggtimer wiring --kit {kit_name} from {source}.",
             "# Capacitance of every extracted capacitor on each ring net, in fF; s5p and s5n are the feedback pair.",
             "", "[run]", f'command = "signoff extract signoff/vco_{kit_name}.toml vco"', f'layout = "{layout}"',
             f'layout_sha256 = "{tables.digest(root / layout)}"', "", "[net_ff]"]
    lines += [f"{net} = {totals[net]:.3f}" for net in ring_nets()]
    outputs = output_wiring_from_extraction(root / source)
    lines += ["", "# Output path; the divider sums every net of the flip-flop and out.", "[output_ff]"]
    lines += [f"{net} = {outputs[net]:.3f}" for net in OUTPUT_NETS]
    path = design_dir(kit_name, root) / "vco.wiring.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# OUTPUT

def write_prediction(path, kit_name, sizes, rows, command="eggtimer predict"):
    stopped = [row for row in rows if row["reason"]]
    if stopped:
        row = stopped[0]
        raise ChainError(f"{row['corner']}: the ring does not run at the {row['kind']} point {row['point']}, vctrl = "
                         f"{row['vctrl']:.4f} V ({row['reason']}); no prediction csv is written")
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {command} --kit {kit_name} from {sizes}, the device tables and "
                     "vco.wiring.toml; large-signal level\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "kind", "point", "vctrl_v", "f_mhz"])
        for row in rows:
            writer.writerow([row["corner"], row["kind"], row["point"], f"{row['vctrl']:.4f}",
                             f"{row['large_signal'] / 1e6:.3f}"])


def write_points(path, kit_name, sizes, rows, wiring=True):
    """The given control voltages of each corner, with the output frequency where the ring runs and the reason where
    it does not."""
    with open(path, "w", newline="") as handle:
        allowance = "vco.wiring.toml" if wiring else "no wiring allowance"
        handle.write(f"# Generated by eggtimer predict --kit {kit_name} --vctrl from {sizes}, the device tables and "
                     f"{allowance}; large-signal level, 0 MHz where the ring does not run\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "point", "vctrl_v", "f_mhz", "ring_ua", "reason"])
        for row in rows:
            writer.writerow([row["corner"], row["point"], f"{row['vctrl']:.4f}", f"{row['large_signal'] / 1e6:.3f}",
                             f"{row['ring_ua']:.3f}", row["reason"]])


def table_text(rows):
    lines = [f"{'corner':8} {'kind':10} {'point':>5} {'vctrl V':>8} {'ring uA':>8} {'sq law':>8} {'gain':>6} {'source V':>8} "
             f"{'least V':>8} {'swing mV':>8} {'square law':>10} {'small sig':>10} {'large sig':>10}  (MHz at out)"]
    for row in rows:
        lines.append(f"{row['corner']:8} {row['kind']:10} {row['point']:5d} {row['vctrl']:8.4f} {row['ring_ua']:8.2f} "
                     f"{row['small_tail_ua']:8.2f} {row['gain']:6.2f} "
                     f"{row['source']:8.3f} {row['least_source']:8.3f} {row['swing'] * 1e3:8.1f} "
                     f"{row['square_law'] / 1e6:10.3f} {row['small_signal'] / 1e6:10.3f} {row['large_signal'] / 1e6:10.3f}"
                     + (f"  {row['reason']}" if row["reason"] else ""))
    return "\n".join(lines)


def predict(kit_name, sizes=None, corner_names=None, vctrls=None, wiring=True, root=".", jobs=None, csv_path=None):
    root = Path(root)
    kit_for(kit_name)
    default = design_dir(kit_name, root) / "vco.sizes.toml"
    sizes = Path(sizes) if sizes else default
    load_design(kit_name, sizes)
    chosen = corners(kit_name, root)
    if corner_names:
        known = [corner["name"] for corner in chosen]
        unknown = [name for name in corner_names if name not in known]
        if unknown:
            raise ChainError(f"no corner {', '.join(unknown)} in signoff/vco_{kit_name}.limits.toml; it has {', '.join(known)}")
        chosen = [corner for corner in chosen if corner["name"] in corner_names]
    allowance = read_wiring(kit_name, root) if wiring else [0.0] * 2 * STAGES
    jobs = jobs or len(os.sched_getaffinity(0))
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(chosen)))) as pool:
        futures = [pool.submit(predict_corner, kit_name, str(sizes), corner, allowance, str(root), vctrls)
                   for corner in chosen]
        results = [future.result() for future in futures]
    rows = [row for found, _, _ in results for row in found]
    notes = [note for _, note, _ in results]
    if csv_path is not None:
        named = sizes.relative_to(root) if sizes.is_relative_to(root) else sizes
        if vctrls is not None:
            write_points(csv_path, kit_name, named, rows, wiring)
        else:
            write_prediction(csv_path, kit_name, named, rows)
    return rows, notes, csv_path, time.monotonic() - started


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eggtimer predict")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--sizes")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--vctrl", type=float, nargs="+")
    parser.add_argument("--no-wiring", action="store_true")
    parser.add_argument("--csv")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        rows, notes, path, seconds = predict(args.kit, args.sizes, args.corner, args.vctrl, not args.no_wiring, args.root,
                                      args.jobs, args.csv)
    except (ChainError, tables.TableError) as error:
        print(f"predict: {error}", file=sys.stderr)
        return 1
    print(table_text(rows))
    print("\n".join(notes))
    print(f"wrote {path}" if path else "no prediction csv written")
    print(f"predicted in {seconds:.1f} s")
    return 0


def wiring_main(argv=None):
    parser = argparse.ArgumentParser(prog="eggtimer wiring")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        kit_for(args.kit)
        print(f"wrote {write_wiring(args.kit, args.root)}")
    except ChainError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0
