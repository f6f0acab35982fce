import shutil
from dataclasses import dataclass, replace
from pathlib import Path

HERE = Path(__file__).resolve().parent
SCRIPT = "python3 tests/cases/post/make_cases.py"

VDD = 1.8
COMMON_MODE = 1.2
SWEEP, PREDICTION, DUTY = 0, 1, 2
SETTLE_PERIODS = 4
MEASURED_PERIODS = {SWEEP: 8, PREDICTION: 8, DUTY: 4}
FLOOR_HZ = 2e6
KICK_V, SMALL_KICK_V = 0.2, 0.005
AMPLITUDE_V = 0.15

# Edges at out take 4% of its period each, and its first rise comes at 0.3 of a period, on a rise of the ring.
# The ring's edges pass their middle at the slope that the nominal amplitude has over 4% of a ring period. A crossing
# near the middle then keeps its time when the amplitude changes from one period to the next.
EDGE_SHARE = 0.04
FIRST_RISE_SHARE = 0.3
DIVIDE_RATIO = 2

SWEEP_VCTRL = [round(VDD * (0.1 + 0.8 * step / 18), 4) for step in range(19)]
PREDICTED_VCTRL = [round(0.68 + 0.15 * point / 9, 4) for point in range(10)]
DUTY_VCTRL = (0.6755, 0.85)
DUTY_PREDICTED = (5e6 / 1.1, 22e6)
RUNS_HEADER = "run kind point vdd_v vctrl_v f_pred_hz f_run_hz length_s kick_v"
WAVE_HEADER = "time v(out) v(xdut.s1p) v(xdut.s1n) i(vsup) v(vctrl)"


@dataclass(frozen=True)
class Ring:
    """One run: what the bench asked for, and what the synthetic ring does.

    frequency is that of out, and the first stage runs at twice it. out_ratio scales out's frequency, with the
    first stage left where it is, and out_lag delays out's rises by that share of its period.
    """

    kind: int
    point: int
    vctrl: float
    f_pred: float
    kick: float = KICK_V
    frequency: float = 0.0
    duty: float = 0.5
    current: float = 5e-6
    swing: tuple = (0.0, 1.0)
    start_amplitude: float = AMPLITUDE_V
    first_amplitude: float = AMPLITUDE_V
    last_amplitude: float = AMPLITUDE_V
    out_ratio: float = 1.0
    out_lag: float = 0.0
    missed_rise: bool = False
    extra_pulse: bool = False
    latched: bool = False

    @property
    def f_run(self):
        return max(self.f_pred, FLOOR_HZ)

    @property
    def length(self):
        """To six digits, as the deck passes it to ngspice and writes it down."""
        return float(f"{(SETTLE_PERIODS + MEASURED_PERIODS[self.kind]) / self.f_run:.6g}")


# WAVEFORMS

def _window(ring):
    return ring.length * SETTLE_PERIODS / (SETTLE_PERIODS + MEASURED_PERIODS[ring.kind])


def _ring_rise(ring, index):
    return (FIRST_RISE_SHARE + index / DIVIDE_RATIO) / ring.frequency


def _amplitudes(ring):
    """Amplitude of each ring period: the start before the first rise, then a steady change over the measured periods.

    The change ends a period early, so that the last measured period holds the last amplitude whether or not the
    rise nearest the end of the run is counted.
    """
    measured = [index for index in range(int(ring.length * ring.frequency * DIVIDE_RATIO) + 2)
                if _window(ring) <= _ring_rise(ring, index) <= ring.length]
    first, last = measured[0], max(measured[0] + 1, measured[-3] if len(measured) > 2 else measured[-1])

    def amplitude(index):
        if index < 0:
            return ring.start_amplitude
        if index <= first:
            return ring.first_amplitude
        if index >= last:
            return ring.last_amplitude
        return ring.first_amplitude + (ring.last_amplitude - ring.first_amplitude) * (index - first) / (last - first)

    return amplitude


def _ring_corners(ring):
    """(time, s1p - s1n) at each corner of the first stage's signal, to past the run's end."""
    amplitude = _amplitudes(ring)
    period = 1 / (DIVIDE_RATIO * ring.frequency)
    slope = 2 * AMPLITUDE_V / (EDGE_SHARE * period)
    corners, index = [(0.0, -amplitude(-1))], 0
    while True:
        rise = _ring_rise(ring, index)
        fall = rise + period / 2
        before, now = amplitude(index - 1), amplitude(index)
        corners += [(rise - before / slope, -before), (rise + now / slope, now), (fall - now / slope, now), (fall + now / slope, -now)]
        if rise > ring.length:
            return corners
        index += 1


