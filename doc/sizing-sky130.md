# SKY130 VCO: sizing

This note gives the design of the SKY130 VCO, the sizes in designs/sky130/vco.sizes.toml, which `eggtimer size` writes,
the sizing chain's prediction, the search, the studies that chose the output path, and the results of the signoff
run.

## Design

The ring has five stages of the letter's delay cell (Sugimoto, IEICE letter, 1994, section 4, Fig. 3(a)), with the
tail's gate on vctrl. It runs at 10 to 40 MHz. A push-pull buffer reads the fifth stage and makes a rail-to-rail clock,
and a static flip-flop divides that clock by two into out, at 5 to 20 MHz. The buffer's tail and the starving of its
first inverter follow the ring's own tail current, so out divides the ring up to the top of the control sweep in the
nominal runs. At the cold corners some mismatch samples miss edges, which is the open row duty_mc_corners (Duty under
mismatch).

| device | cell | model | W (um) | L (um) | nf | role |
|---|---|---|---|---|---|---|
| pair | vco_stage | nfet_01v8 | 6 | 0.3 | 2 | input pair, weak inversion |
| load | vco_stage | pfet_01v8 | 1 | 0.15 | 1 | diode load, R_L = 1/g_m |
| tail | vco_stage | nfet_01v8 | 1 | 8 | 1 | control current |
| bias | vco_buffer | nfet_01v8 | 2 | 1 | 1 | takes ibias (1 uA nominal) |
| buffer_tail | vco_buffer | nfet_01v8 | 0.42 | 2 | 1 | floor of the buffer's tail, 0.105 of ibias |
| buffer_follow | vco_buffer | nfet_01v8 | 3 | 8 | 3 | on vctrl, three ring tails |
| buffer_pair | vco_buffer | nfet_01v8 | 6 | 0.5 | 2 | input pair on s5p and s5n |
| buffer_load | vco_buffer | pfet_01v8 | 4 | 0.3 | 2 | two diodes and their two mirror outputs |
| buffer_mirror | vco_buffer | nfet_01v8 | 1 | 1 | 1 | turns the second mirror output round onto amp |
| first_n, first_p | vco_buffer | nfet_01v8, pfet_01v8 | 0.42 | 0.15 | 1 | first inverter on amp |
| buffer_starve | vco_buffer | nfet_01v8 | 0.42 | 2 | 1 | floor of the first inverter's pull-down, 0.105 of ibias |
| starve_follow | vco_buffer | nfet_01v8 | 1 | 8 | 1 | on vctrl, one ring tail beside buffer_starve |
| clock_n, clock_p | vco_buffer | nfet_01v8, pfet_01v8 | 0.42 | 0.15 | 1 | clock inverter, drives clk |
| nand_n, nand_p | vco_divider | nfet_01v8, pfet_01v8 | 0.84, 0.42 | 0.15 | 1 | six NAND gates of the flip-flop |
| out_n, out_p | vco_divider | nfet_01v8, pfet_01v8 | 0.42, 0.84 | 0.15 | 1 | output inverter |

### Output path

- The buffer's pair currents are mirrored onto the node amp, one directly and one through the NMOS mirror, so amp
  slews towards the side whose pair current is larger. Its offset only shifts the clock's duty, which the divider does
  not see. What it must do is reach the first inverter's threshold once in every ring period.
- The buffer's tail is buffer_follow on vctrl, at the L and finger width of the ring's tails, beside a floor mirrored
  from ibias. Its current is a whole count of ring tails (three in this design, picked by the search) wherever both
  are in saturation, so the buffer's slew rate keeps pace with the ring from the bottom of the sweep to the top.
- The first inverter's pull-down runs through starve_follow and buffer_starve, one ring tail and a floor. This caps
  the crossover current while amp slews through the threshold. On the earlier buffer with 4/0.26 um loads, a weaker
  pull-down (half a ring tail) cost 1.1 uA more at ff_hot's 20 MHz point, and a stronger one (two tails) saved 0.1 uA
  (Duty under mismatch).
- The divider is the classic positive-edge flip-flop of six NAND gates with D on qb. It needs a single clock, so no
  clock skew can make both of its latches transparent at once, and every node is driven at all times. In each NMOS
  stack the latch's own feedback input is on top and the input that releases the latch at the bottom, which keeps the
  stack's inner charge off the latch nodes.
- out rises on every second rising edge of clk, so its high time is one ring period plus the difference between the
  flip-flop's rise and fall delays. The nominal duty reads 49.55 to 49.99% over the corners (Results).

### Bias current

ibias sets the two floors, and the bias device sinks it. Until the reference is sized, the benches and the chain feed
ibias at each corner with the share of the nominal 1 uA that a plain beta multiplier gives there, from the table
[ibias_factor] of the sizes file:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ibias (uA) | 1.00 | 0.65 | 1.05 | 1.05 | 1.60 |

The floors carry 0.105 of ibias each, against two ring tails and one on vctrl. By that arithmetic, not by a run, a uA
of ibias adds about 1.2 uA to the supply current (ibias itself, and the buffer's floor twice through its mirrors), and
the buffer's current moves with ibias by a few percent.

### Placement

Each column of the layout stacks its own rows under the shared vdd rail, so the small logic devices hang short under
it instead of taking the height of the ring's devices. Against one row height for the whole cell this cut the wiring
of the twelve logic nets from 105 to 65 fF and of each ring net by about 1.5 fF (`signoff extract`, sum of every
capacitor on each net). At 20 to 40 MHz and 1.95 V each fF costs 40 to 80 nA, so the placement is worth 2 to 3 uA
at ff_hot. The two followers sit in the buffer's bottom row beside the floor devices they parallel.

## Sizing chain

`eggtimer predict --kit sky130` (`make prediction`) evaluates the letter's chain on the device tables of each corner
and writes designs/sky130/vco.prediction.csv from its large-signal level. It reads the sizes file with its ibias
factors, the tables and the wiring allowance, and nothing else. No ngspice run of the design feeds it, and no
constant is fitted. Beside the ten prediction points of each corner the file holds two duty points, the control
voltages for 5/1.1 and 20 x 1.1 MHz, so that a chain a few percent fast still puts the duty runs outside the 5 to 20
MHz span (E2).

1. The still ring's operating point. The tail's current is read at vctrl and at its own drain voltage, down to a
   drain at 0 V, so a tail in deep triode is covered (D1). Each load carries half of it, and the pair's common source
   sits where each side of the pair carries half (bisection on the tables). The buffer pair's source sits where each
   side carries half of the floor's and the follower's current. Both are read at that source as their drain, the
   floor at the gate voltage that the bias device takes at ibias, so a buffer tail that starves on a low common level
   is covered as well.
2. Square law (study only). Eqs. 3 and 4 with beta and Vth of the tail and the load read from the tables at
   VGS = Vth + 0.2 V, and C_s = Cox W L of the next pair's gate.
3. Small signal. R_L = 1/g_m of the load at I_tail/2. C_s of each ring node holds the load, the own pair's cdd, the
   next pair's cgg, the buffer's pair on the fifth stage and the wiring allowance. The load's gate and drain are one
   node, whose charge moves by cgg - cgd + cdd - cdg. t_d = R_L C_s ln 2 for each stage, and f = 1/(2 sum t_d). The
   stage's gain is the pair's gm over the load's gm and both devices' gds.
4. Large signal. Each output is one node, C(V) dV/dt = I_load(V) - I_pair, with C(V) from the same parts as above
   as a function of the node's own voltage. The pair's common source sits where both sides carry the tail's current,
   and the pair's cdg and the next pair's cgd carry the input's and the next drain's slopes onto the node. The five
   stages are integrated in turn over one period, each driven by the waveform of the one before and the first by
   the fifth, crossed. The period is then set to twice the sum of the stage delays, and the loop repeats until the
   period, the amplitude and each stage's common level move by less than 1e-4 (60 passes at most, 32 samples a
   period). The tails' current is averaged over that period, which is the ring's supply current.

A control voltage where the ring does not run gives a reason instead of a frequency, and the other points of the call
go on. The reasons are no operating point (a load that cannot carry the tail's current, or no tail current), a loop
gain under 1/cos(pi/5), an amplitude that decays, a waveform that leaves the tables, and no settled period in 60
passes. `eggtimer predict --vctrl V ... --csv FILE` writes the given points with their reasons.

Three parts of the large-signal level keep it answering on rings far from the design (Case rings).

- Each step of 1/32 of the period is cut into RK4 substeps, enough that the fastest node stays stable. A pair in
  triode pulls a small node with a conductance far above its load's, and a ring with a 0.42/2 um load at the top of
  the sweep needed up to 16 substeps.
- A stage's common level moves by half of its change each pass. Where the tail sits in deep triode the stage's common
  mode sees its whole gain of 1.3, and a loop of five inverting stages taken whole swung it further round each pass
  until the pairs left their operating region. A case ring that ran at 15.1 MHz in ngspice then read as still. Half a
  step converges for common-mode gains from -3 to 1.
- A point that has settled or died keeps its verdict while the batch runs on for the others.

The wiring allowance of each ring net comes from the extracted netlist of the drawn layout (R4):
designs/sky130/vco.wiring.toml, written by `make wiring` from `signoff extract`, names the command and the layout's
SHA-256. A capacitor to a net outside the ring counts once. One between two ring nets counts 1 - cos of their phase
difference, with each stage a tenth of a period behind the one before: twice across a stage's own pair, 1.81 times
between opposite sides of neighbouring stages, 0.19 times between like sides. The layout puts about 1 fF between
opposite sides of neighbouring stages (s1p to s2n, s4p to s5n, s1n to s5n and so on), which counted once left the
prediction 5.8 to 8.5% fast of the extracted ring. The allowance of the drawn layout holds 8.1 to 8.8 fF on s1 to s4
and 14.3 and 15.9 fF on the feedback pair.

The large-signal level needs four things of the tables and of the node's charge that earlier builds lacked
(doc/device-tables.md), found in scratch runs against transients (not kept) and on the case rings.

- The pair's cdg is 4.3 fF where its cgd is 1.9 fF. With cgd in its place the ring ran 12% fast at tt (25.1
  against 22.4 MHz of ring at 0.7375 V); with cdg it ran 1.5% slow.
