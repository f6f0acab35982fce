# SKY130 VCO: sizing

This note gives the design of the SKY130 VCO, the sizes in designs/sky130/vco.sizes.toml (hand-written), the sizing
chain's prediction, the study that chose the output path, and the results of the signed-off run. The grid search of
a later release writes the sizes file itself.

## Design

The ring has five stages of the letter's delay cell (Sugimoto, IEICE letter, 1994, section 4, Fig. 3(a)), with the
tail's gate on vctrl. It runs at 10 to 40 MHz. A push-pull buffer reads the fifth stage and makes a rail-to-rail clock,
and a static flip-flop divides that clock by two into out, at 5 to 20 MHz.

| device | cell | model | W (um) | L (um) | nf | role |
|---|---|---|---|---|---|---|
| pair | vco_stage | nfet_01v8 | 8 | 0.3 | 2 | input pair, weak inversion |
| load | vco_stage | pfet_01v8 | 3 | 0.15 | 1 | diode load, R_L = 1/g_m |
| tail | vco_stage | nfet_01v8 | 1 | 4 | 1 | control current |
| bias | vco_buffer | nfet_01v8 | 2 | 1 | 1 | takes ibias (1 uA) |
| buffer_tail | vco_buffer | nfet_01v8 | 8 | 1 | 4 | 4 uA, four fingers of the bias device |
| buffer_pair | vco_buffer | nfet_01v8 | 6 | 0.5 | 2 | input pair on s5p and s5n |
| buffer_load | vco_buffer | pfet_01v8 | 8 | 0.26 | 4 | two diodes and their two mirror outputs |
| buffer_mirror | vco_buffer | nfet_01v8 | 1 | 1 | 1 | turns the second mirror output round onto amp |
| first_n, first_p | vco_buffer | nfet_01v8, pfet_01v8 | 0.42 | 0.15 | 1 | first inverter on amp |
| buffer_starve | vco_buffer | nfet_01v8 | 8 | 1 | 4 | limits the first inverter's pull-down to 4 uA |
| clock_n, clock_p | vco_buffer | nfet_01v8, pfet_01v8 | 0.42, 0.84 | 0.15 | 1 | clock inverter, drives clk |
| nand_n, nand_p | vco_divider | nfet_01v8, pfet_01v8 | 0.84, 0.42 | 0.15 | 1 | six NAND gates of the flip-flop |
| out_n, out_p | vco_divider | nfet_01v8, pfet_01v8 | 0.42, 0.84 | 0.15 | 1 | output inverter |

### Output path

- The buffer's pair currents are mirrored onto the node amp, one directly and one through the NMOS mirror, so amp
  slews towards the side whose pair current is larger. Its offset only shifts the clock's duty, which the divider does
  not see. What it must do is reach the first inverter's threshold once in every ring period.
- The first inverter's pull-down runs through buffer_starve, four fingers of the bias device. This caps the crossover
  current while amp slews through the threshold; at ff_hot it saved 0.7 uA against two fingers and 1.9 uA against
  none (schematic runs with the extracted wiring modelled as capacitors, scratch, not kept).
- The divider is the classic positive-edge flip-flop of six NAND gates with D on qb. It needs a single clock, so no
  clock skew can make both of its latches transparent at once, and every node is driven at all times. In each NMOS
  stack the latch's own feedback input is on top and the input that releases the latch at the bottom, which keeps the
  stack's inner charge off the latch nodes.
- out rises on every second rising edge of clk, so its high time is one ring period plus the difference between the
  flip-flop's rise and fall delays. The nominal duty reads 49.53 to 49.95% over the corners (Results).

The ibias port sets the buffer's tail and the starving device. It sets no ring current.

### Placement

Each column of the layout stacks its own rows under the shared vdd rail, so the small logic devices hang short under
it instead of taking the height of the ring's devices. Against one row height for the whole cell this cut the wiring
of the twelve logic nets from 105 to 65 fF and of each ring net by about 1.5 fF (`signoff extract`, sum of every
capacitor on each net). At 20 to 40 MHz and 1.95 V each fF costs 40 to 80 nA, so the placement is worth 2 to 3 uA
at ff_hot.

## Sizing chain

