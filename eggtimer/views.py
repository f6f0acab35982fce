import argparse
import math
import os
import shlex
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"
GENERATOR = "eggtimer.views"
XSCHEM_VERSION = "3.4.7"


class ViewsError(Exception):
    pass


# KITS

@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    symbols: dict
    netlist_models: dict
    terminals: tuple
    prefix: str
    parameters: str

    @property
    def xschem_dir(self):
        return pdk_root() / self.pdk / "libs.tech" / "xschem"


# The terminals name the symbol pins of drain, gate, source and bulk. The parameter
# line is written into each device instance, with sizes in um.
KITS = {
    "sky130": Kit(
        name="sky130",
        pdk="sky130A",
        symbols={
            "nfet_01v8": ("n", "sky130_fd_pr/nfet_01v8.sym"),
            "pfet_01v8": ("p", "sky130_fd_pr/pfet_01v8.sym"),
        },
        netlist_models={
            "nfet_01v8": "sky130_fd_pr__nfet_01v8",
            "pfet_01v8": "sky130_fd_pr__pfet_01v8",
        },
        terminals=("D", "G", "S", "B"),
        prefix="x",
        parameters="W={w} L={l} nf={nf} mult=1 model={model} spiceprefix={prefix}",
    ),
}


def kit_for(name):
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise ViewsError(f"unknown kit '{name}'; the views are written for: {known}")
    return KITS[name]


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise ViewsError("PDK_ROOT is not set; the kit's xschem symbols are read from it")
    return Path(root)


# TOPOLOGY

@dataclass(frozen=True)
class Device:
    name: str
    size: str
    polarity: str
    nets: tuple
    column: int
    row: int


@dataclass(frozen=True)
class Block:
    name: str
    cell: str
    nets: tuple
    column: int


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    directions: tuple
    devices: tuple = ()
    blocks: tuple = ()


# Device nets are drain, gate, source and bulk; block nets follow the ports of the cell placed.
STAGE = Cell(
    name="vco_stage",
    ports=("inp", "inn", "outp", "outn", "vctrl", "vdd", "vss"),
    directions=("in", "in", "out", "out", "in", "inout", "inout"),
    devices=(
        Device("m1", "pair", "n", ("outn", "inp", "tail", "vss"), 0, 1),
        Device("m2", "pair", "n", ("outp", "inn", "tail", "vss"), 2, 1),
        Device("m3", "load", "p", ("outn", "outn", "vdd", "vdd"), 0, 0),
        Device("m4", "load", "p", ("outp", "outp", "vdd", "vdd"), 2, 0),
        Device("m5", "tail", "n", ("tail", "vctrl", "vss", "vss"), 1, 2),
    ),
)

BUFFER = Cell(
    name="vco_buffer",
    ports=("inp", "inn", "ibias", "vctrl", "clk", "vdd", "vss"),
    directions=("in", "in", "in", "in", "out", "inout", "inout"),
    devices=(
        Device("m1", "bias", "n", ("ibias", "ibias", "vss", "vss"), 0, 2),
        Device("m2", "buffer_tail", "n", ("tail", "ibias", "vss", "vss"), 1, 2),
        Device("m16", "buffer_follow", "n", ("tail", "vctrl", "vss", "vss"), 2, 2),
        Device("m3", "buffer_pair", "n", ("left", "inp", "tail", "vss"), 1, 1),
        Device("m4", "buffer_pair", "n", ("right", "inn", "tail", "vss"), 2, 1),
        Device("m5", "buffer_load", "p", ("left", "left", "vdd", "vdd"), 1, 0),
        Device("m6", "buffer_load", "p", ("right", "right", "vdd", "vdd"), 2, 0),
        Device("m7", "buffer_load", "p", ("amp", "left", "vdd", "vdd"), 4, 0),
        Device("m8", "buffer_load", "p", ("sink", "right", "vdd", "vdd"), 3, 0),
        Device("m9", "buffer_mirror", "n", ("sink", "sink", "vss", "vss"), 3, 2),
        Device("m10", "buffer_mirror", "n", ("amp", "sink", "vss", "vss"), 4, 2),
        Device("m11", "first_n", "n", ("mid", "amp", "starve", "vss"), 5, 1),
        Device("m12", "first_p", "p", ("mid", "amp", "vdd", "vdd"), 5, 0),
        Device("m15", "buffer_starve", "n", ("starve", "ibias", "vss", "vss"), 5, 2),
        Device("m17", "starve_follow", "n", ("starve", "vctrl", "vss", "vss"), 5, 3),
        Device("m13", "clock_n", "n", ("clk", "mid", "vss", "vss"), 6, 2),
        Device("m14", "clock_p", "p", ("clk", "mid", "vdd", "vdd"), 6, 0),
    ),
)

