# eggtimer-sizer

eggtimer sizes microwatt ring VCOs and their bias reference on open process kits. The design is the five-stage
differential ring of the current-controlled differential delay cell (Sugimoto, IEICE letter, 1994, section 4), a
low-offset buffer and a static divide-by-two, drawn in SKY130 and, in a later release, in SG13G2.

Each stage has an NMOS input pair, two diode-connected PMOS loads and an NMOS tail whose gate is the control input.
The fifth stage feeds the first with its outputs crossed, and the ring runs at 10 to 40 MHz. The buffer is a push-pull
converter on the fifth stage: its PMOS loads are mirrored to one node, one directly and one through an NMOS mirror,
and a starved inverter and a clock inverter make a rail-to-rail clock. The buffer's tail and the starving of its first
inverter each have a device on vctrl beside a small mirror of ibias, so the buffer's current follows the ring's tail
current and out divides the ring up to the top of the control sweep in the nominal runs. At the cold corners some
mismatch samples miss edges, which is the open row duty_mc_corners of the pending list. A flip-flop of six NAND gates
divides the clock by two, so out runs at 5 to 20 MHz with a duty cycle set by two edges of the same kind, not by the
buffer's offset.

| port | direction | meaning |
|---|---|---|
| vctrl | input | control voltage, swept from 10% to 90% of vdd; drives the ring's tails and the buffer's follower devices |
| ibias | input | bias current from the reference, sunk by the cell; sets a floor under the buffer's tail and under the starving of its first inverter |
| out | output | rail-to-rail clock from the divider, at half the ring's frequency; the signoff benches leave it unloaded, and idd_20mhz at ff_hot leaves room for about 15 fF on it |
| vdd | supply | 1.80 V on SKY130 |
| vss | supply | ground and substrate |

## Commands

| command | does |
|---|---|
| `make` | sets up the Python environment, writes the schematics and the netlist, draws the layout, sizes the VCO into build/sky130/sized and signs off the VCO on SKY130 |
| `eggtimer size --kit sky130 [--out DIR]` | the grid search on the chain: sizes the ring and the buffer's followers at all five corners and writes the sizes file and the prediction csv (see doc/sizing-sky130.md, Sizing search) |
| `make size` | the search into build/sky130/sized, with the schematics of its pick, for signoff's rebuilt check |
| `make design` | `make size`, then its sizes, prediction and schematics copied into designs/sky130 |
| `make test` | the device tables of both kits, the unit tests, then all of `make` on SKY130, then prints signoff/pending |
| `eggtimer tables --kit KIT` | sweeps the kit's NMOS and PMOS in ngspice at every corner into build/tables/KIT (see doc/device-tables.md) |
| `eggtimer tables --kit KIT --show` | prints gm/ID, vth and cgg against VGS from a built table and plots them |
| `eggtimer predict --kit sky130 [--csv FILE]` | the letter's chain on the tables at three levels, side by side, at the ten prediction points and the two duty points of every corner (see doc/sizing-sky130.md); `eggtimer size` writes the committed csv |
| `eggtimer predict --kit sky130 --vctrl V ... --csv FILE` | the chain at the given control voltages of every corner, each with its frequency or the reason why the ring does not run |
| `eggtimer confirm --kit sky130` | schematic transients at three prediction points of every corner, beside the prediction |
| `eggtimer rings` | the chain against the ngspice frequencies of the case rings in tests/cases/rings, at all four points of every ring and corner (`--points tested` for the two that the unit tests hold) |
| `eggtimer wiring --kit sky130` | the wiring allowance of each ring net from `signoff extract`, into designs/sky130/vco.wiring.toml |

`.ci/run` installs what it uses and calls `make test`. `make wiring`, `make prediction` and `make confirm` rerun the
allowance, print the prediction and confirm it, and `make rings` compares the chain with the case rings outside CI.

## Tools

The project needs these tools on the path, as the `chip` machines have them:

- `signoff`, the sign-off command. It runs DRC, LVS, extraction, the benches and the planted faults from
  signoff/vco_sky130.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
  failed is listed in signoff/pending with its reason.
- ngspice 45, xschem 3.4, Magic 8.3, netgen and KLayout, with the kits in $PDK_ROOT (sky130A, and ihp-sg13g2 for its
  device tables).
- Python 3.11 with the packages of pyproject.toml: numpy, scipy, spicelib, jinja2, klayout, matplotlib and pytest. Each is served
  under that name by PyPI, so no stand-in package is needed.

## Layout of the repository

| path | contents |
|---|---|
| eggtimer/ | tables (device tables and their lookup), chain (the letter's chain, prediction and wiring allowance), size (the grid search), mismatch (Pelgrom coefficients from the kit's mismatch models), confirm (transients at the prediction points), rings (the chain against the case rings), spice (ngspice runs and plain netlists), views (xschem schematics), layout (Magic devices, klayout.db placer), post (bench figures) |
| designs/sky130/ | the parts that the search keeps fixed (vco.fixed.toml, not generated), the generated sizes, prediction and schematics, and the wiring allowance |
| benches/ | ngspice decks of the tune and duty benches |
| layout/sky130/ | the Magic script that draws each device |
| signoff/ | configuration, the locked limits files and the pending list |
| tests/ | pytest; cases/ holds inputs written here, faults/ the planted faults |
| doc/ | the note on the device tables, the sizing note with the sizing chain and the output-path study, and the review table |
