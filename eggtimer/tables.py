import argparse
import hashlib
import json
import math
import os
import re
import sys
import time
import tomllib
import zipfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from spicelib import RawRead

from eggtimer import spice

FORMAT = 3
DEVICES = ("nmos", "pmos")
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdg", "cdd", "cdb")
AXES = ("l", "w", "vgs", "vds", "vsb")
UNITS = {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "vth": "V", "cgg": "F", "cgs": "F", "cgd": "F", "cdg": "F",
         "cdd": "F", "cdb": "F", "l": "um", "w": "um", "vgs": "V", "vds": "V", "vsb": "V"}
VGS_STEP = 0.01
VSB_STEP = 0.1
VDS_FIRST = 0.01
VDS_POINTS = 10
VDS_DIGITS = 4
GRID_TOLERANCE = 1e-6
CHARGE_VARIABLES = ("cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb", "csg", "csd", "css", "csb", "cgso", "cgdo",
                    "cgbo", "capbd", "capbs")
INNER_VARIABLES = ("vgs", "vds", "gm", "gds", "gmbs") + CHARGE_VARIABLES


class TableError(Exception):
    pass


# KITS

@dataclass(frozen=True)
class Kit:
    name: str
    limits_kit: str
    library: str
    section: str
    models: dict
    instance: str
    parameters: str
    lengths: tuple
    widths: tuple
    finger: float
    osdi: tuple
    quantities: dict
    internal: tuple


# Every quantity is what the device shows at its terminals: cgg, cgs, cgd, cdd and cdb are the capacitances that an
# AC analysis sees with the other terminals held. PSP's are sums of its operating-point variables, since it leaves
# the overlap and junction terms out of its intrinsic ones. BSIM4 reports everything between the inner nodes inside
# its diffusion resistors, so on SKY130 the listed variables are read and the terminal values are worked out by
# through_diffusion from the variables named in internal.
KITS = {
    "sky130": Kit(
        name="sky130",
        limits_kit="sky130",
        library="sky130A/libs.tech/combined/sky130.lib.spice",
        section="{process}",
        models={"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"},
        instance="@m.{name}.m{model}[{variable}]",
        # Diffusion as the kit's xschem symbol writes it for one finger, so that a table device carries the
        # junction capacitance and the diffusion resistance of a schematic device.
        parameters="w={w:g} l={l:g} nf=1 ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} "
                   "nrd={squares:g} nrs={squares:g}",
        lengths=(0.15, 0.3, 0.5, 1.0, 2.0, 4.0, 8.0),
        widths=(0.42, 1.0, 2.0, 3.0),
        finger=1.0,
        osdi=(),
        quantities={
            "id": (("+", "id"),),
            "vth": (("+", "vth"),),
        },
        internal=INNER_VARIABLES,
    ),
    "sg13g2": Kit(
        name="sg13g2",
        limits_kit="ihp-sg13g2",
        library="ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
        section="mos_{process}",
        models={"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"},
        instance="@n.{name}.n{model}[{variable}]",
        parameters="w={w:g}u l={l:g}u ng=1",
        lengths=(0.13, 0.3, 0.5, 1.0, 2.0, 4.0, 8.0),
        widths=(0.3, 1.0, 2.0, 4.0),
        finger=1.0,
        osdi=("ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi", "ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi"),
        quantities={
            "id": (("+", "ids"),),
            "gm": (("+", "gm"),),
            "gds": (("+", "gds"),),
            "gmb": (("+", "gmb"),),
            "vth": (("+", "vth"),),
            "cgg": (("+", "cgg"), ("+", "cgsol"), ("+", "cgdol")),
            "cgs": (("+", "cgs"), ("+", "cgsol")),
            "cgd": (("+", "cgd"), ("+", "cgdol")),
            "cdg": (("+", "cdg"), ("+", "cgdol")),
            "cdd": (("+", "cdd"), ("+", "cgdol"), ("+", "cjd")),
            "cdb": (("+", "cdb"), ("+", "cjd")),
        },
        internal=(),
    ),
}


def kit_for(name):
    if name not in KITS:
        raise TableError(f"unknown kit '{name}'; tables are built for: {', '.join(sorted(KITS))}")
    return KITS[name]


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise TableError("PDK_ROOT is not set; the models are read from it")
    return Path(root)