def _out_pulses(ring):
    """(rise, fall) at half swing of each pulse at out, to past the run's end, with a pulse dropped or added mid-window."""
    period = 1 / (ring.frequency * ring.out_ratio)
    middle = round(((_window(ring) + ring.length) / 2 - _ring_rise(ring, 0)) / period)
    pulses, index = [], 0
    while True:
        rise = _ring_rise(ring, 0) + (index + ring.out_lag) * period
        fall = rise + ring.duty * period
        if not (ring.missed_rise and index == middle):
            pulses.append((rise, fall))
        if ring.extra_pulse and index == middle:
            low = rise + period - fall
            pulses.append((fall + low / 4, fall + 3 * low / 4))
        if rise > ring.length:
            return pulses
        index += 1


def _out_corners(ring):
    """(time, share of the swing) at each corner of the trapezoid at out."""
    edge = EDGE_SHARE / (ring.frequency * ring.out_ratio)
    corners = [(0.0, 0.0)]
    for rise, fall in _out_pulses(ring):
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, 1.0), (fall - edge / 2, 1.0), (fall + edge / 2, 0.0)]
    return corners


def _sampled(corners, times):
    values, index = [], 1
    for time in times:
        while corners[index][0] < time:
            index += 1
        (before, low), (after, high) = corners[index - 1], corners[index]
        values.append(high if time == after else low + (high - low) * (time - before) / (after - before))
    return values


def _row(ring, time, share, difference):
    low, high = ring.swing
    current = ring.current + ring.current / 2 * (share - ring.duty)
    return (f"{time:.9g} {VDD * (low + (high - low) * share):.6g} {COMMON_MODE + difference / 2:.6g} "
            f"{COMMON_MODE - difference / 2:.6g} {-current:.6g} {ring.vctrl:.6g}")


def waveform(ring):
    if not ring.frequency:
        share, difference = (1.0, ring.last_amplitude) if ring.latched else (0.0, 0.0)
        return "\n".join([WAVE_HEADER, _row(ring, 0.0, share, difference), _row(ring, ring.length, share, difference), ""])

    # Both signals are straight between their corners, so rows at the corners of either carry both exactly. The
    # corners are moved to the times as they are written, so that no two rows share a time.
    out = [(float(f"{time:.9g}"), share) for time, share in _out_corners(ring)]
    first_stage = [(float(f"{time:.9g}"), difference) for time, difference in _ring_corners(ring)]
    times = sorted({time for time, _ in out + first_stage if time < ring.length} | {ring.length})
    rows = [_row(ring, time, share, difference)
            for time, share, difference in zip(times, _sampled(out, times), _sampled(first_stage, times))]
    return "\n".join([WAVE_HEADER, *rows, ""])


def write_case(name, bench, rings, about):
    folder = HERE / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    (folder / "about.txt").write_text(f"Generated by {SCRIPT}.\n{about}\n")
    lines = [RUNS_HEADER]
    for index, ring in enumerate(rings):
        lines.append(f"{index} {ring.kind} {ring.point} {VDD:g} {ring.vctrl:.6g} {ring.f_pred:.6g} {ring.f_run:.6g} {ring.length:.6g} {ring.kick:g}")
        (folder / f"{bench}_{index}.txt").write_text(waveform(ring))
    (folder / f"{bench}_runs.txt").write_text("\n".join([*lines, ""]))
    return folder


# TUNE CASES

def nominal_frequency(vctrl):
    return 3e6 + 100e6 * (vctrl - 0.66) if vctrl >= 0.65 else 0.0


def nominal_current(frequency):
    return 2e-6 + 0.8e-6 * frequency / 1e6


def sweep_ring(step, frequency, **changes):
    vctrl = SWEEP_VCTRL[step]
    prediction = frequency if frequency else 3e6 + 100e6 * (vctrl - 0.66)
    return Ring(SWEEP, step, vctrl, prediction, frequency=frequency, current=nominal_current(frequency), **changes)


def predicted_ring(point, frequency, error=1 / 11, **changes):
    vctrl = PREDICTED_VCTRL[point]
    prediction = (3e6 + 100e6 * (vctrl - 0.66)) / (1 - error)
    extra = {"kick": SMALL_KICK_V, "start_amplitude": 0.01, "first_amplitude": 0.08} if point == 0 else {}
    return Ring(PREDICTION, point, vctrl, prediction, frequency=frequency, current=nominal_current(frequency), **(extra | changes))


def in_deck_order(sweep, predicted):
    return sweep + predicted[1:] + predicted[:1]


