import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from eggtimer import spice, tables

CASES = Path(__file__).parent / "cases" / "tables"
SQUARE_LAW = CASES / "square_law.npz"
ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(CASES))
import square_law  # noqa: E402


# SYNTHETIC TABLE

@pytest.fixture(scope="module")
def synthetic():
    return tables.Table.load(SQUARE_LAW, kit="synthetic")


def test_committed_table_matches_its_generator(tmp_path):
    rebuilt = tmp_path / "square_law.npz"
    square_law.write(rebuilt)
    with np.load(SQUARE_LAW) as committed, np.load(rebuilt) as fresh:
        assert sorted(committed.files) == sorted(fresh.files)
        for key in committed.files:
            assert np.array_equal(committed[key], fresh[key]), key


def test_grid_points_hold_the_square_law(synthetic):
    for device in tables.DEVICES:
        for l in synthetic.axes["l"]:
            for vgs in (0.6, 1.0, 1.4):
                for vds in synthetic.axes["vds"]:
                    for vsb in synthetic.axes["vsb"]:
                        expected = square_law.quantities(device, l, 2.0, vgs, vds, vsb)
                        for quantity in ("id", "gm", "gds", "gmb", "vth", "cgg"):
                            found = synthetic(device, quantity, l, 2.0, vgs, vds, vsb)
                            assert found == pytest.approx(expected[quantity], rel=1e-9, abs=1e-18), quantity


def test_gm_over_id_in_saturation(synthetic):
    vth = synthetic("nmos", "vth", 1.0, 1.0, 1.0, 1.8, 0.0)
    for vgs in (0.8, 1.0, 1.2):
        ratio = synthetic("nmos", "gm", 1.0, 1.0, vgs, 1.8, 0.0) / synthetic("nmos", "id", 1.0, 1.0, vgs, 1.8, 0.0)
        assert ratio == pytest.approx(2 / (vgs - vth), rel=1e-9, abs=0)


def test_interpolation_between_vgs_points(synthetic):
    # gm is linear in VGS in saturation, so the interpolation between grid points is exact there
    gm = synthetic("nmos", "gm", 1.0, 1.0, 1.01, 1.8, 0.0)
    assert gm == pytest.approx(square_law.quantities("nmos", 1.0, 1.0, 1.01, 1.8, 0.0)["gm"], rel=1e-9, abs=0)


def test_no_current_flows_at_zero_drain_voltage(synthetic):
    for device in tables.DEVICES:
        assert synthetic(device, "id", 1.0, 1.0, 1.2, 0.0, 0.3) == 0.0
        assert synthetic(device, "gm", 1.0, 1.0, 1.2, 0.0, 0.3) == 0.0
        assert synthetic(device, "gds", 1.0, 1.0, 1.2, 0.0, 0.3) > 0.0


def test_arrays_of_points_keep_their_shape(synthetic):
    vgs = np.array([[0.8, 1.0], [1.2, 1.4]])
    found = synthetic("pmos", "id", 1.0, 1.0, vgs, 1.8, 0.0)
    assert found.shape == (2, 2)
    assert found[1, 1] == pytest.approx(synthetic("pmos", "id", 1.0, 1.0, 1.4, 1.8, 0.0), rel=1e-9, abs=0)


# OUTSIDE THE GRID

@pytest.mark.parametrize("axis, value", [
    ("vgs", -1e-3), ("vgs", 1.8 + 1e-3), ("vds", -1e-3), ("vds", 1.8 + 1e-3), ("vsb", -1e-3), ("vsb", 1.8 + 1e-3),
    ("vgs", math.nan),
])
def test_a_point_just_outside_raises(synthetic, axis, value):
    point = {"l": 1.0, "w": 1.0, "vgs": 1.0, "vds": 0.9, "vsb": 0.3, axis: value}
    with pytest.raises(tables.TableError, match=f"{axis} = .* outside the grid"):
        synthetic("nmos", "id", **point)