def corners(kit, root="."):
    path = Path(root) / "signoff" / f"vco_{kit.name}.limits.toml"
    if not path.is_file():
        raise TableError(f"{path}: limits file not found")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not a readable TOML file ({error})") from None
    if limits.get("kit") != kit.limits_kit:
        raise TableError(f"{path}: written for kit '{limits.get('kit')}', not {kit.limits_kit}")
    found = limits.get("corner") or []
    if not found:
        raise TableError(f"{path}: no [[corner]] table")
    for corner in found:
        if not {"name", "process", "vdd", "temp"} <= corner.keys():
            raise TableError(f"{path}: corner {corner.get('name', '?')} lacks name, process, vdd or temp")
    return found


# GRID

def grid(kit, vdd):
    """VDS starts at 0 V and then grows geometrically from 10 mV, so that a tail in deep triode sits between close
    points and the lookup reaches zero current."""
    vgs_count = round(vdd / VGS_STEP) + 1
    vsb_count = math.ceil(vdd / VSB_STEP - 1e-9) + 1
    return {
        "l": list(kit.lengths),
        "w": list(kit.widths),
        "vgs": [round(index * VGS_STEP, 6) for index in range(vgs_count)],
        "vds": [0.0] + [round(float(value), VDS_DIGITS) for value in np.geomspace(VDS_FIRST, vdd, VDS_POINTS)],
        "vsb": [round(index * VSB_STEP, 6) for index in range(vsb_count)],
    }


def device_names(kit):
    """Instance name, device and axis indices of each table device."""
    names = []
    for device in DEVICES:
        for length_index in range(len(kit.lengths)):
            for width_index in range(len(kit.widths)):
                names.append((f"x{device[0]}{length_index}{width_index}", device, length_index, width_index))
    return names


# MODEL FILES

def model_files(library, section):
    """The library and every file that its section includes, in the order that ngspice reads them."""
    seen = []

    def walk(path, section):
        path = Path(path).resolve()
        if not path.is_file():
            raise TableError(f"{path}: model file not found")
        if (path, section) in seen:
            return
        seen.append((path, section))
        inside = section is None
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if section is not None and keyword == ".lib" and len(words) == 2:
                inside = words[1].lower() == section.lower()
                continue
            if section is not None and keyword == ".endl":
                inside = False
                continue
            if not inside:
                continue
            if keyword in (".include", ".inc") and len(words) >= 2:
                walk(path.parent / words[1].strip("'\""), None)
            elif keyword == ".lib" and len(words) >= 3:
                walk(path.parent / words[1].strip("'\""), words[2])

    walk(library, section)
    return [path for path, _ in dict.fromkeys(seen)]


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# DECK

def library_line(kit, process):
    """The .lib line of the kit's models for one process corner."""
    library = pdk_root() / kit.library
    if not library.is_file():
        raise TableError(f"{library}: model library not found")
    return f".lib {library} {kit.section.format(process=process)}"


