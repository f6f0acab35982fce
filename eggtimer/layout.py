import argparse
import math
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from eggtimer import views

# KITS
# Layer numbers, design rules (um) and device generators of each kit. The placer reads nothing of a kit from
# anywhere else.

KITS = {
    "sky130": {
        "generator": {
            "tool": "magic",
            "rcfile": "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc",
            "script": "layout/sky130/devices.tcl",
        },
        "models": {
            "nfet_01v8": {"generator": "sky130_fd_pr__nfet_01v8", "type": "n"},
            "pfet_01v8": {"generator": "sky130_fd_pr__pfet_01v8", "type": "p"},
        },
        "layers": {
            "nwell": (64, 20),
            "diff": (65, 20),
            "tap": (65, 44),
            "poly": (66, 20),
            "licon": (66, 44),
            "li": (67, 20),
            "mcon": (67, 44),
            "m1": (68, 20),
            "via1": (68, 44),
            "m2": (69, 20),
            "via2": (69, 44),
            "m3": (70, 20),
            "via3": (70, 44),
            "m4": (71, 20),
            "nplus": (93, 44),
            "pplus": (94, 20),
        },
        "labels": {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)},
        "rules": {
            "grid": 0.005,
            "w_min": 0.42,
            "l_min": 0.15,
            "l_min_fingers": 0.26,
            "device_space": 0.4,
            "m1_space": 0.14,
            "m2_space": 0.14,
            "m3_width": 0.3,
            "m3_space": 0.3,
            "m4_width": 0.3,
            "m4_space": 0.3,
            "m3_area": 0.24,
            "via1": 0.15,
            "via1_m1": (0.055, 0.085),
            "via1_m2": (0.055, 0.085),
            "via2": 0.2,
            "via2_m2": (0.04, 0.085),
            "via2_m3": (0.065, 0.065),
            "via3": 0.2,
            "via3_m3": (0.09, 0.09),
            "via3_m4": (0.065, 0.065),
            "licon": 0.17,
            "licon_space": 0.19,
            "tap_licon": 0.12,
            "li_licon": 0.08,
            "mcon": 0.17,
            "mcon_space": 0.19,
            "m1_mcon": 0.06,
            "implant_tap": 0.125,
            "nwell_tap": 0.18,
            "nwell_width": 0.84,
            "nwell_pdiff": 0.18,
            "nwell_ndiff": 0.34,
            "rail": 0.6,
            "row_space": 0.3,
            "edge": 0.4,
            "strap_offset": 0.1,
            "slack": 0.02,
        },
    },
}

# PLACEMENT OF EACH CELL
# Row and column of every device of a cell, in placing order. P holds the PMOS with sources on vdd, M the NMOS whose
# sources are a net of their own, N the NMOS with sources on vss. The nets come from the views' topology.

PLACES = {
    "vco_stage": {"m3": ("P", 0), "m4": ("P", 0), "m1": ("M", 0), "m2": ("M", 0), "m5": ("N", 0)},
    "vco_buffer": {
        "m5": ("P", 0), "m6": ("P", 0), "m3": ("M", 0), "m4": ("M", 0), "m16": ("N", 0), "m2": ("N", 0), "m1": ("N", 0),
        "m8": ("P", 1), "m7": ("P", 1), "m9": ("N", 1), "m10": ("N", 1),
        "m12": ("P", 2), "m11": ("M", 2), "m15": ("N", 2), "m17": ("N", 2),
        "m14": ("P", 3), "m13": ("N", 3),
    },
    "vco_divider": {
        "m8": ("P", 0), "m7": ("P", 0), "m5": ("M", 0), "m6": ("N", 0),
        "m3": ("P", 1), "m4": ("P", 1), "m1": ("M", 1), "m2": ("N", 1),
        "m14": ("P", 2), "m13": ("P", 2), "m12": ("P", 2), "m10": ("M", 2), "m9": ("M", 2), "m11": ("N", 2),
        "m17": ("P", 3), "m18": ("P", 3), "m15": ("M", 3), "m16": ("N", 3),
        "m22": ("P", 4), "m21": ("P", 4), "m19": ("M", 4), "m20": ("N", 4),
        "m26": ("P", 5), "m25": ("P", 5), "m23": ("M", 5), "m24": ("N", 5),
        "m28": ("P", 6), "m27": ("N", 6),
    },
}

PORTS = views.TOP.ports
PROBES = ("s1p", "s1n")
ROWS = ("P", "M", "N")


class LayoutError(Exception):
    pass


# SIZES