- The drain current between grid points. A linear lookup between VDS points 0.43 V apart put the slope of the
  3/0.15 um load's current 12.3 uS at ff_cold, 0.745 V, and the stage's gain to 1.12, under the 1.24 that five stages
  need. The chain refines id, gm and gds by cubic Hermite interpolation before it reads them, with the slopes from
  the table's own derivatives. gm's slope along VDS is the slope of gds along VGS, which the 10 mV steps of VGS give
  well. A cell whose two ends grow at like relative rates is taken on the logarithm, which follows a weak-inversion
  current that grows exponentially with VDS or VSB. Without the cross slope the load's gm read 23% high at ff_cold,
  0.70 V, in weak inversion, and the chain's ring stopped there.
- Lengths and widths off the grid. Lookups between table lengths were measured up to 169% off near threshold
  (H2). The tables now hold every length and finger width that the search may pick, and the chain refuses any
  other. The drawn design moved onto the grid for it (Design).
- The load's charge. With cgg + cdd - 2 cgd the load's node read 10 to 20% heavy wherever the load is long, since
  cdg exceeds cgd in saturation, and the case ring with a 0.42/2 um load ran 15 to 25% slow. With cgg - cgd + cdd
  - cdg it is within 7.5%.

### The three levels at tt

Output frequency in MHz at the ten prediction points, from `eggtimer predict --kit sky130 --corner tt` and the signoff
run (tune bench on the extracted layout, Results). The ring current is the sum of the five tails.

| point | vctrl (V) | ring current (uA) | square law | small signal | large signal | extracted | error (%) |
|---|---|---|---|---|---|---|---|
| 0 | 0.6719 | 2.17 | 84.4 | 7.16 | 5.00 | 4.97 | 0.68 |
| 1 | 0.6868 | 2.66 | 94.6 | 8.78 | 6.11 | 6.05 | 1.07 |
| 2 | 0.7016 | 3.21 | 104.7 | 10.62 | 7.37 | 7.26 | 1.56 |
| 3 | 0.7165 | 3.82 | 114.8 | 12.66 | 8.78 | 8.61 | 1.85 |
| 4 | 0.7314 | 4.50 | 124.9 | 14.90 | 10.33 | 10.11 | 2.17 |
| 5 | 0.7463 | 5.23 | 135.0 | 17.34 | 12.02 | 11.73 | 2.42 |
| 6 | 0.7612 | 6.03 | 145.2 | 19.95 | 13.84 | 13.48 | 2.62 |
| 7 | 0.7761 | 6.88 | 155.3 | 22.73 | 15.79 | 15.34 | 2.81 |
| 8 | 0.7909 | 7.79 | 165.4 | 25.66 | 17.84 | 17.31 | 3.00 |
| 9 | 0.8058 | 8.75 | 175.5 | 28.73 | 20.00 | 19.39 | 3.07 |

- The square law runs 9 to 17 times fast. Its tail current is close (2.07 against 2.17 uA at point 0, 8.96 against
  8.75 uA at point 9), so eq. 4 holds for the tail at L = 4 um. It fails at the load. Beta of the 3/0.15 um load at
  0.2 V of overdrive is 1184 uA/V2, and sqrt(2 beta I) gives 22.7 uS at 0.22 uA, where the table gives 3.1 uS. The
  load sits in weak inversion, at a gm/ID of 14 to 15 per V. Its C_s, the next pair's gate area alone at 18.9 fF,
  leaves out the load, the own drain, the wiring and the buffer, 27 to 50 fF a node in all. The load's table gm and
  the node capacitances are the chain's small-signal figures at tt, read from eggtimer.chain in a scratch script.
- The small signal runs 43 to 44% fast of the large signal. The outputs swing 172 to 203 mV differentially, several
  times n kT/q, so the stage does not work as a linear load, and ln 2 of the letter's step into a resistor is too
  short a delay.
- The large signal runs 0.7 to 3.1% fast of the extracted ring, more at the higher points. Against schematic
  transients that carry the same wiring allowance as capacitors to ground it is within 0.4 to 2.4% at tt
  (Confirmation). The rest, 0.3 to 0.7 points, lies between the extracted wiring and its allowance, which weighs each
  coupling by the first harmonic of equal swings and counts the 1.4 to 1.5 fF from each ring net to its stage's
  moving common source once (the extracted netlist of the signoff run). That part was not measured apart.

### Prediction at every corner

| corner | 5/1.1 MHz (V) | 5 MHz (V) | 20 MHz (V) | 20 x 1.1 MHz (V) | ring current at 20 MHz (uA) | least tail drain (V) | largest error on the extracted layout (%) |
|---|---|---|---|---|---|---|---|
| tt | 0.6892 | 0.6973 | 0.8778 | 0.8977 | 7.28 | 0.482 | 0.88 |
| ss_cold | 0.7287 | 0.7354 | 0.9963 | 1.0615 | 6.16 | 0.090 | 3.86 |
| ss_hot | 0.7030 | 0.7140 | 0.9823 | 1.0164 | 9.72 | 0.460 | 0.44 |
| ff_cold | 0.6794 | 0.6856 | 0.8162 | 0.8302 | 5.52 | 0.530 | 1.02 |
| ff_hot | 0.6472 | 0.6575 | 0.8966 | 0.9239 | 9.16 | 0.917 | 2.46 |

The control voltages are those of designs/sky130/vco.prediction.csv, which `eggtimer size` wrote, and the ring
current and the least tail drain those that `eggtimer predict --kit sky130` prints at the 20 MHz point. The error
column is the signoff run's prediction row at tt and its stretch row prediction_corners at the others, all met. At
ss_cold the tail's drain falls to 0.09 V at the 20 MHz point, in triode, and the chain follows it there.

### Confirmation

`eggtimer confirm --kit sky130` runs the schematic netlist with the allowance as capacitors to ground at points 0, 4
and 9 of each corner, one transient each of 14 ring periods, and reads the ring from s1p - s1n and the output from
out. The transients never feed the prediction.

| corner | point 0 | point 4 | point 9 |
|---|---|---|---|
| tt | +0.79% | +1.29% | +1.10% |
| ss_cold | +2.08% | +3.28% | +2.96% |
| ss_hot | +0.53% | +0.80% | +0.61% |
| ff_cold | +1.27% | +1.96% | +1.49% |
| ff_hot | +0.31% | +0.67% | +0.32% |

The figures are the prediction's error against half the transient's ring frequency; out ran at half the ring in
every run. `eggtimer confirm --kit sky130` ran 15 transients with 11.85 us simulated in 26.3 s on 2 cores shared
with other runs, each corner at its ibias factor, on the sized design.

### Case rings

Fourteen case rings in tests/cases/rings span the search grid. Their pairs, loads and tails run from the minimum
length to 1 um and over (8 um on the tail), their loads from weak inversion (8/0.15 um) to strong (0.42/2 um), and
their pairs from 0.42/0.15 um to 16/0.5 um. Each carries one buffer common to all rings and no wiring. Their ngspice
frequencies at every corner are in tests/cases/rings/frequencies.csv, written by make_frequencies.py in the same
folder (note there). At each corner the generator finds the start-up edge by a scan and a bisection to 0.01 V and
measures four points at 0.1, 0.35, 0.65 and 1.0 of the way from the edge to the top of the sweep. The run took
2903 s on 8 workers shared with a signoff run (1782 ngspice runs, 15125 transients).

`eggtimer rings` (`make rings`) evaluates the chain at the four points of every ring and corner and judges each point.
Where both run, the chain's ring frequency must lie within 10% of ngspice's. Where only one of them runs, the point
must lie within one sweep step, 0.01 V, of ngspice's start-up edge. The unit tests hold points 0 and 3 of every ring
and corner (tests/test_rings.py). Each ring and corner with a point past the limit stands as a miss row in
signoff/pending with its figures.

The table below is from `eggtimer rings --points all --jobs 8` on the tree of this note, in 208 s on 8 cores shared
with other runs. Each cell gives the control voltage, ngspice's ring frequency and the chain's error. A bold error is
past 10%.

