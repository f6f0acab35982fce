import argparse
import csv
import math
import os
import re
import shutil
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from eggtimer import views
from eggtimer.post import DIVIDE_RATIO

STAGES = 5
PREDICTION_POINTS = 10
F_LOW_MHZ = 5.0
F_HIGH_MHZ = 20.0
AC_HZ = 1e9
SETTLE_PERIODS = 6
MEASURED_PERIODS = 10
TIME_POINTS = 4000


class HandError(Exception):
    pass


# KITS

@dataclass(frozen=True)
class KitData:
    name: str
    library: str
    nmos: str
    pmos: str
    init: tuple
    junctions: str


KITS = {
    "sky130": KitData(
        name="sky130",
        library="sky130A/libs.tech/combined/sky130.lib.spice",
        nmos="sky130_fd_pr__nfet_01v8",
        pmos="sky130_fd_pr__pfet_01v8",
        init=("set ngbehavior=hsa", "set ng_nomodcheck"),
        # The diffusion areas and perimeters of the kit's xschem symbols, so that a ring netlisted here carries the
        # same junction capacitance as one netlisted by xschem.
        junctions=("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
                   "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'"),
    ),
}


def kit_data(name):
    if name not in KITS:
        raise HandError(f"unknown kit '{name}'; the hand calculation is written for: {', '.join(sorted(KITS))}")
    return KITS[name]


def design_dir(kit):
    return Path("designs") / kit.name


def read_toml(path, missing):
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path}: {missing}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise HandError(f"{path}: not a readable TOML file ({error})") from None


def corners(kit, root="."):
    path = Path(root) / "signoff" / f"vco_{kit.name}.limits.toml"
    found = read_toml(path, "limits file not found").get("corner")
    if not found:
        raise HandError(f"{path}: no [[corner]] table")
    for corner in found:
        if not {"name", "process", "vdd", "temp"} <= corner.keys():
            raise HandError(f"{path}: corner {corner.get('name', '?')} lacks name, process, vdd or temp")
    return found


# NETLISTS

def plain_netlist(kit_name, sizes):
    """A SPICE netlist of the VCO from the views' topology, for rings that get no schematic of their own."""
    kit = views.kit_for(kit_name)
    junctions = kit_data(kit_name).junctions
    lines = []
    for cell in views.CELLS:
        lines.append(f".subckt {cell.name} {' '.join(cell.ports)}")
        for device in cell.devices:
            size = sizes[device.size]
            lines.append(f"x{device.name} {' '.join(device.nets)} {kit.netlist_models[size.model]} "
                         f"W={size.w:g} L={size.l:g} nf={size.nf} {junctions}")
        for block in cell.blocks:
            lines.append(f"{block.name} {' '.join(block.nets)} {block.cell}")
        lines.append(".ends")
    return "\n".join(lines) + "\n"


# NGSPICE RUNS

def simulate(kit, deck, folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *kit.init]) + "\n")
    path = folder / "run.sp"
    path.write_text(deck)
    NGspiceSimulator.set_compatibility_mode("hsa")
    code = NGspiceSimulator.run(path.name, cwd=folder, exe_log=True)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    bad = [line for line in log.splitlines() if re.match(r"\s*(Error|Fatal)\b|.*simulation\(s\) aborted", line, re.I)]
    if code or bad:
        raise HandError(f"ngspice failed in {folder}: {bad[0].strip() if bad else f'exit code {code}'}")
    return folder


def model_library(kit):
    library = Path(os.environ.get("PDK_ROOT", "")) / kit.library
    if not library.is_file():
        raise HandError(f"{library}: model library not found (is PDK_ROOT set?)")
    return library


def header(kit, corner, netlist):
    return [f"* hand calculation at {corner['name']}", f".lib {model_library(kit)} {corner['process']}",
            f".temp {corner['temp']}", f".include {Path(netlist).resolve()}",
            "xdut vctrl ibias out vdd 0 vco", f"vsup vdd 0 {corner['vdd']}", "vctl vctrl 0 0",
            f"iref vdd ibias {{ibias}}"]


# CHAIN

