import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from eggtimer import views

ROOT = Path(__file__).resolve().parents[1]
SIZES = Path("designs/sky130/vco.sizes.toml")
NETLIST = Path("build/sky130/vco.spice")
TOPOLOGY = ROOT / "tests/cases/views/topology.spice"


# HELPERS

def project(folder, text=None):
    """A project root holding only the sizes file, so that nothing is written into the work tree."""
    target = folder / SIZES
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text((ROOT / SIZES).read_text() if text is None else text)
    return folder


def subcircuits(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells, name = {}, None
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        words = shlex.split(line)
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "elements": {}}
        elif words[0].lower() == ".ends":
            name = None
        else:
            nodes = [w for w in words[1:] if "=" not in w]
            parameters = {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
            cells[name]["elements"][words[0].lower()] = (nodes[:-1], nodes[-1], parameters)
    return cells


def device_table(root):
    with open(root / SIZES, "rb") as handle:
        return tomllib.load(handle)["device"]


def differences(netlist_text, devices):
    """Differences between a netlist and the reference topology with the given sizes."""
    reference = subcircuits(TOPOLOGY.read_text())
    found = subcircuits(netlist_text)
    out = []
    for cell, expected in reference.items():
        if cell not in found:
            out.append(f"no {cell}")
            continue
        if found[cell]["ports"] != expected["ports"]:
            out.append(f"{cell} ports {found[cell]['ports']}")
        if set(found[cell]["elements"]) != set(expected["elements"]):
            out.append(f"{cell} elements {sorted(found[cell]['elements'])}")
            continue
        for name, (nodes, model, _) in expected["elements"].items():
            got_nodes, got_model, parameters = found[cell]["elements"][name]
            if got_nodes != nodes:
                out.append(f"{cell} {name} nodes {got_nodes}")
            if not model.startswith("<"):
                if got_model != model:
                    out.append(f"{cell} {name} is {got_model}")
                continue
            entry = devices[model.strip("<>")]
            if got_model != "sky130_fd_pr__" + entry["model"]:
                out.append(f"{cell} {name} is {got_model}")
            for key in ("w", "l", "nf"):
                if float(parameters.get(key, "nan")) != float(entry[key]):
                    out.append(f"{cell} {name} {key}={parameters.get(key)}")
    return out


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = project(tmp_path_factory.mktemp("project"))
    home = tmp_path_factory.mktemp("home")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(home))
        views.build("sky130", root)
    return root


# NETLIST

def test_netlist_holds_the_four_subcircuits_and_their_ports(built):
    cells = subcircuits((built / NETLIST).read_text())
    assert set(cells) == {"vco", "vco_stage", "vco_buffer", "vco_divider"}
    assert cells["vco"]["ports"] == ["vctrl", "ibias", "out", "vdd", "vss"]
    assert cells["vco_buffer"]["ports"] == ["inp", "inn", "ibias", "vctrl", "clk", "vdd", "vss"]
    assert cells["vco_divider"]["ports"] == ["clk", "out", "vdd", "vss"]
    assert "IS MISSING" not in (built / NETLIST).read_text()


def test_netlist_matches_the_reference_topology(built):
    assert differences((built / NETLIST).read_text(), device_table(built)) == []


def test_first_stage_outputs_are_labelled_in_the_top_cell(built):
    text = (built / "designs/sky130/vco.sch").read_text()
    assert re.search(r"lab=s1p\b", text) and re.search(r"lab=s1n\b", text)


def test_buffer_clocks_the_divider_in_the_top_cell(built):
    cells = subcircuits((built / NETLIST).read_text())
    top = cells["vco"]["elements"]
    assert top["x6"][0][4] == "clk" and top["x6"][1] == "vco_buffer"
    assert top["x7"][0] == ["clk", "out", "vdd", "vss"] and top["x7"][1] == "vco_divider"


def test_each_nand_stack_runs_from_its_output_to_vss_in_input_order(built):
    elements = subcircuits((built / NETLIST).read_text())["vco_divider"]["elements"]
    gates = {"x1": ("x2", "x4"), "x2": ("x1", "clk"), "x3": ("x4", "x2", "clk"),
             "x4": ("x3", "qb"), "q": ("qb", "x2"), "qb": ("q", "x3")}
    nmos = {nodes[0]: nodes for nodes, model, _ in elements.values() if model.endswith("nfet_01v8")}
    pmos = [nodes for nodes, model, _ in elements.values() if model.endswith("pfet_01v8")]
    for output, inputs in gates.items():
        node, order = output, []
        while node != "vss":
            drain, gate, source, bulk = nmos[node]
            assert bulk == "vss"
            order.append(gate)
            node = source
        assert tuple(order) == inputs, output
        assert sorted(g for d, g, s, b in pmos if d == output and s == b == "vdd") == sorted(inputs), output


