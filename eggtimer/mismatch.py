import argparse
import hashlib
import json
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from eggtimer import spice, tables

FORMAT = 1
DEVICES = ("nmos", "pmos")
SAMPLES = 200
SEED = 1
WIDTH_UM = 1.0
LENGTH_UM = 1.0
CURRENT_UA = 1.0
TEMP_C = 27
PRINT_GROUP = 10
OUTPUT = "vgs.txt"
SETTINGS = ("format", "kit", "library", "mismatch_section", "nominal_section", "samples", "seed", "w_um", "l_um",
            "id_ua", "temp_c")
DIGESTS = ("library_sha256", "models_sha256")
TEXT = ("kit", "library", "mismatch_section", "nominal_section") + DIGESTS
RESULTS = tuple(f"{device}_{quantity}" for device in DEVICES
                for quantity in ("avt_mv_um", "vgs_mean_v", "vgs_nominal_v"))


class MismatchError(Exception):
    pass


# KITS

@dataclass(frozen=True)
class Kit:
    name: str
    library: str
    mismatch: str
    nominal: str
    models: dict
    prefix: str
    parameters: str
    vdd: float


KITS = {
    "sky130": Kit(
        name="sky130",
        library="sky130A/libs.tech/ngspice/sky130.lib.spice",
        mismatch="tt_mm",
        nominal="tt",
        models=tables.KITS["sky130"].models,
        prefix="x",
        parameters="w={w:g} l={l:g} nf=1",
        vdd=1.8,
    ),
}


def kit_for(name):
    if name not in KITS:
        raise MismatchError(f"unknown kit '{name}'; mismatch is measured for: {', '.join(sorted(KITS))}")
    return KITS[name]


def cache_path(kit_name, root="."):
    return Path(root) / "build" / "tables" / kit_name / "mismatch.toml"


def library_path(kit):
    try:
        library = tables.pdk_root() / kit.library
    except tables.TableError as error:
        raise MismatchError(str(error)) from None
    if not library.is_file():
        raise MismatchError(f"{library}: model library not found")
    return library


def model_digests(kit):
    """SHA-256 of the library, and one over every file that its two sections read, so that an edited model card
    makes the cache stale as well."""
    library = library_path(kit)
    root = tables.pdk_root().resolve()
    try:
        files = tables.model_files(library, kit.mismatch) + tables.model_files(library, kit.nominal)
    except tables.TableError as error:
        raise MismatchError(str(error)) from None
    combined = hashlib.sha256()
    for path in dict.fromkeys(files):
        name = path.relative_to(root) if path.is_relative_to(root) else path
        combined.update(f"{name} {tables.digest(path)}\n".encode())
    return {"library_sha256": tables.digest(library), "models_sha256": combined.hexdigest()}


def header(kit):
    return {
        "format": FORMAT,
        "kit": kit.name,
        "library": kit.library,
        "mismatch_section": kit.mismatch,
        "nominal_section": kit.nominal,
        "samples": SAMPLES,
        "seed": SEED,
        "w_um": WIDTH_UM,
        "l_um": LENGTH_UM,
        "id_ua": CURRENT_UA,
        "temp_c": TEMP_C,
        **model_digests(kit),
    }


# DECK

def node(device, index):
    return f"g{device[0]}{index}"