def operating_points(kit, corner, netlist, vctrls, ibias_ua, folder):
    """Per control voltage and stage, the load's and the pair's gm, the tail's current and drain voltage, and the
    differential node capacitance; and the supply current of the still ring."""
    deck = header(kit, corner, netlist) + [f".param ibias={ibias_ua}u"]
    for stage in range(1, STAGES + 1):
        deck += [f"ipos{stage} 0 xdut.s{stage}p dc 0 ac 0", f"ineg{stage} 0 xdut.s{stage}n dc 0 ac 0"]
    deck += [".control"]
    for vctrl in vctrls:
        deck += [f"alter vctl dc={vctrl:.4f}", "op"]
        row = [f"{vctrl:.4f}", "$&vsup#branch"]
        for stage in range(1, STAGES + 1):
            load = f"@m.xdut.x{stage}.xm3.m{kit.pmos}"
            pair = f"@m.xdut.x{stage}.xm1.m{kit.nmos}"
            tail = f"@m.xdut.x{stage}.xm5.m{kit.nmos}"
            row += [f"$&{load}[gm]", f"$&{pair}[gm]", f"$&{tail}[id]", f"$&v(xdut.x{stage}.tail)"]
        deck.append(f"echo {' '.join(row)} >> op.txt")
        for stage in range(1, STAGES + 1):
            deck += [f"alter @ipos{stage}[acmag]=1", f"alter @ineg{stage}[acmag]=1", f"alter @ineg{stage}[acphase]=180",
                     f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                     f"let cnode = imag(1/v(xdut.s{stage}p))/(2*pi*{AC_HZ:g})",
                     f"echo {vctrl:.4f} {stage} $&cnode >> ac.txt",
                     f"alter @ipos{stage}[acmag]=0", f"alter @ineg{stage}[acmag]=0", "destroy all"]
    deck += ["quit", ".endc", ".end"]
    folder = simulate(kit, "\n".join(deck) + "\n", folder)
    op = read_rows(folder / "op.txt", 2 + 4 * STAGES, len(vctrls))
    ac = read_rows(folder / "ac.txt", 3, len(vctrls) * STAGES)
    points = []
    for index, row in enumerate(op):
        capacitance = [entry[2] for entry in ac[index * STAGES:(index + 1) * STAGES]]
        points.append({"vctrl": row[0], "supply": -row[1], "gm": row[2::4], "pair_gm": row[3::4], "tail": row[4::4],
                       "tail_v": row[5::4], "capacitance": capacitance})
    return points


def read_rows(path, width, count, first_word=False):
    """Rows of numbers that ngspice echoed; with first_word, each row starts with a word that is kept as it is."""
    if not Path(path).is_file():
        raise HandError(f"{path}: ngspice wrote no results")
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        head = words[:1] if first_word else []
        try:
            values = [float(word) for word in words[len(head):]]
        except ValueError:
            raise HandError(f"{path}: unreadable line '{line}'") from None
        if len(head) + len(values) != width or not all(map(math.isfinite, values)):
            raise HandError(f"{path}: line '{line}' has not {width} finite values")
        rows.append(head + values)
    if len(rows) != count:
        raise HandError(f"{path}: {len(rows)} rows where {count} were expected")
    return rows


def square_law_step():
    """The delay factor of a square-law diode load driven by a step, in terms of the balanced g_m.

    The outputs cross where tanh(x)(1 + x) = 1, at t = 2 x C/g_on, and g_on is sqrt(2) times the balanced g_m.
    """
    return math.sqrt(2) * brentq(lambda x: math.tanh(x) * (1 + x) - 1, 0.1, 2.0)


def frequency(point, crossing, wiring):
    """f = 1/(2 N t_d) with t_d = crossing C/g_m of each stage."""
    delay = 0.0
    for stage in range(STAGES):
        gm = point["gm"][stage]
        if gm <= 0:
            return 0.0
        capacitance = point["capacitance"][stage] + wiring[stage]
        delay += crossing * capacitance / gm
    return 1.0 / (2.0 * delay)


# WIRING ALLOWANCE

def ring_nets():
    return [f"s{stage}{side}" for stage in range(1, STAGES + 1) for side in "pn"]


def read_wiring(kit, root="."):
    path = Path(root) / design_dir(kit) / "vco.wiring.toml"
    data = read_toml(path, f"wiring allowance not found; run 'python3 -m eggtimer.hand wiring --kit {kit.name}'")
    nets = data.get("net_ff", {})
    missing = [net for net in ring_nets() if not isinstance(nets.get(net), (int, float))]
    if missing:
        raise HandError(f"{path}: no allowance for {', '.join(missing)}")
    # The differential node sees each side's wiring; the mean of the two is the per-node allowance.
    return [0.5e-15 * (nets[f"s{stage}p"] + nets[f"s{stage}n"]) for stage in range(1, STAGES + 1)]