def test_device_sizes_follow_a_changed_sizes_file(tmp_path):
    text = (ROOT / SIZES).read_text()
    text = re.sub(r"(\[device\.tail\]\n(?:.*\n)*?w = )[^\n]+", r"\g<1>2.37", text)
    text = re.sub(r"(\[device\.pair\]\n(?:.*\n)*?nf = )[^\n]+", r"\g<1>4", text)
    text = re.sub(r"(\[device\.buffer_mirror\]\n(?:.*\n)*?l = )[^\n]+", r"\g<1>1.55", text)
    text = re.sub(r"(\[device\.nand_p\]\n(?:.*\n)*?w = )[^\n]+", r"\g<1>0.63", text)
    root = project(tmp_path, text)
    devices = device_table(root)
    assert (devices["tail"]["w"], devices["pair"]["nf"], devices["buffer_mirror"]["l"], devices["nand_p"]["w"]) == \
        (2.37, 4, 1.55, 0.63)

    views.build("sky130", root)
    assert differences((root / NETLIST).read_text(), devices) == []
    cells = subcircuits((root / NETLIST).read_text())
    assert cells["vco_stage"]["elements"]["xm5"][2]["w"] == "2.37"
    assert cells["vco_divider"]["elements"]["xm26"][2]["w"] == "0.63"


def test_views_are_written_the_same_twice(tmp_path):
    root = project(tmp_path)
    first, _ = views.write_views(views.kit_for("sky130"), root)
    before = {path: (root / path).read_bytes() for path in first}
    views.write_views(views.kit_for("sky130"), root)
    assert {path: (root / path).read_bytes() for path in first} == before
    assert sorted(p.name for p in first) == [
        "vco.sch", "vco_buffer.sch", "vco_buffer.sym", "vco_divider.sch", "vco_divider.sym",
        "vco_stage.sch", "vco_stage.sym"]
    for data in before.values():
        assert b"generated by eggtimer.views" in data.splitlines()[0]


# SIZES FILE

def without_device(text, name):
    return re.sub(rf"\[device\.{name}\]\n(?:[^\[]*\n)", "", text)


def first_value(text, key, value):
    return re.sub(rf"^{key} = .*$", f"{key} = {value}", text, count=1, flags=re.M)


def device_value(text, name, key, value):
    return re.sub(rf"(\[device\.{name}\]\n(?:.*\n)*?{key} = )[^\n]+", rf"\g<1>{value}", text, count=1)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("[device.pair]", "[device.pair"), "not a readable TOML"),
    (lambda t: t + "\n[device.load]\nw = 1\n", "not a readable TOML"),
    (lambda t: without_device(t, "buffer_mirror"), "buffer_mirror missing"),
    (lambda t: without_device(t, "tail"), "tail missing"),
    (lambda t: without_device(t, "nand_n"), "nand_n missing"),
    (lambda t: without_device(t, "clock_p"), "clock_p missing"),
    (lambda t: first_value(t, "w", '"ten"'), "is not a number"),
    (lambda t: first_value(t, "w", "0.0"), "not a positive size"),
    (lambda t: device_value(t, "out_p", "l", "-0.15"), "not a positive size"),
    (lambda t: first_value(t, "nf", "1.5"), "not a finger count"),
    (lambda t: first_value(t, "nf", "0"), "not a finger count"),
    (lambda t: t.replace('model = "nfet_01v8"', 'model = "pfet_01v8"', 1), "needs an n-channel device"),
    (lambda t: device_value(t, "nand_p", "model", '"nfet_01v8"'), "needs a p-channel device"),
    (lambda t: t.replace('model = "nfet_01v8"', 'model = "nfet_05v0"', 1), "not a device of kit"),
    (lambda t: t.replace('cell = "vco_stage"', 'cell = "vco_buffer"', 1), "but the device is in vco_stage"),
    (lambda t: device_value(t, "nand_n", "cell", '"vco_buffer"'), "but the device is in vco_divider"),
    (lambda t: t + "\n[device.spare]\ncell = \"vco_stage\"\n", "spare is used by no cell"),
    (lambda t: t + "\n" + t[t.index("[device.clock_n]"):].split("\n\n")[0].replace("clock_n", "second_n"),
     "second_n is used by no cell"),
    (lambda t: "", "no [device.NAME] tables"),
    (lambda t: t.replace('kit = "sky130"\n', "", 1), "names no kit"),
    (lambda t: t.replace('kit = "sky130"\n', 'kit = "nokit"\n', 1), "written for kit 'nokit'"),
])
def test_bad_sizes_file_fails_with_a_clear_message(tmp_path, capsys, edit, message):
    root = project(tmp_path, edit((ROOT / SIZES).read_text()))
    assert views.main(["--kit", "sky130", "--root", str(root)]) == 1
    assert message in capsys.readouterr().err
    assert not (root / "designs/sky130/vco.sch").exists()
    assert not (root / NETLIST).exists()