def read_sizes(path, kit):
    try:
        table = views.load_sizes(path, views.kit_for(kit))
    except views.ViewsError as error:
        raise LayoutError(str(error)) from None

    rules = KITS[kit]["rules"]
    models = KITS[kit]["models"]
    sizes = {}
    for name, size in sorted(table.items()):
        model, w, l, nf = size.model, size.w, size.l, size.nf
        if model not in models:
            raise LayoutError(f"device {name}: model {model} is not a {kit} device of the placer")
        finger = snap(w / nf, rules["grid"])
        if finger < rules["w_min"] - 1e-9 or l < rules["l_min"] - 1e-9:
            raise LayoutError(f"device {name}: finger {finger} x {l} um is below the kit's {rules['w_min']} x {rules['l_min']} um")
        if abs(finger * nf - w) > 0.005 * w:
            raise LayoutError(f"device {name}: {nf} fingers on the {rules['grid']} um grid miss w {w} um by over 0.5%")
        if nf > 1 and l < rules["l_min_fingers"] - 1e-9:
            # The generator puts the gate contacts of such fingers on both sides, where the straps run.
            raise LayoutError(f"device {name}: {nf} fingers need l of {rules['l_min_fingers']} um or more")
        if abs(l - snap(l, rules["grid"])) > 1e-9:
            raise LayoutError(f"device {name}: l {l} um is off the {rules['grid']} um grid")
        sizes[name] = {"model": model, "w": w, "finger": finger, "l": l, "nf": nf}
    return sizes


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


def snap_up(value, grid):
    return round(math.ceil(value / grid - 1e-6) * grid, 6)


def snap_down(value, grid):
    return round(math.floor(value / grid + 1e-6) * grid, 6)


# DEVICE GENERATION

def draw_devices(kit, sizes, folder, root):
    generator = KITS[kit]["generator"]
    models = KITS[kit]["models"]
    if generator["tool"] != "magic":
        raise LayoutError(f"kit {kit}: no device generator for tool {generator['tool']}")
    folder.mkdir(parents=True, exist_ok=True)
    cells = {name: f"vco_{name}" for name in sizes}
    lines = []
    for name, size in sizes.items():
        lines.append(f"{cells[name]} {models[size['model']]['generator']} {size['finger']:g} {size['l']:g} {size['nf']}")
        (folder / f"{cells[name]}.gds").unlink(missing_ok=True)
    listing = folder / "devices.txt"
    listing.write_text("\n".join(lines) + "\n")

    if "PDK_ROOT" not in os.environ:
        raise LayoutError("PDK_ROOT is not set")
    rcfile = os.path.expandvars(generator["rcfile"])
    if not Path(rcfile).is_file():
        raise LayoutError(f"the kit's Magic rcfile {rcfile} is missing")
    script = (root / generator["script"]).resolve()
    env = dict(os.environ, EGGTIMER_DEVICE_LIST=str(listing.resolve()), EGGTIMER_DEVICE_DIR=str(folder.resolve()))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", rcfile, str(script)]
    try:
        run = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL, capture_output=True,
                             text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LayoutError(f"magic failed to run: {error}") from error
    (folder / "magic.log").write_text(run.stdout + run.stderr)
    absent = [cell for cell in cells.values() if not (folder / f"{cell}.gds").is_file()]
    if run.returncode != 0 or absent:
        raise LayoutError(f"magic exited {run.returncode} and did not write {', '.join(absent) or 'all cells'}; "
                          f"see {folder / 'magic.log'}")
    return {name: folder / f"{cell}.gds" for name, cell in cells.items()}


# DEVICE GEOMETRY

@dataclass
class Device:
    name: str
    type: str
    cell: int
    bbox: tuple
    diff: tuple
    stripes: list
    gate: tuple
    well: tuple | None

    @property
    def width(self):
        return self.bbox[2] - self.bbox[0]


def boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = kdb.Region(cell.begin_shapes_rec(index)).merged()
    result = []
    for polygon in region.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        result.append((round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)))
    return result