| ring | corner | ngspice edge (V) | point 0 | point 1 | point 2 | point 3 |
|---|---|---|---|---|---|---|
| design_stage | tt | 0.38 | 0.50 V, 0.63 MHz: -0.5% | 0.81 V, 51.76 MHz: +6.2% | 1.19 V, 205.60 MHz: +6.8% | 1.62 V, 306.60 MHz: +7.2% |
| design_stage | ss_cold | 0.49 | 0.59 V, 0.84 MHz: +0.2% | 0.82 V, 39.26 MHz: +7.0% | 1.11 V, 84.44 MHz: +3.7% | 1.44 V, 107.57 MHz: +2.9% |
| design_stage | ss_hot | 0.44 | 0.54 V, 2.87 MHz: +1.2% | 0.79 V, 35.00 MHz: +4.9% | 1.09 V, 107.94 MHz: +6.5% | 1.44 V, 163.63 MHz: +7.5% |
| design_stage | ff_cold | 0.45 | 0.58 V, 2.03 MHz: +0.0% | 0.91 V, 143.20 MHz: +4.6% | 1.30 V, 383.27 MHz: +5.9% | 1.75 V, 527.63 MHz: +6.2% |
| design_stage | ff_hot | 0.46 | 0.59 V, 10.04 MHz: +1.2% | 0.91 V, 88.57 MHz: +4.8% | 1.30 V, 225.83 MHz: +4.0% | 1.75 V, 350.40 MHz: +4.2% |
| large_pair_small_load | tt | 0.37 | 0.50 V, 0.89 MHz: -2.2% | 0.81 V, 54.89 MHz: **-10.1%** | 1.18 V, 93.21 MHz: **-12.2%** | 1.62 V, 100.55 MHz: **-13.4%** |
| large_pair_small_load | ss_cold | 0.48 | 0.58 V, 0.88 MHz: -0.2% | 0.82 V, 20.19 MHz: +1.5% | 1.10 V, 23.21 MHz: -2.9% | 1.44 V, 23.96 MHz: chain stops (23.96 MHz) |
| large_pair_small_load | ss_hot | 0.24 | 0.36 V, 0.28 MHz: -2.3% | 0.66 V, 17.34 MHz: -0.5% | 1.02 V, 56.67 MHz: -6.8% | 1.44 V, 64.78 MHz: -8.0% |
| large_pair_small_load | ff_cold | 0.44 | 0.57 V, 1.92 MHz: -0.3% | 0.90 V, 100.26 MHz: **-17.3%** | 1.29 V, 141.11 MHz: **-18.3%** | 1.75 V, 147.12 MHz: **-19.2%** |
| large_pair_small_load | ff_hot | 0.31 | 0.45 V, 2.17 MHz: -0.6% | 0.81 V, 62.12 MHz: **-12.2%** | 1.25 V, 137.25 MHz: **-19.4%** | 1.75 V, 155.68 MHz: **-18.1%** |
| long_load | tt | 0.4 | 0.52 V, 2.17 MHz: +0.6% | 0.83 V, 72.98 MHz: -0.0% | 1.19 V, 97.48 MHz: +0.4% | 1.62 V, 105.35 MHz: +0.5% |
| long_load | ss_cold | 0.47 | 0.57 V, 0.97 MHz: +0.8% | 0.81 V, 5.98 MHz: +0.5% | 1.10 V, 6.25 MHz: +0.2% | 1.44 V, 6.30 MHz: +0.1% |
| long_load | ss_hot | 0.44 | 0.54 V, 7.62 MHz: +1.3% | 0.79 V, 52.21 MHz: +0.4% | 1.09 V, 68.59 MHz: +0.6% | 1.44 V, 75.27 MHz: +0.7% |
| long_load | ff_cold | 0.42 | 0.55 V, 1.89 MHz: +0.6% | 0.89 V, 111.78 MHz: -0.6% | 1.28 V, 141.47 MHz: +0.1% | 1.75 V, 149.41 MHz: +0.1% |
| long_load | ff_hot | 0.38 | 0.52 V, 11.35 MHz: +0.9% | 0.86 V, 125.07 MHz: -4.9% | 1.27 V, 186.81 MHz: -5.1% | 1.75 V, 209.56 MHz: -4.7% |
| long_pair | tt | 0.43 | 0.55 V, 1.00 MHz: +0.4% | 0.85 V, 26.62 MHz: **+13.9%** | 1.20 V, 61.80 MHz: **+13.7%** | 1.62 V, 83.03 MHz: **+12.1%** |
| long_pair | ss_cold | 0.5 | 0.59 V, 0.47 MHz: -1.7% | 0.83 V, 10.06 MHz: +6.3% | 1.11 V, 14.28 MHz: +3.1% | 1.44 V, 16.09 MHz: +2.0% |
| long_pair | ss_hot | 0.48 | 0.58 V, 2.78 MHz: +4.7% | 0.82 V, 18.76 MHz: **+11.1%** | 1.10 V, 38.01 MHz: **+12.4%** | 1.44 V, 51.04 MHz: **+11.7%** |
| long_pair | ff_cold | 0.46 | 0.59 V, 1.29 MHz: -0.6% | 0.91 V, 49.50 MHz: chain stops (49.50 MHz) | 1.30 V, 102.59 MHz: **+12.9%** | 1.75 V, 130.19 MHz: **+11.9%** |
| long_pair | ff_hot | 0.42 | 0.55 V, 3.46 MHz: +3.9% | 0.89 V, 34.35 MHz: **+11.2%** | 1.28 V, 78.95 MHz: **+13.4%** | 1.75 V, 110.26 MHz: **+13.6%** |
| long_tail | tt | 0.46 | 0.58 V, 3.39 MHz: +0.9% | 0.87 V, 62.20 MHz: +7.1% | 1.21 V, 123.28 MHz: **+12.8%** | 1.62 V, 162.94 MHz: **+12.7%** |
| long_tail | ss_cold | 0.47 | 0.57 V, 0.63 MHz: +0.7% | 0.81 V, 16.75 MHz: +4.6% | 1.10 V, 23.54 MHz: +2.0% | 1.44 V, 26.12 MHz: +1.4% |
| long_tail | ss_hot | 0.55 | 0.64 V, 10.35 MHz: +2.4% | 0.86 V, 44.71 MHz: +5.5% | 1.13 V, 76.43 MHz: **+10.1%** | 1.44 V, 98.23 MHz: **+11.1%** |
| long_tail | ff_cold | 0.43 | 0.56 V, 1.43 MHz: +0.1% | 0.89 V, 99.12 MHz: +6.7% | 1.29 V, 207.03 MHz: **+12.2%** | 1.75 V, 265.43 MHz: **+12.4%** |
| long_tail | ff_hot | 0.48 | 0.61 V, 12.60 MHz: +1.7% | 0.92 V, 77.74 MHz: +3.0% | 1.31 V, 167.40 MHz: +8.0% | 1.75 V, 215.53 MHz: **+16.1%** |
| long_tail_and_pair | tt | 0.41 | 0.53 V, 0.81 MHz: +0.4% | 0.83 V, 21.49 MHz: **+12.0%** | 1.20 V, 40.18 MHz: **+13.6%** | 1.62 V, 49.94 MHz: **+10.7%** |
| long_tail_and_pair | ss_cold | 0.49 | 0.59 V, 0.60 MHz: -0.3% | 0.82 V, 6.50 MHz: +5.0% | 1.11 V, 8.07 MHz: +2.4% | 1.44 V, 8.60 MHz: +1.5% |
| long_tail_and_pair | ss_hot | 0.44 | 0.54 V, 1.75 MHz: +4.0% | 0.79 V, 14.46 MHz: **+10.2%** | 1.09 V, 25.78 MHz: **+14.1%** | 1.44 V, 32.37 MHz: **+12.5%** |
| long_tail_and_pair | ff_cold | 0.45 | 0.58 V, 1.29 MHz: +0.7% | 0.91 V, 37.64 MHz: **+14.0%** | 1.30 V, 61.69 MHz: **+12.0%** | 1.75 V, 74.16 MHz: +9.0% |
| long_tail_and_pair | ff_hot | 0.39 | 0.53 V, 2.80 MHz: +4.0% | 0.87 V, 28.51 MHz: +6.3% | 1.27 V, 56.24 MHz: **+10.4%** | 1.75 V, 70.65 MHz: **+12.7%** |
| mid_lengths | tt | 0.41 | 0.53 V, 5.78 MHz: -0.6% | 0.83 V, 142.72 MHz: -0.6% | 1.20 V, 174.33 MHz: -0.4% | 1.62 V, 181.32 MHz: -0.7% |
| mid_lengths | ss_cold | 0.44 | 0.54 V, 0.92 MHz: -1.9% | 0.79 V, 14.26 MHz: +0.4% | 1.09 V, 15.02 MHz: +0.2% | 1.44 V, 15.13 MHz: +0.2% |
| mid_lengths | ss_hot | 0.45 | 0.55 V, 18.24 MHz: -0.7% | 0.80 V, 103.61 MHz: -0.3% | 1.09 V, 125.10 MHz: +0.0% | 1.44 V, 132.25 MHz: -0.1% |
| mid_lengths | ff_cold | 0.39 | 0.53 V, 2.55 MHz: -0.8% | 0.87 V, 207.04 MHz: -1.0% | 1.27 V, 245.15 MHz: -0.9% | 1.75 V, 252.62 MHz: -1.6% |
| mid_lengths | ff_hot | 0.39 | 0.53 V, 27.89 MHz: -0.5% | 0.87 V, 257.23 MHz: -4.8% | 1.27 V, 331.75 MHz: -3.5% | 1.75 V, 354.88 MHz: -3.2% |
| minimum_pair | tt | 0.46 | 0.58 V, 0.00 MHz: chain runs alone (17.22 MHz) | 0.87 V, 0.00 MHz: both still | 1.21 V, 303.39 MHz: -4.7% | 1.62 V, 338.44 MHz: -5.2% |
| minimum_pair | ss_cold | 0.44 | 0.54 V, 0.93 MHz: -5.7% | 0.79 V, 0.00 MHz: both still | 1.09 V, 0.00 MHz: both still | 1.44 V, 0.00 MHz: both still |
| minimum_pair | ss_hot | 0.47 | 0.57 V, 21.32 MHz: -5.3% | 0.81 V, 0.00 MHz: chain runs alone (120.47 MHz) | 1.10 V, 171.36 MHz: -4.0% | 1.44 V, 194.62 MHz: -4.4% |
| minimum_pair | ff_cold | 0.45 | 0.58 V, 0.00 MHz: both still | 0.91 V, 378.06 MHz: -4.1% | 1.30 V, 511.91 MHz: -6.2% | 1.75 V, 559.96 MHz: -6.2% |
| minimum_pair | ff_hot | 0.85 | 0.94 V, 376.96 MHz: -5.9% | 1.17 V, 513.16 MHz: -8.0% | 1.44 V, 590.30 MHz: -7.1% | 1.75 V, 643.00 MHz: -6.2% |
| short_tail | tt | 0.39 | 0.51 V, 0.98 MHz: +0.1% | 0.82 V, 189.87 MHz: +3.6% | 1.19 V, 822.61 MHz: +1.1% | 1.62 V, 967.90 MHz: +1.4% |
| short_tail | ss_cold | 0.58 | 0.67 V, 0.86 MHz: +0.5% | 0.88 V, 62.44 MHz: +4.0% | 1.14 V, 192.51 MHz: +1.0% | 1.44 V, 208.37 MHz: +1.1% |
| short_tail | ss_hot | 0.47 | 0.57 V, 4.58 MHz: +1.2% | 0.81 V, 107.86 MHz: +4.1% | 1.10 V, 460.00 MHz: +1.6% | 1.44 V, 599.46 MHz: +1.6% |
| short_tail | ff_cold | 0.43 | 0.56 V, 2.48 MHz: +0.9% | 0.89 V, 512.91 MHz: +2.0% | 1.29 V, 1281.73 MHz: +0.2% | 1.75 V, 1406.79 MHz: +0.6% |
| short_tail | ff_hot | 0.36 | 0.50 V, 19.89 MHz: +1.4% | 0.85 V, 500.84 MHz: -0.1% | 1.26 V, 1160.22 MHz: -2.5% | 1.75 V, 1366.08 MHz: -1.8% |
| strong_load | tt | 0.38 | 0.50 V, 1.37 MHz: +1.0% | 0.81 V, 52.63 MHz: -0.3% | 1.19 V, 66.66 MHz: -0.9% | 1.62 V, 69.76 MHz: -2.0% |
| strong_load | ss_cold | 0.47 | 0.57 V, 0.91 MHz: +1.4% | 0.81 V, 5.85 MHz: +0.8% | 1.10 V, 6.12 MHz: +0.3% | 1.44 V, 6.18 MHz: +0.2% |
| strong_load | ss_hot | 0.39 | 0.50 V, 3.84 MHz: +2.6% | 0.76 V, 36.84 MHz: +0.5% | 1.07 V, 47.02 MHz: +0.1% | 1.44 V, 50.10 MHz: -0.6% |
| strong_load | ff_cold | 0.42 | 0.55 V, 1.77 MHz: +1.4% | 0.89 V, 81.08 MHz: -1.2% | 1.28 V, 94.90 MHz: -2.2% | 1.75 V, 97.91 MHz: -3.9% |
| strong_load | ff_hot | 0.33 | 0.47 V, 5.04 MHz: +2.2% | 0.83 V, 87.95 MHz: -9.0% | 1.25 V, 120.67 MHz: -7.8% | 1.75 V, 129.94 MHz: -7.0% |
| very_strong_load | tt | 0.36 | 0.49 V, 1.18 MHz: -1.2% | 0.80 V, 36.27 MHz: -6.2% | 1.18 V, 38.60 MHz: -5.1% | 1.62 V, 38.60 MHz: -4.4% |
| very_strong_load | ss_cold | 0.46 | 0.56 V, 0.91 MHz: -1.3% | 0.80 V, 6.16 MHz: +0.5% | 1.10 V, 6.37 MHz: +0.2% | 1.44 V, 0.00 MHz: chain runs alone (6.43 MHz) |
| very_strong_load | ss_hot | 0.39 | 0.50 V, 3.45 MHz: -1.9% | 0.76 V, 22.97 MHz: -4.8% | 1.07 V, 24.83 MHz: -3.8% | 1.44 V, 25.19 MHz: -3.0% |
| very_strong_load | ff_cold | 0.42 | 0.55 V, 2.26 MHz: -1.0% | 0.89 V, 57.02 MHz: -7.3% | 1.28 V, 57.75 MHz: -6.5% | 1.75 V, 57.33 MHz: -6.1% |
| very_strong_load | ff_hot | 0.31 | 0.45 V, 3.39 MHz: -1.3% | 0.81 V, 63.16 MHz: **-15.0%** | 1.25 V, 74.84 MHz: -9.7% | 1.75 V, 78.22 MHz: chain stops (78.22 MHz) |
| weak_load | tt | 0.42 | 0.54 V, 1.28 MHz: +1.0% | 0.84 V, 55.60 MHz: +6.2% | 1.20 V, 224.43 MHz: +6.7% | 1.62 V, 367.58 MHz: +6.4% |
| weak_load | ss_cold | 0.49 | 0.59 V, 0.74 MHz: +0.6% | 0.82 V, 37.76 MHz: +6.7% | 1.11 V, 102.15 MHz: chain stops (102.15 MHz) | 1.44 V, 142.60 MHz: chain stops (142.60 MHz) |
| weak_load | ss_hot | 0.5 | 0.59 V, 5.23 MHz: +3.0% | 0.83 V, 39.79 MHz: +5.1% | 1.11 V, 110.46 MHz: +6.7% | 1.44 V, 177.90 MHz: +7.2% |
| weak_load | ff_cold | 0.45 | 0.58 V, 1.77 MHz: +0.5% | 0.91 V, 0.00 MHz: both still | 1.30 V, 0.00 MHz: both still | 1.75 V, 0.00 MHz: both still |
| weak_load | ff_hot | 0.53 | 0.65 V, 16.95 MHz: +2.7% | 0.96 V, 95.94 MHz: +5.9% | 1.32 V, 232.52 MHz: +6.6% | 1.75 V, 384.35 MHz: +6.2% |
| wide_pair | tt | 0.43 | 0.55 V, 1.04 MHz: +0.7% | 0.85 V, 35.08 MHz: +4.6% | 1.20 V, 75.54 MHz: +3.8% | 1.62 V, 98.85 MHz: +2.8% |
| wide_pair | ss_cold | 0.51 | 0.60 V, 0.63 MHz: +1.0% | 0.84 V, 10.89 MHz: +2.2% | 1.11 V, 14.15 MHz: +1.0% | 1.44 V, 15.56 MHz: +0.3% |
| wide_pair | ss_hot | 0.49 | 0.59 V, 3.44 MHz: +2.6% | 0.82 V, 23.58 MHz: +4.8% | 1.11 V, 47.14 MHz: +4.4% | 1.44 V, 61.29 MHz: +3.8% |
| wide_pair | ff_cold | 0.46 | 0.59 V, 1.47 MHz: +0.4% | 0.91 V, 61.98 MHz: +4.1% | 1.30 V, 122.08 MHz: +2.7% | 1.75 V, 153.41 MHz: +1.7% |
| wide_pair | ff_hot | 0.43 | 0.56 V, 4.34 MHz: +1.7% | 0.89 V, 44.43 MHz: +2.4% | 1.29 V, 103.46 MHz: +0.5% | 1.75 V, 141.91 MHz: -0.2% |
| wide_tail | tt | 0.31 | 0.44 V, 1.00 MHz: +0.7% | 0.77 V, 250.39 MHz: +5.9% | 1.16 V, 728.11 MHz: +8.6% | 1.62 V, 912.22 MHz: +7.5% |
| wide_tail | ss_cold | 0.44 | 0.54 V, 1.25 MHz: -1.6% | 0.79 V, 146.08 MHz: chain stops (146.08 MHz) | 1.09 V, 208.85 MHz: +0.7% | 1.44 V, 226.61 MHz: +0.5% |
| wide_tail | ss_hot | 0.34 | 0.45 V, 5.04 MHz: +0.6% | 0.73 V, 162.96 MHz: +5.6% | 1.06 V, 436.10 MHz: +8.6% | 1.44 V, 554.67 MHz: +8.1% |
| wide_tail | ff_cold | 0.4 | 0.54 V, 3.58 MHz: +4.6% | 0.87 V, 559.97 MHz: +4.9% | 1.28 V, 1169.43 MHz: +7.7% | 1.75 V, 1384.01 MHz: +6.5% |
| wide_tail | ff_hot | 0.37 | 0.51 V, 22.50 MHz: +5.0% | 0.85 V, 403.28 MHz: +3.9% | 1.27 V, 919.48 MHz: +2.9% | 1.75 V, 1128.54 MHz: +6.8% |