# A positive-edge flip-flop of six NAND gates, with D on its own qb, and an output inverter. Each stack lists its NMOS
# from the output down to vss in the order of the gate's inputs, then a PMOS for each input. Keep that order: the
# first input drives the device on the output, which keeps the charge of the inner node off the latch nodes.
DIVIDER = Cell(
    name="vco_divider",
    ports=("clk", "out", "vdd", "vss"),
    directions=("in", "out", "inout", "inout"),
    devices=(
        # x1 = nand(x2, x4)
        Device("m1", "nand_n", "n", ("x1", "x2", "stack1", "vss"), 0, 1),
        Device("m2", "nand_n", "n", ("stack1", "x4", "vss", "vss"), 0, 2),
        Device("m3", "nand_p", "p", ("x1", "x2", "vdd", "vdd"), 0, 0),
        Device("m4", "nand_p", "p", ("x1", "x4", "vdd", "vdd"), 1, 0),

        # x2 = nand(x1, clk)
        Device("m5", "nand_n", "n", ("x2", "x1", "stack2", "vss"), 2, 1),
        Device("m6", "nand_n", "n", ("stack2", "clk", "vss", "vss"), 2, 2),
        Device("m7", "nand_p", "p", ("x2", "x1", "vdd", "vdd"), 2, 0),
        Device("m8", "nand_p", "p", ("x2", "clk", "vdd", "vdd"), 3, 0),

        # x3 = nand(x4, x2, clk)
        Device("m9", "nand_n", "n", ("x3", "x4", "stack3_upper", "vss"), 4, 1),
        Device("m10", "nand_n", "n", ("stack3_upper", "x2", "stack3_lower", "vss"), 4, 2),
        Device("m11", "nand_n", "n", ("stack3_lower", "clk", "vss", "vss"), 4, 3),
        Device("m12", "nand_p", "p", ("x3", "x4", "vdd", "vdd"), 4, 0),
        Device("m13", "nand_p", "p", ("x3", "x2", "vdd", "vdd"), 5, 0),
        Device("m14", "nand_p", "p", ("x3", "clk", "vdd", "vdd"), 6, 0),

        # x4 = nand(x3, qb)
        Device("m15", "nand_n", "n", ("x4", "x3", "stack4", "vss"), 7, 1),
        Device("m16", "nand_n", "n", ("stack4", "qb", "vss", "vss"), 7, 2),
        Device("m17", "nand_p", "p", ("x4", "x3", "vdd", "vdd"), 7, 0),
        Device("m18", "nand_p", "p", ("x4", "qb", "vdd", "vdd"), 8, 0),

        # q = nand(qb, x2)
        Device("m19", "nand_n", "n", ("q", "qb", "stack5", "vss"), 9, 1),
        Device("m20", "nand_n", "n", ("stack5", "x2", "vss", "vss"), 9, 2),
        Device("m21", "nand_p", "p", ("q", "qb", "vdd", "vdd"), 9, 0),
        Device("m22", "nand_p", "p", ("q", "x2", "vdd", "vdd"), 10, 0),

        # qb = nand(q, x3)
        Device("m23", "nand_n", "n", ("qb", "q", "stack6", "vss"), 11, 1),
        Device("m24", "nand_n", "n", ("stack6", "x3", "vss", "vss"), 11, 2),
        Device("m25", "nand_p", "p", ("qb", "q", "vdd", "vdd"), 11, 0),
        Device("m26", "nand_p", "p", ("qb", "x3", "vdd", "vdd"), 12, 0),

        # out = not q
        Device("m27", "out_n", "n", ("out", "q", "vss", "vss"), 13, 1),
        Device("m28", "out_p", "p", ("out", "q", "vdd", "vdd"), 13, 0),
    ),
)