def load_device(target, kit, name, path, size):
    layers = KITS[kit]["layers"]
    source = kdb.Layout()
    source.read(str(path))
    top = source.top_cell()

    diffs = boxes(source, top, layers["diff"])
    if len(diffs) != 1:
        raise LayoutError(f"device {name}: expected one diffusion, found {len(diffs)}")
    diff = diffs[0]
    metal = boxes(source, top, layers["m1"])
    stripes = sorted((b for b in metal if b[1] < diff[3] and b[3] > diff[1]), key=lambda b: b[0])
    gates = [b for b in metal if b[1] >= diff[3]]
    below = [b for b in metal if b[3] <= diff[1]]
    if len(stripes) != size["nf"] + 1 or not gates or below:
        raise LayoutError(f"device {name}: unexpected first-metal layout from the generator "
                          f"({len(stripes)} strips, {len(gates)} gate contacts, {len(below)} below)")
    gate = (min(b[0] for b in gates), min(b[1] for b in gates), max(b[2] for b in gates), max(b[3] for b in gates))
    wells = boxes(source, top, layers["nwell"])
    well = None
    if wells:
        well = (min(b[0] for b in wells), min(b[1] for b in wells), max(b[2] for b in wells), max(b[3] for b in wells))
    frame = top.dbbox()

    cell = target.create_cell(top.name)
    cell.copy_tree(top)
    return Device(name, KITS[kit]["models"][size["model"]]["type"], cell.cell_index(),
                  (frame.left, frame.bottom, frame.right, frame.top), diff, stripes, gate, well)


# NETS

def instances():
    """Every device of the VCO as (column, instance, device, drain, gate, source, row)."""
    cells = {cell.name: cell for cell in views.LEAF_CELLS}
    result, first = [], 0
    for block in views.TOP.blocks:
        cell = cells[block.cell]
        devices = {device.name: device for device in cell.devices}
        if set(devices) != set(PLACES[cell.name]):
            raise LayoutError(f"the placement of {cell.name} does not hold the devices {', '.join(sorted(devices))}")
        nets = dict(zip(cell.ports, block.nets))
        for name, (row, column) in PLACES[cell.name].items():
            device = devices[name]
            drain, gate, source = (nets.get(net, f"{block.name}.{net}") for net in device.nets[:3])
            result.append((first + column, f"{block.name}.{name}", device.size, drain, gate, source, row))
        first += 1 + max(column for _, column in PLACES[cell.name].values())
    return result


# PLACEMENT AND ROUTING

@dataclass
class Placed:
    inst: str
    device: Device
    drain: str
    gate: str
    source: str
    row: str
    column: int
    x: float = 0.0
    y: float = 0.0
    slot: tuple = (0.0, 0.0)

    @property
    def mirror(self):
        return self.row == "P"

    def ty(self, y):
        return (-y if self.mirror else y) + self.y

    def span(self, y0, y1):
        a, b = self.ty(y0), self.ty(y1)
        return (min(a, b), max(a, b))

    @property
    def outward(self):
        return 1 if self.mirror else -1

    @property
    def bar_end(self):
        return self.ty(min(s[1] for s in self.device.stripes))


@dataclass
class Bar:
    net: str
    layer: str
    x0: float
    x1: float
    y: float
    row: str
    columns: set = field(default_factory=set)
    group: int = -1
    contacts: list = field(default_factory=list)


@dataclass
class Stack:
    column: int
    members: list
    top: float
    well_low: float | None