def wiring_from_extraction(path):
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path}: extracted netlist not found; run 'signoff extract' first")
    text = re.sub(r"\n\+", " ", path.read_text())
    totals = dict.fromkeys(ring_nets(), 0.0)
    seen = False
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise HandError(f"{path}: unreadable capacitor '{line}'")
        value = spice_number(words[3])
        if value is None:
            raise HandError(f"{path}: unreadable capacitor value in '{line}'")
        seen = True
        # A capacitor across a stage's own pair sees twice the swing of either side in the differential mode.
        first, second = words[1:3]
        weight = 2.0 if {first, second} <= set(totals) and first[:-1] == second[:-1] else 1.0
        for node in (first, second):
            if node in totals:
                totals[node] += weight * value * 1e15
    if not seen:
        raise HandError(f"{path}: no capacitor found")
    return totals


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", word.lower())
    if not match:
        return None
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match[1]) * scale.get(match[2], 1.0)


def write_wiring(kit, root="."):
    root = Path(root)
    source = Path("build") / "extracted" / "vco.spice"
    totals = wiring_from_extraction(root / source)
    lines = [f"# Generated by python3 -m eggtimer.hand wiring --kit {kit.name} from {source},",
             f"# which 'signoff extract signoff/vco_{kit.name}.toml vco' wrote from build/{kit.name}/vco.gds.",
             "# Capacitance of every extracted capacitor on each ring net, in fF; s5p and s5n are the feedback pair.",
             "", "[net_ff]"]
    lines += [f"{net} = {totals[net]:.3f}" for net in ring_nets()]
    path = root / design_dir(kit) / "vco.wiring.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# CALIBRATION RINGS

def case_rings(root="."):
    found = sorted((Path(root) / "tests" / "cases" / "rings").glob("*.sizes.toml"))
    if not found:
        raise HandError("tests/cases/rings holds no ring to calibrate on")
    return found


def transient_frequencies(kit, corner, netlist, vctrls, guesses, ibias_ua, folder):
    middle = 0.5 * corner["vdd"]
    deck = header(kit, corner, netlist) + [f".param ibias={ibias_ua}u",
                                          f".ic v(xdut.s1p)={middle + 0.1:.3f} v(xdut.s1n)={middle - 0.1:.3f}", ".control"]
    for index, (vctrl, guess) in enumerate(zip(vctrls, guesses)):
        length = (SETTLE_PERIODS + MEASURED_PERIODS) / max(guess, 1e6)
        deck += [f"alter vctl dc={vctrl:.4f}", f"tran {length / TIME_POINTS:.4g} {length:.4g} 0 {length / TIME_POINTS:.4g}",
                 f"wrdata wave{index}.txt v(xdut.s1p)-v(xdut.s1n)", "destroy all"]
    deck += ["quit", ".endc", ".end"]
    folder = simulate(kit, "\n".join(deck) + "\n", folder)
    found = []
    for index, guess in enumerate(guesses):
        length = (SETTLE_PERIODS + MEASURED_PERIODS) / max(guess, 1e6)
        found.append(period_frequency(folder / f"wave{index}.txt", SETTLE_PERIODS / (SETTLE_PERIODS + MEASURED_PERIODS) * length))
    return found


def period_frequency(path, start):
    """Mean frequency from the rising zero crossings of a differential waveform after start; 0 with under three crossings."""
    rows = read_wave(path)
    crossings = []
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if t0 >= start and v0 < 0 <= v1 and v1 != v0:
            crossings.append(t0 + (t1 - t0) * (-v0) / (v1 - v0))
    if len(crossings) < 3:
        return 0.0
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path}: waveform not found")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            rows.append((float(words[0]), float(words[1])))
        except (IndexError, ValueError):
            raise HandError(f"{path}: unreadable line '{line}'") from None
    if len(rows) < 10:
        raise HandError(f"{path}: only {len(rows)} time points")
    return rows