def nominal_tune():
    sweep = [sweep_ring(step, nominal_frequency(vctrl)) for step, vctrl in enumerate(SWEEP_VCTRL)]
    predicted = [predicted_ring(point, nominal_frequency(vctrl)) for point, vctrl in enumerate(PREDICTED_VCTRL)]
    return sweep, predicted


def bowed(step, bow):
    """f = 5 + 15x + bow (x^2 - x) MHz from x = 0 at the sweep step 6 to x = 1 at the step 11, and straight on above."""
    if step < 6:
        return 0.0
    if step > 11:
        return 20e6 + 100e6 * (SWEEP_VCTRL[step] - SWEEP_VCTRL[11])
    x = (step - 6) / 5
    return (5 + 15 * x + bow * (x * x - x)) * 1e6


def tune_cases():
    sweep, predicted = nominal_tune()
    cases = {"tune_nominal": (sweep, predicted, "The nominal ring: out at f = 3 MHz + 100 MHz/V (vctrl - 0.66 V) from 0.66 V up "
                              "and the first stage at 2 f, supply current 2 uA + 0.8 uA/MHz f, and each prediction 10% above the ring.")}

    shifted = [sweep_ring(step, nominal_frequency(vctrl) + 2.01e6 if nominal_frequency(vctrl) else 0.0) for step, vctrl in enumerate(SWEEP_VCTRL)]
    cases["tune_f_low_past"] = (shifted, predicted, "The nominal ring with every sweep point 2.01 MHz faster, so the lowest is 5.01 MHz.")

    folded = sweep[:-1] + [sweep_ring(18, 2.5e6)]
    cases["tune_f_low_last"] = (folded, predicted, "The nominal ring with the top sweep point folded back to 2.5 MHz, the lowest and the last.")

    capped = [sweep_ring(step, min(nominal_frequency(vctrl), 19.9e6)) for step, vctrl in enumerate(SWEEP_VCTRL)]
    capped_predicted = [predicted_ring(point, min(nominal_frequency(vctrl), 19.9e6)) for point, vctrl in enumerate(PREDICTED_VCTRL)]
    cases["tune_f_high_past"] = (capped, capped_predicted, "The nominal ring capped at 19.9 MHz, so 20 MHz is never reached.")

    peaked = sweep[:12] + [sweep_ring(12, 150e6)] + sweep[13:]
    cases["tune_f_high_middle"] = (peaked, predicted, "The nominal ring with the sweep point 12 at 150 MHz, the highest and not the last.")

    gap = sweep[:12] + [replace(sweep[12], missed_rise=True)] + sweep[13:]
    cases["tune_f_high_gap"] = (gap, predicted, "The nominal ring with out missing one rise in the middle of the measured window "
                                "at the sweep point 12, between the 5 MHz point and the top.")

    low_fails = sweep[:5] + [sweep_ring(5, 2.5e6, missed_rise=True)] + sweep[6:]
    cases["tune_f_high_low_fails"] = (low_fails, predicted, "The nominal ring with the sweep point 5 running at 2.5 MHz and "
                                      "missing one rise at out in the middle of the measured window, below the 5 MHz point.")

    slow = [sweep_ring(step, 2.5e6 + 2e6 * (vctrl - 0.66) if vctrl >= 0.65 else 0.0) for step, vctrl in enumerate(SWEEP_VCTRL)]
    slow[12] = replace(slow[12], missed_rise=True)
    cases["tune_f_high_below_range"] = (slow, [replace(ring, frequency=0.0) for ring in predicted],
                                        "A slow ring at f = 2.5 MHz + 2 MHz/V (vctrl - 0.66 V), 4.42 MHz at the top sweep point, "
                                        "with out missing one rise at the sweep point 12, and no prediction point running.")

    hungry = [replace(ring, current=2.1e-6 + 1.4e-6 * ring.frequency / 1e6) for ring in sweep]
    hungry_predicted = [replace(ring, current=2.1e-6 + 1.4e-6 * ring.frequency / 1e6) for ring in predicted]
    cases["tune_idd_past"] = (hungry, hungry_predicted, "The nominal ring drawing 2.1 uA + 1.4 uA/MHz f, so 30.1 uA at 20 MHz.")

    still_predicted = [replace(ring, frequency=0.0) for ring in predicted]
    for name, bow, words in (("tune_linearity_ends", 15.0, "f = 5 + 15 x^2 MHz"), ("tune_linearity_past", 15.375, "f = 5 + 15 x + 15.375 (x^2 - x) MHz")):
        curve = [sweep_ring(step, bowed(step, bow)) for step in range(19)]
        cases[name] = (curve, still_predicted, f"{words} on the sweep from x = 0 at 0.66 V (5 MHz) to x = 1 at 1.06 V (20 MHz), "
                       "four sweep points inside, and no prediction point running.")

    errors = [0.05 + 0.01 * point for point in range(9)] + [0.201]
    late = [predicted_ring(point, ring.frequency, error) for (point, ring), error in zip(enumerate(predicted), errors)]
    cases["tune_predict_past"] = (sweep, late, "The nominal ring with prediction errors of 5% to 13% and 20.1% at the point 9, the last.")

    errors = [0.15] + [0.03 + 0.01 * point for point in range(9)]
    early = [predicted_ring(point, ring.frequency, error) for (point, ring), error in zip(enumerate(predicted), errors)]
    cases["tune_predict_first"] = (sweep, early, "The nominal ring with prediction errors of 15% at the point 0, the first, and 3% to 11% elsewhere.")

    dying = sweep[:17] + [replace(sweep[17], last_amplitude=AMPLITUDE_V * 0.91), replace(sweep[18], last_amplitude=AMPLITUDE_V * 0.89)]
    cases["tune_dying"] = (dying, predicted, "The nominal ring whose amplitude falls by 9% over the measured periods at the sweep point 17 "
                           "and by 11% at the point 18, the fastest.")

    held = predicted[1:] + [replace(predicted[0], start_amplitude=SMALL_KICK_V, first_amplitude=SMALL_KICK_V, last_amplitude=SMALL_KICK_V)]
    cases["tune_small_start_held"] = (sweep, [held[-1], *held[:-1]], "The nominal ring, except that the prediction point 0, started from 5 mV, "
                                      "never grows past 5 mV.")

    counted = list(sweep)
    counted[6] = replace(sweep[6], f_pred=sweep[6].frequency / 0.1875)
    counted[7] = replace(sweep[7], f_pred=sweep[7].frequency / 0.4)
    counted[8] = replace(sweep[8], swing=(0.15, 0.85))
    cases["tune_count_rule"] = (counted, predicted, "The nominal ring run too short at the sweep point 6 (1.5 measured periods), long enough at "
                                "the point 7 (3.2), and swinging from 15% to 85% of vdd only at the point 8.")

    short = list(sweep)
    short[6] = replace(sweep[6], f_pred=sweep[6].frequency / 0.2625, out_lag=0.8)
    short[7] = replace(sweep[7], f_pred=sweep[7].frequency / 0.4)
    cases["tune_ring_count"] = (short, predicted, "The nominal ring run short at the sweep points 6 and 7, with two whole periods "
                                "at out at both. The first stage shows three at the point 6, where out lags it by 0.8 of a period, "
                                "and six at the point 7.")

    missed = sweep[:18] + [replace(sweep[18], missed_rise=True)]
    cases["tune_missed_edge"] = (missed, predicted, "The nominal ring with out missing one rise in the middle of the measured window "
                                 "at the sweep point 18, the fastest.")

    extra = sweep[:6] + [replace(sweep[6], extra_pulse=True)] + sweep[7:]
    cases["tune_extra_edge"] = (extra, predicted, "The nominal ring with an extra full-swing pulse at out in the middle of the "
                                "measured window at the sweep point 6, the slowest.")

    for name, low_ratio, high_ratio in (("tune_ratio_inside", 0.995, 1.009), ("tune_ratio_past", 1.012, 0.988)):
        slipped = sweep[:6] + [replace(sweep[6], out_ratio=low_ratio)] + sweep[7:18] + [replace(sweep[18], out_ratio=high_ratio)]
        cases[name] = (slipped, predicted, f"The nominal ring with out at {low_ratio:g} times half the first stage's frequency "
                       f"at the sweep point 6, the slowest, and at {high_ratio:g} times at the point 18, the fastest.")

    undivided = [replace(ring, out_ratio=DIVIDE_RATIO) for ring in sweep]
    undivided_predicted = [replace(ring, out_ratio=DIVIDE_RATIO) for ring in predicted]
    cases["tune_undivided"] = (undivided, undivided_predicted, "The nominal ring with out at the first stage's own frequency "
                               "at every run, as if the divider passed the ring through.")

    still = [sweep_ring(step, 0.0) for step in range(19)]
    still_all = [replace(ring, frequency=0.0) for ring in predicted]
    cases["tune_no_oscillation"] = (still, still_all, "No run oscillates.")

    latched = [replace(ring, latched=True) for ring in still]
    latched_all = [replace(ring, latched=True) for ring in still_all]
    cases["tune_latched"] = (latched, latched_all, "Every run latched, with s1p 150 mV above s1n and out held at vdd from start to end.")
    return {name: (in_deck_order(sweep, predicted), about) for name, (sweep, predicted, about) in cases.items()}