class Placer:
    def __init__(self, kit, devices):
        self.rules = KITS[kit]["rules"]
        r = self.rules
        self.grid = r["grid"]
        self.on = lambda value: snap(value, self.grid)
        self.up = lambda value: snap_up(value, self.grid)
        self.down = lambda value: snap_down(value, self.grid)
        self.pad1 = (r["via1"] + 2 * r["via1_m1"][0], r["via1"] + 2 * r["via1_m1"][1])
        self.bar = self.up(max(r["via2"] + 2 * r["via2_m2"][1], r["via1"] + 2 * r["via1_m2"][1]))
        self.gate_bar = self.up(r["via1"] + 2 * r["via1_m1"][1])
        self.pad2 = self.bar
        self.pad3 = max(r["via2"] + 2 * max(r["via2_m3"]), r["via3"] + 2 * max(r["via3_m3"]))
        self.pad4 = r["via3"] + 2 * max(r["via3_m4"])
        self.bar_pitch = self.up(self.bar + r["m2_space"] + 2 * r["slack"])
        self.bar_offset = r["strap_offset"]
        # Lanes and tracks are as wide as their widest via pad, since pads sticking out of a line leave notches
        self.lane = self.up(max(r["m3_width"], self.pad3))
        self.lane_pitch = self.up(self.lane + r["m3_space"] + r["slack"])
        self.lane_margin = self.up(max(self.pad2, self.lane) / 2 + r["slack"])
        self.strap_end = self.up(self.pad2 / 2)
        self.track = self.up(max(r["m4_width"], self.pad4))
        self.track_pitch = self.up(self.track + r["m4_space"] + r["slack"])
        self.row_gap = r["row_space"]
        self.tap = self.up(r["licon"] + 2 * r["tap_licon"])
        self.well_top = self.up(r["rail"] / 2 + self.tap / 2 + r["nwell_tap"])
        self.well_strip = self.up(max(self.tap + 2 * r["nwell_tap"], r["nwell_width"]))
        self.edge = r["edge"]
        self.placed = [Placed(inst, devices[dev], d, g, s, row, col)
                       for col, inst, dev, d, g, s, row in instances()]
        for p in self.placed:
            rail = {"P": "vdd", "N": "vss"}.get(p.row)
            expected = "p" if p.row == "P" else "n"
            if p.device.type != expected:
                raise LayoutError(f"{p.inst}: a {p.device.type}-type device cannot sit in row {p.row}")
            if rail and p.source != rail:
                raise LayoutError(f"{p.inst}: the source of a row {p.row} device must be {rail}")
        self.columns = max(p.column for p in self.placed) + 1

    # ROWS

    def place_rows(self):
        """Stack the rows of each column from its own devices, then hang every column from the one vdd rail.

        A column of small devices gets short lanes whatever the tallest device of the cell; the source strips of its
        row N run down to the vss rail instead.
        """
        self.stacks = [self.stack(c, [p for p in self.placed if p.column == c]) for c in range(self.columns)]
        self.vdd_rail = max(s.top for s in self.stacks)
        for s in self.stacks:
            shift = self.vdd_rail - s.top
            for p in s.members:
                p.y = self.on(p.y + shift)
            if s.well_low is not None:
                s.well_low = self.on(s.well_low + shift)
            s.top = self.vdd_rail
        self.height = self.vdd_rail + self.rules["rail"]

    def stack(self, column, members):
        r = self.rules
        rail = r["rail"]
        half_bar = self.bar / 2
        half_pad = self.pad2 / 2
        rows = {row: [p for p in members if p.row == row] for row in ROWS}

        # Row N hangs from one gate line and its drain straps lie above the vss rail
        line = 0.0
        for p in rows["N"]:
            stripe = min(s[1] for s in p.device.stripes)
            line = max(line, rail + self.row_gap + half_bar + self.bar_offset + p.device.gate[1] - stripe)
        line = self.up(line)
        for p in rows["N"]:
            p.y = line - p.device.gate[1]
        top = line + self.gate_bar / 2 + half_pad

        # Row M stands on its source straps
        if rows["M"]:
            base = self.up(top + self.row_gap + half_bar + self.bar_pitch + self.bar_offset)
            for p in rows["M"]:
                p.y = base - min(s[1] for s in p.device.stripes)
            top = max(p.ty(p.device.gate[1]) + self.gate_bar / 2 + half_pad for p in rows["M"])
        ndiff = max((p.ty(p.device.diff[3]) for p in members if p.row != "P"), default=-math.inf)
        if not rows["P"]:
            # Without PMOS the column still keeps its NMOS clear of the well strip under the vdd tie
            strip = self.well_strip - self.well_top
            return Stack(column, members, self.up(max(top + self.row_gap, ndiff + r["nwell_ndiff"] + strip)), None)

        # Row P stands on its gate line, high enough to keep the well off the NMOS diffusion
        line = self.up(top + self.row_gap + half_pad - self.gate_bar / 2)
        for p in rows["P"]:
            p.y = line + p.device.gate[1] + self.gate_bar
        low = min(self.well_bottom(p) for p in rows["P"])
        if low < ndiff + r["nwell_ndiff"]:
            shift = self.up(ndiff + r["nwell_ndiff"] - low)
            for p in rows["P"]:
                p.y += shift
        well_low = min(self.well_bottom(p) for p in rows["P"])
        top = max(p.bar_end + self.bar_offset + half_bar for p in rows["P"])
        return Stack(column, members, self.up(top + self.row_gap), well_low)

    def well_bottom(self, p):
        d = p.device
        low = p.ty(d.diff[3]) - self.rules["nwell_pdiff"]
        if d.well:
            low = min(low, p.span(d.well[1], d.well[3])[0])
        return low

    # COLUMNS

    def place_columns(self, extra):
        r = self.rules
        x = self.edge
        self.column_span = []
        for c in range(self.columns):
            members = [p for p in self.placed if p.column == c]
            widths = {}
            for row in ROWS:
                devices = [p for p in members if p.row == row]
                widths[row] = sum(p.device.width for p in devices) + r["device_space"] * max(len(devices) - 1, 0)
            width = self.up(max(widths.values()) + extra[c])
            for row in ROWS:
                devices = [p for p in members if p.row == row]
                if not devices:
                    continue
                stretch = (width - widths[row]) / len(devices)
                left = x
                for p in devices:
                    right = self.on(left + p.device.width + stretch) if p is not devices[-1] else x + width
                    p.slot = (left, right)
                    p.x = self.on((left + right) / 2 - (p.device.bbox[0] + p.device.bbox[2]) / 2)
                    left = self.on(right + r["device_space"])
            self.column_span.append((x, x + width))
            x = self.on(x + width + r["device_space"])
        self.width = self.on(x - r["device_space"] + self.edge)

    # WELLS

    def wells(self):
        """N-well boxes: a strip under the vdd tie along the whole cell and one box per column down to its P row."""
        r = self.rules
        grow = r["nwell_tap"]
        top = self.vdd_rail + self.well_top
        result = [(self.edge - grow, top - self.well_strip, self.width - self.edge + grow, top)]
        for s in self.stacks:
            if s.well_low is not None:
                x0, x1 = self.column_span[s.column]
                result.append((x0, s.well_low, x1, top))

        # Neighbouring wells join across the column gap at the shallower depth of the two, since a deeper fill
        # would come nearer the other column's NMOS than the gap does
        for left, right in zip(self.stacks, self.stacks[1:]):
            if left.well_low is not None and right.well_low is not None:
                result.append((self.column_span[left.column][1], max(left.well_low, right.well_low),
                               self.column_span[right.column][0], top))
        return result

    # BARS

    def make_bars(self):
        bars = []
        for p in self.placed:
            end = p.bar_end
            near = self.on(end + p.outward * self.bar_offset)
            g0, g1 = p.span(p.device.gate[1], p.device.gate[1] + self.gate_bar)
            vias = [self.on(p.x + (s[0] + s[2]) / 2) for s in p.device.stripes]
            gate = [(p.x + p.device.gate[0], p.x + p.device.gate[2])]
            bars.append(Bar(p.gate, "m1", p.slot[0], p.slot[1], self.on((g0 + g1) / 2), p.row, {p.column},
                            contacts=gate))
            bars.append(Bar(p.drain, "m2", p.slot[0], p.slot[1], near, p.row, {p.column},
                            contacts=[(x - self.strap_end, x + self.strap_end) for x in vias[::2]]))
            if p.row == "M":
                far = self.on(near + p.outward * self.bar_pitch)
                bars.append(Bar(p.source, "m2", p.slot[0], p.slot[1], far, p.row, {p.column},
                                contacts=[(x - self.strap_end, x + self.strap_end) for x in vias[1::2]]))

        # Neighbouring straps of one net at one height become one, unless another strap lies between them
        merged = []
        for layer in ("m1", "m2"):
            level = sorted((b for b in bars if b.layer == layer), key=lambda b: (b.y, b.x0))
            reach = (self.gate_bar if layer == "m1" else self.bar) + self.rules["m2_space"]
            for b in level:
                last = merged[-1] if merged else None
                if last and last.layer == layer and last.y == b.y and last.net == b.net and \
                        not any(abs(o.y - b.y) < reach and last.x1 <= o.x0 < b.x0 for o in level):
                    last.x1 = max(last.x1, b.x1)
                    last.columns |= b.columns
                    last.contacts += b.contacts
                else:
                    merged.append(Bar(b.net, b.layer, b.x0, b.x1, b.y, b.row, set(b.columns), -1, list(b.contacts)))
        for i, b in enumerate(merged):
            b.group = i
        self.bars = merged

    # LANES

    def plan_lanes(self):
        """Choose the vertical third-metal lanes of each net in each column and the span each may use."""
        nets = {}
        for b in self.bars:
            if b.net in ("vdd", "vss"):
                continue
            nets.setdefault(b.net, []).append(b)
        wanted = {}
        for net, bars in nets.items():
            parent = {b.group: b.group for b in bars}

            def find(g):
                while parent[g] != g:
                    g = parent[g]
                return g

            lanes = []
            for c in range(self.columns):
                here = [b for b in bars if c in b.columns]
                for cluster in self.clusters(here, c):
                    if len(cluster) >= 2:
                        lanes.append((c, cluster))
                        for b in cluster[1:]:
                            parent[find(b.group)] = find(cluster[0].group)
            roots = {find(b.group) for b in bars}
            if len(roots) > 1:
                for root in roots:
                    if any(find(b.group) == root for _, here in lanes for b in here):
                        continue
                    member = min((b for b in bars if find(b.group) == root), key=lambda b: b.x0)
                    lanes.append((min(member.columns), [member]))
            for index, (c, here) in enumerate(lanes):
                lo, hi = self.column_span[c]
                for b in here:
                    lo, hi = max(lo, b.x0), min(hi, b.x1)
                wanted[(net, c, index)] = (here, lo + self.lane_margin, hi - self.lane_margin)
        self.wanted = wanted

    def clusters(self, bars, c):
        """Split the straps of one net in a column into the fewest groups whose common span holds a lane.

        The inner node of a stack of two row M devices is a drain strap on one and a source strap on the other, side
        by side with no common span. Each group gets a lane of its own and a fourth-metal track joins them.
        """
        lo, hi = self.column_span[c]
        spans = sorted(((min(hi, b.x1), max(lo, b.x0), b) for b in bars), key=lambda item: item[:2])
        groups = []
        for right, left, b in spans:
            if groups and max(groups[-1][1], left) + self.lane_margin <= groups[-1][0] - self.lane_margin:
                groups[-1][1] = max(groups[-1][1], left)
                groups[-1][2].append(b)
            else:
                groups.append([right, left, [b]])
        return [members for _, _, members in groups]

    def assign_lanes(self):
        """Earliest-deadline packing of lanes in each column; returns the columns that ran out of room."""
        self.lanes = {}
        short = set()
        for c in range(self.columns):
            items = sorted((hi, lo, key) for key, (_, lo, hi) in self.wanted.items() if key[1] == c)
            last = -math.inf
            for hi, lo, key in items:
                x = self.up(max(lo, last + self.lane_pitch))
                if x > hi + 1e-9:
                    short.add(c)
                    continue
                self.lanes[key] = x
                last = x
        return short

    def settle_lanes(self):
        """Slide the packed lanes of each column, in their packed order, toward their favourite spots."""
        for c in range(self.columns):
            order = [key for _, key in sorted((x, key) for key, x in self.lanes.items() if key[1] == c)]
            favourite = {key: self.favourite(key) for key in order}
            for _ in range(len(order)):
                for i, key in enumerate(order):
                    _, lo, hi = self.wanted[key]
                    if i > 0:
                        lo = max(lo, self.lanes[order[i - 1]] + self.lane_pitch)
                    if i + 1 < len(order):
                        hi = min(hi, self.lanes[order[i + 1]] - self.lane_pitch)
                    self.lanes[key] = min(max(favourite[key], self.up(lo)), self.down(hi))

    def favourite(self, key):
        """Spot where a lane adds least strap beyond its contacts, leaning toward the net's other columns."""
        net, column, _ = key
        bars, lo, hi = self.wanted[key]
        spans = [(min(x0 for x0, _ in b.contacts), max(x1 for _, x1 in b.contacts)) for b in bars if b.contacts]
        others = {k[1] for k in self.wanted if k[0] == net and k[1] != column}
        lean = 0
        if others and min(others) > column:
            lean = -1
        elif others and max(others) < column:
            lean = 1

        def cost(x):
            grow = sum(max(0.0, x0 - x + self.strap_end) + max(0.0, x + self.strap_end - x1) for x0, x1 in spans)
            return round(grow + lean * x, 6), x

        first, last = self.up(lo), self.down(hi)
        spots = [self.on(x) for x0, x1 in spans for x in (x0 + self.strap_end, x1 - self.strap_end)]
        return min([first, last] + [x for x in spots if first <= x <= last], key=cost)

    # TRACKS

    def assign_tracks(self):
        """Give each net with more than one lane a fourth-metal track, at the free level that costs least."""
        reach = {}
        for key, x in self.lanes.items():
            ys = [b.y for b in self.wanted[key][0]]
            reach.setdefault(key[0], []).append((x, min(ys), max(ys)))
        spans = sorted((min(x for x, _, _ in lanes), max(x for x, _, _ in lanes), net)
                       for net, lanes in reach.items() if len(lanes) > 1)
        low, high = self.rules["rail"] + self.track_pitch, self.vdd_rail - self.track_pitch
        count = int((high - low) / self.track_pitch)
        levels = [self.on(low + i * self.track_pitch) for i in range(count + 1)]
        taken = {}
        self.tracks = {}
        gap = self.track + self.rules["m4_space"]
        for x0, x1, net in spans:
            lanes = reach[net]
            middle = sum(y0 + y1 for _, y0, y1 in lanes) / (2 * len(lanes))

            # A track on the next level couples to this one along their overlap, which is charged like added lane
            def cost(y):
                stretch = sum(max(0.0, y0 - y, y - y1) for _, y0, y1 in lanes)
                beside = sum(max(0.0, min(x1, b) - max(x0, a)) for level in (y - self.track_pitch, y + self.track_pitch)
                             for a, b in taken.get(self.on(level), []))
                return round(stretch + beside, 4), abs(y - middle)

            for y in sorted(levels, key=cost):
                if all(x0 > b + gap or x1 < a - gap for a, b in taken.get(y, [])):
                    taken.setdefault(y, []).append((x0, x1))
                    self.tracks[net] = (x0, x1, y)
                    break
            else:
                raise LayoutError(f"no room for a fourth-metal track of net {net}")

    # STRAP RUNS

    def cut_straps(self):
        """Cut every strap down to the runs of metal that tie its contacts to its lanes."""
        lanes = {b.group: [] for b in self.bars}
        for key, x in self.lanes.items():
            for b in self.wanted[key][0]:
                lanes[b.group].append(x)
        pieces = []
        for b in self.bars:
            for x0, x1 in self.strap_runs(b, lanes[b.group]):
                pieces.append(Bar(b.net, b.layer, max(b.x0, self.on(x0)), min(b.x1, self.on(x1)), b.y, b.row,
                                  set(b.columns), b.group, b.contacts))
        self.bars = pieces

    def strap_runs(self, bar, lanes):
        """Runs that keep every contact joined to a lane; a strap with no lane stays whole across its contacts.

        Between two lanes of one strap the widest gap is left open, since every lane of a net meets its track.
        """
        islands = []
        spans = sorted([(lo, hi, False) for lo, hi in bar.contacts] +
                       [(x - self.strap_end, x + self.strap_end, True) for x in lanes])
        for lo, hi, lane in spans:
            if islands and lo - islands[-1][1] < self.rules[f"{bar.layer}_space"]:
                islands[-1][1] = max(islands[-1][1], hi)
                islands[-1][2] = islands[-1][2] or lane
            else:
                islands.append([lo, hi, lane])

        anchors = [i for i, island in enumerate(islands) if island[2]]
        opened = {max(range(left, right), key=lambda i: islands[i + 1][0] - islands[i][1])
                  for left, right in zip(anchors, anchors[1:])}
        runs = [islands[0][:2]]
        for i in range(1, len(islands)):
            if i - 1 in opened:
                runs.append(islands[i][:2])
            else:
                runs[-1][1] = islands[i][1]
        return runs

    def build(self):
        self.place_rows()
        extra = [0.0] * self.columns
        for _ in range(40):
            self.place_columns(extra)
            self.make_bars()
            self.plan_lanes()
            short = self.assign_lanes()
            if not short:
                break
            for c in short:
                extra[c] += self.lane_pitch
        else:
            raise LayoutError("lanes do not fit in the columns")
        self.settle_lanes()
        self.assign_tracks()
        self.cut_straps()