def test_missing_sizes_file_fails(tmp_path, capsys):
    assert views.main(["--kit", "sky130", "--root", str(tmp_path)]) == 1
    assert "sizes file not found" in capsys.readouterr().err


# VIEWS IN ANOTHER FOLDER

def committed_views(folder):
    return {path.name: path.read_bytes() for pattern in ("*.sch", "*.sym") for path in folder.glob(pattern)}


def test_out_folder_holds_the_committed_views(tmp_path):
    arguments = ["--kit", "sky130", "--root", str(tmp_path), "--sizes", str(ROOT / SIZES), "--out", "views"]
    assert views.main(arguments) == 0
    assert committed_views(tmp_path / "views") == committed_views(ROOT / "designs/sky130")
    assert not (tmp_path / "designs").exists()
    assert not (tmp_path / NETLIST).exists()


def test_out_folder_follows_a_changed_size(tmp_path):
    sizes = tmp_path / "build/sky130/sized/vco.sizes.toml"
    sizes.parent.mkdir(parents=True)
    sizes.write_text(device_value((ROOT / SIZES).read_text(), "tail", "w", "2.37"))
    arguments = ["--kit", "sky130", "--root", str(tmp_path), "--sizes", "build/sky130/sized/vco.sizes.toml",
                 "--out", "views"]
    assert views.main(arguments) == 0

    text = (tmp_path / "views/vco_stage.sch").read_text()
    assert "{name=m5 W=2.37 " in text
    assert text != (ROOT / "designs/sky130/vco_stage.sch").read_text()


def test_sizes_path_without_out_writes_the_design_and_its_netlist(tmp_path):
    sizes = tmp_path / "sized.toml"
    sizes.write_text(device_value((ROOT / SIZES).read_text(), "tail", "w", "2.37"))
    assert views.main(["--kit", "sky130", "--root", str(tmp_path), "--sizes", str(sizes)]) == 0

    assert "{name=m5 W=2.37 " in (tmp_path / "designs/sky130/vco_stage.sch").read_text()
    cells = subcircuits((tmp_path / NETLIST).read_text())
    assert cells["vco_stage"]["elements"]["xm5"][2]["w"] == "2.37"


def test_missing_sizes_path_fails_with_a_clear_message(tmp_path, capsys):
    arguments = ["--kit", "sky130", "--root", str(tmp_path), "--sizes", "build/sky130/sized/vco.sizes.toml",
                 "--out", "views"]
    assert views.main(arguments) == 1
    assert "build/sky130/sized/vco.sizes.toml: sizes file not found" in capsys.readouterr().err
    assert not (tmp_path / "views").exists()


# KITS

