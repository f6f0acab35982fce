# Device tables

The sizing chain takes gm, Vth and the node capacitances from tables that ngspice sweeps from each kit's models.
This note gives how the tables are built, what each quantity means, how the lookup behaves and how the tables
compare with a second simulation.

## Design

`eggtimer tables --kit sky130` (or `--kit sg13g2`) runs ngspice once for each corner of
signoff/vco_KIT.limits.toml. Each run loads the models once and holds one NMOS and one PMOS for each length and
width of the grid, all on shared gate, drain and bulk sources with the source at 0 V. The grid holds every length
and finger width that the sizing search may pick, and the lookup reads no other. A DC sweep steps VGS inside and
VSB outside, and the run repeats it for each VDS. The PMOS sees the same magnitudes through sources of gain -1.

The runs go through spicelib, one folder each under build/runs/tables/KIT/CORNER, one thread each, spread over the
cores by a process pool. The tables are written to build/tables/KIT/CORNER.npz and are never committed.

| device | SKY130 | SG13G2 |
|---|---|---|
| NMOS | sky130_fd_pr__nfet_01v8 | sg13_lv_nmos |
| PMOS | sky130_fd_pr__pfet_01v8 | sg13_lv_pmos |
| model | BSIM4 | PSP 103 through OSDI |
| library | combined/sky130.lib.spice, section tt, ss or ff | cornerMOSlv.lib, section mos_tt, mos_ss or mos_ff |

### Grid

| axis | SKY130 | SG13G2 |
|---|---|---|
| L (um) | 0.15, 0.3, 0.5, 1, 2, 4, 8 | 0.13, 0.3, 0.5, 1, 2, 4, 8 |
| W of one finger (um) | 0.42, 1, 2, 3 | 0.3, 1, 2, 4 |
| VGS | 0 to vdd in 10 mV | 0 to vdd in 10 mV |
| VDS | 0, then ten values from 10 mV to vdd in a geometric series, rounded to 0.1 mV | the same |
| VSB | 0 in 0.1 V steps up to the first step at or above vdd | the same |
| supply, temperature | those of the corner | those of the corner |

The finger width of the tool is 1 um. SKY130's widths hold 3 um, the drawn load's single finger, where SG13G2's
hold 4 um. The header's format is 3, and a table of an older grid fails to load.

- VDS runs 0, 10, 17.8, 31.7, 56.5, 100.5, 179, 318.8, 567.7, 1010.8 and 1800 mV at 1.80 V. A tail in deep triode,
  some 20 mV of drain, sits between points 14 mV apart, and the lookup reaches zero drain voltage.
- VSB reaches 1.6 V at 1.60 V, 1.8 V at 1.80 V and 2.0 V at 1.95 V on SKY130, and 1.1 V to 1.4 V on SG13G2. Any
  source between the rails lies inside the table.

### Quantities

All values are magnitudes, so the PMOS reads like the NMOS. Every quantity is what the device shows at its
terminals with the source at 0 V.

| quantity | unit | meaning |
|---|---|---|
| id | A | drain current |
| gm, gds, gmb | S | slopes of id against VGS, VDS and VBS |
| vth | V | the model's threshold at that bias |
| cgg | F | dQg/dVg, overlaps included |
| cgs, cgd | F | -dQg/dVs and -dQg/dVd |
| cdg | F | -dQd/dVg, the gate's coupling onto the drain, gate overlap included |
| cdd | F | dQd/dVd, gate overlap and drain junction included |
| cdb | F | -dQd/dVb, drain junction included |

The capacitances are those that an AC analysis sees at a terminal with the other terminals held.

- PSP's intrinsic capacitances leave out the overlaps and junctions, so cgg adds cgsol and cgdol, cdd adds cgdol and
  cjd, and so on. Its conductances are already those of the terminals.