`eggtimer predict --kit sky130` (`make prediction`) evaluates the letter's chain on the device tables of each corner
and writes designs/sky130/vco.prediction.csv from its large-signal level. It reads the sizes file, the tables and
the wiring allowance, and nothing else. No ngspice run of the design feeds it, and no constant is fitted.

1. The still ring's operating point. The tail's current is read at vctrl and at its own drain voltage, so a tail in
   triode is covered (D1). Each load carries half of it, and the pair's common source sits where each side of the
   pair carries half (bisection on the tables).
2. Square law (study only). Eqs. 3 and 4 with beta and Vth of the tail and the load read from the tables at
   VGS = Vth + 0.2 V, and C_s = Cox W L of the next pair's gate.
3. Small signal. R_L = 1/g_m of the load at I_tail/2. C_s of each ring node holds the load (cgg + cdd - 2 cgd, since
   its gate and drain are one node), the own pair's cdd, the next pair's cgg, the buffer's pair on the fifth stage
   and the wiring allowance. t_d = R_L C_s ln 2 for each stage, and f = 1/(2 sum t_d).
4. Large signal. Each output is one node, C(V) dV/dt = I_load(V) - I_pair, with C(V) from the same parts as above
   as a function of the node's own voltage. The pair's common source sits where both sides carry the tail's current,
   and the pair's cdg and the next pair's cgd carry the input's and the next drain's slopes onto the node. The five
   stages are integrated in turn over one period, each driven by the waveform of the one before and the first by
   the fifth, crossed. The period is then set to twice the sum of the stage delays, and the loop repeats until the
   period moves by less than 1e-4 (60 passes at most, 64 samples a period).

The wiring allowance of each ring net comes from the extracted netlist of the drawn layout (R4):
designs/sky130/vco.wiring.toml, written by `make wiring` from `signoff extract`, names the command and the layout's
SHA-256. A capacitor to a net outside the ring counts once. One between two ring nets counts 1 - cos of their phase
difference, with each stage a tenth of a period behind the one before: twice across a stage's own pair, 1.81 times
between opposite sides of neighbouring stages, 0.19 times between like sides. The layout puts about 1 fF between
opposite sides of neighbouring stages (s1p to s2n, s4p to s5n, s1n to s5n and so on), which counted once left the
prediction 5.8 to 8.5% fast of the extracted ring. The allowance holds 8.0 to 8.8 fF on s1 to s4 and 13.9 and 15.4 fF
on the feedback pair.

The large-signal level needs two things of the tables that the first build lacked (doc/device-tables.md), both
found in scratch runs at one control voltage against a transient of the schematic with the allowance (not kept).

- The pair's cdg is 4.3 fF where its cgd is 1.9 fF. With cgd in its place the ring ran 12% fast at tt (25.1
  against 22.4 MHz of ring at 0.7375 V); with cdg it ran 1.5% slow.
- The drain current between grid points. A linear lookup between VDS points 0.43 V apart put the slope of the
  3/0.15 um load's current 12.3 uS at ff_cold, 0.745 V, and the stage's gain to 1.12, under the 1.24 that five stages
  need, so the chain's ring died where the transient ran at 30.1 MHz of ring. The chain now refines id by cubic
  Hermite interpolation on gmb, gds and gm before it reads it: 11.1 uS, a gain of 1.36, and 15.5 against 15.0 MHz
  of output.

### The three levels at tt

Output frequency in MHz at the ten prediction points, from `eggtimer predict --kit sky130` and the signoff run
(tune bench on the extracted layout, Results). The ring current is the sum of the five tails.

| point | vctrl (V) | ring current (uA) | square law | small signal | large signal | extracted | error (%) |
|---|---|---|---|---|---|---|---|
| 0 | 0.6710 | 2.14 | 75.6 | 7.36 | 5.00 | 4.81 | 3.83 |
| 1 | 0.6861 | 2.63 | 85.2 | 9.00 | 6.12 | 5.88 | 3.91 |
| 2 | 0.7012 | 3.18 | 94.9 | 10.88 | 7.38 | 7.09 | 3.98 |
| 3 | 0.7163 | 3.79 | 104.5 | 12.94 | 8.80 | 8.44 | 4.02 |
| 4 | 0.7315 | 4.47 | 114.2 | 15.20 | 10.35 | 9.94 | 3.92 |
| 5 | 0.7466 | 5.21 | 123.8 | 17.62 | 12.04 | 11.57 | 3.86 |
| 6 | 0.7617 | 6.01 | 133.4 | 20.20 | 13.86 | 13.34 | 3.75 |
| 7 | 0.7769 | 6.87 | 143.1 | 22.99 | 15.80 | 15.24 | 3.50 |
| 8 | 0.7920 | 7.78 | 152.7 | 25.92 | 17.85 | 17.26 | 3.29 |
| 9 | 0.8071 | 8.75 | 162.4 | 28.92 | 20.00 | 19.40 | 3.01 |