- 280 points: 225 within 10%, 8 where both agree that the ring does not run or the point lies at the edge, and 47 that
  fail, on 22 of the 70 rings and corners. One of the 47 is the fixture's own fault (below). Where both run the error spreads from -19.4 to +16.1%, and its magnitude has
  a median of 3.1%.
- The design's own stage (design_stage) is within 7.5% at every point and corner, and the rings with short tails,
  mid lengths and weak loads mostly within 5%.
- The long devices read fast. long_pair (8/1 um pair), long_tail (1/8 um tail) and long_tail_and_pair read 10 to 16%
  fast at the upper points, where the tail nears triode and its drain carries half of a large channel. The one-node
  model holds the pair's common source at its quasi-static level and leaves that node's charge out. A scratch build
  that gave the node its charge, through the last pass's source wave, made those rings stop or read slower still
  and was not kept.
- The large pair on a small load (16/0.5 um on 0.42/0.15 um) reads 10 to 19% slow above the edge. Its gate charge
  dominates each node, and the same quasi-static source is a likely cause, since the on side's source follows its gate.
- Disagreements on whether the ring runs: the chain finds a loop gain of 1.205 to 1.235, just under 1/cos(pi/5), on
  long_pair at ff_cold, weak_load at ss_cold and wide_tail at ss_cold, where ngspice runs. minimum_pair does not run in
  ngspice in a band above its edge (0.58 to 1.1 V at tt), where the chain runs. very_strong_load at ff_hot's top leaves
  the tables.
- The fixture itself is wrong at very_strong_load's top at ss_cold. Its rule calls an estimate run still under 1 mV,
  and there the ring starts from about a millivolt once the kick's fast modes die. A transient of 120 periods runs at
  6.42 MHz, where the chain reads 6.43 MHz and the fixture 0. The same rule puts large_pair_small_load's edge at ff_hot
  one step high. Both stand as miss:rings_fixture_still_rule until the fixture is made again with a finer rule.
- No constant is fitted. The errors have both signs, so a constant would move some rings out as far as it moved
  others in.

Before the load's charge was counted as cgg - cgd + cdd - cdg and before the common level was damped, mid_lengths,
minimum_pair and very_strong_load, whose sizes have not changed since the first fixture, read -24.9 to -4.1% at their
four points (median magnitude 10.3%) with 34 of 60 points failing, in `eggtimer rings` on that first fixture. The
table above has the same rings after both changes.