def deck(kit, corner, axes):
    lines = [f"* device tables {kit.name} {corner['name']}", library_line(kit, corner["process"]),
             f".temp {corner['temp']}",
             "vg g 0 0", f"vd d 0 {axes['vds'][0]}", "vb b 0 0",
             "* The PMOS sees the same magnitudes with every sign turned.",
             "egp gp 0 g 0 -1", "edp dp 0 d 0 -1", "ebp bp 0 b 0 -1"]
    for name, device, length_index, width_index in device_names(kit):
        length, width = kit.lengths[length_index], kit.widths[width_index]
        nodes = "d g 0 b" if device == "nmos" else "dp gp 0 bp"
        lines.append(f"{name} {nodes} {kit.models[device]} {device_parameters(kit, width, length)}")
    saves = ["v(b)", "v(d)"]
    for name, device, _, _ in device_names(kit):
        for variable in model_variables(kit):
            saves.append(kit.instance.format(name=name, model=kit.models[device], variable=variable))
    lines.append(".control")
    lines += ["set filetype=binary"] + [f"save {' '.join(saves[index:index + 8])}" for index in range(0, len(saves), 8)]
    vgs_stop, vsb_stop = axes["vgs"][-1], axes["vsb"][-1]
    for index, vds in enumerate(axes["vds"]):
        lines += [f"alter vd dc={vds:.6f}",
                  f"dc vg 0 {vgs_stop:.6f} {VGS_STEP:.6f} vb 0 {-vsb_stop:.6f} {-VSB_STEP:.6f}",
                  f"write vds{index}.raw", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_parameters(kit, width, length):
    return kit.parameters.format(w=width, l=length, area=round(width * 0.29, 6), perimeter=round(2 * (width + 0.29), 6),
                                 squares=round(0.29 / width, 6))


def init_lines(kit):
    root = pdk_root()
    lines = ["set ngbehavior=hsa", "set ng_nomodcheck"]
    for path in kit.osdi:
        if not (root / path).is_file():
            raise TableError(f"{root / path}: compiled model not found")
        lines.append(f"osdi '{root / path}'")
    return tuple(lines)


# READING THE RUN

def read_sweep(path, kit, axes, vds):
    """The model variables of one VDS plot, keyed by instance and variable, each shaped (VGS, VSB)."""
    if not Path(path).is_file():
        raise TableError(f"{path}: ngspice wrote no results")
    try:
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
    except Exception as error:
        raise TableError(f"{path}: unreadable raw file ({error})") from None
    traces = {}
    for name in raw.get_trace_names():
        key = re.sub(r"^[iv]\((.*)\)$", r"\1", name.lower())
        traces[key] = np.array(raw.get_trace(name).get_wave(), dtype=float)
    shape = (len(axes["vsb"]), len(axes["vgs"]))
    expected = {"v-sweep": np.tile(axes["vgs"], shape[0]), "b": -np.repeat(axes["vsb"], shape[1]),
                "d": np.full(shape[0] * shape[1], vds)}
    for key, values in expected.items():
        found = traces.get(key)
        if found is None or found.shape != values.shape or np.max(np.abs(found - values)) > GRID_TOLERANCE:
            count = "missing" if found is None else f"{found.size} points"
            raise TableError(f"{path}: sweep of {key} does not match the grid ({count}, {values.size} expected)")
    variables = {}
    for name, device, _, _ in device_names(kit):
        for variable in model_variables(kit):
            key = kit.instance.format(name=name, model=kit.models[device], variable=variable).lower()
            if key not in traces:
                raise TableError(f"{path}: no trace {key}")
            values = traces[key]
            if values.size != shape[0] * shape[1]:
                raise TableError(f"{path}: trace {key} has {values.size} points, {shape[0] * shape[1]} expected")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{path}: trace {key} holds values that are not finite")
            variables[name, variable] = values.reshape(shape).T
    return variables


def model_variables(kit):
    return sorted({term for terms in kit.quantities.values() for _, term in terms} | set(kit.internal))


def resistances(sweep, name, vgs, vds):
    """Source and drain diffusion resistances of one BSIM4 device, from the drops between its outer and inner nodes
    at the points of most current, where the drops stand well above ngspice's voltage tolerance."""
    current = sweep[name, "id"]
    strong = current > 0.1 * current.max()
    source = (vgs[:, None] - sweep[name, "vgs"])[strong] / current[strong]
    drain = (vds - sweep[name, "vds"])[strong] / current[strong] - source
    return float(np.median(source)), float(np.median(drain))


def through_diffusion(inner, sweep, name, source, drain):
    """Terminal values of a BSIM4 device whose source and drain diffusion resistors sit outside its inner nodes.

    The device's conductances and capacitances between its inner nodes, and the two resistors, make a network of
    six nodes. Removing the inner drain and source leaves the admittance Y(s) = A + s B of the four terminals, with
    A and B taken exactly at s = 0.
    """
    value = {variable: sweep[name, variable] for variable in INNER_VARIABLES}
    gm, gds, gmb = value["gm"], value["gds"], value["gmbs"]
    zero = np.zeros_like(gm)

    # inner nodes g, d', s', b as charge derivatives dQi/dVj, overlaps and junctions included
    gate = [value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"], value["cgd"] - value["cgdo"],
            value["cgs"] - value["cgso"], value["cgb"] - value["cgbo"]]
    drain_row = [value["cdg"] - value["cgdo"], value["cdd"] + value["cgdo"] + value["capbd"], value["cds"],
                 value["cdb"] - value["capbd"]]
    source_row = [value["csg"] - value["cgso"], value["csd"], value["css"] + value["cgso"] + value["capbs"],
                  value["csb"] - value["capbs"]]
    bulk = [-(gate[column] + drain_row[column] + source_row[column]) for column in range(4)]
    channel = [gm, gds, -(gm + gds + gmb), gmb]
    inner_c = np.stack([np.stack(row, axis=-1) for row in (gate, drain_row, source_row, bulk)], axis=-2)
    inner_g = np.stack([np.stack(row, axis=-1) for row in
                        ([zero] * 4, channel, [-term for term in channel], [zero] * 4)], axis=-2)

    # terminals g, d, s, b then inner d', s'
    places = [0, 4, 5, 3]
    shape = gm.shape + (6, 6)
    conductance, capacitance = np.zeros(shape), np.zeros(shape)
    for row in range(4):
        for column in range(4):
            conductance[..., places[row], places[column]] += inner_g[..., row, column]
            capacitance[..., places[row], places[column]] += inner_c[..., row, column]
    for outer, inner_node, resistance in ((1, 4, drain), (2, 5, source)):
        link = 1 / max(resistance, 1e-3)
        conductance[..., outer, outer] += link
        conductance[..., inner_node, inner_node] += link
        conductance[..., outer, inner_node] -= link
        conductance[..., inner_node, outer] -= link

    a_oo, a_oi, a_io, a_ii = (conductance[..., :4, :4], conductance[..., :4, 4:], conductance[..., 4:, :4],
                              conductance[..., 4:, 4:])
    b_oo, b_oi, b_io, b_ii = (capacitance[..., :4, :4], capacitance[..., :4, 4:], capacitance[..., 4:, :4],
                              capacitance[..., 4:, 4:])
    solve = np.linalg.inv(a_ii)
    left, right = a_oi @ solve, solve @ a_io
    terminal_g = a_oo - a_oi @ right
    terminal_c = b_oo - b_oi @ right - left @ b_io + left @ b_ii @ right

    terminal = dict(inner)
    terminal.update({
        "gm": terminal_g[..., 1, 0],
        "gds": terminal_g[..., 1, 1],
        "gmb": terminal_g[..., 1, 3],
        "cgg": terminal_c[..., 0, 0],
        "cgs": -terminal_c[..., 0, 2],
        "cgd": -terminal_c[..., 0, 1],
        "cdg": -terminal_c[..., 1, 0],
        "cdd": terminal_c[..., 1, 1],
        "cdb": -terminal_c[..., 1, 3],
    })
    return terminal


def compose(kit, axes, sweeps):
    shape = tuple(len(axes[axis]) for axis in AXES)
    arrays = {f"{device}_{quantity}": np.zeros(shape) for device in DEVICES for quantity in QUANTITIES}
    vgs = np.asarray(axes["vgs"], dtype=float)
    for name, device, length_index, width_index in device_names(kit):
        # No current flows at VDS = 0, so the resistances are read once from the plot of the highest VDS.
        if kit.internal:
            source, drain = resistances(sweeps[-1], name, vgs, axes["vds"][-1])
        for vds_index, sweep in enumerate(sweeps):
            values = {quantity: sum((1 if sign == "+" else -1) * sweep[name, term] for sign, term in terms)
                      for quantity, terms in kit.quantities.items()}
            if kit.internal:
                values = through_diffusion(values, sweep, name, source, drain)
            missing = set(QUANTITIES) - set(values)
            if missing:
                raise TableError(f"kit {kit.name} yields no {', '.join(sorted(missing))}")
            for quantity, value in values.items():
                arrays[f"{device}_{quantity}"][length_index, width_index, :, vds_index, :] = value
    return arrays


# BUILDING

def table_path(kit_name, corner_name, root="."):
    return Path(root) / "build" / "tables" / kit_name / f"{corner_name}.npz"


def build_corner(kit_name, corner, root="."):
    kit = kit_for(kit_name)
    started = time.monotonic()
    axes = grid(kit, corner["vdd"])
    section = kit.section.format(process=corner["process"])
    library = pdk_root() / kit.library
    files = model_files(library, section) + [pdk_root() / path for path in kit.osdi]
    folder = Path(root) / "build" / "runs" / "tables" / kit.name / corner["name"]
    spice.simulate(init_lines(kit), deck(kit, corner, axes), folder)
    sweeps = [read_sweep(folder / f"vds{index}.raw", kit, axes, vds) for index, vds in enumerate(axes["vds"])]
    arrays = compose(kit, axes, sweeps)
    for index in range(len(axes["vds"])):
        (folder / f"vds{index}.raw").unlink()
    header = {
        "format": FORMAT,
        "kit": kit.name,
        "corner": {key: corner[key] for key in ("name", "process", "vdd", "temp")},
        "section": section,
        "models": [{"path": str(path.relative_to(pdk_root().resolve())) if path.is_relative_to(pdk_root().resolve())
                    else str(path), "sha256": digest(path)} for path in files],
        "devices": {device: kit.models[device] for device in DEVICES},
        "quantities": list(QUANTITIES),
        "axes": list(AXES),
        "grid": axes,
        "units": UNITS,
        "finger": kit.finger,
        "note": "magnitudes for both devices, one finger of width w, source at 0 V",
    }
    path = table_path(kit.name, corner["name"], root)
    write(path, header, arrays)
    return path, time.monotonic() - started


def write(path, header, arrays):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # Written without compression, which saves little on these arrays of doubles and slows the build.
    partial = path.with_suffix(".partial.npz")
    np.savez(partial, header=np.array(json.dumps(header)), **arrays)
    partial.replace(path)


def progress(done, total, label, width=30):
    filled = round(width * done / total)
    return f"[{'#' * filled}{'.' * (width - filled)}] {done}/{total} {label}"


def build(kit_name, corner_names=None, root=".", jobs=None):
    kit = kit_for(kit_name)
    chosen = corners(kit, root)
    if corner_names:
        known = {corner["name"] for corner in chosen}
        unknown = [name for name in corner_names if name not in known]
        if unknown:
            raise TableError(f"unknown corner {', '.join(unknown)}; {kit.name} has {', '.join(sorted(known))}")
        chosen = [corner for corner in chosen if corner["name"] in corner_names]
    jobs = jobs or len(os.sched_getaffinity(0))
    written = []
    with ProcessPoolExecutor(max_workers=min(jobs, len(chosen))) as pool:
        futures = {pool.submit(build_corner, kit.name, corner, root): corner["name"] for corner in chosen}
        for future in as_completed(futures):
            try:
                path, seconds = future.result()
            except (TableError, spice.SpiceError) as error:
                raise TableError(f"corner {futures[future]}: {error}") from None
            written.append(path)
            print(progress(len(written), len(chosen), f"{kit.name} {futures[future]} in {seconds:.0f} s"),
                  file=sys.stderr, flush=True)
    return sorted(written)


# LOOKUP

class Table:
    def __init__(self, header, arrays, source="table"):
        self.header = header
        self.arrays = arrays
        self.source = source
        self.axes = {axis: np.asarray(header["grid"][axis], dtype=float) for axis in AXES}
        self._interpolators = {}

    @classmethod
    def load(cls, path, kit=None, corner=None):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: table not found; build it with 'eggtimer tables --kit KIT'")
        try:
            with np.load(path, allow_pickle=False) as data:
                contents = {key: data[key] for key in data.files}
        except (zipfile.BadZipFile, EOFError, OSError, ValueError) as error:
            raise TableError(f"{path}: unreadable table, truncated or not an npz file ({error})") from None
        if "header" not in contents:
            raise TableError(f"{path}: no header")
        try:
            header = json.loads(str(contents.pop("header")))
        except json.JSONDecodeError as error:
            raise TableError(f"{path}: garbled header ({error})") from None
        check_header(header, path)
        if kit is not None and header["kit"] != kit:
            raise TableError(f"{path}: table of kit '{header['kit']}', not {kit}")
        if corner is not None and header["corner"]["name"] != corner:
            raise TableError(f"{path}: table of corner '{header['corner']['name']}', not {corner}")
        shape = tuple(len(header["grid"][axis]) for axis in AXES)
        arrays = {}
        for device in DEVICES:
            for quantity in QUANTITIES:
                key = f"{device}_{quantity}"
                if key not in contents:
                    raise TableError(f"{path}: no array {key}")
                if contents[key].shape != shape:
                    raise TableError(f"{path}: array {key} is {contents[key].shape}, the grid is {shape}")
                if not np.all(np.isfinite(contents[key])):
                    raise TableError(f"{path}: array {key} holds values that are not finite")
                arrays[key] = contents[key].astype(float)
        return cls(header, arrays, str(path))

    @property
    def kit(self):
        return self.header["kit"]

    @property
    def corner(self):
        return self.header["corner"]

    def on_grid(self, l, w):
        """Whether every length and finger width given is one of the grid's."""
        return bool(np.all(self.places("l", l) >= 0) and np.all(self.places("w", w) >= 0))

    def places(self, axis, values):
        """Index of each value on the L or W axis, -1 for a value that is not on it."""
        values = np.asarray(values, dtype=float)
        distance = np.abs(values[..., None] - self.axes[axis])
        found = distance <= GRID_TOLERANCE
        return np.where(found.any(axis=-1), np.argmax(found, axis=-1), -1)

    def __call__(self, device, quantity, l, w, vgs, vds, vsb=0.0):
        if device not in DEVICES:
            raise TableError(f"{self.source}: no device '{device}'; the table holds {', '.join(DEVICES)}")
        if quantity not in QUANTITIES:
            raise TableError(f"{self.source}: no quantity '{quantity}'; the table holds {', '.join(QUANTITIES)}")
        point = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (l, w, vgs, vds, vsb)))
        shape = point[0].shape
        point = [values.reshape(-1) for values in point]

        # length and finger width
        planes = []
        for axis, values, name in (("l", point[0], "length"), ("w", point[1], "finger width")):
            places = self.places(axis, values)
            if np.any(places < 0):
                bad = values[places < 0][0]
                listed = ", ".join(f"{value:g}" for value in self.axes[axis])
                raise TableError(f"{self.source}: {axis} = {bad:g} um is not a {name} of the grid ({listed}); "
                                 f"lookups do not interpolate in L or W")
            planes.append(places)

        # bias
        for axis, values in zip(AXES[2:], point[2:]):
            low, high = self.axes[axis][0], self.axes[axis][-1]
            outside = (values < low - GRID_TOLERANCE) | (values > high + GRID_TOLERANCE) | ~np.isfinite(values)
            if np.any(outside):
                bad = values[outside][0]
                raise TableError(f"{self.source}: {axis} = {bad:g} {UNITS[axis]} lies outside the grid "
                                 f"({low:g} to {high:g} {UNITS[axis]})")
        bias = np.stack([np.clip(values, self.axes[axis][0], self.axes[axis][-1])
                         for axis, values in zip(AXES[2:], point[2:])], axis=-1)

        result = np.empty(bias.shape[0])
        for length_index, width_index in set(zip(planes[0].tolist(), planes[1].tolist())):
            chosen = (planes[0] == length_index) & (planes[1] == width_index)
            result[chosen] = self.interpolator(device, quantity, length_index, width_index)(bias[chosen])
        result = result.reshape(shape)
        return float(result) if result.ndim == 0 else result

    def interpolator(self, device, quantity, length_index, width_index):
        key = (device, quantity, length_index, width_index)
        if key not in self._interpolators:
            plane = self.arrays[f"{device}_{quantity}"][length_index, width_index]
            self._interpolators[key] = RegularGridInterpolator([self.axes[axis] for axis in AXES[2:]], plane,
                                                               method="linear", bounds_error=False, fill_value=None)
        return self._interpolators[key]