- The square law runs 8 to 15 times fast. Its tail current is close (1.97 against 2.14 uA at point 0, 9.07 against
  8.75 uA at point 9), so eq. 4 holds for the tail at L = 4 um. It fails at the load. Beta of the 3/0.15 um load at
  0.2 V of overdrive is 999 uA/V2, and sqrt(2 beta I) gives 20.7 uS at 0.21 uA, where the table gives 3.2 uS: the
  load sits in weak inversion, at a gm/ID of 15 per V. Its C_s, the next pair's gate area alone at 18.9 fF, leaves
  out the load, the own drain, the wiring and the buffer, 27 to 51 fF a node in all.
- The small signal runs 45 to 47% fast. The outputs swing 174 to 197 mV differentially, several times n kT/q, so
  the stage does not work as a linear load, and ln 2 of the letter's step into a resistor is too short a delay.
- The large signal runs 3.0 to 4.0% fast of the extracted ring. Against schematic transients that carry the same
  wiring allowance as capacitors to ground it is within 0.5 to 1.0% at tt (Confirmation). The rest lies between
  the extracted wiring and its allowance, which weighs each coupling by the first harmonic of equal swings and counts
  the 3 fF from each ring net to its stage's moving common source once. That part was not measured apart.

### Prediction at every corner

| corner | 5 MHz (V) | 20 MHz (V) | ring current at 20 MHz (uA) | least tail drain (V) | largest error on the extracted layout (%) |
|---|---|---|---|---|---|
| tt | 0.6710 | 0.8071 | 8.75 | 0.508 | 4.02 |
| ss_cold | 0.7199 | 0.8707 | 6.95 | 0.105 | 3.53 |
| ss_hot | 0.6670 | 0.8578 | 11.42 | 0.504 | 5.31 |
| ff_cold | 0.6695 | 0.7699 | 6.49 | 0.545 | 5.09 |
| ff_hot | 0.6138 | 0.7849 | 10.69 | 0.965 | 5.86 |

The error column is the signoff run's prediction row at tt and its stretch row prediction_corners at the others, all
met. At ss_cold the tail's drain falls to 0.11 V at the 20 MHz point, in triode, and the chain follows it there.

### Confirmation

`eggtimer confirm --kit sky130` runs the schematic netlist with the allowance as capacitors to ground at points 0, 4
and 9 of each corner, one transient each of 14 ring periods, and reads the ring from s1p - s1n and the output from
out. The transients never feed the prediction.

| corner | point 0 | point 4 | point 9 |
|---|---|---|---|
| tt | +1.02% | +1.00% | +0.54% |
| ss_cold | -1.58% | -0.65% | -1.18% |
| ss_hot | +1.77% | +0.96% | -0.10% |
| ff_cold | +1.09% | +2.16% | +2.67% |
| ff_hot | +3.18% | +3.69% | +3.16% |

The figures are the prediction's error against half the transient's ring frequency; out ran at half the ring in
every run. `make confirm` ran 15 transients with 12.04 us simulated in 24 s on 6 cores shared with a signoff run.

The six rings of tests/cases/rings, with pairs of 5 to 10 um at 0.3 and 0.5 um, loads of 2 to 5 um and tails of 4
and 8 um, ran the same way without wiring (`eggtimer predict --sizes RING --no-wiring --csv`, then `eggtimer
confirm` on that csv):