def broken_tune_cases(still):
    folder = write_case("tune_missing_file", "tune", still, "No run oscillates, and the waveform of run 5 is missing.")
    (folder / "tune_5.txt").unlink()

    folder = write_case("tune_truncated_file", "tune", still, "No run oscillates, and the waveform of run 7 stops in the middle of its last line.")
    path = folder / "tune_7.txt"
    path.write_text(path.read_text()[:-20])

    folder = write_case("tune_garbled_line", "tune", still, "No run oscillates, and the waveform of run 3 has a line that is not numbers.")
    path = folder / "tune_3.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], lines[1].replace("1.2", "1..2", 1), *lines[2:], ""]))

    folder = write_case("tune_wrong_count", "tune", still, "No run oscillates, and the runs file stops after 28 runs.")
    path = folder / "tune_runs.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")


# DUTY CASES

def duty_rings(low_duty, high_duty, high_frequency=21e6, low_frequency=4.6e6):
    return [Ring(DUTY, 0, DUTY_VCTRL[0], DUTY_PREDICTED[0], frequency=low_frequency, duty=low_duty),
            Ring(DUTY, 1, DUTY_VCTRL[1], DUTY_PREDICTED[1], frequency=high_frequency, duty=high_duty)]


def broken_at(index, **changes):
    rings = duty_rings(0.48, 0.52)
    rings[index] = replace(rings[index], **changes)
    return rings