# DRAWING

class Canvas:
    def __init__(self, layout, cell, kit):
        self.layout = layout
        self.cell = cell
        self.on = lambda value: snap(value, KITS[kit]["rules"]["grid"])
        self.layers = {name: layout.layer(*number) for name, number in KITS[kit]["layers"].items()}
        self.texts = {name: layout.layer(*number) for name, number in KITS[kit]["labels"].items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layers[layer]).insert(
            kdb.DBox(self.on(min(x0, x1)), self.on(min(y0, y1)), self.on(max(x0, x1)), self.on(max(y0, y1))))

    def square(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.texts[layer]).insert(kdb.DText(text, kdb.DTrans(self.on(x), self.on(y))))


def draw(placer, layout, kit):
    r = placer.rules
    top = layout.create_cell("vco")
    canvas = Canvas(layout, top, kit)
    rail = r["rail"]

    # DEVICES
    for p in placer.placed:
        trans = kdb.DTrans(kdb.DTrans.M0 if p.mirror else kdb.DTrans.R0, kdb.DVector(p.x, p.y))
        top.insert(kdb.DCellInstArray(p.device.cell, trans))

    # SOURCE AND DRAIN STRIPS
    for p in placer.placed:
        near = placer.on(p.bar_end + p.outward * placer.bar_offset)
        far = placer.on(near + p.outward * placer.bar_pitch)
        end = p.bar_end
        # Even strips are drains and odd ones sources, as the generator alternates them from the left
        for i, s in enumerate(p.device.stripes):
            x0, x1 = s[0] + p.x, s[2] + p.x
            if i % 2 == 0:
                reach = near
            elif p.row == "N":
                reach = rail / 2
            elif p.row == "P":
                reach = placer.vdd_rail + rail / 2
            else:
                reach = far
            canvas.box("m1", x0, end, x1, reach)
            if i % 2 == 0 or p.row == "M":
                canvas.square("m1", (x0 + x1) / 2, reach, *placer.pad1)
                canvas.square("via1", (x0 + x1) / 2, reach, r["via1"])

    # STRAPS
    for b in placer.bars:
        height = placer.gate_bar if b.layer == "m1" else placer.bar
        canvas.box(b.layer, b.x0, b.y - height / 2, b.x1, b.y + height / 2)

    # LANES
    for key, x in placer.lanes.items():
        net = key[0]
        ys = []
        for bar in placer.wanted[key][0]:
            if bar.layer == "m1":
                canvas.square("via1", x, bar.y, r["via1"])
                canvas.square("m2", x, bar.y, placer.pad2)
            canvas.square("via2", x, bar.y, r["via2"])
            ys.append(bar.y)
        if net in placer.tracks:
            y = placer.tracks[net][2]
            canvas.square("via3", x, y, r["via3"])
            ys.append(y)
        y0, y1 = min(ys) - placer.lane / 2, max(ys) + placer.lane / 2
        y1 = max(y1, y0 + placer.up(r["m3_area"] / placer.lane))
        canvas.box("m3", x - placer.lane / 2, y0, x + placer.lane / 2, y1)

    # TRACKS
    for net, (x0, x1, y) in placer.tracks.items():
        canvas.box("m4", x0 - placer.track / 2, y - placer.track / 2, x1 + placer.track / 2, y + placer.track / 2)

    # RAILS AND TIES
    width = placer.width
    canvas.box("m1", 0, 0, width, rail)
    canvas.box("m1", 0, placer.vdd_rail, width, placer.height)
    tap = placer.tap
    inset = placer.edge
    for y, implant in ((rail / 2, "pplus"), (placer.vdd_rail + rail / 2, "nplus")):
        canvas.box("tap", inset, y - tap / 2, width - inset, y + tap / 2)
        canvas.box("li", inset, y - tap / 2, width - inset, y + tap / 2)
        grow = r["implant_tap"]
        canvas.box(implant, inset - grow, y - tap / 2 - grow, width - inset + grow, y + tap / 2 + grow)
        pitch = max(r["licon"] + r["licon_space"], r["mcon"] + r["mcon_space"])
        count = int((width - 2 * inset - 2 * r["tap_licon"] - r["licon"]) / pitch) + 1
        start = placer.on((width - (count - 1) * pitch) / 2)
        for i in range(count):
            cx = start + i * pitch
            canvas.square("licon", cx, y, r["licon"])
            canvas.square("mcon", cx, y, r["mcon"])
    for box in placer.wells():
        canvas.box("nwell", *box)

    # LABELS
    canvas.label("m1", "vss", width / 2, rail / 2)
    canvas.label("m1", "vdd", width / 2, placer.vdd_rail + rail / 2)
    for net in PORTS + PROBES:
        if net in ("vdd", "vss"):
            continue
        spot = label_spot(placer, net)
        if spot is None:
            raise LayoutError(f"net {net} has no metal to carry its label")
        canvas.label(spot[0], net, spot[1], spot[2])
    return top