def calibrate(kit, root="."):
    root = Path(root)
    tt = next((corner for corner in corners(kit, root) if corner["name"] == "tt"), None)
    if tt is None:
        raise HandError("the limits file has no corner tt to calibrate at")
    ratios = {}
    for path in case_rings(root):
        sizes = views.load_sizes(path, views.kit_for(kit.name))
        name = path.name.removesuffix(".sizes.toml")
        folder = root / "build" / "hand" / "calibration" / name
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "vco.spice"
        netlist.write_text(plain_netlist(kit.name, sizes))
        grid = np.round(np.arange(0.45, 1.30, 0.01), 4)
        points = operating_points(kit, tt, netlist, grid, ibias_ua(path), folder / "chain")
        unit = np.array([frequency(point, 1.0, [0.0] * STAGES) for point in points])
        # Points from about 2 to 40 MHz of the unit-crossing chain, where a transient of fixed length is cheap.
        chosen = [index for index, value in enumerate(unit) if 4e6 <= value <= 80e6][::6][:6]
        if len(chosen) < 3:
            raise HandError(f"{path}: fewer than three control voltages put the ring between 4 and 80 MHz")
        guesses = [unit[index] / 2.0 for index in chosen]
        measured = transient_frequencies(kit, tt, netlist, grid[chosen], guesses, ibias_ua(path), folder / "transient")
        ratios[name] = [(float(grid[index]), float(unit[index]), value) for index, value in zip(chosen, measured)]
    every = [unit / value for rows in ratios.values() for _, unit, value in rows if value > 0]
    if len(every) < 3:
        raise HandError("too few calibration rings oscillated")
    crossing = statistics.median(every)
    lines = [f"# Generated by python3 -m eggtimer.hand calibrate --kit {kit.name} from the rings in tests/cases/rings",
             "# (transients at tt), never from the design being sized. crossing is t_d g_m / C of the chain.",
             "", f"crossing = {crossing:.4f}", f"spread = {min(every):.4f}", f"spread_high = {max(every):.4f}",
             f"square_law_step = {square_law_step():.4f}", f"letter = {math.log(2):.4f}", ""]
    for name, rows in ratios.items():
        lines.append(f"[ring.{name}]")
        lines.append("points = [" + ", ".join(f"[{vctrl:.3f}, {unit / 1e6:.3f}, {value / 1e6:.3f}]" for vctrl, unit, value in rows) + "]")
        lines.append("")
    path = root / design_dir(kit) / "vco.calibration.toml"
    path.write_text("\n".join(lines))
    return path, crossing


def read_crossing(kit, root="."):
    path = Path(root) / design_dir(kit) / "vco.calibration.toml"
    value = read_toml(path, f"calibration not found; run 'python3 -m eggtimer.hand calibrate --kit {kit.name}'").get("crossing")
    if not isinstance(value, float) or not 0.2 < value < 5.0:
        raise HandError(f"{path}: crossing = {value!r} is not a delay factor")
    return value


def ibias_ua(path):
    value = read_toml(path, "sizes file not found").get("ibias_ua")
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
        raise HandError(f"{path}: ibias_ua = {value!r} is not a current")
    return float(value)


# PREDICTION

def crossing_voltage(vctrls, values, target):
    """The control voltage where f first reaches target, by linear interpolation between neighbours."""
    for index in range(1, len(values)):
        if values[index - 1] < target <= values[index]:
            return float(np.interp(target, [values[index - 1], values[index]], [vctrls[index - 1], vctrls[index]]))
    raise HandError(f"the predicted frequency never reaches {target / 1e6:g} MHz between {vctrls[0]} and {vctrls[-1]} V")


def summary(name, target, vctrl, point, wiring):
    """One line of the chain at the grid point just above a predicted control voltage."""
    gain = min(pair / load for pair, load in zip(point["pair_gm"], point["gm"]))
    return (f"{name:8} {target:4.0f} MHz at {vctrl:.3f} V: ring {sum(point['tail']) * 1e6:.2f} uA, still supply "
            f"{point['supply'] * 1e6:.2f} uA, stage 2 gm {point['gm'][1] * 1e6:.2f} uS, C {point['capacitance'][1] * 1e15:.1f} fF "
            f"+ wiring {wiring[1] * 1e15:.1f} fF, least gain {gain:.2f}, least tail drain {min(point['tail_v']):.3f} V")