| ring | pair (um) | load (um) | tail (um) | error at tt (%) | error at every corner (%) |
|---|---|---|---|---|---|
| long_pair | 8/0.5 | 3/0.15 | 1/4 | +3.94 to +7.45 | +3.24 to +10.28 |
| long_tail | 6/0.3 | 2/0.15 | 1/8 | +4.63 to +6.29 | +2.54 to +12.13 |
| narrow_short | 10/0.3 | 2/0.15 | 1/4 | +4.71 to +5.26 | +3.49 to +6.87 |
| short_pair | 5/0.3 | 3/0.15 | 1/4 | +0.22 to +0.61 | -3.05 to +3.48 |
| wide_load | 8/0.3 | 5/0.15 | 1/4 | +0.89 to +2.07 | -1.27 to +4.31 |
| wide_short | 6/0.3 | 4/0.15 | 1/4 | +2.45 to +3.01 | +0.60 to +4.54 |

Without wiring the ring's own devices make all of C_s. The chain then runs up to 12.1% fast, most on long_pair,
long_tail and narrow_short. The one-node model holds the pair's common source at its quasi-static level and so
leaves that node's capacitance out, a likely part of the error that has not been tested apart. No constant is
fitted: the rings spread from -3.1% to +12.1%, so a constant would move some rings out as far as it moved others in,
and the prediction row holds with the unfitted figure.

### Benchmark

| run | figure |
|---|---|
| `taskset -c 4,5 eggtimer predict --kit sky130 --csv FILE` on commit 54898ac, five corners, tables built | 70.1 s, the same csv as the committed one |
| `eggtimer confirm --kit sky130` | 15 transients, 12.04 us simulated |

The prediction runs one process a corner. Each corner runs the large-signal level on every second control voltage
that the small-signal level puts between 2 and 50 MHz, refines the 5 and 20 MHz ends, and then evaluates the ten
points.

## Sizing decisions

- The ring must reach 40 MHz at ss_cold within 1.44 V of vctrl. The pair was halved in gate area against the first
  drawn ring (8/0.3 um against 10/0.5 um) at a higher W/L, which halves its share of C_s, so the ring current at
  40 MHz grows by less than the frequency.
- The loads set the ring's offset, which the buffer sees one for one. At 3/0.15 um it is 9 to 10 mV rms at the fifth
  stage, against about 16 mV at 1/0.15 um. Wider loads matched better still (6.5 mV at 8/0.15 um), but the ring then
  stopped at ff_cold from 0.89 V of vctrl up, where the pair leaves weak inversion while the wide loads stay in it and
  the stage gain falls. At 3/0.15 um the ring runs over the whole sweep at every corner. (Scratch mismatch runs of
  the schematic ring with 40 samples, not kept.)
- The fifth stage's swing is only 55 to 70 mV at the cold corners' 40 MHz point, so the buffer's own offset must stay
  well under that. With its pair of 6/0.5 um and loads of 8/0.26 um it reads 8 to 9 mV rms, and 16 mV of systematic
  offset at ff_hot, where the mirrors' output conductance tilts the balance (DC sweeps of 40 samples at the ring's
  common mode, scratch runs, not kept). The loads are short because at ff_hot the ring's common mode sits 0.3 V under
  vdd, and a longer load would push the pair's drains below its gates.
- The buffer's tail takes 4 uA. A 5 uA tail held one more ss_cold sample of 40 and cost 1.3 uA at ff_hot, where
  idd_20mhz has under 2 uA to spare (Duty under mismatch, attempt 2).

## Output-path study

We compared the divider at schematic level with the one alternative that keeps the ring at 5 to 20 MHz: a
duty-correction loop in which a charge pump on out charges a MOS capacitor whose voltage trims the buffer's threshold.

- Candidate (a) is the design above, at schematic level (build/sky130/vco.spice of the drawn sizes).
- Candidate (b) is the first drawn ring (commit c3c0ce8) with a loop of 16 devices added to vco_buffer: a trim pair on
  the buffer's mirror nodes with a 3.5 uA tail from ibias, a reference leg, pump currents mirrored from vctrl, steered
  switches and a 7/7 um nfet_01v8 as the capacitor. doc/study/duty-loop.patch holds it. It needs 17 to 24 settling
  periods, so its runs used 100 settling periods in place of 4.

Both ran 40 fixed-seed samples at ss_cold and ff_cold at the predicted 5 and 20 MHz points, and the tune bench at the
five corners. Candidate (a) ran with `signoff sim signoff/vco_sky130.toml duty --corner ss_cold,ff_cold --samples 40
--schematic` and `signoff sim signoff/vco_sky130.toml tune --schematic`; candidate (b) with the same commands in a clone
of c3c0ce8 with the patch applied.