@pytest.mark.parametrize("axis, value, name", [
    ("l", 0.51, "length"), ("l", 0.7, "length"), ("l", 2.0 + 1e-3, "length"), ("l", math.nan, "length"),
    ("w", 1.5, "finger width"), ("w", 1.0 - 1e-3, "finger width"),
])
def test_a_length_or_width_off_the_grid_raises(synthetic, axis, value, name):
    point = {"l": 1.0, "w": 1.0, "vgs": 1.0, "vds": 0.9, "vsb": 0.3, axis: value}
    with pytest.raises(tables.TableError, match=rf"{axis} = {value:g} um is not a {name} of the grid \(.*\); "
                                                 "lookups do not interpolate in L or W"):
        synthetic("nmos", "id", **point)
    assert not synthetic.on_grid(point["l"], point["w"])


@pytest.mark.parametrize("axis, value", [
    ("l", 0.5), ("l", 2.0), ("l", 1.0 + 1e-7), ("w", 1.0), ("w", 2.0), ("vgs", 0.0), ("vgs", 1.8), ("vds", 0.0),
    ("vds", 1.8), ("vsb", 0.0), ("vsb", 1.8),
])
def test_the_grid_edges_are_inside(synthetic, axis, value):
    point = {"l": 1.0, "w": 1.0, "vgs": 1.0, "vds": 0.9, "vsb": 0.3, axis: value}
    assert math.isfinite(synthetic("nmos", "id", **point))
    assert synthetic.on_grid(point["l"], point["w"])


def test_one_point_outside_among_many_raises(synthetic):
    with pytest.raises(tables.TableError, match="vsb = 1.85"):
        synthetic("nmos", "id", 1.0, 1.0, 1.0, 0.9, np.array([0.0, 0.5, 1.85]))
    with pytest.raises(tables.TableError, match="l = 1.4 um is not a length"):
        synthetic("nmos", "id", np.array([0.5, 1.0, 1.4]), 1.0, 1.0, 0.9, 0.3)


def test_points_on_several_lengths_read_each_plane(synthetic):
    lengths = np.array([[0.5, 2.0], [1.0, 0.5]])
    found = synthetic("nmos", "id", lengths, 2.0, 1.2, 1.8, 0.3)
    for index in np.ndindex(lengths.shape):
        expected = square_law.quantities("nmos", lengths[index], 2.0, 1.2, 1.8, 0.3)["id"]
        assert found[index] == pytest.approx(expected, rel=1e-9, abs=0)


def test_unknown_quantity_and_device_raise(synthetic):
    with pytest.raises(tables.TableError, match="no quantity"):
        synthetic("nmos", "gamma", 1.0, 1.0, 1.0, 0.9, 0.0)
    with pytest.raises(tables.TableError, match="no device"):
        synthetic("nfet", "id", 1.0, 1.0, 1.0, 0.9, 0.0)


# DAMAGED TABLES

def rewrite(source, target, header=None, drop=None, change=None):
    with np.load(source) as data:
        contents = {key: data[key] for key in data.files}
    if header is not None:
        contents["header"] = np.array(header)
    if drop:
        contents.pop(drop)
    if change:
        key, function = change
        contents[key] = function(contents[key])
    np.savez(target, **contents)
    return target


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="table not found"):
        tables.Table.load(tmp_path / "tt.npz")