# The ring closes from the fifth stage to the first with its outputs crossed.
VCO = Cell(
    name="vco",
    ports=("vctrl", "ibias", "out", "vdd", "vss"),
    directions=("in", "in", "out", "inout", "inout"),
    blocks=(
        Block("x1", "vco_stage", ("s5n", "s5p", "s1p", "s1n", "vctrl", "vdd", "vss"), 0),
        Block("x2", "vco_stage", ("s1p", "s1n", "s2p", "s2n", "vctrl", "vdd", "vss"), 1),
        Block("x3", "vco_stage", ("s2p", "s2n", "s3p", "s3n", "vctrl", "vdd", "vss"), 2),
        Block("x4", "vco_stage", ("s3p", "s3n", "s4p", "s4n", "vctrl", "vdd", "vss"), 3),
        Block("x5", "vco_stage", ("s4p", "s4n", "s5p", "s5n", "vctrl", "vdd", "vss"), 4),
        Block("x6", "vco_buffer", ("s5p", "s5n", "ibias", "vctrl", "clk", "vdd", "vss"), 5),
        Block("x7", "vco_divider", ("clk", "out", "vdd", "vss"), 6),
    ),
)

CELLS = (STAGE, BUFFER, DIVIDER, VCO)
LEAF_CELLS = (STAGE, BUFFER, DIVIDER)
TOP = VCO


def sizes_path(kit):
    return Path("designs") / kit.name / "vco.sizes.toml"


def design_dir(kit):
    return Path("designs") / kit.name


def build_dir(kit):
    return Path("build") / kit.name


# SIZES

@dataclass(frozen=True)
class Size:
    name: str
    cell: str
    model: str
    w: float
    l: float
    nf: int


def load_sizes(path, kit):
    path = Path(path)
    if not path.is_file():
        raise ViewsError(f"{path}: sizes file not found")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ViewsError(f"{path}: not a readable TOML file ({error})") from None

    table = data.get("device")
    if not isinstance(table, dict) or not table:
        raise ViewsError(f"{path}: no [device.NAME] tables")
    if "kit" not in data:
        raise ViewsError(f"{path}: names no kit")
    if data["kit"] != kit.name:
        raise ViewsError(f"{path}: written for kit '{data['kit']}', not '{kit.name}'")

    used = {}
    for cell in LEAF_CELLS:
        for device in cell.devices:
            used.setdefault(device.size, (cell.name, device.polarity))

    missing = [name for name in used if name not in table]
    if missing:
        raise ViewsError(f"{path}: device {', '.join(missing)} missing")
    unknown = sorted(name for name in table if name not in used)
    if unknown:
        raise ViewsError(f"{path}: device {', '.join(unknown)} is used by no cell")

    sizes = {}
    for name, (cell, polarity) in used.items():
        sizes[name] = read_size(path, name, table[name], cell, polarity, kit)
    return sizes