Duty at out, 40 samples (candidate (b) against its own baseline, the first drawn ring at schematic level with the
same 100 settling periods):

| corner | point | (a) divider | (a) outside 45 to 55% | (b) loop | (b) outside | baseline |
|---|---|---|---|---|---|---|
| ss_cold | 5 MHz | 49.91 to 49.97% | 0 of 40 | 46.36 to 51.02% | 0 of 40 | 27.96 to 61.90% |
| ss_cold | 20 MHz | 49.64 to 49.86% | 0 of 40 | 47.38 to 50.74% | 0 of 40 | 28.21 to 64.33% |
| ff_cold | 5 MHz | 49.96 to 49.98% | 0 of 40 | 48.70 to 52.81% | 0 of 40 | 27.78 to 60.47% |
| ff_cold | 20 MHz | 49.84 to 49.90% | 0 of 40 | 49.03 to 52.32% | 0 of 40 | 25.63 to 62.91% |

out toggled in every sample of both candidates. Tune bench at the five corners:

| corner | (a) f_low / f_high (MHz) | (a) idd_20mhz (uA) | (a) linearity (MHz) | (b) f_low / f_high (MHz) | (b) idd_20mhz (uA) | (b) linearity (MHz) |
|---|---|---|---|---|---|---|
| tt | 1.48 / 95.1 | 17.51 | 1.05 | 2.11 / 142.9 | 18.67 | 1.63 |
| ss_cold | 7.43 / 54.1 | 14.79 | not measured | 2.89 / 54.4 | 17.23 | 1.09 |
| ss_hot | 1.02 / 82.5 | 19.29 | 1.09 | 1.29 / 81.8 | 20.76 | 1.18 |
| ff_cold | 2.96 / 61.7 | 16.37 | 1.42 | 4.20 / 209.4 | 17.28 | 1.10 |
| ff_hot | 2.79 / 55.4 | 21.32 | 1.53 | 0.96 / 162.6 | 20.86 | 4.90 |

- The schematic rings run 30 to 50% faster than the prediction, which carries the extracted wiring, so both
  candidates' duty points ran above their nominal frequencies.
- Candidate (a) reads f_low of 7.43 MHz at ss_cold on the schematic, and so no linearity there: its 0.66 V point runs
  the ring at 4.1 MHz, but out shows one extra edge in the measured window and the point reads 0 Hz. A rerun of that
  point alone, with the same step and start, divided cleanly, and the extracted layout counts it (Results).
- Candidate (b) adds 16 devices, 222 um2 of gate area and 4.7 to 5.6 uA.

- Candidate (b) holds the duty inside 45 to 55% in every sample, but only after 5 to 17 output periods from the
  ring's start and 15 to 24 from a supply step. The benches give 4, and a run of 12 periods at most.
- With the ring stopped at 125 C, leakage keeps the pump running and the loop oscillates by itself at 0.96 to 5 MHz.
  At ff_hot the tune bench counts those runs, so f_low reads 0.96 MHz and linearity 4.90 MHz.

On the schematic neither candidate meets every binding row. Candidate (a) loses f_low and linearity at ss_cold to the
one sweep point that read an extra edge, which divides cleanly when rerun and on the extracted layout. Candidate (b)
loses f_low and linearity at ff_hot to its own oscillation and does not settle within the benches' budget. We drew
candidate (a). It holds the duty with the larger margin, and at the lower current on the schematic at four of the five
corners; at ff_hot it draws 0.5 uA more than (b). After extraction it stays under 30 uA at every corner (Results).

## The divider at the ends of the sweep

- Bottom of the sweep. The flip-flop is static, so a slow clock costs it nothing. The lowest counted points run the ring
  at 1.4 MHz at ss_hot, 2.1 MHz at tt and 3.0 MHz at ss_cold (f_low of 0.71, 1.07 and 1.51 MHz). Below them the ring
  runs too slowly to give the counted periods in a run timed for 2 MHz, and lower still it stops. With a charge
  tolerance of 1e-15 C the tt point at 0.58 V read 0 Hz; at 1e-16 C it counts (Simulator settings).
