import math
from pathlib import Path

import pytest

from eggtimer import hand, views

CASES = Path(__file__).parent / "cases" / "hand"


def write_wave(path, frequency, length, points=4000, offset=0.0):
    lines = []
    for index in range(points):
        time = length * index / (points - 1)
        lines.append(f"{time:.9e} {math.sin(2 * math.pi * frequency * time) + offset:.9e}")
    path.write_text("\n".join(lines) + "\n")


# KIT

def test_unknown_kit_fails():
    with pytest.raises(hand.HandError, match="nokit"):
        hand.kit_data("nokit")
    assert hand.main(["predict", "--kit", "nokit"]) == 1


# CHAIN

def test_frequency_against_hand_calculation():
    point = {"gm": [10e-6] * 5, "capacitance": [40e-15] * 5}
    # t_d = 1.3 * 45 fF / 10 uS = 5.85 ns per stage, f = 1/(2 * 5 * 5.85 ns) = 17.09 MHz
    value = hand.frequency(point, 1.3, [5e-15] * 5)
    assert value == pytest.approx(17.094e6, rel=1e-3)


def test_square_law_step_against_hand_calculation():
    # tanh(0.6837) (1 + 0.6837) = 0.5940 x 1.6837 = 1.000, and sqrt(2) x 0.6837 = 0.9669
    assert hand.square_law_step() == pytest.approx(0.9669, abs=2e-4)


def test_frequency_sums_unequal_stages():
    fast = {"gm": [20e-6, 10e-6, 10e-6, 10e-6, 10e-6], "capacitance": [40e-15] * 5}
    slow = {"gm": [10e-6, 10e-6, 10e-6, 10e-6, 20e-6], "capacitance": [40e-15] * 5}
    assert hand.frequency(fast, 1.0, [0] * 5) == pytest.approx(hand.frequency(slow, 1.0, [0] * 5))
    assert hand.frequency(fast, 1.0, [0] * 5) == pytest.approx(1 / (2 * (2e-9 + 4 * 4e-9)))


def test_frequency_of_a_dead_stage_is_zero():
    point = {"gm": [10e-6, 0.0, 10e-6, 10e-6, 10e-6], "capacitance": [40e-15] * 5}
    assert hand.frequency(point, 1.0, [0] * 5) == 0.0


def test_crossing_voltage_interpolates():
    assert hand.crossing_voltage([0.6, 0.7, 0.8], [2e6, 8e6, 14e6], 5e6) == pytest.approx(0.65)
    assert hand.crossing_voltage([0.6, 0.7, 0.8], [2e6, 8e6, 14e6], 14e6) == pytest.approx(0.8)


def test_crossing_voltage_never_reached_fails():
    with pytest.raises(hand.HandError, match="never reaches 20"):
        hand.crossing_voltage([0.6, 0.7, 0.8], [2e6, 8e6, 19.99e6], 20e6)


# WIRING ALLOWANCE

def test_wiring_sums_each_ring_net():
    totals = hand.wiring_from_extraction(CASES / "extracted.spice")
    assert totals["s1p"] == pytest.approx(2.5)
    assert totals["s1n"] == pytest.approx(2.5)
    assert totals["s3p"] == pytest.approx(2.0)
    assert totals["s5p"] == pytest.approx(7.0)
    assert totals["s5n"] == pytest.approx(6.0)
    assert "vctrl" not in totals


def test_wiring_missing_file_fails(tmp_path):
    with pytest.raises(hand.HandError, match="not found"):
        hand.wiring_from_extraction(tmp_path / "vco.spice")


def test_wiring_garbled_value_fails():
    with pytest.raises(hand.HandError, match="unreadable capacitor value"):
        hand.wiring_from_extraction(CASES / "garbled.spice")


def test_wiring_without_capacitors_fails(tmp_path):
    path = tmp_path / "vco.spice"
    path.write_text(".subckt vco a b\n.ends\n")
    with pytest.raises(hand.HandError, match="no capacitor"):
        hand.wiring_from_extraction(path)


def test_read_wiring_missing_net_fails(tmp_path):
    folder = tmp_path / "designs" / "sky130"
    folder.mkdir(parents=True)
    nets = "\n".join(f"{net} = 1.0" for net in hand.ring_nets() if net != "s4n")
    (folder / "vco.wiring.toml").write_text(f"[net_ff]\n{nets}\n")
    with pytest.raises(hand.HandError, match="s4n"):
        hand.read_wiring(hand.kit_data("sky130"), tmp_path)


def test_read_wiring_averages_the_pair(tmp_path):
    folder = tmp_path / "designs" / "sky130"
    folder.mkdir(parents=True)
    nets = "\n".join(f"{net} = {2.0 if net == 's2p' else 1.0}" for net in hand.ring_nets())
    (folder / "vco.wiring.toml").write_text(f"[net_ff]\n{nets}\n")
    allowance = hand.read_wiring(hand.kit_data("sky130"), tmp_path)
    assert allowance[1] == pytest.approx(1.5e-15, rel=1e-9, abs=0)
    assert allowance[0] == pytest.approx(1.0e-15, rel=1e-9, abs=0)


# CALIBRATION

def test_garbled_calibration_fails(tmp_path):
    folder = tmp_path / "designs" / "sky130"
    folder.mkdir(parents=True)
    (folder / "vco.calibration.toml").write_text("crossing = 'fast'\n")
    with pytest.raises(hand.HandError, match="not a delay factor"):
        hand.read_crossing(hand.kit_data("sky130"), tmp_path)