def duty_cases():
    return {"duty_nominal": (duty_rings(0.48, 0.52), "Duty 48% at the low duty point (4.6 MHz) and 52% at the high duty point (21 MHz)."),
            "duty_low_past": (duty_rings(0.449, 0.50), "Duty 44.9% at the low duty point and 50% at the high duty point."),
            "duty_high_past": (duty_rings(0.50, 0.551), "Duty 50% at the low duty point and 55.1% at the high duty point."),
            "duty_still": (duty_rings(0.48, 0.52, 0.0), "Duty 48% at the low duty point, and no oscillation at the high duty point."),
            "duty_inside": (duty_rings(0.48, 0.52, 20.01e6, 4.99e6), "Duty 48% at the low duty point running at 4.99 MHz, "
                            "and 52% at the high duty point running at 20.01 MHz."),
            "duty_outside": (duty_rings(0.48, 0.52, 19.99e6, 5.01e6), "Duty 48% at the low duty point running at 5.01 MHz, "
                             "and 52% at the high duty point running at 19.99 MHz."),
            "duty_missed_edge": (broken_at(0, missed_rise=True), "Duty 48% at the low duty point, which misses one rise at out in the "
                                 "middle of the measured window, and 52% at the high duty point."),
            "duty_extra_edge": (broken_at(1, extra_pulse=True), "Duty 48% at the low duty point, and 52% at the high duty point, which "
                                "has an extra full-swing pulse at out in the middle of the measured window."),
            "duty_latched": (broken_at(0, frequency=0.0, latched=True), "The low duty point latched, with s1p 150 mV above s1n and "
                             "out held at vdd, and duty 52% at the high duty point."),
            "duty_ring_still": (broken_at(1, start_amplitude=0.0, first_amplitude=0.0, last_amplitude=0.0),
                                "Duty 48% at the low duty point, and 52% at out at the high duty point with s1p and s1n held together.")}


def broken_duty_cases():
    rings = duty_rings(0.48, 0.52)
    folder = write_case("duty_missing_file", "duty", rings, "The nominal duty runs without the waveform of run 1.")
    (folder / "duty_1.txt").unlink()

    folder = write_case("duty_truncated_file", "duty", rings, "The nominal duty runs, with the waveform of run 0 cut in the middle of a line.")
    path = folder / "duty_0.txt"
    text = path.read_text()
    path.write_text(text[:len(text) // 2])

    folder = write_case("duty_garbled_line", "duty", rings, "The nominal duty runs, with a line of run 1 that is not numbers.")
    path = folder / "duty_1.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].split()[0] + " out of range"
    path.write_text("\n".join([*lines, ""]))


def main():
    tune = tune_cases()
    for name, (rings, about) in tune.items():
        write_case(name, "tune", rings, about)
    broken_tune_cases(tune["tune_no_oscillation"][0])
    for name, (rings, about) in duty_cases().items():
        write_case(name, "duty", rings, about)
    broken_duty_cases()


if __name__ == "__main__":
    main()
