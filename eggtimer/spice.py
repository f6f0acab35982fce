import math
import re
import shutil
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from eggtimer import views


class SpiceError(Exception):
    pass


# The diffusion areas, perimeters and squares of the kits' xschem symbols, so that a netlist written here carries the
# same junctions and diffusion resistance as one netlisted by xschem.
JUNCTIONS = {
    "sky130": ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
               "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
               "nrd='0.29 / W' nrs='0.29 / W'"),
}
def simulate(init, deck, folder):
    """One ngspice run on one thread in a folder of its own, emptied first; an error line or exit code fails it."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *init]) + "\n")
    path = folder / "run.sp"
    path.write_text(deck)
    NGspiceSimulator.set_compatibility_mode("hsa")
    code = NGspiceSimulator.run(path.name, cwd=folder, exe_log=True)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    bad = [line for line in log.splitlines() if re.match(r"\s*(Error|Fatal)\b|.*simulation\(s\) aborted", line, re.I)]
    if code or bad:
        raise SpiceError(f"ngspice failed in {folder}: {bad[0].strip() if bad else f'exit code {code}'}")
    return folder


def plain_netlist(kit_name, sizes):
    """A SPICE netlist of the VCO from the views' topology, for rings that get no schematic of their own."""
    kit = views.kit_for(kit_name)
    lines = []
    for cell in views.CELLS:
        lines.append(f".subckt {cell.name} {' '.join(cell.ports)}")
        for device in cell.devices:
            size = sizes[device.size]
            lines.append(f"x{device.name} {' '.join(device.nets)} {kit.netlist_models[size.model]} "
                         f"W={size.w:g} L={size.l:g} nf={size.nf} {JUNCTIONS[kit_name]}")
        for block in cell.blocks:
            lines.append(f"{block.name} {' '.join(block.nets)} {block.cell}")
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def read_rows(path, width, count):
    """Rows of numbers that ngspice echoed or wrote."""
    if not Path(path).is_file():
        raise SpiceError(f"{path}: ngspice wrote no results")
    rows = []
    for line in Path(path).read_text().splitlines():
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SpiceError(f"{path}: unreadable line '{line}'") from None
        if len(values) != width or not all(map(math.isfinite, values)):
            raise SpiceError(f"{path}: line '{line}' has not {width} finite values")
        rows.append(values)
    if count is not None and len(rows) != count:
        raise SpiceError(f"{path}: {len(rows)} rows where {count} were expected")
    return rows