- BSIM4 reports every conductance and charge derivative between the inner nodes that sit inside its source and drain
  diffusion resistors. A SKY130 table device carries the diffusion of the kit's xschem symbol (ad, as, pd, ps and
  nrd = nrs = 0.29/W squares), so these resistors are about 150 ohm each at W = 1 um. The table builder reads both
  resistances from the drops between outer and inner nodes, makes the six-node network of the device and its two
  resistors, and removes the inner nodes exactly. No current flows at VDS = 0, so the resistances are read once a
  device from the sweep at the highest VDS and used at every VDS. Before this step was added, a build of this
  change's working tree put gm, gds and gmb 6.3% above and cdb 7.1% below the second run at the shortest point below.
- cdg is not cgd. In saturation the drain's charge follows the gate while the gate's charge hardly follows the
  drain: the SKY130 pair of the design shows 4.3 fF of cdg against 1.9 fF of cgd. The chain's large-signal level
  needs cdg for the input's coupling onto the stage's output.
- The header holds the kit, the corner, the library section, every model file that the section reads with its
  SHA-256, the device names, the grid, the units and the finger width.

At VDS = 0 the tables read id = 0 and gm = 0, and gds is the conductance of the channel in series with the diffusion.
Two features of the models show there.

- PSP's gm carries the gate's tunnelling current onto the drain, while its id is the channel current alone. The
  SG13G2 NMOS of L = 8 um and W = 4 um at tt reads 32 nS of gm at VGS = vdd and VDS = 0.
- BSIM4 splits the gate's charge unevenly between source and drain in weak inversion. The SKY130 NMOS of L = 8 um
  and W = 4 um at tt, VGS = 0.17 V and VDS = 0 reads cgs = -16.7 fF and cgd = 45.9 fF, and an AC analysis of the
  device gives the same.

## Lookup

`tables.load(kit, corner)` reads a table, and `table(device, quantity, l, w, vgs, vds, vsb)` reads the plane of
that length and finger width and interpolates linearly in VGS, VDS and VSB. Lookups read only the grid's L and W,
within 1e-6 um. A length or width off the grid raises an error and is never interpolated, and `table.on_grid(l, w)`
tells whether a size is on the grid. Arrays of points keep their shape and may mix the grid's lengths and widths.

Earlier tables interpolated between lengths. For the design's 1/4 um tail at tt, against ngspice operating points of
the ring, interpolation in log L read 2.9% and 6.3% high and in 1/L 4.6% and 1.7% low, since in weak inversion the
current no longer goes as 1/L.

Every step below raises a TableError that names the file and the fault.

| input | result |
|---|---|
| a length or finger width that is not on the grid | error naming the value and the grid's values |
| a point outside the grid in VGS, VDS or VSB, or not a number | error naming the axis, the value and the grid's ends |
| a missing file | error, with the command that builds it |
| a truncated or unreadable file | error |
| a garbled header, or one without its grid | error |
| a table of another format | error, with the command that rebuilds it |
| an array missing, of the wrong shape or with values that are not finite | error |
| the table of another kit or corner than the one asked for | error |
| the kit name nokit | error listing the kits |

Between VGS points 10 mV apart, linear interpolation of an exponential id is up to about 1% off in weak inversion, and
its slope is off by up to 20% inside a cell at -40 C. The chain therefore refines id between the grid's points by
cubic Hermite interpolation on the tabulated gm and gds before it reads it (SKY130 VCO: sizing, Sizing chain).

## Show

`eggtimer tables --kit KIT --show [--corner NAME] [--length L]` prints gm/ID, vth and cgg against VGS at one length,
W = 1 um, VDS next to vdd/2 and VSB = 0, and writes a plot beside the table (or to `--png`). The plots of the
shortest devices at tt are in doc/tables/sky130-tt.png and doc/tables/sg13g2-tt.png, written by
`eggtimer tables --kit KIT --show --png doc/tables/KIT-tt.png` from tables of the commit that carries them.

The SKY130 PMOS shows a dip of gm/ID below 0.5 V. There the drain current at VDS = 1.01 V is mostly leakage that the
gate does not control.

## Checks against a second run

tests/test_tables.py compares the tt table of each kit with a second ngspice run that shares no code with the sweep:
one NMOS and one PMOS at a point on the grid, at a middle length and at the shortest length. A third point checks
the SKY130 NMOS in deep triode, where the chain reads the ring's tail.

