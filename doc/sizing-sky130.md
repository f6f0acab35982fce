# SKY130 VCO: first sizing

This note gives the hand calculation behind designs/sky130/vco.sizes.toml, which is hand-written, and the results of
the first signed-off run. The sizer of a later release replaces the calculation and writes the sizes file itself.

## Design

The ring has five stages of the letter's delay cell (Sugimoto, IEICE letter, 1994, section 4, Fig. 3(a)). The tail's
gate is vctrl itself. The buffer takes the fifth stage's outputs.

| device | cell | model | W (um) | L (um) | nf | role |
|---|---|---|---|---|---|---|
| pair | vco_stage | nfet_01v8 | 10 | 0.5 | 2 | input pair, weak inversion |
| load | vco_stage | pfet_01v8 | 1 | 0.15 | 1 | diode load, R_L = 1/g_m |
| tail | vco_stage | nfet_01v8 | 1 | 4 | 1 | control current, strong inversion over the 5 to 20 MHz span |
| bias | vco_buffer | nfet_01v8 | 2 | 2 | 1 | takes ibias (1 uA) |
| buffer_tail | vco_buffer | nfet_01v8 | 8 | 2 | 4 | 4 uA, four fingers of the bias device |
| buffer_pair | vco_buffer | nfet_01v8 | 4 | 1 | 2 | input pair on s5p and s5n |
| buffer_load | vco_buffer | pfet_01v8 | 2 | 0.5 | 1 | two diodes and their two mirror outputs |
| buffer_mirror | vco_buffer | nfet_01v8 | 2 | 1 | 1 | turns the second mirror output round |
| first_n | vco_buffer | nfet_01v8 | 0.42 | 0.5 | 1 | first inverter, slow input |
| first_p | vco_buffer | pfet_01v8 | 0.42 | 0.15 | 1 | first inverter, threshold near mid-supply |
| second_n, second_p | vco_buffer | nfet_01v8, pfet_01v8 | 0.42, 0.84 | 0.15 | 1 | output inverter |

The buffer is a push-pull converter. One load diode's current is mirrored straight onto the node amp, and the other's
is mirrored through the NMOS mirror to pull amp down, so amp crosses mid-supply where the two pair currents are equal.
A first buffer, a mirror-load amplifier driving an inverter, gave 52 to 72% duty over the corners in schematic
transients, because the ring's common mode sits 0.35 to 0.9 V below vdd and the amplifier's low level stayed above the
inverter's threshold at the fast corners. The push-pull converter gave 49.4 to 51.8% in the same runs. Neither run is
kept; the signed-off figures are in the results below.

The node amp swings rail to rail but slowly, since the converter integrates the pair's current, so the first
inverter's threshold sets the duty. With a 0.84/0.5 um PMOS that threshold sat at 0.40 to 0.43 vdd, because at 1.60 V
both devices switch near their thresholds, and the extracted duty reached 54.3% at ss_cold's 20 MHz point. A 0.42/0.15
um PMOS puts it at 0.44 to 0.52 vdd (scratch DC sweeps of the inverter alone, not kept). That brings the extracted duty
to 47.3 to 52.3% for 1.3 uA more at ff_hot's 20 MHz point (`signoff sim` duty and tune runs in a copy of the project).
A first inverter of minimum length on both sides centred it better still, but drew 4.8 uA more there.

## Hand calculation

We follow the letter's chain with device parameters from ngspice operating points of the schematic netlist
(`python3 -m eggtimer.hand predict --kit sky130`).

1. The tail sets I_cont from vctrl (eq. 4). The operating point gives each tail's current.
2. The load is R_L = 1/g_m of the PMOS diode (eq. 3), with g_m read at the balanced point, I_cont/2 a side.
3. C_s is the differential capacitance of each ring node, read from a 1 GHz AC analysis at the same point with the
   node pair driven in antiphase. It holds the next pair's gate, the own pair's drain and the load. The wiring
   allowance of each ring net is added from the extracted netlist (designs/sky130/vco.wiring.toml, written by
   `make wiring` from `signoff extract`).
4. The stage delay is t_d = k C_s / g_m, and f = 1/(2 N t_d) with N = 5, summed over the five stages.