def test_committed_calibration_reads():
    value = hand.read_crossing(hand.kit_data("sky130"), Path(__file__).parents[1])
    assert 1.0 < value < 2.0


def test_calibration_rings_differ_from_the_design():
    root = Path(__file__).parents[1]
    kit = views.kit_for("sky130")
    design = views.load_sizes(root / "designs" / "sky130" / "vco.sizes.toml", kit)
    for path in hand.case_rings(root):
        ring = views.load_sizes(path, kit)
        assert any(ring[name] != design[name] for name in ("pair", "load", "tail")), path.name


# WAVEFORMS

def test_period_frequency_of_a_sine(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, 12.5e6, 1.6e-6)
    assert hand.period_frequency(path, 0.3e-6) == pytest.approx(12.5e6, rel=1e-4)


def test_period_frequency_of_a_flat_line_is_zero(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, 12.5e6, 1.6e-6, offset=2.0)
    assert hand.period_frequency(path, 0.3e-6) == 0.0


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, 12.5e6, 1.6e-6)
    path.write_text(path.read_text() + "1.0e-6 nine\n")
    with pytest.raises(hand.HandError, match="unreadable line"):
        hand.period_frequency(path, 0.0)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(hand.HandError, match="not found"):
        hand.period_frequency(tmp_path / "wave.txt", 0.0)


# NETLIST

def test_plain_netlist_follows_the_topology():
    root = Path(__file__).parents[1]
    sizes = views.load_sizes(root / "designs" / "sky130" / "vco.sizes.toml", views.kit_for("sky130"))
    text = hand.plain_netlist("sky130", sizes)
    assert text.count(".subckt") == len(views.CELLS)
    assert "x1 s5n s5p s1p s1n vctrl vdd vss vco_stage" in text
    assert "x7 clk out vdd vss vco_divider" in text
    devices = [line for line in text.splitlines() if line.startswith("xm")]
    assert len(devices) == sum(len(cell.devices) for cell in views.LEAF_CELLS) == 5 + 15 + 28
    pair = sizes["pair"]
    assert f"xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 W={pair.w:g} L={pair.l:g} nf={pair.nf} ad=" in text


def test_plain_netlist_junctions_match_the_symbols():
    netlist = Path(__file__).parents[1] / "build" / "sky130" / "vco.spice"
    text = netlist.read_text().replace("\n+ ", " ")
    devices = [line for line in text.splitlines() if line.startswith("xm")]
    assert len(devices) == 5 + 15 + 28
    for line in devices:
        assert hand.kit_data("sky130").junctions in line, line


# NODE CAPACITANCE

def test_node_capacitance_against_known_capacitors(tmp_path):
    kit = hand.kit_data("sky130")
    tt = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
    points = hand.operating_points(kit, tt, CASES / "known_caps.spice", [0.9], 1.0, tmp_path / "run")
    capacitance = points[0]["capacitance"]
    # 1 pF on each side; the 0.25 pF across the first pair sees twice the swing when the pair is driven in antiphase.
    assert capacitance[0] == pytest.approx(1.5e-12, rel=0.02, abs=0)
    for value in capacitance[1:]:
        assert value == pytest.approx(1.0e-12, rel=0.02, abs=0)


def test_rows_with_a_first_word(tmp_path):
    path = tmp_path / "rows.txt"
    path.write_text("n 0 0.5 0.6\np 1 0.7 0.8\n")
    assert hand.read_rows(path, 4, 2, first_word=True) == [["n", 0.0, 0.5, 0.6], ["p", 1.0, 0.7, 0.8]]
    path.write_text("n 0 0.5 nan\n")
    with pytest.raises(hand.HandError, match="finite"):
        hand.read_rows(path, 4, 1, first_word=True)
    path.write_text("n 0 0.5\n")
    with pytest.raises(hand.HandError, match="4 finite"):
        hand.read_rows(path, 4, 1, first_word=True)


# DEVICES

def test_device_gm_over_id_against_a_finite_difference(tmp_path):
    kit = hand.kit_data("sky130")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "vco_sky130.limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.80\ntemp = 27\n')
    table = hand.devices(kit, tmp_path)
    row = next(line for line in table.splitlines() if line.startswith(f"| tt | {kit.nmos} | 1 |"))
    reported = float(row.strip("| ").split("|")[-1])

    # Two diodes at 5% either side of 1 uA; dI/dV of a diode is gm + gds, which at L = 1 um is within a few percent.
    deck = ["* diode finite difference", f".lib {hand.model_library(kit)} tt", ".temp 27", "vsup vdd 0 1.8",
            "ilow vdd low 0.95u", f"xlow low low 0 0 {kit.nmos} W=1 L=1 nf=1",
            "ihigh vdd high 1.05u", f"xhigh high high 0 0 {kit.nmos} W=1 L=1 nf=1",
            ".control", "op", "echo $&v(low) $&v(high) >> diode.txt", "quit", ".endc", ".end"]
    folder = hand.simulate(kit, "\n".join(deck) + "\n", tmp_path / "diode")
    low, high = hand.read_rows(folder / "diode.txt", 2, 1)[0]
    difference = (1.05e-6 - 0.95e-6) / (high - low) / 1e-6
    assert reported == pytest.approx(difference, rel=0.08), (reported, difference)


def test_devices_without_a_limits_file_fail(tmp_path):
    with pytest.raises(hand.HandError, match="limits file not found"):
        hand.devices(hand.kit_data("sky130"), tmp_path)