| figure | second run | limit |
|---|---|---|
| id | drain current of an operating point | 1% |
| gm, gds, gmb | central difference of the drain current over 2 mV of VGS, VDS and VBS | 1% |
| vth | VGS where id = 100 nA W/L at VDS = 50 mV and VSB = 0 | 0.1 V |
| cgg | gate charge over a 20 mV ramp of VGS in a transient | 2% |
| cgg, cgs, cgd, cdg, cdd, cdb | imaginary part of the terminal current in an AC analysis at 1 MHz | 1% |

The points are L = 1 um and the shortest length, W = 1 um, the ninth VDS of the grid, 0.568 V on SKY130 (VGS =
1.0 V, VSB = 0.3 V) and 0.414 V on SG13G2 (VGS = 0.7 V, VSB = 0.2 V). The deep triode point is L = 4 um, W = 1 um,
VGS = 0.8 V, VDS = 20 mV and VSB = 0, between two VDS points of the grid, where id and gds are held to 1%. Each test
run writes the compared values to build/tables/KIT/second_run_middle.txt, second_run_shortest.txt and, on SKY130,
second_run_triode.txt.

| kit, point | largest difference of id, gm, gds, gmb | largest difference of the AC capacitances | cgg against the charge | vth against 100 nA W/L |
|---|---|---|---|---|
| sky130, L = 1 um | 0.03% | 0.07% | 0.05% | +57 mV NMOS, +6 mV PMOS |
| sky130, L = 0.15 um | 0.00% | 0.14% | 0.01% | +77 mV NMOS, -29 mV PMOS |
| sky130, deep triode, NMOS | 0.30% (id), 0.00% (gds) | 0.02% | 0.00% | +16 mV |
| sg13g2, L = 1 um | 0.00% | 0.40% | 1.27% | +30 mV NMOS, -11 mV PMOS |
| sg13g2, L = 0.13 um | 0.00% | 5.62% (NMOS cdg), 1.78% (NMOS cdd), 0.23% for the rest | 1.14% | +6 mV NMOS, -12 mV PMOS |

These figures are from `.venv/bin/python -m pytest -q tests/test_tables.py` on the tables of the benchmark below. The
threshold is compared by its own definition, so differences of tens of mV are expected. At the deep triode point the
SKY130 PMOS, in weak inversion, reads id 1.6% low, since its current bends with VDS on the scale of kT/q between the
grid's points. The SG13G2 NMOS at the shortest length reads cdd 1.78% and cdg 5.62% low, over their 1% limit, by 18
and 47 aF. Both cases are kept as expected failures and listed as
miss:tables_cdd_sg13g2 and miss:tables_cdg_sg13g2 in signoff/pending. The PMOS there and both devices at 1 um
agree within 0.4%, and the drain-side term that PSP's cdd, cdg, cgdol and cjd leave out was not found.

## Benchmark

| kit | corners | wall time on 2 cores | one corner | table size |
|---|---|---|---|---|
| sky130 | 5 | 148 s | 41 s (ss) to 62 s (ff) | 148 to 223 MB |
| sg13g2 | 5 | 67 s | 19 s (ss) to 28 s (ff) | 71 to 108 MB |

The figures are those printed by `taskset -c 6,7 .venv/bin/python -m eggtimer tables --kit KIT`, which runs two
corners at a time, with other runs on the machine's other cores. The SKY130 figure is of the grid above; the
corner times and sizes were read on a first build with 4 um in place of 3 um fingers, which took 143 s. The plan's
budget is 3 minutes a kit on 2 cores.

- ngspice takes some 85% of a corner. At SKY130's tt corner, run alone on one core, ngspice took 45 s, reading the
  sweeps 1.5 s, the diffusion reduction 4.6 s and writing the table 0.3 s.
- Tables are written without compression. Compression took 8 s of that corner and saved 14% of the size.
- The previous grid of six lengths, three widths, eight VDS values and VSB to 3/4 of vdd took 67 and 26 s in the
  CI run on 2 cores.