- Top of the sweep. The ring runs over the whole sweep, up to 250 to 440 MHz at tt and the fast corners, but above 53 to
  95 MHz of ring the buffer's node amp no longer reaches the first inverter's threshold in every period (at ss_cold the
  sweep ends at 82 MHz first). out then runs slower than half the ring and the tune bench reads 0 Hz. f_high is
  therefore the highest point that the buffer follows, 26.3 to 47.4 MHz of output over the corners, against the row's 20
  MHz.
- Initial state. At the operating point that starts every bench, the ring is balanced, clk is low and the output
  latch q, qb sits at its metastable point (0.79 V on both at tt). The first rising edge of clk sets it, well inside
  the four settling periods. In silicon it powers up in either state, and both are valid.
- Leakage at 125 C. Every node of the flip-flop is driven through a conducting device in both clock phases, so
  nothing is held on a capacitor. The 1.43 MHz point at ss_hot runs with half-periods of 350 ns at 125 C and counts.

## Simulator settings

With ngspice's default charge tolerance of 1e-14 C, which is more than a logic node of the divider holds, the
simulator stepped across the flip-flop's edges: at the benches' step of 1.2 ns the latches settled in the wrong state
and out toggled on both clock edges in some periods. signoff/vco_sky130.toml therefore sets trtol=1 and
chgtol=1e-16 for every simulation. 1e-15 C still failed at ff_cold's 5 MHz point on the schematic, where 23 of 40
samples read extra edges that 1e-16 C removes. With these settings ngspice adds points inside the logic edges, and a
transient that asks for 1990 points holds 2,000 to 10,000. A signoff run of the VCO therefore takes longer than the
plan's budget for it (review table, timed run).

## Results

`signoff run signoff/vco_sky130.toml` on the extracted layout (979 um2), with the prediction points of the sizing
chain, figure per corner:

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| f_low (MHz) | at most 5 | 1.07 | 1.51 | 0.71 | 2.18 | 2.01 |
| f_high (MHz) | at least 20 | 34.3 | 41.2 | 47.4 | 26.3 | 31.4 |
| idd_20mhz (uA) | at most 30 | 22.56 | 18.49 | 24.58 | 21.45 | 28.31 |
| linearity (MHz) | at most 2 | 0.93 | 0.41 | 0.83 | 1.06 | 0.82 |
| duty at 5 / 20 MHz (%) | 45 to 55 | 49.93 / 49.72 | 49.89 / 49.55 | 49.90 / 49.58 | 49.95 / 49.81 | 49.95 / 49.80 |
| prediction (%) | at most 20 | 4.02 | 3.53 | 5.31 | 5.09 | 5.86 |

DRC, LVS, extraction and the faults poly_cut and vctrl_short pass. The prediction row holds at tt; the other corners
are the stretch row prediction_corners, met at every corner. f_high is the highest point that the buffer follows, see
The divider at the ends of the sweep.

The stretch rows pushing, startup and jitter have no bench yet.

## Duty under mismatch

| run | 5 MHz point | 20 MHz point | outside 45 to 55% |
|---|---|---|---|
| duty_mc, tt, 40 samples | 49.91 to 49.95% | 49.64 to 49.80% | 0 of 80 |
| duty_mc_corners, ss_cold | 49.84 to 49.93% | 49.36 to 49.75%, and 0% in samples 6, 32 and 40 | 3 of 80 |
| duty_mc_corners, ss_hot | 49.86 to 49.93% | 49.44 to 49.71% | 0 of 80 |
| duty_mc_corners, ff_cold | 49.94 to 49.97% | 49.75 to 49.87% | 0 of 80 |
| duty_mc_corners, ff_hot | 49.94 to 49.97% | 49.74 to 49.85% | 0 of 80 |

Every sample whose buffer toggles reads within 0.7 points of 50%, so the divider has done its part. The three misses
are samples in which the buffer does not toggle at ss_cold's 20 MHz point: the fifth stage swings only 55 to 70 mV
at the cold corners' 40 MHz ring point, and with the ring's and the buffer's offsets (9 to 10 mV and 8 to 9 mV rms)
the node amp slews through too small a part of its range to cross the first inverter's threshold in every period.
duty_mc_corners stays open in signoff/pending.

The duty points follow the prediction. With the hand calculation's points six samples missed (ss_cold samples 6, 9,
19, 32 and 40, and ff_cold sample 6). A first build of the chain, whose allowance counted every capacitor between
ring nets once, put the 20 MHz points where the extracted ring ran at 18.6 to 18.9 MHz, and only ss_cold sample 40
missed. The drawn chain's points run it at 19.1 to 19.4 MHz, and three miss. The buffer is the same in all three.