The letter's eq. (1) has k = ln 2, for a linear load driven by a step. A square-law diode driven by a step gives a
crossing at x = 0.684, where tanh(x)(1 + x) = 1, and k = 0.97 in terms of the balanced g_m. In the ring the input is no
step, and the loads sit near weak inversion, so both values run fast. We fit k on four rings of other sizes in
tests/cases/rings, never on this design (`make calibrate`, which also writes the step value 0.967 and the letter's
0.693 beside it): k = 1.32, with single points from 1.20 to 1.56.

Device parameters at 1 uA of a diode-connected 1 um device (`python3 -m eggtimer.hand devices --kit sky130`):

| corner | device | L (um) | vth (V) | VGS (V) | gm/ID (1/V) |
|---|---|---|---|---|---|
| tt | nfet_01v8 | 0.5 | 0.639 | 0.664 | 18.4 |
| tt | pfet_01v8 | 0.15 | 0.653 | 0.679 | 13.9 |
| tt | pfet_01v8 | 0.5 | 0.920 | 1.008 | 12.6 |
| ss_cold | nfet_01v8 | 0.5 | 0.720 | 0.731 | 20.8 |
| ss_cold | pfet_01v8 | 0.15 | 0.853 | 0.888 | 17.3 |
| ss_cold | pfet_01v8 | 0.5 | 1.048 | 1.140 | 14.5 |

The chain at the predicted 20 MHz point (`python3 -m eggtimer.hand predict --kit sky130`, stage 2):