def check_header(header, path):
    if not isinstance(header, dict):
        raise TableError(f"{path}: garbled header (not a table of keys)")
    missing = [key for key in ("format", "kit", "corner", "grid", "quantities", "axes") if key not in header]
    if missing:
        raise TableError(f"{path}: garbled header, no {', '.join(missing)}")
    if header["format"] != FORMAT:
        raise TableError(f"{path}: table format {header['format']}, this tool reads {FORMAT}; rebuild it with "
                         f"'eggtimer tables --kit {header['kit']}'")
    grid_axes = header["grid"]
    if not isinstance(grid_axes, dict) or any(axis not in grid_axes for axis in AXES):
        raise TableError(f"{path}: garbled header, the grid lacks one of {', '.join(AXES)}")
    for axis in AXES:
        values = np.asarray(grid_axes[axis], dtype=float)
        if values.ndim != 1 or values.size < 2 or np.any(np.diff(values) <= 0):
            raise TableError(f"{path}: garbled header, the {axis} axis is not rising with two points or more")
    if not isinstance(header["corner"], dict) or "name" not in header["corner"]:
        raise TableError(f"{path}: garbled header, the corner has no name")


def load(kit_name, corner_name, root="."):
    kit_for(kit_name)
    return Table.load(table_path(kit_name, corner_name, root), kit=kit_name, corner=corner_name)