The chain's ring current is the tails' current averaged over its own period. At ss_cold's top, 1.44 V, it reads
15.28 uA against 15.64 uA averaged over a transient of the drawn design's schematic with the wiring allowance, where
the still ring's current is 14.52 uA. The figures are from the deck of tests/test_chain.py,
test_ring_current_against_a_transient, run once more from a scratch script that prints them.

### Benchmark

| run | figure |
|---|---|
| `taskset -c 4,5 eggtimer predict --kit sky130 --csv FILE` on commit 54898ac, five corners, tables built | 70.1 s, the same csv as the committed one |
| `eggtimer predict --kit sky130` on the tree of this note, five corners, 8 cores shared with scratch runs | 92.5 s |
| `eggtimer confirm --kit sky130` on the sized design | 15 transients, 11.85 us simulated |

The prediction runs one process a corner. Each corner runs the large-signal level on every second control voltage
that the small-signal level puts around 5/1.1 to 20 x 1.1 MHz, refines the four ends, and then evaluates the ten
prediction points and the two duty points.

## Sizing search

`eggtimer size --kit sky130` (eggtimer/size.py, `make size`, `make design`) writes the sizes file and the prediction
csv. It reads the binding rows from the locked limits file, the parts it does not size from
designs/sky130/vco.fixed.toml (ibias and its factors, the buffer's pair, loads and mirror, the logic and the divider,
not generated, with the values of the studies below), the device tables, the wiring allowance of the earlier drawn VCO and the
Pelgrom coefficients that eggtimer/mismatch.py measures from the kit's mismatch models (4.41 mV um for nfet_01v8 and
6.10 mV um for pfet_01v8, 200 devices of 1/1 um at 1 uA, section tt_mm, seed 1).

### Grid and screen

| device | L (um) | finger W (um) | fingers |
|---|---|---|---|
| load | 0.15, 0.3, 0.5, 1 | 0.42, 1, 2, 3 | 1 to 4 |
| pair | 0.15, 0.3, 0.5, 1 | 1, 2, 3 | 1, 2, 4, 6, 8 |
| tail | 1, 2, 4, 8 | 0.42, 1, 2 | 1, 2 |
| buffer_follow | the tail's | the tail's | 1, 2 or 3 ring tails |

A device of several fingers is offered only from L = 0.26 um up, which the layout generator needs for its gate
contacts, and starve_follow is always one ring tail. That leaves 59,904 rings.

- The small-signal level screens every ring at all five corners at once. Each load and pair is solved on a grid of
  72 tail currents, each tail on a grid of drain voltages, and each pairing at the 19 sweep points.
- ngspice's ring frequency over the small-signal level reads 0.473 to 1.605 on the case rings (median 0.663). A
  ring is kept when it could reach f_high at the high end of that ratio, holds the loop gain at every point that
  lies above 5 MHz at the low end, and, at the median, keeps its small-signal linearity and its supply current (ring,
  two followers and the starving tail) within the rows' bounds.
- The toggle rule is the hardest, so the short list holds the eight kept rings whose fifth stage's offset at 3.5
  sigma is least against its swing I/g_m, one a stage with its best tail.

### Large signal and the constraints

Each short-listed ring runs the large-signal level at the 19 sweep points and ten points across the span at every
corner, in one batch a corner. Each of the three followers is then judged on the same waveforms.

| constraint | margin | how it is read |
|---|---|---|
| f_high | 10% | output frequency at the top sweep point, 0 where any point from the 5 MHz point up does not run |
| f_low | 10% | lowest running sweep point |
| linearity | 25% | least-squares deviation over the 5 and 20 MHz ends and every point between |
| loop gain | 2% over 1/cos(pi/5) | small-signal gain at every point from the 5 MHz point to the top |
| idd_20mhz | 18% | the chain's ring current and the output path's model at the 20 MHz point |
| toggle | none | offset at 3.5 sigma, the buffer's and the fifth stage's own |
| area | 20% | the drawn layout of each candidate |

- The output path's supply current is ibias, the buffer pair's tail, its copy into the NMOS mirror, the branch
  through amp (the lesser side), the starving current while amp lies between the first inverter's thresholds, and
  C V f of mid, clk and the divider with their extracted wiring. On the earlier hand-sized design this read 19.29,
  14.51, 23.35, 16.17 and 24.28 uA at tt, ss_cold, ss_hot, ff_cold and ff_hot, against 21.81, 16.63, 25.71, 19.08
  and 29.28 uA in its signoff run, 12 to 17% low. The 18% margin covers that.
- The toggle rule integrates the mirrored current difference into amp over each lobe of the fifth stage's
  differential waveform with the offset added. From the rail where the other lobe left it, each lobe must carry amp
  across the level at which the starved first inverter switches. The figure is the offset in units of 3.5 sigma up
  to which that holds, less one.
- The gain's margin is small because the chain's small-signal gain errs low. On three case-ring points under the
  limit ngspice still runs.

The pick is the least supply current among the candidates that meet every constraint. Where none meets the toggle
rule, it is the one nearest to it among those that meet the rest.

### The pick

No candidate met the toggle rule. The pick, loads of 1/0.15 um, a pair of 6/0.3 um in two fingers, a tail of 1/8 um
and a follower of three ring tails, reaches 1.13 sigma at its worst point, at ff_cold. The earlier hand-sized design
reads -0.79 at ss_cold and -0.88 at ff_cold on the same model, its worst point being ff_cold's ring at 51 MHz, where
the fifth stage swings only 74 mV.

| ring | follower | idd (uA) | f_high | linearity | gain | idd | toggle | area |
|---|---|---|---|---|---|---|---|---|
| load 1/0.15, pair 6/0.3 nf 2, tail 1/8 | 3 tails | 24.31 | 0.323 | 0.221 | 0.083 | 0.012 | -0.676 | 0.688 |
| load 1/0.15, pair 8/0.3 nf 4, tail 2/8 | 2 tails | 24.24 | 0.528 | 0.410 | 0.088 | 0.015 | -0.688 | 0.710 |
| load 2/0.15, pair 6/0.3 nf 2, tail 0.42/4 | 3 tails | 24.24 | 0.269 | 0.448 | 0.018 | 0.015 | -0.729 | 0.782 |
| load 2/0.15, pair 8/0.3 nf 4, tail 1/8 | 2 tails | 23.93 | 0.352 | 0.356 | 0.019 | 0.027 | -0.744 | 0.710 |

The table holds the four candidates nearest to the toggle rule among the 24 that meet the others. Each margin is the
share of the row's limit, after the search's margin, that the worst corner leaves. The run's output lists all 24.
The committed sizes file holds the pick's margins and its predicted figures.

### Toggle figure against the duty Monte Carlo

The toggle figure was compared once with the duty Monte Carlo at the cold corners' duty points, on both designs. The
offset at which the model's amp just toggles, k sigma, gives an expected count of samples outside it, 2(1 - Phi(k))
of them, against the samples that read 0% in 120 of `signoff sim signoff/vco_sky130.toml duty --corner
ss_cold,ff_cold --samples 120` (Duty under mismatch for the sized design; for the hand-sized design, that note's
version at 173f111).

| design | corner | point | toggles up to (sigma) | expected of 120 | read 0% |
|---|---|---|---|---|---|
| hand-sized | ss_cold | 5/1.1 MHz | 2.66 | 0.9 | 0 |
| hand-sized | ss_cold | 22 MHz | 1.29 | 23.7 | 34 |
| hand-sized | ff_cold | 5/1.1 MHz | 2.45 | 1.7 | 0 |
| hand-sized | ff_cold | 22 MHz | 1.08 | 33.6 | 24 |
| sized | ss_cold | 5/1.1 MHz | 1.66 | 11.6 | 8 |
| sized | ss_cold | 22 MHz | 1.63 | 12.4 | 22 |
| sized | ff_cold | 5/1.1 MHz | 1.49 | 16.3 | 12 |
| sized | ff_cold | 22 MHz | 1.22 | 26.7 | 31 |

Over the four points the model expects 59.9 misses on the hand-sized design and 67.0 on the sized one, where the
samples read 58 and 73. It finds the low duty point's misses that the smaller loads bring, and it ranks the two
designs as the samples do at three of the four points. At ff_cold's 22 MHz point it puts the sized design ahead and
the samples put it behind, which stands as miss:size_toggle_model. Counted by sample, either point missing, 58 of
240 cold samples miss on the hand-sized design and 53 on the sized one.

### Benchmark

| run | figure |
|---|---|
| `eggtimer size --kit sky130` in `taskset -c 0,1 .ci/run` on a clean clone of cbf7698 | 375.1 s on 2 cores: screen 36.6 s, large signal 255.9 s, prediction 82.6 s |
| the same command, 8 cores shared with a signoff run | 154.4 s: screen 15.8 s, large signal 107.3 s, prediction 31.3 s |
| candidates | 59,904 screened, 111 kept, 8 rings and 24 candidates at the large-signal level, 1,160 points |
| transients that confirm the pick | the 15 of `eggtimer confirm --kit sky130` (Confirmation), +0.31 to +3.28% |

## Decisions of the hand-sized design

These chose the hand-written sizes that the search replaced. They still hold for the parts that it keeps fixed.


- The ring must reach 40 MHz at ss_cold within 1.44 V of vctrl. The pair was halved in gate area against the first
  drawn ring (8/0.3 um against 10/0.5 um) at a higher W/L, which halves its share of C_s, so the ring current at
  40 MHz grows by less than the frequency.
- The loads set the ring's offset, which the buffer sees one for one. At 3/0.15 um it is 9 to 10 mV rms at the fifth
  stage, against about 16 mV at 1/0.15 um. Wider loads matched better still (6.5 mV at 8/0.15 um), but the ring then
  stopped at ff_cold from 0.89 V of vctrl up, where the pair leaves weak inversion while the wide loads stay in it and
  the stage gain falls. At 3/0.15 um the ring runs over the whole sweep at every corner. (Scratch mismatch runs of
  the schematic ring with 40 samples, not kept.)