| corner | vctrl (V) | ring current (uA) | g_m (uS) | C_s (fF) | wiring (fF) | least gain | least tail drain (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.795 | 8.35 | 11.9 | 28.1 | 9.5 | 1.69 | 0.500 |
| ss_cold | 0.856 | 6.68 | 12.3 | 30.1 | 9.5 | 1.54 | 0.106 |
| ss_hot | 0.843 | 10.64 | 11.6 | 28.2 | 9.5 | 1.73 | 0.480 |
| ff_cold | 0.767 | 6.62 | 11.9 | 28.3 | 9.5 | 1.61 | 0.546 |
| ff_hot | 0.782 | 10.65 | 11.3 | 26.7 | 9.5 | 1.83 | 0.927 |

## Sizing decisions

- Headroom at ss_cold (1.60 V, -40 C) binds. The diode load, the pair and the tail must fit in vdd, and a 0.5 um load
  needs 1.14 V there against 0.89 V at 0.15 um. The loads are therefore at 0.15 um, and the tail drain still falls to
  0.11 V at 20 MHz, so the tail leaves saturation at ss_cold and the curve bends there.
- The small-signal gain g_m(pair)/g_m(load) is at least 1.54 at every corner's 5 and 20 MHz points, against
  1/cos(pi/5) = 1.236 for a five-stage ring. The pair is wide for weak inversion and the loads are narrow.
- The pair was first 10/1 um. Halving its length halves C_s, which brings the ring current at ss_cold's 20 MHz point
  from 11.3 to 6.7 uA and the chain's linearity there from 2.0 to 0.6 MHz, because the tail keeps more drain voltage.
  These two figures come from the chain's operating points run on both sizes in a scratch script that is not kept.
- The buffer takes 4 uA from a 1 uA ibias through four fingers of the bias device. ibias sets no ring current, so the
  frequency does not depend on it.

## Results

`signoff run signoff/vco_sky130.toml` on the extracted layout (699 um2), figure per corner:

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| f_low (MHz) | at most 5 | 1.53 | 2.15 | 0.90 | 3.15 | 0.86 |
| f_high (MHz) | at least 20 | 118.1 | 42.7 | 66.6 | 97.2 | 87.2 |
| idd_20mhz (uA) | at most 30 | 16.13 | 13.31 | 17.97 | 15.50 | 20.64 |
| linearity (MHz) | at most 2 | 1.00 | 0.48 | 0.81 | 0.98 | 1.06 |
| duty at 5 / 20 MHz (%) | 45 to 55 | 49.3 / 49.7 | 50.5 / 52.3 | 49.1 / 49.4 | 49.0 / 49.5 | 47.7 / 47.3 |
| prediction (%) | at most 20 | 14.4 | 12.7 | 13.5 | 17.9 | 20.5 |

The prediction row holds at tt only; the other corners are the stretch row prediction_corners, which ff_hot misses by
0.5%. The extracted ring runs 10 to 20% faster than the chain predicts at every prediction point. The schematic ring
runs at 28.75 MHz at tt's point predicted for 20 MHz (`signoff sim signoff/vco_sky130.toml tune --corner tt
--schematic`), where the chain without the wiring allowance gives 20 MHz times 37.6/28.1 fF, or 26.8 MHz. So the chain
is about 7% slow before the wiring is added, and most of the error is in the factor k, whose calibration rings spread
by 15% either way.

## Duty under mismatch

The rows duty_mc and duty_mc_corners are out of reach with this cell at 30 uA, and stand open in signoff/pending.

| run | duty values (%) | outside 45 to 55 |
|---|---|---|
| tt, 40 samples, both points | 33.4 to 66.4 | 38 of 80 |
| ss_cold, ss_hot, ff_cold, ff_hot, 40 samples each | 18.4 to 90.6 | 181 of 320 |

A ring's duty error is the sum of every stage's output offset over the slope of its differential waveform, about
sum(delta_k)/(pi A) for a waveform of differential amplitude A. The loads' threshold mismatch appears at the output
one for one, and the pair's is multiplied by the gain. A is only 0.25 V peak to peak at tt and 0.2 V at ss_cold
(first stage, duty runs of the signed-off run). Holding 40 of 40 samples inside 5 points needs a sigma near 1.2%, and
with the loads at 0.15 um that means gate areas many times the present ones.

Three attempts were run with the first inverter of the time (0.84/0.5 um PMOS). Each ran in a copy of the project with
the sizes changed, the views and layout rebuilt and extracted, then `signoff sim signoff/vco_sky130.toml tune --corner
ss_cold` and `signoff sim ... duty --corner tt --samples 40` at the design's prediction points. The figures below are
the final post script's reading of those runs:

| attempt | change | duty at tt, 40 samples | f_high at ss_cold |
|---|---|---|---|
| 1 | loads 4/0.6 um, 16 times the area | 38.8 to 60.9%, sigma 4.0, 13 of 80 outside | 3.6 MHz |
| 2 | loads 2.4/0.35 um, pair 20/1 um | 41.2 to 58.2%, sigma 4.2, 23 of 80 outside | 0.75 MHz |
| 3 | pair 40/2 um, 16 times the area | 0%, no oscillation at the points | 0, no point oscillates |

Each larger device either raises the load's threshold past the headroom at 1.60 V or multiplies the node
capacitance, so the range rows fail long before the duty rows are met. A cell with more swing, such as loads with a
cross-coupled pair beside the diodes, would change the letter's cell and its chain, and is left to a later release.

## Crossings outside CI

The shortest benches were run once at two supply crossings on the extracted layout, with `signoff sim
signoff/vco_sky130.toml tune --corner C --at vdd=V` and the same for duty with `--samples 0`. The decks find their
points by supply and temperature, so each crossing ran at the points of the specified corner that shares them, ss_hot's
for ff at 1.60 V and ff_cold's for ss at 1.95 V, and its prediction figure means nothing.

| crossing | f_low (MHz) | f_high (MHz) | idd_20mhz (uA) | linearity (MHz) | duty (%) |
|---|---|---|---|---|---|
| ff, 125 C, 1.60 V | 0.73 | 91.4 | 18.5 | 0.92 | 48.0 to 48.1 |
| ss, -40 C, 1.95 V | 1.17 | 129.6 | 14.7 | 0.81 | 49.4 to 50.3 |

Passives against transistors changes nothing here, since the cell holds no resistor or capacitor device.

## Second review

- A ring whose gain is too low to sustain oscillation is not counted: the tune bench starts the corner's 5 MHz point
  from 5 mV and requires growth, and any point whose first-stage amplitude falls by more than 10% over the measured
  periods reads 0 Hz.
- The linearity fit runs over the interpolated 5 and 20 MHz end points and every sweep and prediction point between.
- ibias sets only the buffer. With 1.33 times the nominal ibias at ff_hot, idd_20mhz reads 23.0 uA against 20.6, and
  with 0.78 times at ss_cold f_low reads 2.16 MHz (`signoff sim ... tune` in a copy with ibias_ua changed).
- With the tail width halved, f_high still reads 32.0 MHz at ss_cold (extracted, tune bench), so the half_tail fault
  would not be caught by spec:f_high. The design is not narrowed to catch it, and the case stands as a miss row.