def predict(kit, root="."):
    root = Path(root)
    netlist = root / "build" / kit.name / "vco.spice"
    if not netlist.is_file():
        raise HandError(f"{netlist}: schematic netlist not found; run 'python3 -m eggtimer.views --kit {kit.name}'")
    sizes_file = root / design_dir(kit) / "vco.sizes.toml"
    crossing = read_crossing(kit, root)
    wiring = read_wiring(kit, root)
    rows = []
    for corner in corners(kit, root):
        vdd = corner["vdd"]
        grid = np.round(np.arange(0.1 * vdd, 0.9 * vdd + 1e-9, 0.005), 4)
        points = operating_points(kit, corner, netlist, grid, ibias_ua(sizes_file), root / "build" / "hand" / corner["name"])
        values = [frequency(point, crossing, wiring) / DIVIDE_RATIO for point in points]
        low = crossing_voltage(grid, values, F_LOW_MHZ * 1e6)
        high = crossing_voltage(grid, values, F_HIGH_MHZ * 1e6)
        for target, vctrl in ((F_LOW_MHZ, low), (F_HIGH_MHZ, high)):
            print(summary(corner["name"], target, vctrl, points[int(np.searchsorted(grid, vctrl))], wiring))
        for index in range(PREDICTION_POINTS):
            vctrl = low + (high - low) * index / (PREDICTION_POINTS - 1)
            rows.append((corner["name"], index, vctrl, float(np.interp(vctrl, grid, values)) / 1e6))
    path = root / design_dir(kit) / "vco.prediction.csv"
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by python3 -m eggtimer.hand predict --kit {kit.name} from build/{kit.name}/vco.spice, "
                     "vco.calibration.toml and vco.wiring.toml\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "point", "vctrl_v", "f_mhz"])
        for name, index, vctrl, value in rows:
            writer.writerow([name, index, f"{vctrl:.4f}", f"{value:.3f}"])
    return path


# DEVICES

DEVICE_LENGTHS = (0.15, 0.5, 1.0, 2.0)
DEVICE_CURRENT_UA = 1.0


def devices(kit, root="."):
    """Threshold, gate-source voltage and gm/ID of a diode-connected 1 um wide device at 1 uA, at each corner."""
    lines = ["| corner | device | L (um) | vth (V) | VGS (V) | gm/ID (1/V) |", "|---|---|---|---|---|---|"]
    for corner in corners(kit, root):
        deck = [f"* devices at {corner['name']}", f".lib {model_library(kit)} {corner['process']}", f".temp {corner['temp']}",
                f"vsup vdd 0 {corner['vdd']}"]
        for index, length in enumerate(DEVICE_LENGTHS):
            deck += [f"in{index} vdd n{index} {DEVICE_CURRENT_UA}u", f"xn{index} n{index} n{index} 0 0 {kit.nmos} W=1 L={length} nf=1",
                     f"ip{index} p{index} 0 {DEVICE_CURRENT_UA}u", f"xp{index} p{index} p{index} vdd vdd {kit.pmos} W=1 L={length} nf=1"]
        deck += [".control", "op"]
        for index in range(len(DEVICE_LENGTHS)):
            for kind, model in (("n", kit.nmos), ("p", kit.pmos)):
                device = f"@m.x{kind}{index}.m{model}"
                deck.append(f"echo {kind} {index} $&{device}[vth] $&{device}[vgs] $&{device}[gm] $&{device}[id] >> devices.txt")
        deck += ["quit", ".endc", ".end"]
        folder = simulate(kit, "\n".join(deck) + "\n", Path(root) / "build" / "hand" / "devices" / corner["name"])
        for line in read_rows(folder / "devices.txt", 6, 2 * len(DEVICE_LENGTHS), first_word=True):
            kind, index, vth, vgs, gm, current = line
            name = {"n": kit.nmos, "p": kit.pmos}[kind]
            lines.append(f"| {corner['name']} | {name} | {DEVICE_LENGTHS[int(index)]:g} | {abs(vth):.3f} | "
                         f"{abs(vgs):.3f} | {gm / abs(current):.1f} |")
    return "\n".join(lines)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eggtimer.hand")
    parser.add_argument("step", choices=["calibrate", "wiring", "predict", "devices"])
    parser.add_argument("--kit", required=True)
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        kit = kit_data(args.kit)
        if args.step == "calibrate":
            path, crossing = calibrate(kit, args.root)
            print(f"wrote {path} (crossing = {crossing:.4f})")
        elif args.step == "devices":
            print(devices(kit, args.root))
        elif args.step == "wiring":
            print(f"wrote {write_wiring(kit, args.root)}")
        else:
            print(f"wrote {predict(kit, args.root)}")
    except (HandError, views.ViewsError) as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
