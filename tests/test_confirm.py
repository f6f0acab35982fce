import math
from pathlib import Path

import numpy as np
import pytest

from eggtimer import chain, confirm, spice

ROOT = Path(__file__).parents[1]
TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}


def write_wave(path, ring, out, length, points=4000):
    lines = []
    for index in range(points):
        time = length * index / (points - 1)
        difference = math.sin(2 * math.pi * ring * time)
        output = 1.8 if math.sin(2 * math.pi * out * time) > 0 else 0.0
        lines.append(f"{time:.9e} {difference:.9e} {time:.9e} {output:.9e}")
    path.write_text("\n".join(lines) + "\n")


# MEASUREMENT

def test_ring_and_output_frequencies_of_a_known_wave(tmp_path):
    length = confirm.run_length(20e6)
    write_wave(tmp_path / "wave.txt", 20e6, 10e6, length)
    ring, out = confirm.measure(tmp_path / "wave.txt", length, 1.8)
    assert ring == pytest.approx(20e6, rel=1e-3, abs=0)
    assert out == pytest.approx(10e6, rel=1e-3, abs=0)


def test_fewer_than_three_crossings_read_zero():
    times = np.linspace(0, 1e-6, 1000)
    assert confirm.frequency(confirm.rising(times, np.sin(2 * math.pi * 1.5e6 * times), 0.0, 0.0)) == 0.0
    assert confirm.frequency(confirm.rising(times, np.full(1000, 0.3), 0.0, 0.0)) == 0.0


def test_crossings_before_the_start_are_left_out():
    times = np.linspace(0, 1e-6, 10001)
    values = np.sin(2 * math.pi * 10e6 * times)
    assert len(confirm.rising(times, values, 0.0, 0.0)) == 9
    assert len(confirm.rising(times, values, 0.0, 0.55e-6)) == 4


def test_missing_wave_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no results"):
        confirm.measure(tmp_path / "wave.txt", 1e-6, 1.8)


def test_garbled_wave_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, 20e6, 10e6, 1e-6)
    path.write_text(path.read_text().replace("\n", "\n1e-9 oops 1e-9 0\n", 1))
    with pytest.raises(spice.SpiceError, match="unreadable line"):
        confirm.measure(path, 1e-6, 1.8)


def test_short_wave_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 0\n1e-9 0.1 1e-9 0\n")
    with pytest.raises(confirm.ConfirmError, match="only 2 time points"):
        confirm.measure(path, 1e-6, 1.8)


# DECK

def test_deck_carries_the_allowance_options_and_runs():
    wiring = [1e-15 * (index + 1) for index in range(2 * chain.STAGES)]
    text = confirm.deck("sky130", TT, ROOT / "build" / "sky130" / "vco.spice", [(0.7, 20e6), (0.8, 40e6)], wiring,
                        "trtol=1", 1.0)
    assert "cwire_s1p xdut.s1p 0 1.0000f" in text and "cwire_s5n xdut.s5n 0 10.0000f" in text
    assert ".option trtol=1" in text
    assert text.count("tran ") == 2 and "alter vctl dc=0.8000" in text
    assert f"tran 3.5e-10 {confirm.run_length(20e6):.4g}" in text


def test_deck_without_wiring_has_no_capacitor():
    text = confirm.deck("sky130", TT, ROOT / "build" / "sky130" / "vco.spice", [(0.7, 20e6)], [0.0] * 10, "", 1.0)
    assert "cwire" not in text and ".option" not in text


def test_points_outside_the_prediction_fail():
    with pytest.raises(confirm.ConfirmError, match=r"points \[10\]"):
        confirm.confirm("sky130", points=[0, 10], root=ROOT)


def test_unknown_corner_fails():
    with pytest.raises(confirm.ConfirmError, match="no corner nocorner"):
        confirm.confirm("sky130", corner_names=["nocorner"], root=ROOT)


def test_a_prediction_of_other_corners_fails(tmp_path):
    path = tmp_path / "vco.prediction.csv"
    path.write_text("corner,kind,point,vctrl_v,f_mhz\n"
                    + "".join(f"tt,prediction,{index},{0.6 + index / 100},{5 + index}\n" for index in range(10))
                    + "tt,duty,0,0.59,4.545\ntt,duty,1,0.71,22\n")
    with pytest.raises(confirm.ConfirmError, match="corner ss_cold has the prediction points"):
        confirm.confirm("sky130", prediction=path, corner_names=["ss_cold"], root=ROOT)
