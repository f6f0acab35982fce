import itertools
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from eggtimer import layout, views

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs" / "sky130" / "vco.sizes.toml"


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
    narrow = re.sub(r"^nf = .*$", "nf = 1", text[block:end].replace("w = ", "w = 0.415 #", 1), flags=re.M)
    sizes = tmp_path / "vco.sizes.toml"
    sizes.write_text(text[:block] + narrow + text[end:])
    with pytest.raises(layout.LayoutError, match="device load: finger 0.415"):
        layout.read_sizes(sizes, "sky130")


def test_short_fingers_of_a_divider_device_fail(tmp_path):
    text = SIZES.read_text()
    block = text.index("[device.nand_n]")
    end = text.index("[device", block + 1)
    split = text[block:end]
    for key, value in (("w", "0.84"), ("l", "0.15"), ("nf", "2")):
        split = re.sub(rf"^{key} = .*$", f"{key} = {value}", split, flags=re.M)
    sizes = tmp_path / "vco.sizes.toml"
    sizes.write_text(text[:block] + split + text[end:])
    with pytest.raises(layout.LayoutError, match="device nand_n: 2 fingers need l of 0.26 um"):
        layout.read_sizes(sizes, "sky130")


def test_sizes_split_into_fingers():
    sizes = layout.read_sizes(SIZES, "sky130")
    assert {"pair", "buffer_tail", "clock_p", "nand_n", "nand_p", "out_n", "out_p"} <= set(sizes)
    for entry in sizes.values():
        assert entry["finger"] * entry["nf"] == pytest.approx(entry["w"], rel=0.005)


# TOPOLOGY

def test_ring_closes_crossed_into_the_first_stage():
    devices = {inst: (d, g, s) for _, inst, _, d, g, s, _ in layout.instances()}
    assert devices["x1.m1"] == ("s1n", "s5n", "x1.tail")
    assert devices["x1.m2"] == ("s1p", "s5p", "x1.tail")
    assert devices["x2.m1"] == ("s2n", "s1p", "x2.tail")
    assert devices["x6.m3"][1] == "s5p" and devices["x6.m4"][1] == "s5n"
    assert len(devices) == 5 * len(layout.PLACES["vco_stage"]) + len(layout.PLACES["vco_buffer"]) + \
        len(layout.PLACES["vco_divider"])


def test_buffer_clock_drives_the_divider():
    devices = {inst: (d, g, s) for _, inst, _, d, g, s, _ in layout.instances()}
    assert devices["x6.m13"][0] == "clk" and devices["x6.m14"][0] == "clk"
    assert devices["x7.m6"] == ("x7.stack2", "clk", "vss")
    assert devices["x7.m11"] == ("x7.stack3_lower", "clk", "vss")
    assert devices["x7.m9"] == ("x7.x3", "x7.x4", "x7.stack3_upper")
    assert devices["x7.m27"] == ("out", "x7.q", "vss") and devices["x7.m28"] == ("out", "x7.q", "vdd")


@pytest.mark.parametrize("cell", [cell.name for cell in views.LEAF_CELLS])
def test_every_device_has_a_place_in_a_row_of_its_kind(cell):
    devices = {device.name: device for device in next(c for c in views.LEAF_CELLS if c.name == cell).devices}
    assert set(layout.PLACES[cell]) == set(devices)
    for name, (row, _) in layout.PLACES[cell].items():
        device = devices[name]
        source = device.nets[2]
        if row == "P":
            assert (device.polarity, source) == ("p", "vdd"), name
        elif row == "N":
            assert (device.polarity, source) == ("n", "vss"), name
        else:
            assert row == "M" and device.polarity == "n" and source not in ("vdd", "vss"), name


def test_blocks_follow_each_other_in_columns():
    columns = {}
    for column, inst, *_ in layout.instances():
        columns.setdefault(inst.split(".")[0], set()).add(column)
    order = [block.name for block in views.TOP.blocks]
    assert order[-2:] == ["x6", "x7"]
    for left, right in zip(order, order[1:]):
        assert max(columns[left]) + 1 == min(columns[right])
    assert all(len(columns[f"x{index}"]) == 1 for index in range(1, 6))


@pytest.mark.parametrize("block", ["x6", "x7"])
def test_no_other_column_order_of_a_block_spans_its_nets_over_fewer_columns(block):
    inside, outside = {}, {}
    for column, inst, _, drain, gate, source, _ in layout.instances():
        nets = {drain, gate, source} - {"vdd", "vss"}
        for net in nets:
            (inside if inst.startswith(block + ".") else outside).setdefault(net, set()).add(column)
    columns = sorted({c for spots in inside.values() for c in spots})

    def spread(order):
        at = {c: i for i, c in enumerate(order)}
        total = 0
        for net, spots in inside.items():
            reach = [at[c] for c in spots]
            reach += [-1 for c in outside.get(net, ()) if c < columns[0]]
            reach += [len(order) for c in outside.get(net, ()) if c > columns[-1]]
            total += max(reach) - min(reach)
        return total

    assert spread(columns) == min(spread(order) for order in itertools.permutations(columns))


# LANES