- The fifth stage swings 104 to 113 mV differentially at the cold corners' high duty point (`eggtimer predict --kit
  sky130`), so the buffer's own offset must stay well under that. The buffer pair of 6/0.5 um kept its size. A pair of
  12/0.3 um in four fingers lowered its source's headroom loss at ss_cold by 16 mV but lost samples at both cold
  corners (Duty under mismatch, attempt 2). The loads are short because at ff_hot the ring's common mode sits 0.3 V
  under vdd, and a longer load would push the pair's drains below its gates. Half their former width (4/0.26 um in two
  fingers) halved amp's drain capacitance and toggled 8 more samples at ss_cold (attempt 4 against 1). The drawn loads
  are 4/0.3 um, on one of the device tables' lengths.
- The buffer's current follows vctrl at two ring tails, with floors of 0.105 of ibias, and the clock inverter's PMOS
  is 0.42 um. idd_20mhz at ff_hot then reads 29.28 uA in the signoff run, with 0.72 uA to spare (Results). On the
  earlier buffer each further ring tail on the follower cost about 4 uA there (attempts 4 and 6, 7 and 8).

## Output-path study: divider or duty loop

We compared the divider at schematic level with the one alternative that keeps the ring at 5 to 20 MHz: a
duty-correction loop in which a charge pump on out charges a MOS capacitor whose voltage trims the buffer's threshold.

- Candidate (a) is the divider with the buffer of commit 28de811, whose tail was fixed at four times ibias, at schematic
  level.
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
corners; at ff_hot it draws 0.5 uA more than (b). After extraction it stayed under 30 uA at every corner at the
nominal ibias (commit 5aeb2fe).

## Output path to the top of the sweep

In the CI run of 5aeb2fe out stopped dividing the ring above 53 to 97 MHz of ring at four corners, where the buffer's
node amp no longer reached the first inverter's threshold, and f_high was read as the highest point that still
counted (H1). A phase-locked loop that drives vctrl there gets no edges back. We compared two ways of making out
follow the ring to the top of the sweep at schematic level before drawing either.

- The follower. A device on vctrl at the ring tail's L sits beside the buffer's tail mirror, and another beside the
  starving device, so the buffer's slew rate grows with the ring's current. The study's sizing F1 had 2 ring tails on
  each beside floors of 1 times ibias.
- The bounded control. vctrl drives an NMOS of the tail's size whose source is degenerated by long nfet_01v8 in
  triode (gate on vdd), and its current is mirrored through a PMOS pair into an NMOS diode at half the tail's width,
  whose gate feeds the five tails. The buffer stays as drawn in 5aeb2fe, 4 times ibias. C1 has
  four 0.42/8 um devices in the degeneration, C2 two.

Every run fed ibias at 0.65, 1.05, 1.05 and 1.6 times nominal at ss_cold, ss_hot, ff_cold and ff_hot (B1). The runs
were scratch ngspice runs of the schematic netlist with the ring nets' wiring allowance as capacitors to ground, 19
sweep points a corner, each judged by the tune bench's counting rule (eggtimer.post.measure) on 12 output periods; the
scripts were not kept. Mismatch used the kit's mismatch sections with seeds 1 to 40. The baseline is the drawn design
of 5aeb2fe in the same runs.

Top of the sweep, the span of vctrl between 5 and 20 MHz, and the rows (interpolated between the 19 sweep points, so
linearity reads coarser than the bench's):

| corner | design | ring at the top (MHz) | f_high (MHz) | span (mV) | idd_20mhz (uA) | linearity (MHz) |
|---|---|---|---|---|---|---|
| tt | baseline | 255 | 0, out stops from 1.30 V | 138 | 19.5 | 1.06 |
| tt | F1 | 252 | 126.0 | 138 | 20.6 | 1.05 |
| tt | C1 | 63 | 31.5 | 405 | 21.3 | 0.10 |
| tt | C2 | 107 | 53.3 | 239 | 21.3 | 0.33 |
| ss_cold | baseline | 86 | 42.9 | 153 | 13.9 | 0.34 |
| ss_cold | F1 | 86 | 42.8 | 154 | 14.9 | 0.35 |
| ss_cold | C1 | 40 | 19.9, never 20 MHz | | | |
| ss_cold | C2 | 52 | 25.8 | 279 | 15.8 | 0.86 |
| ss_hot | baseline | 135 | 67.3 | 190 | 22.3 | 0.64 |
| ss_hot | F1 | 134 | 66.8 | 191 | 24.8 | 0.63 |
| ss_hot | C1 | 26 | 12.9, never 20 MHz | | | |
| ss_hot | C2 | 46 | 23.0 | 534 | 24.5 | 0.31 |
| ff_cold | baseline | 443 | 0, out stops from 1.06 V | 108 | 18.3 | 1.81 |
| ff_cold | F1 | 437 | 218.7 | 108 | 17.8 | 1.80 |
| ff_cold | C1 | 136 | 67.9 | 209 | 19.7 | 0.42 |
| ff_cold | C2 | 211 | 0, out stops from 1.32 V | 146 | 19.7 | 0.92 |
| ff_hot | baseline | 287 | 0, out stops from 1.50 V | 177 | 29.0 | 0.91 |
| ff_hot | F1 | 283 | 141.6 | 177 | 28.6 | 0.91 |
| ff_hot | C1 | 54 | 27.1 | 616 | 31.3 | 0.22 |
| ff_hot | C2 | 95 | 47.3 | 340 | 31.3 | 0.26 |

Every sweep point of the same runs, from 10% to 90% of the corner's supply in 19 even steps. Below the ring's start
both columns read 0; where the ring runs and out does not divide it, only out reads 0. The baseline's ff_hot row
comes from a second run of that corner, since the first one timed four of its points for the wrong frequency.

| corner | design | out at the 19 sweep points (MHz, 0 where the point does not count) | ring at the same points (MHz) |
|---|---|---|---|
| tt | baseline | 0 0 0 0 0 1.1 4.24 11.2 21.8 35.1 49.8 64.1 76.8 88.2 0 0 0 0 0 | 0 0 0 0 0 2.19 8.47 22.3 43.6 70.3 99.6 128 154 176 196 213 229 243 255 |
| tt | F1 | 0 0 0 0 0 1.1 4.25 11.2 21.8 34.9 49.3 63.6 76.3 87.3 96.9 105 113 120 126 | 0 0 0 0 0 2.21 8.51 22.4 43.6 69.8 98.6 127 153 175 194 211 226 240 252 |
| tt | C1 | 0 0 0 0 0 1.23 3.1 5.66 8.58 11.6 14.7 17.7 20.6 23.3 25.8 28 29.7 30.8 31.5 | 0 0 0 0 0 2.47 6.2 11.3 17.2 23.3 29.4 35.4 41.1 46.5 51.5 56 59.4 61.6 63.1 |
| tt | C2 | 0 0 0 0 0 1.48 4.3 8.61 13.7 19.2 24.7 30.1 35.2 39.9 44.2 47.8 50.3 52.1 53.3 | 0 0 0 0 0 2.96 8.61 17.2 27.4 38.4 49.4 60.1 70.4 79.9 88.5 95.5 101 104 107 |
| ss_cold | baseline | 0 0 0 0 0 0 0 1.57 5.86 13.5 20.3 25.4 29.4 32.6 35.3 37.6 39.6 41.4 42.9 | 0 0 0 0 0 0 0 3.14 11.7 27 40.6 50.8 58.7 65.2 70.7 75.3 79.3 82.8 85.9 |
| ss_cold | F1 | 0 0 0 0 0 0 0 1.58 5.87 13.5 20.3 25.3 29.3 32.5 35.2 37.5 39.5 41.3 42.8 | 0 0 0 0 0 0 0 3.16 11.7 27 40.6 50.7 58.6 65 70.5 75.1 79.1 82.6 85.6 |
| ss_cold | C1 | 0 0 0 0 0 0 0 0 4.14 7.14 10.2 12.9 15.2 16.9 18.3 19.1 19.5 19.8 19.9 | 0 0 0 0 0 0 0.862 3.48 8.29 14.3 20.4 25.9 30.3 33.9 36.5 38.1 39 39.6 39.9 |
| ss_cold | C2 | 0 0 0 0 0 0 0 2.17 5.87 10.7 15 18.3 20.8 22.7 24 24.8 25.3 25.6 25.8 | 0 0 0 0 0 0 0.929 4.34 11.7 21.3 30 36.6 41.6 45.4 48 49.6 50.6 51.2 51.6 |
| ss_hot | baseline | 0 0 0 0 0 0.744 1.93 4.46 8.69 14.5 21.4 28.8 36.3 43.2 49.1 54.4 59.1 63.4 67.3 | 0 0 0 0 0 1.49 3.87 8.92 17.4 28.9 42.7 57.7 72.7 86.3 98.3 109 118 127 135 |
| ss_hot | F1 | 0 0 0 0 0 0.749 1.95 4.48 8.71 14.5 21.3 28.7 36.1 42.8 48.7 53.9 58.6 62.9 66.7 | 0 0 0 0 0 1.5 3.89 8.96 17.4 28.9 42.6 57.5 72.2 85.6 97.4 108 117 126 133 |
| ss_hot | C1 | 0 0 0 0 0 0.848 1.57 2.5 3.56 4.68 5.82 6.95 8.04 9.09 10.1 11 11.8 12.4 12.9 | 0 0 0 0 0.769 1.7 3.14 5 7.12 9.36 11.6 13.9 16.1 18.2 20.2 22 23.6 24.8 25.7 |
| ss_hot | C2 | 0 0 0 0 0 0.999 2.07 3.61 5.49 7.55 9.7 11.9 14 16 17.9 19.6 21.1 22.2 23 | 0 0 0 0 0.831 2 4.13 7.22 11 15.1 19.4 23.7 27.9 32 35.8 39.3 42.2 44.4 45.9 |
| ff_cold | baseline | 0 0 0 0 0 2.23 10 26.6 49.9 74.6 0 0 0 0 0 0 0 0 0 | 0 0 0 0 0 4.46 20.1 53.2 99.9 149 201 249 290 324 354 381 404 425 443 |
| ff_cold | F1 | 0 0 0 0 0 2.24 10.1 26.6 49.4 74.3 99.4 123 143 160 175 188 199 210 219 | 0 0 0 0 0 4.48 20.2 53.1 98.7 149 199 246 286 320 350 376 399 419 437 |
| ff_cold | C1 | 0 0 0 0 0 2.38 6.95 13.1 20.1 27.4 34.7 41.6 47.8 53.3 58.2 62.2 65 66.7 67.9 | 0 0 0 0 0.761 4.75 13.9 26.3 40.2 54.9 69.4 83.1 95.6 107 116 124 130 133 136 |
| ff_cold | C2 | 0 0 0 0 0 2.91 9.84 20.2 32.3 44.6 55.7 65.6 75.1 0 0 0 0 0 0 | 0 0 0 0 0.798 5.81 19.7 40.4 64.6 89.1 111 131 150 168 183 194 202 207 211 |
| ff_hot | baseline | 0 0 0 0 2.05 5.64 12.2 21.2 31.8 43.5 55.8 68.3 80.8 93.1 105 0 0 0 0 | 0 0 0 1.49 4.1 11.3 24.4 42.4 63.6 86.9 112 137 162 186 210 233 253 271 287 |
| ff_hot | F1 | 0 0 0 0 2.06 5.66 12.3 21.3 31.8 43.2 55.1 67.4 79.9 92.3 104 115 125 134 142 | 0 0 0 1.5 4.13 11.3 24.5 42.6 63.6 86.4 110 135 160 185 208 230 250 267 283 |
| ff_hot | C1 | 0 0 0 0.883 1.85 3.41 5.35 7.49 9.71 11.9 14.1 16.2 18.2 20.1 21.9 23.5 25 26.2 27.1 | 0 0 0 1.77 3.7 6.82 10.7 15 19.4 23.9 28.2 32.5 36.5 40.3 43.8 47 50 52.4 54.2 |
| ff_hot | C2 | 0 0 0 0.959 2.32 4.84 8.21 12 16.1 20.1 24.1 27.9 31.5 35 38.2 41.1 43.7 45.7 47.3 | 0 0 0 1.92 4.64 9.68 16.4 24.1 32.1 40.2 48.1 55.7 63 69.9 76.3 82.2 87.4 91.5 94.5 |

Samples that divide cleanly, of 40, at the control voltage of 22 MHz in each candidate's nominal sweep and at the top
of the sweep:

| design | ss_cold, 22 MHz | ss_cold, top | ff_cold, 22 MHz | ff_cold, top |
|---|---|---|---|---|
| F1 | 40 | 36 | 40 | 40 |
| C2 | 40 | 37 | 40 | 1 |

C1 never reaches 22 MHz at ss_cold and was not sampled. With the tail width halved, F1 still reads f_high of 29.3
MHz at ss_cold and 37.7 to 146.6 MHz at the other corners. The bounded control was not run with the tail halved.

- The bounded control's top spreads four to five times over the corners, since the degeneration's resistance and
  the devices' thresholds move the same way. Enough degeneration to keep ff_cold's top inside what the buffer follows
  (C1) leaves ss_cold and ss_hot short of 20 MHz; less (C2) reaches them and lets ff_cold run past the buffer again.
- The bounded control linearises the tuning law, 0.1 to 0.9 MHz against 0.35 to 1.8 MHz, and widens the span of
  vctrl two to five times. It keeps the buffer on ibias, which at 1.6 times nominal puts ff_hot's idd_20mhz at 31.3
  uA on the schematic, before the layout's wiring.
- The follower divides the ring to the top at every corner, in every sample at ff_cold and in 36 of 40 at ss_cold,
  whose top is no duty point. Its buffer current follows vctrl, so its rows move little with ibias. It keeps the
  baseline's span and linearity.

We drew the follower. It meets every binding row on the schematic, with the larger margin on f_high and on the duty
samples, at the lower current at ff_hot. Sizing it against idd_20mhz at ff_hot and the cold corners' duty samples on
the extracted layout took ten attempts (Duty under mismatch). The drawn sizes are those of the Design table.

## The divider at the ends of the sweep

- Bottom of the sweep. The flip-flop is static, so a slow clock costs it nothing. The lowest counted points run the ring
  at 1.5 MHz at ss_hot, 2.2 MHz at tt and 3.1 MHz at ss_cold (f_low of 0.73, 1.09 and 1.55 MHz in the signoff run).
  Below them the ring runs too slowly to give the counted periods in a run timed for 2 MHz, and lower still it stops.
  With a charge tolerance of 1e-15 C the tt point at 0.58 V read 0 Hz; at 1e-16 C it counts (Simulator settings).
- Top of the sweep. The ring runs over the whole sweep, and out divides it at every sweep point from the 5 MHz point
  to the top at every corner of the signoff run: 40.7 MHz of output at ss_cold's top and 216.5 MHz at ff_cold's, where
  the ring runs at 433 MHz and the flip-flop toggles on a clock of 2.3 ns. f_high is read at the top sweep point.
- Initial state. At the operating point that starts every bench, the ring is balanced, clk is low and the output
  latch q, qb sits at its metastable point (0.79 V on both at tt). The first rising edge of clk sets it, well inside
  the four settling periods. In silicon it powers up in either state, and both are valid.
- Leakage at 125 C. Every node of the flip-flop is driven through a conducting device in both clock phases, so
  nothing is held on a capacitor. The 1.46 MHz point at ss_hot runs with half-periods of 340 ns at 125 C and counts.

## Simulator settings

With ngspice's default charge tolerance of 1e-14 C, which is more than a logic node of the divider holds, the
simulator stepped across the flip-flop's edges: at the benches' step of 1.2 ns the latches settled in the wrong state
and out toggled on both clock edges in some periods. signoff/vco_sky130.toml therefore sets trtol=1 and
chgtol=1e-16 for every simulation. 1e-15 C still failed at ff_cold's 5 MHz point on the schematic, where 23 of 40
samples read extra edges that 1e-16 C removes. With these settings ngspice adds points inside the logic edges, and a
transient that asks for 1990 points holds 2,000 to 10,000. A signoff run of the VCO therefore takes longer than the
plan's budget for it (review table, timed run).

## Results

`signoff run signoff/vco_sky130.toml` on the extracted layout (1496 um2) of the sized design, with the prediction and
duty points that `eggtimer size` wrote and ibias at each corner's factor, figure per corner. The CI run of cbf7698
(`taskset -c 0,1 .ci/run` on a clean clone) read every figure below value for value, as did a scratch copy of the
tree before it.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| f_low (MHz) | at most 5 | 0.86 | 1.30 | 1.31 | 1.85 | 1.44 |
| f_high (MHz) | at least 20 | 72.0 | 28.2 | 38.1 | 123.5 | 82.7 |
| idd_20mhz (uA) | at most 30 | 21.30 | 16.52 | 25.46 | 18.99 | 29.41 |
| linearity (MHz) | at most 2 | 0.61 | 1.35 | 0.37 | 0.63 | 0.54 |
| duty at the low / high duty point (%) | 45 to 55 | 49.97 / 49.72 | 49.93 / 49.57 | 49.93 / 49.55 | 49.99 / 49.84 | 49.98 / 49.83 |
| out at the low / high duty point (MHz) | below 5 / above 20 | 4.58 / 22.10 | 4.47 / 21.23 | 4.57 / 22.06 | 4.58 / 22.23 | 4.65 / 22.55 |
| prediction (%) | at most 20 | 0.88 | 3.86 | 0.44 | 1.02 | 2.46 |

DRC, LVS, extraction and the rebuilt check pass, and each of the five faults fails its check: poly_cut (drc),
vctrl_short and crossed_stage (lvs), crossed_stage_range (f_high 0 MHz at every corner) and half_tail (f_high 19.78
MHz at ss_cold). The prediction row holds at tt, and the stretch
row prediction_corners at every corner. duty_mc holds 80 of 80 at tt and duty_mc_corners 298 of 320 (Duty under
mismatch), so the run ends SIGNOFF OPEN with duty_mc_corners in signoff/pending. The out frequencies were read from
the rising edges of out in the nominal duty runs' waveforms.

- idd_20mhz at ff_hot reads 29.41 uA, 0.59 uA under its limit. The search predicted 24.31 uA there, 17.3% low, inside
  its 18% margin. At the other corners it read 12 to 16% low.
- The benches leave out unloaded. A load on out draws C vdd f from the cell's vdd, 39 nA a fF at 1.95 V and 20 MHz,
  so the 0.59 uA leaves room for about 15 fF on out at ff_hot.
- ss_cold's f_high reads 28.2 MHz against the search's 29.1 MHz.
- The hand-sized design of 173f111 read 29.28 uA at ff_hot and 40.7 MHz of f_high at ss_cold, with duty_mc_corners at
  303 of 320.

The stretch rows pushing, startup and jitter have no bench yet. Scratch transients of the extracted cell at a corner's
20 MHz point of the prediction and its ibias (scripts not kept) show that the VCO fails two of them.

- Pushing fails at ss_cold, where the ring's tails sit in triode and the supply sets their current. out reads 19.29
  MHz at 1.60 V, 26.08 MHz at 1.70 V and 11.77 MHz at 1.50 V, 35.2 and 39.0%/100 mV. At the still ring's operating
  point the tail's drain sits at 0.089 V against a saturation voltage of 0.31 V, and its current grows by 45% from
  1.60 to 1.70 V. ss_hot reads 1.76%/100 mV up and 4.15% down to 1.50 V, below the specified supply range, where
  its tails leave saturation too. tt, ff_cold and ff_hot read 0.39 to 0.93%/100 mV each way.
- Jitter fails at tt and ss_cold. With a white noise current on each ring net and on amp, 4kT gm or 2qI of the
  devices on that net at the still ring's operating point (trnoise at a 0.1 or 0.2 ns step), out reads 191 to 225 ps
  rms of period jitter over 152 periods at tt in three draws, and 246 and 250 ps over 146 periods at ss_cold, against
  50 ps. The same run without noise reads 0.2 ps. This is not the row's method, trnoise sized against .noise on a
  frozen stage.

The supply-current test (tests/test_post.py, tails, buffer legs with the follower, and C V f of the switched nodes
against a schematic transient at tt's 20 MHz point) holds its 10% on this design (`pytest tests/test_post.py -k
test_supply_current_against_tails_legs_and_switched_nodes` on the tree of this note).

## Duty under mismatch

| run | low duty point | high duty point | outside 45 to 55% |
|---|---|---|---|
| duty_mc, tt, 40 samples | 49.89 to 50.04% | 49.58 to 49.87% | 0 of 80 |
| duty_mc_corners, ss_cold | 49.84 to 50.03%, and 0% in samples 8, 10, 16, 27 and 35 | 49.29 to 49.99%, and 0% in samples 6, 8, 10, 11, 16, 22, 27, 28 and 35 | 14 of 80 |
| duty_mc_corners, ss_hot | 49.85 to 50.01% | 49.36 to 49.73% | 0 of 80 |
| duty_mc_corners, ff_cold | 49.91 to 50.07%, and 0% in samples 10, 16, 27 and 29 | 49.68 to 49.99%, and 0% in samples 8, 10, 11, 12, 16, 20, 21, 25, 27, 28, 29, 35 and 38 | 17 of 80 |
| duty_mc_corners, ff_hot | 49.91 to 50.06% | 49.68 to 49.97% | 0 of 80 |

The table is the signoff run of Results. Every value that is not 0% reads 49.29 to 50.07%, so the divider has done
its part. The misses are samples in which the buffer does not toggle at the cold corners. Against the hand-sized
design (12 and 5 samples, all at the high duty point), the sized design's smaller loads (1/0.15 um against 3/0.15 um)
carry a larger offset, and nine samples now miss at the low duty point too. The search's toggle rule, which no
candidate met, saw the low point's loss but not the ranking at ff_cold (Sizing search).

As a score, not a gate, `signoff sim signoff/vco_sky130.toml duty --corner ss_cold,ff_cold --samples 120` ran samples
1 to 120 of the sized design in 4 min 39 s on 6 cores shared with a CI run, in a scratch copy of the tree that
carries this note. Samples 1 to 40 repeat the signoff run value for value. Of samples 41 to 120, 13 read 0% at
ss_cold (3 of them at both points) and 18 at ff_cold (8 at both), and each stands as a miss row in signoff/pending.
The same run on the hand-sized design had 22 and 19 there, all at the high point, and those rows went with that
design.

The attempts below ran on the earlier design, with the pair in two fingers and the earlier chain's duty points. They
ended at attempt 8, the earlier drawn buffer with a follower of 1.75 ring tails and 4/0.26 um loads, and none was
rerun on the present design. Each attempt was a change of the sizes with the views and layout rebuilt and extracted,
then 40 samples at the high duty points of ss_cold (0.8984 V) and ff_cold (0.7798 V) in scratch ngspice runs of the
extracted netlist with the kit's mismatch sections, and the supply current at ff_hot's 20 MHz point interpolated
between 0.78 and 0.80 V (samples toggling; all runs at the corner's ibias factor):

| attempt | change from the study's F1 | ss_cold | ff_cold | idd at ff_hot (uA) |
|---|---|---|---|---|
| 1 | floors 0.5 times ibias, follower 2 tails, starving follower 1 tail | 23 of 40 | 29 of 40 | 32.2 (signoff tune 32.16) |
| 2 | as 1, floors 0.105, follower 1.5, buffer pair 12/0.3 um in four fingers, clock_p 0.42 um | 16 of 40 | 16 of 40 | 28.6 |
| 3 | as 2, buffer loads 4/0.26 um in two fingers | 22 of 40 | 31 of 40 | 28.2 |
| 4 | as 1, buffer loads 4/0.26 um in two fingers | 31 of 40 | 36 of 40 | 31.7 |
| 5 | as 4, NMOS mirror 0.5/1 um | 27 of 40 | 39 of 40 | 31.5 |
| 6 | as 4, follower 3 tails | 38 of 40 | 40 of 40 | 35.7 |
| 7 | as 4, floors 0.105, clock_p 0.42 um | 29 of 40 | 39 of 40 | 29.8 |
| 8 | as 7, follower 1.75 tails (the earlier drawn buffer) | 32 of 40 | 33 of 40 | 28.8 |
| 9 | as 8, starving follower 2 tails | 28 of 40 | 32 of 40 | 28.7 |
| 10 | as 8, the NMOS mirror's output device at 0.8, 1.2 or 1.5 times its input's width | 22, 27 and 17 of 40 | 35, 24 and 9 of 40 | not run |

Attempt 10 edited the extracted netlist of attempt 8 in place, to see whether a systematic offset held amp at one
rail; both ways lose samples, so the mirror is near its balance. The signoff run of attempt 8 reads 27 and 34 of
40 with the same seeds; our scratch runs load the kit's mismatch through its own library sections, not through
signoff's deck, and do not match sample for sample. A starving follower of half a tail on attempt 7 cost 1.1 uA more
at ff_hot, and a follower of 1.25 tails with the pair of attempt 2 stopped dividing at ff_cold's 20 MHz point in the
nominal run (amp reached 1.16 V, under the first inverter's threshold).

On the schematic with the ring's wiring allowance the study's sizings held 40 of 40 at the 22 MHz points. The
extracted layout adds the buffer's own wiring to amp, mid and clk, which the allowance leaves out, and it costs 4 to 5
uA at ff_hot's 20 MHz point on top. Attempt 6 shows that a buffer with a follower of three ring tails, 1.5 times the
drawn one, nearly holds the cold corners, at 5 uA over ff_hot's budget. A buffer that holds all 320 samples needs a
way to keep amp's excursion centred on the first inverter's threshold whatever the offsets, or current that grows at
the cold corners and not at the hot ones. Neither was drawn in this release.

The buffer of 5aeb2fe, with a fixed tail of four times ibias and the duty points at the predicted 5 and 20 MHz, had
missed 3 of 320 at the nominal ibias (four recorded attempts, in that commit's version of this note). The high duty
point now lies at 22 MHz of prediction and ss_cold's ibias at 0.65 times nominal, and the buffer follows the ring to
the top of the sweep.

## Bias current and the halved tail

- ibias sets only the two floors, about 5% of the buffer's current at the 20 MHz points, and the benches run each corner
  at its factor (Design, Bias current). The rows above hold at those currents.
- With the tail width halved, f_high reads 19.78 MHz at ss_cold and 23.2 to 87.3 MHz at the other corners (`signoff
  sim signoff/vco_sky130.toml tune` in a copy of the sized design with the tail at 0.5 um, extracted). spec:f_high
  catches that fault, and tests/faults/half_tail.patch is a [[fault]] entry. The catch rests on 0.22 MHz at one
  corner. The same run reads idd_20mhz of 37.7 uA at ff_hot and 35.5 uA at ss_hot, and the prediction row misses at
  every corner (45.4 to 55.0%), since the prediction belongs to the full tail.
- On the hand-sized design of 173f111 the halved tail still reached 28.0 MHz at ss_cold, where the full tail reached
  40.7 MHz. The sized design reaches 28.2 MHz there with its full tail, so it has less range to spare.

## Crossings outside CI

The shortest benches ran once at two supply crossings on the extracted layout of the sized design, with
`signoff sim signoff/vco_sky130.toml tune duty --corner ff_hot --at vdd=1.60 --samples 0` (2 min 27 s) and the same
with `--corner ss_cold --at vdd=1.95` (2 min 53 s), each on 2 cores shared with other runs, in a scratch copy of the
tree that carries this note. The decks find their points by supply and temperature, so each crossing ran at the
points and ibias of the specified corner that shares them, ss_hot's for ff at 1.60 V and ff_cold's for ss at 1.95 V.
Its prediction figure (58.0 and 53.5%) and its duty points therefore belong to another process.

| crossing | f_low (MHz) | f_high (MHz) | idd_20mhz (uA) | linearity (MHz) | duty at the low / high point |
|---|---|---|---|---|---|
| ff, 125 C, 1.60 V | 1.02 | 52.9 | 25.28 | 0.52 | 0% (out at 7.28 MHz) / 49.59% at 29.21 MHz |
| ss, -40 C, 1.95 V | 0.72 | 85.1 | 18.86 | 0.73 | 0% / 0% |

- At ff and 1.60 V the low point runs out at 7.28 MHz, above 5 MHz, so the nominal run reads 0% by the duty rule. The
  duty row on the crossing is a reading of ss_hot's points on a fast ring, not of the output path.
- At ss and 1.95 V, ff_cold's points run the slow ring at about 2.1 and 14.1 MHz of output, in runs timed for 4.55
  and 22 MHz, so neither holds the counted periods and both read 0%. The out frequencies were read from the rising
  edges in the runs' waveforms.

Every tune row holds at both crossings. Passives against transistors changes nothing here, since the cell holds no
resistor or capacitor device. The crossings of the hand-sized design (commit 173f111) read f_high of 89.3 and
145.4 MHz and idd_20mhz of 25.86 and 18.90 uA.

## First drawn ring

The first drawn ring (commit c3c0ce8) had no divider: the buffer's output was out, and the ring ran at 5 to 20 MHz with
a pair of 10/0.5 um, loads of 1/0.15 um and 699 um2. It met eight of its ten binding rows, but duty_mc read 33.4 to
66.4% (38 of 80 outside) and duty_mc_corners 18.4 to 90.6% (181 of 320 outside). Three attempts at larger ring devices
(loads 4/0.6 um; loads 2.4/0.35 um with a 20/1 um pair; a 40/2 um pair) each lost the range at ss_cold before the duty
came inside 45 to 55%. The third review of the plan traced most of that error to the buffer, which led to the output
path above.