Attempts on the extracted layout, each a change of the sizes with the views and layout rebuilt and extracted, then 40
samples at the predicted 20 MHz points of ss_cold and ff_cold in scratch ngspice runs of build/extracted/vco.spice
(samples toggling, and the current at ff_hot's 20 MHz point):

| attempt | change | ss_cold | ff_cold | idd at ff_hot |
|---|---|---|---|---|
| 1 | buffer loads 8/0.26 um in two fingers, NMOS mirror 2/2 um | 28 of 40 | 33 of 40 | 30.9 uA at 43.7 MHz of ring |
| 2 | as 1 with a 5 uA tail | 29 of 40 | 38 of 40 | 32.2 uA, over the budget |
| 3 | as 1 or 4 with a wider tail device, a wider pair, a narrower pair or no starving | 17 to 26 of 40 | 30 to 35 of 40 | 30.8 to 31.8 uA |
| 4 | loads in four fingers, NMOS mirror 1/1 um (drawn) | 35 of 40 | 39 of 40 | 30.1 uA at 43.7 MHz of ring |

Before these, schematic trials (scratch, not kept) ruled out a current-mode readout of
the ring's own loads (the short mirror devices' drain-induced barrier lowering let amp swing only 0.3 to 1.3 V at
ff_hot) and a two-stage amplifier (the Miller capacitance of its first stage loaded s5n until the ring stalled at the
cold corners). A buffer that holds all 320 samples needs more current at the cold corners than ff_hot's budget leaves,
or a fifth stage with more swing.

## Bias current and the halved tail

- ibias sets the buffer's tail and the starving device, not the ring. The reference's current rises about a third from
  27 C to 125 C. With 1.33 times the nominal ibias idd_20mhz reads 31.04 uA at ff_hot, over the row, and 27.17 uA at
  ss_hot; with 0.78 times at ss_cold and ff_cold every row reads met (`signoff sim signoff/vco_sky130.toml tune duty
  --samples 0` in copies of the project with ibias_ua changed, extracted). The VCO must therefore be sized with the
  reference's own current at each corner, which is the sizer's job (brief:tool:size_vco).
- With the tail width halved, f_high still reads 25.7 to 41.0 MHz over the corners, 25.7 MHz at ff_cold (`signoff
  sim signoff/vco_sky130.toml tune` in a copy with the tail at 0.5 um, extracted). f_high is set by the highest point
  that the buffer follows, not by the tail, so spec:f_high can't catch that fault. It stands as miss:half_tail_sky130.

## Crossings outside CI

The shortest benches ran once at two supply crossings on the extracted layout, with `signoff sim
signoff/vco_sky130.toml tune duty --corner C --at vdd=V --samples 0`. The decks find their points by supply and
temperature, so each crossing ran at the points of the specified corner that shares them, ss_hot's for ff at 1.60 V and
ff_cold's for ss at 1.95 V, and its prediction figure means nothing.

| crossing | f_low (MHz) | f_high (MHz) | idd_20mhz (uA) | linearity (MHz) | duty (%) |
|---|---|---|---|---|---|
| ff, 125 C, 1.60 V | 1.41 | 37.5 | 25.45 | 1.15 | 49.58 to 49.87 |
| ss, -40 C, 1.95 V | 0.81 | 31.6 | 20.53 | 1.23 | 49.83 to 49.97 |

Passives against transistors changes nothing here, since the cell holds no resistor or capacitor device.

## First drawn ring

The first drawn ring (commit c3c0ce8) had no divider: the buffer's output was out, and the ring ran at 5 to 20 MHz with
a pair of 10/0.5 um, loads of 1/0.15 um and 699 um2. It met eight of its ten binding rows, but duty_mc read 33.4 to
66.4% (38 of 80 outside) and duty_mc_corners 18.4 to 90.6% (181 of 320 outside). Three attempts at larger ring devices
(loads 4/0.6 um; loads 2.4/0.35 um with a 20/1 um pair; a 40/2 um pair) each lost the range at ss_cold before the duty
came inside 45 to 55%. The third review of the plan traced most of that error to the buffer, which led to the output
path above.