def test_nokit_fails_with_a_clear_message(capsys):
    assert views.main(["--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_nokit_fails_on_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "eggtimer.views", "--kit", "nokit"],
                            cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode != 0
    assert "unknown kit 'nokit'" in result.stderr


# NETLIST CHECK

def edited_netlist(built, tmp_path, edit):
    path = tmp_path / "vco.spice"
    path.write_text(edit((built / NETLIST).read_text()))
    kit = views.kit_for("sky130")
    return views.check_netlist(path, kit, views.load_sizes(built / SIZES, kit))


def test_unchanged_netlist_passes_the_check(built, tmp_path):
    assert edited_netlist(built, tmp_path, lambda t: t) == []


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("x6 s5p", "*  x6 -  vco_buffer  IS MISSING !!!!\nx6 s5p"), "IS MISSING"),
    (lambda t: re.sub(r"\.subckt vco_buffer .*?\.ends\n", "", t, flags=re.S), "no subcircuit vco_buffer"),
    (lambda t: re.sub(r"\.subckt vco_stage .*?\.ends\n", "", t, flags=re.S), "no subcircuit vco_stage"),
    (lambda t: re.sub(r"\.subckt vco_divider .*?\.ends\n", "", t, flags=re.S), "no subcircuit vco_divider"),
    (lambda t: t.replace(".subckt vco vctrl", "**.subckt vco vctrl").replace(
        ".ends\n", "**.ends\n", 1), "element outside a subcircuit"),
    (lambda t: t.replace(".subckt vco vctrl ibias out", ".subckt vco vctrl out ibias"), "has ports"),
    (lambda t: t.replace(".subckt vco vctrl ibias out", ".subckt vco ibias vctrl out"), "has ports"),
    (lambda t: t.replace(".subckt vco_buffer inp inn ibias vctrl clk", ".subckt vco_buffer inp inn ibias clk vctrl"), "has ports"),
    (lambda t: t.replace(".subckt vco_divider clk out", ".subckt vco_divider out clk"), "has ports"),
    (lambda t: t.replace("x2 s1p s1n", "x2 s1n s1p"), "x2 on s1n s1p"),
    (lambda t: t.replace("x6 s5p s5n ibias vctrl clk", "x6 s5p s5n ibias vctrl out"), "x6 on s5p s5n ibias vctrl out"),
    (lambda t: t.replace("x7 clk out", "x7 out clk"), "x7 on out clk"),
    (lambda t: t.replace("xm9 x3 x4 stack3_upper", "xm9 x3 x2 stack3_upper").replace(
        "xm10 stack3_upper x2 stack3_lower", "xm10 stack3_upper x4 stack3_lower"), "xm9 on x3 x2 stack3_upper"),
    (lambda t: t.replace("xm2 stack1 x4 vss vss", "xm2 stack1 x4 x1 vss"), "xm2 on stack1 x4 x1 vss"),
    (lambda t: re.sub(r"(xm5 tail vctrl vss vss sky130_fd_pr__nfet_01v8 L=\S+ W=)(\S+)",
                      lambda m: f"{m[1]}{float(m[2]) + 0.01:g}", t), "xm5 has w="),
    (lambda t: re.sub(r"(xm5 tail vctrl vss vss sky130_fd_pr__nfet_01v8 L=)(\S+)",
                      lambda m: f"{m[1]}{float(m[2]) - 0.01:g}", t), "xm5 has l="),
    (lambda t: re.sub(r"(xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 L=\S+ W=\S+ nf=)(\d+)",
                      lambda m: f"{m[1]}{int(m[2]) + 1}", t), "xm1 has nf="),
    (lambda t: t.replace("xm3 outn outn vdd vdd sky130_fd_pr__pfet_01v8",
                         "xm3 outn outn vdd vdd sky130_fd_pr__nfet_01v8"), "xm3 is sky130_fd_pr__nfet_01v8"),
    (lambda t: re.sub(r"(xm26 qb x3 vdd vdd sky130_fd_pr__pfet_01v8 L=\S+ W=)(\S+)",
                      lambda m: f"{m[1]}{float(m[2]) * 2:g}", t), "xm26 has w="),
    (lambda t: re.sub(r"xm14 clk mid .*\n\+.*\n", "", t), "no instance xm14"),
    (lambda t: re.sub(r"xm28 out q .*\n\+.*\n", "", t), "no instance xm28"),
])
def test_netlist_check_rejects_a_wrong_netlist(built, tmp_path, edit, message):
    text = (built / NETLIST).read_text()
    assert edit(text) != text
    try:
        problems = edited_netlist(built, tmp_path, edit)
    except views.ViewsError as error:
        problems = [str(error)]
    assert any(message in problem for problem in problems), problems


def test_netlist_check_rejects_a_missing_netlist(built, tmp_path):
    kit = views.kit_for("sky130")
    problems = views.check_netlist(tmp_path / "vco.spice", kit, views.load_sizes(built / SIZES, kit))
    assert problems and "not written" in problems[0]


def test_missing_symbol_fails_and_leaves_no_old_netlist(tmp_path):
    root = project(tmp_path)
    kit = views.kit_for("sky130")
    views.write_views(kit, root)
    (root / "designs/sky130/vco_buffer.sym").unlink()
    (root / NETLIST).parent.mkdir(parents=True)
    (root / NETLIST).write_text("old netlist\n")

    with pytest.raises(views.ViewsError):
        views.write_netlist(kit, root)
    if (root / NETLIST).exists():
        text = (root / NETLIST).read_text()
        assert "old netlist" not in text
        assert views.check_netlist(root / NETLIST, kit, views.load_sizes(root / SIZES, kit))


# SIMULATION

def test_netlist_simulates_an_operating_point(built, tmp_path):
    deck = tmp_path / "op.sp"
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck.write_text(
        "* vco operating point\n"
        f".lib {models} tt\n"
        f".include {built / NETLIST}\n"
        "vdd vdd 0 1.8\n"
        "vctrl vctrl 0 0.8\n"
        "ibias vdd ibias 1u\n"
        "x1 vctrl ibias out vdd 0 vco\n"
        ".control\nop\nprint v(out) i(vdd)\n.endc\n.end\n")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    out = re.search(r"^v\(out\) = (\S+)", result.stdout, re.M)
    current = re.search(r"^i\(vdd\) = (\S+)", result.stdout, re.M)
    assert out and current, result.stdout
    assert -0.01 < float(out.group(1)) < 1.81
    assert float(current.group(1)) < 0