def read_size(path, name, entry, cell, polarity, kit):
    where = f"{path}: [device.{name}]"
    if not isinstance(entry, dict):
        raise ViewsError(f"{where} is not a table")
    for key in ("cell", "model", "w", "l", "nf"):
        if key not in entry:
            raise ViewsError(f"{where} has no {key}")

    if entry["cell"] != cell:
        raise ViewsError(f"{where} says cell '{entry['cell']}', but the device is in {cell}")
    model = entry["model"]
    if not isinstance(model, str) or model not in kit.symbols:
        raise ViewsError(f"{where} has model '{model}', not a device of kit {kit.name}")
    if kit.symbols[model][0] != polarity:
        channel = {"n": "an n-channel", "p": "a p-channel"}[polarity]
        raise ViewsError(f"{where} needs {channel} device, not {model}")

    w, l, nf = entry["w"], entry["l"], entry["nf"]
    for key, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ViewsError(f"{where} {key} = {value!r} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise ViewsError(f"{where} {key} = {value!r} is not a positive size")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise ViewsError(f"{where} nf = {nf!r} is not a finger count")
    return Size(name, cell, model, float(w), float(l), nf)


# XSCHEM FILES

def read_objects(text):
    """Split an xschem file into (tag, fields, blocks) records."""
    objects = []
    index = 0
    while index < len(text):
        char = text[index]
        if char.isspace():
            index += 1
            continue
        tag = char
        index += 1
        needed = 2 if tag in "CT" else 1
        fields, blocks, token = [], [], ""
        while len(blocks) < needed:
            if index >= len(text):
                raise ViewsError(f"unterminated '{tag}' record in xschem file")
            char = text[index]
            if char == "{":
                if token:
                    fields.append(token)
                    token = ""
                block, index = read_block(text, index)
                blocks.append(block)
                continue
            if char.isspace():
                if token:
                    fields.append(token)
                    token = ""
            else:
                token += char
            index += 1
        objects.append((tag, fields, blocks))
    return objects


def read_block(text, start):
    depth, index, out = 0, start, []
    while index < len(text):
        char = text[index]
        if char == "\\" and index + 1 < len(text):
            out.append(text[index:index + 2])
            index += 2
            continue
        if char == "{":
            depth += 1
            if depth > 1:
                out.append(char)
        elif char == "}":
            depth -= 1
            if depth == 0:
                return "".join(out), index + 1
            out.append(char)
        else:
            out.append(char)
        index += 1
    raise ViewsError("unbalanced braces in xschem file")


def symbol_pins(path):
    """Pin names and centres of an xschem symbol, in the symbol's pin order."""
    path = Path(path)
    if not path.is_file():
        raise ViewsError(f"{path}: xschem symbol not found")
    return pins_in(path.read_text(), path)


def pins_in(text, where):
    pins = {}
    for tag, fields, blocks in read_objects(text):
        if tag != "B" or fields[0] != "5":
            continue
        try:
            x1, y1, x2, y2 = (float(value) for value in fields[1:5])
        except ValueError:
            raise ViewsError(f"{where}: unreadable pin box {' '.join(fields)}") from None
        name = property_value(blocks[0], "name")
        if name is None:
            raise ViewsError(f"{where}: pin box without a name")
        pins[name] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise ViewsError(f"{where}: symbol has no pins")
    return pins


def property_value(block, key):
    for token in block.split():
        name, _, value = token.partition("=")
        if name == key:
            return value
    return None


def number(value):
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


# PLACEMENT

DEVICE_PITCH = (200, 140)
BLOCK_PITCH = 320
PORT_X = -300
PORT_PITCH = 40


def labels_on(pins, origin, nets, where):
    """A net label on each pin, text turned away from the symbol."""
    out = []
    for pin, net in nets.items():
        if pin not in pins:
            raise ViewsError(f"{where}: no pin {pin}")
        px, py = pins[pin]
        out.append({
            "net": net, "x": number(origin[0] + px), "y": number(origin[1] + py),
            "flip": 1 if px > 0 else 0,
        })
    return out


def ports_of(cell, left):
    ports = []
    for index, (port, direction) in enumerate(zip(cell.ports, cell.directions)):
        symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
        ports.append({
            "name": f"p{index + 1}", "net": port, "symbol": symbol,
            "x": number(left), "y": number(index * PORT_PITCH),
        })
    return ports


def device_schematic(cell, kit, sizes):
    instances, labels = [], []
    for device in cell.devices:
        size = sizes[device.size]
        symbol = kit.symbols[size.model][1]
        pins = symbol_pins(kit.xschem_dir / symbol)
        x = device.column * DEVICE_PITCH[0]
        y = device.row * DEVICE_PITCH[1]
        parameters = kit.parameters.format(
            w=number(size.w), l=number(size.l), nf=size.nf, model=size.model, prefix=kit.prefix)
        instances.append({
            "symbol": symbol, "x": number(x), "y": number(y),
            "properties": f"name={device.name} {parameters}",
        })
        nets = dict(zip(kit.terminals, device.nets))
        labels += labels_on(pins, (x, y), nets, kit.xschem_dir / symbol)
    return instances, labels


def block_schematic(cell, symbols):
    instances, labels = [], []
    for block in cell.blocks:
        path, pins = symbols[block.cell]
        x = block.column * BLOCK_PITCH
        instances.append({
            "symbol": path.as_posix(), "x": number(x), "y": "0",
            "properties": f"name={block.name}",
        })
        ports = next(c.ports for c in CELLS if c.name == block.cell)
        labels += labels_on(pins, (x, 0), dict(zip(ports, block.nets)), path)
    return instances, labels


def symbol_drawing(cell):
    """Pins of a cell's symbol: inputs on the left, outputs on the right, supplies top and bottom."""
    left = [p for p, d in zip(cell.ports, cell.directions) if d == "in"]
    right = [p for p, d in zip(cell.ports, cell.directions) if d == "out"]
    top = -40
    bottom = 20 * max(len(left), len(right)) - 20
    pins = []
    for port, direction in zip(cell.ports, cell.directions):
        if direction == "in":
            y = top + 20 + 20 * left.index(port)
            pins.append(pin_shape(port, direction, (-80, y), (-60, y), (-55, y - 5), 0))
        elif direction == "out":
            y = top + 20 + 20 * right.index(port)
            pins.append(pin_shape(port, direction, (80, y), (60, y), (55, y - 5), 1))
        elif port == "vdd":
            pins.append(pin_shape(port, direction, (0, top - 20), (0, top), (5, top + 2), 0))
        else:
            pins.append(pin_shape(port, direction, (0, bottom + 20), (0, bottom), (5, bottom - 12), 0))
    return {
        "pins": pins,
        "box": {"x1": -60, "y1": top, "x2": 60, "y2": bottom},
        "symname": (10, bottom + 4),
        "name": (10, top - 24),
    }


def pin_shape(name, direction, end, inner, text, flip):
    x, y = end
    return {
        "name": name, "dir": direction,
        "x1": number(x - 2.5), "y1": number(y - 2.5), "x2": number(x + 2.5), "y2": number(y + 2.5),
        "line": tuple(number(v) for v in min(end, inner) + max(end, inner)),
        "text": tuple(number(v) for v in text), "flip": flip,
    }


# WRITING

def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
        autoescape=False,
        block_start_string="<%",
        block_end_string="%>",
        variable_start_string="<<",
        variable_end_string=">>",
        comment_start_string="<#",
        comment_end_string="#>",
    )