def test_straps_without_a_common_span_get_lanes_of_their_own():
    placer = layout.Placer.__new__(layout.Placer)
    placer.column_span = [(0.0, 10.0)]
    placer.lane_margin = 0.2
    left = layout.Bar("n", "m2", 0.0, 4.0, 1.0, "M")
    right = layout.Bar("n", "m2", 5.0, 10.0, 2.0, "M")
    across = layout.Bar("n", "m1", 0.0, 10.0, 3.0, "P")
    assert placer.clusters([across, right, left], 0) == [[left, across], [right]]
    assert placer.clusters([across, left], 0) == [[left, across]]


# STRAPS

def test_a_strap_between_two_lanes_opens_at_its_widest_gap():
    placer = layout.Placer.__new__(layout.Placer)
    placer.rules = layout.KITS["sky130"]["rules"]
    placer.strap_end = 0.25
    bar = layout.Bar("n", "m2", 0.0, 10.0, 1.0, "M", contacts=[(1.0, 1.5), (2.0, 2.5), (8.0, 8.5)])
    assert placer.strap_runs(bar, [0.5, 9.0]) == [[0.25, 2.5], [8.0, 9.25]]
    assert placer.strap_runs(bar, [0.5]) == [[0.25, 8.5]]
    assert placer.strap_runs(bar, []) == [[1.0, 8.5]]


def test_contacts_closer_than_the_metal_space_share_one_run():
    placer = layout.Placer.__new__(layout.Placer)
    placer.rules = layout.KITS["sky130"]["rules"]
    placer.strap_end = 0.25
    bar = layout.Bar("n", "m1", 0.0, 10.0, 1.0, "N", contacts=[(1.0, 1.5), (1.6, 2.0), (8.0, 8.5)])
    assert placer.strap_runs(bar, [0.5, 9.0]) == [[0.25, 2.0], [8.0, 9.25]]


# PLACEMENT

@pytest.fixture(scope="module")
def placer(tmp_path_factory):
    sizes = layout.read_sizes(SIZES, "sky130")
    paths = layout.draw_devices("sky130", sizes, tmp_path_factory.mktemp("devices"), ROOT)
    target = kdb.Layout()
    target.dbu = 0.001
    devices = {name: layout.load_device(target, "sky130", name, path, sizes[name]) for name, path in paths.items()}
    result = layout.Placer("sky130", devices)
    result.build()
    return result


def test_columns_of_small_devices_hang_short_under_the_vdd_rail(placer):
    for stack in placer.stacks:
        if all(p.inst.startswith("x7.") for p in stack.members):
            bottom = min(p.span(p.device.bbox[1], p.device.bbox[3])[0] for p in stack.members)
            assert placer.vdd_rail - bottom < placer.height / 2, stack.column
    for key in placer.lanes:
        if key[0].startswith("x7.") or key[0] == "clk":
            ys = [b.y for b in placer.wanted[key][0]]
            assert max(ys) - min(ys) < placer.height / 3, key


def test_every_strap_ends_at_a_contact_or_a_lane(placer):
    lanes = {}
    for key, x in placer.lanes.items():
        for b in placer.wanted[key][0]:
            lanes.setdefault(b.group, []).append(x)
    for b in placer.bars:
        lefts = [lo for lo, _ in b.contacts] + [x - placer.strap_end for x in lanes.get(b.group, [])]
        rights = [hi for _, hi in b.contacts] + [x + placer.strap_end for x in lanes.get(b.group, [])]
        assert min(abs(b.x0 - x) for x in lefts) <= placer.grid, (b.net, b.x0)
        assert min(abs(b.x1 - x) for x in rights) <= placer.grid, (b.net, b.x1)


def test_every_lane_lies_in_its_window_a_pitch_from_the_next(placer):
    for c in range(placer.columns):
        spots = sorted(x for key, x in placer.lanes.items() if key[1] == c)
        assert all(b - a >= placer.lane_pitch - 1e-6 for a, b in zip(spots, spots[1:])), c
    for key, x in placer.lanes.items():
        _, lo, hi = placer.wanted[key]
        assert lo - 1e-6 <= x <= hi + 1e-6, key


# BUILT LAYOUT

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The layout drawn afresh into a folder of its own, so that a stale build/sky130/vco.gds is never read."""
    out = tmp_path_factory.mktemp("layout") / "vco.gds"
    layout.build("sky130", SIZES, out, ROOT)
    result = kdb.Layout()
    result.read(str(out))
    return result


def test_built_layout_places_every_device_once(built):
    top = built.top_cell()
    assert top.name == "vco"
    placed = sum(1 for _ in top.each_inst())
    assert placed == len(layout.instances())


def test_built_layout_labels_every_port_on_metal(built):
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


def test_built_layout_has_one_well_clear_of_every_nmos(built):
    top = built.top_cell()
    kit = layout.KITS["sky130"]

    def region(name):
        return kdb.Region(top.begin_shapes_rec(built.find_layer(*kit["layers"][name]))).merged()

    well = region("nwell")
    ndiff = region("diff") - well
    assert well.count() == 1
    assert ndiff.separation_check(well, round(kit["rules"]["nwell_ndiff"] / built.dbu)).is_empty()
    assert well.width_check(round(kit["rules"]["nwell_width"] / built.dbu)).is_empty()