# SHOW

def nearest(values, target):
    values = np.asarray(values, dtype=float)
    return float(values[np.argmin(np.abs(values - target))])


def curves(table, device, length, width, vgs, vds):
    current = table(device, "id", length, width, vgs, vds, 0.0)
    gm = table(device, "gm", length, width, vgs, vds, 0.0)
    return {"gm_id": np.divide(gm, current, out=np.full_like(gm, np.nan), where=current > 0),
            "vth": table(device, "vth", length, width, vgs, vds, 0.0),
            "cgg": table(device, "cgg", length, width, vgs, vds, 0.0) * 1e15}


def show(table, length=None, png=None, step=0.1):
    vdd = table.corner["vdd"]
    length = length if length is not None else table.axes["l"][0]
    width = table.header.get("finger", table.axes["w"][0])
    vds = nearest(table.axes["vds"], vdd / 2)
    vgs = np.round(np.arange(0.0, table.axes["vgs"][-1] + 1e-9, step), 6)
    lines = [f"{table.kit} {table.corner['name']}: L = {length:g} um, W = {width:g} um, VDS = {vds:.3g} V, VSB = 0 V",
             f"{'VGS':>6} {'nmos gm/ID':>11} {'vth':>7} {'cgg':>8} {'pmos gm/ID':>11} {'vth':>7} {'cgg':>8}",
             f"{'V':>6} {'1/V':>11} {'V':>7} {'fF':>8} {'1/V':>11} {'V':>7} {'fF':>8}"]
    printed = {device: curves(table, device, length, width, vgs, vds) for device in DEVICES}
    for index, value in enumerate(vgs):
        row = [f"{value:6.2f}"]
        for device in DEVICES:
            curve = printed[device]
            row += [f"{curve['gm_id'][index]:11.2f}", f"{curve['vth'][index]:7.3f}", f"{curve['cgg'][index]:8.3f}"]
        lines.append(" ".join(row))
    if png is not None:
        plotted = {device: curves(table, device, length, width, table.axes["vgs"], vds) for device in DEVICES}
        plot(table, table.axes["vgs"], plotted, length, width, vds, png)
    return "\n".join(lines)