def header(kit):
    return (f"xschem version={XSCHEM_VERSION} file_version=1.2 "
            f"generated by {GENERATOR} from {sizes_path(kit).as_posix()}, do not edit")


def render_views(kit, sizes):
    """Text of every schematic and symbol, keyed by path relative to the project's root."""
    env = environment()
    folder = design_dir(kit)
    files = {}
    symbols = {}
    for cell in LEAF_CELLS:
        drawing = symbol_drawing(cell)
        path = folder / f"{cell.name}.sym"
        files[path] = env.get_template("block.sym.j2").render(
            header=header(kit), drawing=drawing)
        symbols[cell.name] = (path, pins_in(files[path], path))

    for cell in CELLS:
        if cell.devices:
            instances, labels = device_schematic(cell, kit, sizes)
        else:
            instances, labels = block_schematic(cell, symbols)
        for index, entry in enumerate(labels):
            entry["name"] = f"l{index + 1}"
        files[folder / f"{cell.name}.sch"] = env.get_template("cell.sch.j2").render(
            header=header(kit), instances=instances, labels=labels,
            ports=ports_of(cell, PORT_X))
    return files


def write_views(kit, root=".", sizes_file=None, out=None):
    """Write the views into designs/KIT, or into out under their own file names.

    The text is the same in both places, header and symbol paths included, so that the views in out can be compared
    byte for byte with the committed ones.
    """
    root = Path(root)
    sizes = load_sizes(root / (sizes_file or sizes_path(kit)), kit)
    files = render_views(kit, sizes)
    written = []
    for path, text in files.items():
        written.append(path if out is None else Path(out) / path.name)
        target = root / written[-1]
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
    return sorted(written), sizes