def label_spot(placer, net):
    if net in placer.tracks:
        x0, x1, y = placer.tracks[net]
        return ("m4", (x0 + x1) / 2, y)
    for key, x in sorted(placer.lanes.items(), key=lambda item: -item[0][1]):
        if key[0] == net:
            bar = placer.wanted[key][0][0]
            return ("m3", x, bar.y)
    for b in placer.bars:
        if b.net == net:
            return (b.layer, (b.x0 + b.x1) / 2, b.y)
    return None


# COMMAND

def build(kit, sizes_path, out, root):
    if kit not in KITS:
        raise LayoutError(f"unknown kit {kit!r}; the placer knows {', '.join(sorted(KITS))}")
    sizes = read_sizes(sizes_path, kit)
    folder = out.parent / "devices"
    paths = draw_devices(kit, sizes, folder, root)

    layout = kdb.Layout()
    layout.dbu = 0.001
    devices = {name: load_device(layout, kit, name, path, sizes[name]) for name, path in paths.items()}
    placer = Placer(kit, devices)
    placer.build()
    top = draw(placer, layout, kit)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return top.dbbox()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eggtimer.layout", description="Draw the VCO layout of a kit.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--sizes", help="sizes file (default designs/KIT/vco.sizes.toml)")
    parser.add_argument("--out", help="GDS to write (default build/KIT/vco.gds)")
    args = parser.parse_args(argv)
    root = Path.cwd()
    sizes = Path(args.sizes or f"designs/{args.kit}/vco.sizes.toml")
    out = Path(args.out or f"build/{args.kit}/vco.gds")
    try:
        frame = build(args.kit, sizes, out, root)
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    print(f"layout: wrote {out}, cell vco, {frame.width():.2f} x {frame.height():.2f} um, "
          f"{frame.width() * frame.height():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
