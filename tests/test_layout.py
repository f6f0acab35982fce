from pathlib import Path

import klayout.db as kdb
import pytest

from eggtimer import layout

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs" / "sky130" / "vco.sizes.toml"
GDS = ROOT / "build" / "sky130" / "vco.gds"


# INPUTS

def test_unknown_kit_fails(tmp_path, capsys):
    out = tmp_path / "vco.gds"
    assert layout.main(["--kit", "nokit", "--out", str(out)]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not out.exists()


def test_missing_sizes_file_fails(tmp_path, capsys):
    out = tmp_path / "vco.gds"
    assert layout.main(["--kit", "sky130", "--sizes", str(tmp_path / "absent.toml"), "--out", str(out)]) == 1
    assert "not found" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_sizes_file_fails(tmp_path):
    sizes = tmp_path / "vco.sizes.toml"
    sizes.write_text('kit = "sky130"\n[device.pair\n')
    with pytest.raises(layout.LayoutError, match="not a readable TOML file"):
        layout.read_sizes(sizes, "sky130")


def test_sizes_without_a_device_fail(tmp_path):
    sizes = tmp_path / "vco.sizes.toml"
    sizes.write_text(SIZES.read_text().replace("[device.tail]", "[device.spare]"))
    with pytest.raises(layout.LayoutError, match="device tail missing"):
        layout.read_sizes(sizes, "sky130")


def test_sizes_of_another_kit_fail(tmp_path):
    sizes = tmp_path / "vco.sizes.toml"
    sizes.write_text(SIZES.read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    with pytest.raises(layout.LayoutError, match="for kit 'nokit'"):
        layout.read_sizes(sizes, "sky130")


def test_sizes_naming_no_kit_fail(tmp_path):
    sizes = tmp_path / "vco.sizes.toml"
    sizes.write_text(SIZES.read_text().replace('kit = "sky130"\n', ""))
    with pytest.raises(layout.LayoutError, match="names no kit"):
        layout.read_sizes(sizes, "sky130")


def test_finger_just_below_the_kit_minimum_fails(tmp_path):
    text = SIZES.read_text()
    block = text.index("[device.load]")
    end = text.index("[device", block + 1)
    narrow = text[block:end].replace("w = ", "w = 0.415 #", 1)
    sizes = tmp_path / "vco.sizes.toml"
    sizes.write_text(text[:block] + narrow + text[end:])
    with pytest.raises(layout.LayoutError, match="device load: finger 0.415"):
        layout.read_sizes(sizes, "sky130")


def test_sizes_split_into_fingers():
    sizes = layout.read_sizes(SIZES, "sky130")
    for entry in sizes.values():
        assert entry["finger"] * entry["nf"] == pytest.approx(entry["w"], rel=0.005)


# TOPOLOGY

def test_ring_closes_crossed_into_the_first_stage():
    devices = {inst: (d, g, s) for _, inst, _, d, g, s, _ in layout.instances()}
    assert devices["x1.m1"] == ("s1n", "s5n", "x1.tail")
    assert devices["x1.m2"] == ("s1p", "s5p", "x1.tail")
    assert devices["x2.m1"] == ("s2n", "s1p", "x2.tail")
    assert devices["x6.m3"][1] == "s5p" and devices["x6.m4"][1] == "s5n"
    assert len(devices) == 5 * len(layout.PLACES["vco_stage"]) + len(layout.PLACES["vco_buffer"])


# BUILT LAYOUT

@pytest.mark.skipif(not GDS.is_file(), reason="build/sky130/vco.gds is not built")
def test_built_layout_labels_every_port_on_metal():
    built = kdb.Layout()
    built.read(str(GDS))
    top = built.top_cell()
    assert top.name == "vco"

    kit = layout.KITS["sky130"]
    placed = {}
    for metal, number in kit["labels"].items():
        texts = built.find_layer(*number)
        shapes = built.find_layer(*kit["layers"][metal])
        if texts is None or shapes is None:
            continue
        region = kdb.Region(top.begin_shapes_rec(shapes))
        for shape in top.shapes(texts).each():
            if not shape.is_text():
                continue
            spot = kdb.Region(kdb.Box(shape.text.trans.disp.to_p(), shape.text.trans.disp.to_p()).enlarged(1, 1))
            if not region.interacting(spot).is_empty():
                placed[shape.text.string] = metal
    missing = set(layout.PORTS + layout.PROBES) - set(placed)
    assert not missing, f"labels not on metal in the top cell: {sorted(missing)}"