def deck(kit, section):
    """Diode-connected devices, each on a current source of its own. Every instance of the kit's subcircuit draws
    its own mismatch sample, so one operating point gives the whole spread."""
    lines = [f"* mismatch {kit.name} {section}", seed_line(), f".lib {library_path(kit)} {section}",
             f".temp {TEMP_C}", f"vdd vdd 0 {kit.vdd}"]
    parameters = kit.parameters.format(w=WIDTH_UM, l=LENGTH_UM)
    for index in range(SAMPLES):
        gate = node("nmos", index)
        lines += [f"{kit.prefix}n{index} {gate} {gate} 0 0 {kit.models['nmos']} {parameters}",
                  f"in{index} vdd {gate} {CURRENT_UA:g}u"]
    for index in range(SAMPLES):
        gate = node("pmos", index)
        lines += [f"{kit.prefix}p{index} {gate} {gate} vdd vdd {kit.models['pmos']} {parameters}",
                  f"ip{index} {gate} 0 {CURRENT_UA:g}u"]
    lines += [".control", "set numdgt=9", "op"]
    gates = [node(device, index) for device in DEVICES for index in range(SAMPLES)]
    for start in range(0, len(gates), PRINT_GROUP):
        vectors = " ".join(f"v({gate})" for gate in gates[start:start + PRINT_GROUP])
        lines.append(f"print {vectors} {'>' if start == 0 else '>>'} {OUTPUT}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def seed_line():
    # The seed is an option of the deck. ngspice 45 leaves AGAUSS unseeded when rndseed is set in .spiceinit, and
    # then every run draws other samples.
    return f".option seed={SEED}"


def init_lines(kit):
    try:
        return tables.init_lines(tables.kit_for(kit.name))
    except tables.TableError as error:
        raise MismatchError(str(error)) from None


# READING THE RUN

def read_gates(path, kit):
    """|VGS| of every device, by device, in instance order."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: ngspice wrote no results")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*v\((\w+)\)\s*=\s*(\S+)\s*", line, re.I)
        if not match:
            raise MismatchError(f"{path}: unreadable line '{line}'")
        try:
            value = float(match[2])
        except ValueError:
            raise MismatchError(f"{path}: unreadable line '{line}'") from None
        if not math.isfinite(value):
            raise MismatchError(f"{path}: {match[1]} is not finite")
        found[match[1].lower()] = value
    voltages = {}
    for device in DEVICES:
        gates = [node(device, index) for index in range(SAMPLES)]
        missing = [gate for gate in gates if gate not in found]
        if missing:
            raise MismatchError(f"{path}: no voltage of {len(missing)} {device} gates, {missing[0]} the first")
        values = np.array([found[gate] for gate in gates])
        voltages[device] = values if device == "nmos" else kit.vdd - values
    return voltages


# STATISTICS

def sigma(values):
    """Sample standard deviation, with n - 1 in the denominator."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MismatchError(f"sigma needs two samples or more, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise MismatchError("sigma of values that are not finite")
    return float(np.std(values, ddof=1))


def pelgrom_mv_um(values, w_um, l_um):
    """A_VT in mV um from VGS samples in V of devices of gate area w l."""
    return sigma(values) * math.sqrt(w_um * l_um) * 1e3


# MEASUREMENT

def run_section(kit, section, root):
    folder = Path(root) / "build" / "runs" / "mismatch" / kit.name / section
    try:
        spice.simulate(init_lines(kit), deck(kit, section), folder)
    except spice.SpiceError as error:
        raise MismatchError(str(error)) from None
    return read_gates(folder / OUTPUT, kit)


def measure(kit_name, root=".", jobs=None):
    """The record of the cache, from one run with mismatch and one without, side by side."""
    kit = kit_for(kit_name)
    record = header(kit)
    jobs = jobs or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        spread = pool.submit(run_section, kit, kit.mismatch, root)
        nominal = pool.submit(run_section, kit, kit.nominal, root)
        spread, nominal = spread.result(), nominal.result()
    for device in DEVICES:
        record[f"{device}_avt_mv_um"] = round(pelgrom_mv_um(spread[device], WIDTH_UM, LENGTH_UM), 4)
        record[f"{device}_vgs_mean_v"] = round(float(np.mean(spread[device])), 7)
        record[f"{device}_vgs_nominal_v"] = round(float(np.mean(nominal[device])), 7)
    return record


def build(kit_name, root=".", jobs=None):
    started = time.monotonic()
    record = measure(kit_name, root, jobs)
    path = cache_path(record["kit"], root)
    write(path, record)
    return path, record, time.monotonic() - started


# CACHE

def write(path, record):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = []
    for key in SETTINGS + DIGESTS + RESULTS:
        value = record[key]
        lines.append(f"{key} = {json.dumps(value) if isinstance(value, str) else repr(value)}")
    partial = path.with_suffix(".partial.toml")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def read(path, kit_name):
    """The cached record, checked for every key and a positive coefficient; a bad file raises, it is not rebuilt."""
    path = Path(path)
    fix = f"delete it or run 'python -m eggtimer.mismatch --kit {kit_name}'"
    try:
        record = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MismatchError(f"{path}: not a readable TOML file ({error}); {fix}") from None
    missing = [key for key in SETTINGS + DIGESTS + RESULTS if key not in record]
    if missing:
        raise MismatchError(f"{path}: incomplete, no {', '.join(missing)}; {fix}")
    for key in SETTINGS + DIGESTS + RESULTS:
        value = record[key]
        if key in TEXT:
            if not isinstance(value, str):
                raise MismatchError(f"{path}: {key} = {value!r} is not a string; {fix}")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MismatchError(f"{path}: {key} = {value!r} is not a positive number; {fix}")
    if record["kit"] != kit_name:
        raise MismatchError(f"{path}: measured for kit '{record['kit']}', not {kit_name}; {fix}")
    return record


def stale(record, kit):
    current = header(kit)
    return any(record[key] != current[key] for key in SETTINGS + DIGESTS)


def coefficients(kit_name, root="."):
    """A_VT of the kit's NMOS and PMOS in V um, from the cache, measured first when the cache is missing or was
    made from other model files or settings."""
    kit = kit_for(kit_name)
    path = cache_path(kit.name, root)
    record = read(path, kit.name) if path.is_file() else None
    if record is None or stale(record, kit):
        _, record, _ = build(kit.name, root)
    return {device: record[f"{device}_avt_mv_um"] * 1e-3 for device in DEVICES}


# COMMAND

def summary(record):
    lines = [f"{record['kit']} {record['mismatch_section']} against {record['nominal_section']}: "
             f"{record['samples']} devices of each type, seed {record['seed']}, W = {record['w_um']:g} um, "
             f"L = {record['l_um']:g} um, {record['id_ua']:g} uA, {record['temp_c']} C",
             f"{'device':6} {'A_VT':>8} {'|VGS| mean':>11} {'nominal':>9} {'shift':>7}",
             f"{'':6} {'mV um':>8} {'V':>11} {'V':>9} {'mV':>7}"]
    for device in DEVICES:
        mean, nominal = record[f"{device}_vgs_mean_v"], record[f"{device}_vgs_nominal_v"]
        lines.append(f"{device:6} {record[f'{device}_avt_mv_um']:8.3f} {mean:11.5f} {nominal:9.5f} "
                     f"{(mean - nominal) * 1e3:+7.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="eggtimer mismatch",
        description="Measure the Pelgrom coefficient A_VT of the kit's NMOS and PMOS from its mismatch models in "
                    "ngspice and write it to build/tables/KIT/mismatch.toml.")
    parser.add_argument("--kit", required=True, help="kit name: sky130")
    parser.add_argument("--root", default=".", help="project root (default: current folder)")
    parser.add_argument("--jobs", type=int, help="parallel ngspice runs, at most 2 (default: one a core)")
    args = parser.parse_args(argv)
    try:
        path, record, seconds = build(args.kit, args.root, args.jobs)
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print(summary(record))
    print(f"wrote {path.as_posix()} in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