# NETLIST

def netlist_command(kit):
    rcfile = pdk_root() / kit.pdk / "libs.tech" / "xschem" / "xschemrc"

    # Without top_is_subckt xschem writes the top cell's .subckt and .ends as comments.
    return [
        "xschem", "--rcfile", str(rcfile),
        "--tcl", "set top_is_subckt 1; set undo_type memory",
        "-n", "-s", "-q", "-x",
        "-o", build_dir(kit).as_posix(), "-N", "vco.spice",
        (design_dir(kit) / f"{TOP.name}.sch").as_posix(),
    ]


def write_netlist(kit, root="."):
    """Netlist the top schematic with xschem, in a settings folder of its own."""
    root = Path(root)
    netlist = root / build_dir(kit) / "vco.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.unlink(missing_ok=True)

    # xschem keeps its settings under HOME. A fresh one for each run keeps a user's ~/.xschem
    # out of the netlist and lets runs go side by side. The symbol paths in the top schematic
    # are relative to the project root, so xschem runs there.
    command = netlist_command(kit)
    with tempfile.TemporaryDirectory(prefix="xschem-home-") as home:
        (Path(home) / ".xschem").mkdir()
        env = dict(os.environ, HOME=home, PDK=kit.pdk)
        env.pop("XSCHEM_USER_LIBRARY_PATH", None)
        try:
            result = subprocess.run(command, cwd=root, env=env, capture_output=True,
                                    text=True, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise ViewsError("xschem not found on PATH") from None
    if result.returncode != 0:
        raise ViewsError(f"xschem exited with {result.returncode}\n{result.stdout}{result.stderr}")
    return netlist


def read_netlist(path):
    """Subcircuits of a SPICE netlist as {name: (ports, {instance: (nodes, model, parameters)})}."""
    path = Path(path)
    if not path.is_file():
        raise ViewsError(f"{path}: netlist was not written")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells, current = {}, None
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        try:
            tokens = shlex.split(text, posix=True)
        except ValueError:
            raise ViewsError(f"{path}: unreadable line: {text}") from None
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ViewsError(f"{path}: .subckt {tokens[1]} inside {current}")
            current = tokens[1].lower()
            ports = tuple(t.lower() for t in tokens[2:] if "=" not in t)
            if current in cells:
                raise ViewsError(f"{path}: subcircuit {current} defined twice")
            cells[current] = (ports, {})
        elif keyword == ".ends":
            if current is None:
                raise ViewsError(f"{path}: .ends outside a subcircuit")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise ViewsError(f"{path}: element outside a subcircuit: {text}")
        else:
            words = [t for t in tokens[1:] if "=" not in t]
            parameters = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
            if len(words) < 2:
                raise ViewsError(f"{path}: element without nodes: {text}")
            instances = cells[current][1]
            name = keyword
            if name in instances:
                raise ViewsError(f"{path}: {name} twice in {current}")
            instances[name] = (tuple(w.lower() for w in words[:-1]), words[-1].lower(),
                               {k.lower(): v for k, v in parameters.items()})
    if current is not None:
        raise ViewsError(f"{path}: subcircuit {current} has no .ends")
    return cells


def check_netlist(path, kit, sizes):
    """Problems of the netlist against the topology and the sizes; empty when it matches."""
    path = Path(path)
    if not path.is_file():
        return [f"{path}: netlist was not written"]
    missing = [line.strip() for line in path.read_text().splitlines() if "IS MISSING" in line]
    if missing:
        return [f"{path}: {line}" for line in missing]

    cells = read_netlist(path)
    problems = []
    for cell in CELLS:
        if cell.name not in cells:
            problems.append(f"{path}: no subcircuit {cell.name}")
            continue
        ports, instances = cells[cell.name]
        if ports != cell.ports:
            problems.append(f"{path}: {cell.name} has ports {' '.join(ports)}, "
                            f"expected {' '.join(cell.ports)}")
        problems += check_instances(path, cell, instances, kit, sizes)
    return problems


def check_instances(path, cell, instances, kit, sizes):
    expected = {}
    for device in cell.devices:
        size = sizes[device.size]
        symbol = kit.xschem_dir / kit.symbols[size.model][1]
        on_pin = dict(zip(kit.terminals, device.nets))
        nets = tuple(on_pin.get(pin, "") for pin in symbol_pins(symbol))
        expected[kit.prefix + device.name] = (nets, kit.netlist_models[size.model], size)
    for block in cell.blocks:
        expected[block.name] = (block.nets, block.cell, None)

    problems = []
    where = f"{path}: {cell.name}"
    for name in sorted(set(instances) - set(expected)):
        problems.append(f"{where}: unexpected instance {name}")
    for name, (nets, model, size) in expected.items():
        if name not in instances:
            problems.append(f"{where}: no instance {name}")
            continue
        found_nets, found_model, parameters = instances[name]
        if found_nets != nets:
            problems.append(f"{where}: {name} on {' '.join(found_nets)}, expected {' '.join(nets)}")
        if found_model != model:
            problems.append(f"{where}: {name} is {found_model}, expected {model}")
        if size is not None:
            problems += check_size(where, name, parameters, size)
    return problems


def check_size(where, name, parameters, size):
    problems = []
    for key, value in (("w", size.w), ("l", size.l), ("nf", size.nf)):
        text = parameters.get(key)
        try:
            found = float(text)
        except (TypeError, ValueError):
            problems.append(f"{where}: {name} has {key}={text}, expected {number(value)}")
            continue
        if not math.isclose(found, value, rel_tol=1e-9, abs_tol=1e-12):
            problems.append(f"{where}: {name} has {key}={text}, expected {number(value)}")
    return problems


# COMMAND LINE

def build(kit_name, root=".", sizes_file=None, out=None):
    kit = kit_for(kit_name)
    written, sizes = write_views(kit, root, sizes_file, out)
    if out is not None:
        return written, None

    netlist = write_netlist(kit, root)
    problems = check_netlist(Path(root) / build_dir(kit) / "vco.spice", kit, sizes)
    if problems:
        raise ViewsError("netlist does not match the views:\n" + "\n".join(problems))
    return written, build_dir(kit) / netlist.name


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m eggtimer.views",
        description="Write the xschem schematics of the VCO and netlist them.")
    parser.add_argument("--kit", required=True, help="kit name, such as sky130")
    parser.add_argument("--root", default=".", help="project root (default: current folder)")
    parser.add_argument("--sizes", metavar="PATH",
                        help="sizes file, relative to the root (default: designs/KIT/vco.sizes.toml)")
    parser.add_argument("--out", metavar="DIR",
                        help="write the schematics and symbols into DIR, relative to the root, and make no netlist")
    args = parser.parse_args(argv)
    try:
        written, netlist = build(args.kit, args.root, args.sizes, args.out)
    except ViewsError as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path.as_posix()}")
    if netlist is not None:
        print(f"wrote {netlist.as_posix()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