def plot(table, vgs, plotted, length, width, vds, png):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, panels = pyplot.subplots(1, 3, figsize=(12, 3.6), constrained_layout=True)
    labels = (("gm_id", "gm/ID (1/V)"), ("vth", "vth (V)"), ("cgg", "cgg (fF)"))
    for panel, (key, label) in zip(panels, labels):
        for device in DEVICES:
            panel.plot(vgs, plotted[device][key], label=f"{table.header['devices'][device]}")
        panel.set_xlabel("|VGS| (V)")
        panel.set_ylabel(label)
        panel.grid(True, alpha=0.3)
    panels[0].legend(fontsize=8)
    figure.suptitle(f"{table.kit} {table.corner['name']}: L = {length:g} um, W = {width:g} um, "
                    f"|VDS| = {vds:.3g} V, VSB = 0 V", fontsize=10)
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=100)
    pyplot.close(figure)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="eggtimer tables",
        description="Sweep an NMOS and a PMOS of the kit in ngspice at each corner and write the device tables.")
    parser.add_argument("--kit", required=True, help="kit name: sky130 or sg13g2")
    parser.add_argument("--corner", action="append", help="one corner of the limits file (repeatable; default all)")
    parser.add_argument("--root", default=".", help="project root (default: current folder)")
    parser.add_argument("--jobs", type=int, help="parallel ngspice runs (default: one a core)")
    parser.add_argument("--show", action="store_true", help="print gm/ID, vth and cgg against VGS from a built table")
    parser.add_argument("--length", type=float, help="channel length in um for --show (default: the shortest)")
    parser.add_argument("--png", help="plot for --show (default: build/tables/KIT/CORNER.png)")
    args = parser.parse_args(argv)
    try:
        kit = kit_for(args.kit)
        if args.show:
            for corner in args.corner or ["tt"]:
                table = load(kit.name, corner, args.root)
                png = Path(args.png) if args.png else table_path(kit.name, corner, args.root).with_suffix(".png")
                print(show(table, args.length, png))
                print(f"wrote {png.as_posix()}")
            return 0
        started = time.monotonic()
        for path in build(kit.name, args.corner, args.root, args.jobs):
            print(f"wrote {path.as_posix()}")
        print(f"tables of {kit.name} built in {time.monotonic() - started:.0f} s")
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