def test_a_truncated_table_fails(tmp_path):
    target = tmp_path / "truncated.npz"
    data = SQUARE_LAW.read_bytes()
    target.write_bytes(data[:len(data) // 2])
    with pytest.raises(tables.TableError, match="unreadable table"):
        tables.Table.load(target)


def test_a_table_cut_short_in_one_axis_fails(tmp_path):
    target = rewrite(SQUARE_LAW, tmp_path / "short.npz", change=("nmos_gm", lambda array: array[:, :, :-1]))
    with pytest.raises(tables.TableError, match="array nmos_gm is"):
        tables.Table.load(target)


def test_a_table_without_one_array_fails(tmp_path):
    target = rewrite(SQUARE_LAW, tmp_path / "partial.npz", drop="pmos_cdb")
    with pytest.raises(tables.TableError, match="no array pmos_cdb"):
        tables.Table.load(target)


def test_a_table_with_nan_fails(tmp_path):
    def poison(array):
        array = array.copy()
        array[0, 0, 3, 0, 0] = np.nan
        return array

    target = rewrite(SQUARE_LAW, tmp_path / "nan.npz", change=("nmos_id", poison))
    with pytest.raises(tables.TableError, match="not finite"):
        tables.Table.load(target)


def test_a_table_of_the_old_format_fails(tmp_path):
    with np.load(SQUARE_LAW) as data:
        header = json.loads(str(data["header"]))
    header["format"] = 2
    target = rewrite(SQUARE_LAW, tmp_path / "old.npz", header=json.dumps(header))
    with pytest.raises(tables.TableError, match="table format 2, this tool reads 3; rebuild it"):
        tables.Table.load(target)


def test_a_garbled_header_fails(tmp_path):
    target = rewrite(SQUARE_LAW, tmp_path / "garbled.npz", header='{"format": 3, "kit": "synth')
    with pytest.raises(tables.TableError, match="garbled header"):
        tables.Table.load(target)


def test_a_header_without_its_grid_fails(tmp_path):
    with np.load(SQUARE_LAW) as data:
        header = json.loads(str(data["header"]))
    del header["grid"]["vsb"]
    target = rewrite(SQUARE_LAW, tmp_path / "nogrid.npz", header=json.dumps(header))
    with pytest.raises(tables.TableError, match="garbled header, the grid lacks"):
        tables.Table.load(target)


def test_the_header_of_another_kit_fails(tmp_path):
    with np.load(SQUARE_LAW) as data:
        header = json.loads(str(data["header"]))
    header["kit"] = "sg13g2"
    target = rewrite(SQUARE_LAW, tmp_path / "other.npz", header=json.dumps(header))
    with pytest.raises(tables.TableError, match="table of kit 'sg13g2', not sky130"):
        tables.Table.load(target, kit="sky130")


def test_the_table_of_another_corner_fails(tmp_path):
    with pytest.raises(tables.TableError, match="table of corner 'tt', not ff_hot"):
        tables.Table.load(SQUARE_LAW, corner="ff_hot")


# KITS AND COMMAND

def test_the_kit_nokit_fails(capsys):
    with pytest.raises(tables.TableError, match="unknown kit 'nokit'"):
        tables.kit_for("nokit")
    assert tables.main(["--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_an_unknown_corner_fails(capsys):
    assert tables.main(["--kit", "sky130", "--corner", "tt_warm"]) == 1
    assert "unknown corner tt_warm" in capsys.readouterr().err


def test_corners_come_from_the_limits_files():
    for name in tables.KITS:
        found = tables.corners(tables.kit_for(name), ROOT)
        assert [corner["name"] for corner in found] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def test_limits_of_another_kit_fail(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "vco_sg13g2.limits.toml", tmp_path / "signoff" / "vco_sky130.limits.toml")
    with pytest.raises(tables.TableError, match="written for kit 'ihp-sg13g2'"):
        tables.corners(tables.kit_for("sky130"), tmp_path)


@pytest.mark.parametrize("vdd, vgs, vds, vsb", [
    (1.80, 181, [0.0, 0.01, 0.0178, 0.0317, 0.0565, 0.1005, 0.179, 0.3188, 0.5677, 1.0108, 1.8], 1.8),
    (1.60, 161, None, 1.6),
    (1.95, 196, None, 2.0),
    (1.08, 109, None, 1.1),
    (1.32, 133, None, 1.4),
])
def test_the_grid_reaches_zero_and_the_supply(vdd, vgs, vds, vsb):
    axes = tables.grid(tables.kit_for("sky130"), vdd)
    assert len(axes["vgs"]) == vgs and axes["vgs"][-1] == pytest.approx(vdd)
    assert len(axes["vds"]) == 11 and axes["vds"][:2] == [0.0, 0.01] and axes["vds"][-1] == pytest.approx(vdd)
    if vds:
        assert axes["vds"] == vds
    assert axes["vds"][1:] == pytest.approx(np.geomspace(0.01, vdd, 10), rel=0, abs=0.5e-4 + 1e-12)
    assert axes["vsb"][-1] == pytest.approx(vsb) and vdd <= axes["vsb"][-1] < vdd + 0.1
    assert np.diff(axes["vsb"]) == pytest.approx(0.1)


@pytest.mark.parametrize("kit, lengths, widths", [
    ("sky130", [0.15, 0.3, 0.5, 1.0, 2.0, 4.0, 8.0], [0.42, 1.0, 2.0, 3.0]),
    ("sg13g2", [0.13, 0.3, 0.5, 1.0, 2.0, 4.0, 8.0], [0.3, 1.0, 2.0, 4.0]),
])
def test_the_grid_holds_the_lengths_and_widths_of_the_search(kit, lengths, widths):
    axes = tables.grid(tables.kit_for(kit), 1.8)
    assert axes["l"] == lengths and axes["w"] == widths


def test_model_files_follow_the_section():
    kit = tables.kit_for("sky130")
    files = tables.model_files(tables.pdk_root() / kit.library, "ss")
    names = [path.name for path in files]
    assert names[0] == "sky130.lib.spice"
    assert "parameters_fet_ss.spice" in names and "parameters_fet_tt.spice" not in names


def test_a_missing_model_file_fails(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.include missing.spice\n.endl tt\n")
    with pytest.raises(tables.TableError, match="missing.spice: model file not found"):
        tables.model_files(library, "tt")


def test_a_sweep_off_the_grid_fails(tmp_path):
    kit = tables.kit_for("sky130")
    with pytest.raises(tables.TableError, match="ngspice wrote no results"):
        tables.read_sweep(tmp_path / "vds0.raw", kit, tables.grid(kit, 1.8), 0.05)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: nothing\nPlotname: DC\n")
    with pytest.raises(tables.TableError):
        tables.read_sweep(garbled, kit, tables.grid(kit, 1.8), 0.05)


@pytest.mark.parametrize("step, drain, message", [
    (0.02, 0.05, "sweep of v-sweep does not match the grid"),
    (0.01, 0.30, "sweep of d does not match the grid"),
    (0.01, 0.05, "no trace @m.xn00.msky130_fd_pr__nfet_01v8"),
])
def test_a_sweep_that_is_not_the_table_fails(tmp_path, step, drain, message):
    deck = ["* sweep without devices", "vg g 0 0", f"vd d 0 {drain}", "vb b 0 0", "rg g 0 1k", "rb b 0 1k",
            "rd d 0 1k", ".control", "set filetype=binary", f"dc vg 0 1.8 {step} vb 0 -1.8 -0.1", "write vds0.raw",
            "quit", ".endc", ".end"]
    folder = spice.simulate((), "\n".join(deck) + "\n", tmp_path / "run")
    kit = tables.kit_for("sky130")
    with pytest.raises(tables.TableError, match=message):
        tables.read_sweep(folder / "vds0.raw", kit, tables.grid(kit, 1.8), 0.05)


def test_tables_without_pdk_root_fail(monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", "")
    assert tables.main(["--kit", "sg13g2", "--corner", "tt", "--root", str(ROOT)]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


@pytest.mark.parametrize("values", [[0.3, 0.9, 0.6], [0.6, 0.9, 0.3]])
def test_nearest_picks_the_closest_in_either_order(values):
    assert tables.nearest(values, 0.55) == 0.6
    assert tables.nearest(values, 0.8) == 0.9


def sweep_of(current, source_drop, drain_drop, vgs, vds):
    """One device's model variables with no capacitance, for the resistance and diffusion checks."""
    sweep = {("x", variable): np.zeros_like(current) for variable in tables.CHARGE_VARIABLES}
    sweep["x", "id"] = current
    sweep["x", "vgs"] = vgs[:, None] - source_drop
    sweep["x", "vds"] = vds - source_drop - drain_drop
    for variable, value in (("gm", 1e-4), ("gds", 1e-5), ("gmbs", 2e-5)):
        sweep["x", variable] = np.full_like(current, value)
    return sweep


@pytest.mark.parametrize("order", [1, -1])
def test_resistances_come_from_the_largest_currents(order):
    vgs = np.array([0.2, 0.6, 1.0, 1.4])[::order]
    current = np.array([[1e-12], [1e-6], [4e-5], [5e-5]])[::order]
    source_drop = current * 150.0
    source_drop[np.argmin(current)] += 1e-6
    sweep = sweep_of(current, source_drop, current * 90.0, vgs, 0.8)
    source, drain = tables.resistances(sweep, "x", vgs, 0.8)
    assert source == pytest.approx(150.0, rel=1e-6, abs=0) and drain == pytest.approx(90.0, rel=1e-6, abs=0)


def test_diffusion_resistors_lower_the_conductances_by_hand():
    vgs = np.array([1.0])
    current = np.array([[4e-5]])
    sweep = sweep_of(current, current * 150.0, current * 90.0, vgs, 0.8)
    found = tables.through_diffusion({"id": current, "vth": current * 0}, sweep, "x", 150.0, 90.0)
    loss = 1 + (1e-4 + 1e-5 + 2e-5) * 150.0 + 1e-5 * 90.0
    assert found["gm"].item() == pytest.approx(1e-4 / loss, rel=1e-9, abs=0)
    assert found["gds"].item() == pytest.approx(1e-5 / loss, rel=1e-9, abs=0)
    assert found["gmb"].item() == pytest.approx(2e-5 / loss, rel=1e-9, abs=0)


def test_diffusion_at_zero_drain_voltage():
    # A channel at VDS = 0 is a plain conductance in series with both resistors.
    vgs = np.array([0.0, 1.0])
    current = np.zeros((2, 1))
    sweep = sweep_of(current, current, current, vgs, 0.0)
    sweep["x", "gm"] = np.zeros_like(current)
    sweep["x", "gmbs"] = np.zeros_like(current)
    sweep["x", "gds"] = np.array([[0.0], [1e-3]])
    sweep["x", "cgs"] = sweep["x", "cgd"] = np.full_like(current, -1e-15)
    sweep["x", "cgg"] = np.full_like(current, 2e-15)
    found = tables.through_diffusion({"id": current, "vth": current * 0}, sweep, "x", 150.0, 90.0)
    assert np.all(found["id"] == 0) and np.all(found["gm"] == 0) and np.all(found["gmb"] == 0)
    assert found["gds"][0, 0] == 0 and found["gds"][1, 0] == pytest.approx(1 / (1e3 + 240.0), rel=1e-9, abs=0)
    for quantity in ("cgg", "cgs", "cgd", "cdg", "cdd", "cdb"):
        assert np.all(np.isfinite(found[quantity])), quantity


# KIT TABLES AGAINST A SECOND NGSPICE RUN

# The points of the checks lie on the grid, so that the table's own values are compared, not its interpolation. The
# shortest length at a high current is where the diffusion resistors of BSIM4 move the terminal values most.
POINTS = {
    "sky130": {"middle": {"l": 1.0, "w": 1.0, "vgs": 1.0, "vds_index": 8, "vsb": 0.3},
               "shortest": {"l": 0.15, "w": 1.0, "vgs": 1.0, "vds_index": 8, "vsb": 0.3}},
    "sg13g2": {"middle": {"l": 1.0, "w": 1.0, "vgs": 0.7, "vds_index": 8, "vsb": 0.2},
               "shortest": {"l": 0.13, "w": 1.0, "vgs": 0.7, "vds_index": 8, "vsb": 0.2}},
}
# The chain reads the ring's tail in deep triode, between the close VDS points near zero.
TRIODE = {"l": 4.0, "w": 1.0, "vgs": 0.8, "vds": 0.02, "vsb": 0.0}
# A failing case stays in and is listed in signoff/pending; it fails the run again once it passes, so that the row
# is dropped.
MISSES = {("sg13g2", "shortest", "nmos", "cdd"): "miss:tables_cdd_sg13g2",
          ("sg13g2", "shortest", "nmos", "cdg"): "miss:tables_cdg_sg13g2"}
CURRENT_TOLERANCE = 0.01
CONDUCTANCE_TOLERANCE = 0.01
CAPACITANCE_TOLERANCE = 0.01
CHARGE_TOLERANCE = 0.02
THRESHOLD_TOLERANCE = 0.1
THRESHOLD_VDS = 0.05
STEP = 0.001
RAMP = 0.01
AC_HZ = 1e6
VTH_CURRENT = 100e-9


def second_run(kit, corner, point, folder):
    """Drain current, its derivatives, constant-current threshold, gate charge and terminal capacitances of one
    NMOS and one PMOS, from terminal currents of a run of their own; only the instance parameters are shared with the
    table sweep."""
    root = tables.pdk_root()
    section = kit.section.format(process=corner["process"])
    vgs, vds, vsb, width, length = point["vgs"], point["vds"], point["vsb"], point["w"], point["l"]
    size = tables.device_parameters(kit, width, length)
    lines = [f"* second run {kit.name}", f".lib {root / kit.library} {section}", f".temp {corner['temp']}"]
    for device, sign in (("nmos", 1), ("pmos", -1)):
        low, high = sign * (vgs - RAMP), sign * (vgs + RAMP)
        lines += [f"vg_{device} g_{device} 0 dc {sign * vgs} ac 0 pwl(0 {low} 100n {low} 110n {high} 300n {high})",
                  f"vd_{device} d_{device} 0 dc {sign * vds} ac 0", f"vs_{device} s_{device} 0 dc 0 ac 0",
                  f"vb_{device} b_{device} 0 dc {-sign * vsb} ac 0",
                  f"x{device} d_{device} g_{device} s_{device} b_{device} {kit.models[device]} {size}"]
    lines.append(".control")
    omega = 2 * math.pi * AC_HZ
    for device, sign in (("nmos", 1), ("pmos", -1)):
        drain = f"let drain = {-sign}*i(vd_{device})"
        lines += ["op", drain, f"echo {device} id $&drain >> second.txt", "destroy all"]

        # each sweep runs towards a larger magnitude, and towards a larger VBS of the NMOS frame
        for source, name, value in (("vg", "gm", sign * vgs), ("vd", "gds", sign * vds), ("vb", "gmb", -sign * vsb)):
            lines += [f"dc {source}_{device} {value - sign * STEP:.6f} {value + sign * STEP:.6f} {sign * STEP:.6f}",
                      drain, f"let slope = (drain[2]-drain[0])/{2 * STEP}",
                      f"echo {device} {name} $&slope >> second.txt", "destroy all"]

        lines += [f"alter vd_{device} dc={sign * point['vds_low']}", f"alter vb_{device} dc=0",
                  f"dc vg_{device} 0 {sign * corner['vdd']:.6f} {sign * 0.0005:.6f}", drain,
                  f"wrdata threshold_{device}.txt drain", "destroy all",
                  f"alter vd_{device} dc={sign * vds}", f"alter vb_{device} dc={-sign * vsb}"]

        lines += ["tran 0.1n 300n", f"meas tran charge integ i(vg_{device}) from=50n to=250n",
                  f"let gate = {-sign}*charge/{2 * RAMP}", f"echo {device} cgg_charge $&gate >> second.txt",
                  "destroy all"]

        for source, name, probe, polarity in (("vg", "cgg", "vg", -1), ("vs", "cgs", "vg", 1), ("vd", "cgd", "vg", 1),
                                              ("vg", "cdg", "vd", 1), ("vd", "cdd", "vd", -1), ("vb", "cdb", "vd", 1)):
            lines += [f"alter @{source}_{device}[acmag]=1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                      f"let cap = {polarity}*imag(i({probe}_{device}))/{omega}",
                      f"echo {device} {name} $&cap >> second.txt", "destroy all", f"alter @{source}_{device}[acmag]=0"]
    lines += ["quit", ".endc", ".end"]
    folder = spice.simulate(tables.init_lines(kit), "\n".join(lines) + "\n", folder)
    found = {}
    for line in (folder / "second.txt").read_text().splitlines():
        device, name, value = line.split()
        found[device, name] = float(value)
    for device in tables.DEVICES:
        sweep, current = np.loadtxt(folder / f"threshold_{device}.txt", unpack=True)
        target = VTH_CURRENT * width / length
        found[device, "vth_cc"] = float(np.interp(target, current, np.abs(sweep)))
    return found


@pytest.fixture(scope="module", params=[(kit, where) for kit in sorted(tables.KITS) for where in ("middle", "shortest")],
                ids=lambda param: "-".join(param))
def compared(request, tmp_path_factory):
    kit_name, where = request.param
    kit = tables.kit_for(kit_name)
    table = tables.load(kit.name, "tt", ROOT)
    point = dict(POINTS[kit.name][where], where=where)
    point["vds"] = float(table.axes["vds"][point.pop("vds_index")])
    point["vds_low"] = THRESHOLD_VDS
    for axis in ("l", "w", "vgs", "vsb"):
        assert np.min(np.abs(table.axes[axis] - point[axis])) < 1e-9, f"{axis} is off the grid"
    measured = second_run(kit, table.corner, point, tmp_path_factory.mktemp(f"{kit.name}_{where}"))
    report(kit, table, point, measured, where)
    return kit, table, point, measured


def report(kit, table, point, measured, where):
    """The compared figures, written beside the tables for the note on them."""
    place = ", ".join(f"{axis} {point[axis]:g}" for axis in tables.AXES)
    lines = [f"# {kit.name} tt, {where} point: {place}", "device quantity table second difference"]
    pairs = [(quantity, quantity, {}) for quantity in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdg", "cdd", "cdb")]
    pairs += [("cgg", "cgg_charge", {}), ("vth", "vth_cc", {"vds": point["vds_low"], "vsb": 0.0})]
    for device in tables.DEVICES:
        for quantity, name, changes in pairs:
            found, expected = table_value(table, point, device, quantity, **changes), measured[device, name]
            difference = f"{found - expected:+.4f} V" if quantity == "vth" else f"{found / expected - 1:+.2%}"
            lines.append(f"{device} {name} {found:.4g} {expected:.4g} {difference}")
    path = ROOT / "build" / "tables" / kit.name / f"second_run_{where}.txt"
    path.write_text("\n".join(lines) + "\n")


def table_value(table, point, device, quantity, **changes):
    coordinates = {axis: point[axis] for axis in tables.AXES}
    coordinates.update(changes)
    return table(device, quantity, **coordinates)


@pytest.fixture(scope="module")
def triode(tmp_path_factory):
    kit = tables.kit_for("sky130")
    table = tables.load(kit.name, "tt", ROOT)
    point = dict(TRIODE, vds_low=THRESHOLD_VDS)
    measured = second_run(kit, table.corner, point, tmp_path_factory.mktemp("sky130_triode"))
    report(kit, table, point, measured, "triode")
    return table, point, measured


@pytest.mark.parametrize("quantity", ["id", "gds"])
def test_deep_triode_against_a_second_run(triode, quantity):
    table, point, measured = triode
    found = table_value(table, point, "nmos", quantity)
    assert found == pytest.approx(measured["nmos", quantity], rel=CURRENT_TOLERANCE, abs=0)


@pytest.mark.parametrize("kit", sorted(tables.KITS))
def test_kit_tables_carry_no_current_at_zero_drain_voltage(kit):
    # PSP's gm carries the gate's tunnelling current onto the drain, so it is bounded rather than zero.
    table = tables.load(kit, "tt", ROOT)
    vgs, vsb = table.axes["vgs"][:, None], table.axes["vsb"][None, :]
    for device in tables.DEVICES:
        for length in table.axes["l"]:
            for width in table.axes["w"]:
                def read(quantity, vds):
                    return table(device, quantity, length, width, vgs, vds, vsb)

                assert np.all(np.abs(read("id", 0.0)) <= 1e-9 * read("id", table.axes["vds"][1]).max())
                assert np.all(np.abs(read("gm", 0.0)) <= 0.1e-6)
                assert np.all(read("gds", 0.0) >= 0) and read("gds", 0.0)[-1, 0] > 0


def test_kit_lookups_off_the_grid_fail():
    table = tables.load("sky130", "tt", ROOT)
    assert table.on_grid(4.0, 0.42) and not table.on_grid(0.26, 1.0)
    with pytest.raises(tables.TableError, match=r"l = 0.26 um is not a length of the grid \(0.15, 0.3, 0.5, 1, 2, 4, "
                                                r"8\); lookups do not interpolate in L or W"):
        table("nmos", "id", 0.26, 1.0, 1.0, 0.9, 0.0)
    with pytest.raises(tables.TableError, match=r"w = 0.875 um is not a finger width of the grid \(0.42, 1, 2, 3\)"):
        table("nmos", "id", 0.15, 0.875, 1.0, 0.9, 0.0)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_id_against_the_drain_current(compared, device):
    _, table, point, measured = compared
    found = table_value(table, point, device, "id")
    assert found == pytest.approx(measured[device, "id"], rel=CURRENT_TOLERANCE, abs=0)


@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("quantity", ["gm", "gds", "gmb"])
def test_conductances_against_a_finite_difference(compared, device, quantity):
    _, table, point, measured = compared
    found = table_value(table, point, device, quantity)
    assert found == pytest.approx(measured[device, quantity], rel=CONDUCTANCE_TOLERANCE, abs=0)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_vth_against_a_constant_current_extraction(compared, device):
    # The model's threshold and the one at 100 nA W/L differ by their definitions, by up to some 80 mV.
    _, table, point, measured = compared
    found = table_value(table, point, device, "vth", vds=point["vds_low"], vsb=0.0)
    assert found == pytest.approx(measured[device, "vth_cc"], abs=THRESHOLD_TOLERANCE)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_cgg_against_the_gate_charge(compared, device):
    _, table, point, measured = compared
    found = table_value(table, point, device, "cgg")
    assert found == pytest.approx(measured[device, "cgg_charge"], rel=CHARGE_TOLERANCE, abs=0)


@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("quantity", ["cgg", "cgs", "cgd", "cdg", "cdd", "cdb"])
def test_capacitances_against_an_ac_analysis(compared, device, quantity):
    kit, table, point, measured = compared
    found = table_value(table, point, device, quantity)
    inside = found == pytest.approx(measured[device, quantity], rel=CAPACITANCE_TOLERANCE, abs=0)
    miss = MISSES.get((kit.name, point["where"], device, quantity))
    if miss:
        assert not inside, f"{miss} passes now; drop its row from signoff/pending"
        pytest.xfail(f"{miss}: {found:.4g} F against {measured[device, quantity]:.4g} F")
    assert inside, (found, measured[device, quantity])


def test_every_miss_is_listed():
    pending = (ROOT / "signoff" / "pending").read_text().split()
    for miss in MISSES.values():
        assert miss in pending, miss


def test_header_names_the_models_with_their_hashes(compared):
    kit, table, _, _ = compared
    assert table.header["kit"] == kit.name and table.header["corner"]["name"] == "tt"
    root = tables.pdk_root().resolve()
    assert table.header["models"], "no model files in the header"
    for entry in table.header["models"]:
        assert entry["sha256"] == tables.digest(root / entry["path"]), entry["path"]


def test_show_prints_and_plots(compared, tmp_path):
    _, table, _, _ = compared
    png = tmp_path / "show.png"
    text = tables.show(table, png=png)
    assert "gm/ID" in text and png.stat().st_size > 1000
    rows = [line.split() for line in text.splitlines()[3:]]
    assert float(rows[0][0]) == 0.0 and float(rows[-1][0]) == pytest.approx(table.corner["vdd"], abs=0.05)
