# Review table

Each finding of the design review of the plan, with the test or run that covers it or the open row that will.

## Design review

| finding | covered by | state |
|---|---|---|
| R1. The reference configurations could never pass | the rows bias_sky130:* and bias_sg13g2:* in signoff/pending | open, the reference is not built yet |
| R2. Prediction points below the working range | designs/sky130/vco.prediction.csv holds ten points between the predicted 5 and 20 MHz voltages of each corner (`eggtimer.hand predict`); tests/test_post.py counts a point that does not oscillate as 100% | covered |
| R3. Tables stopped short of the pair's source voltage | brief:tool:tables_sky130 and brief:tool:tables_sg13g2 | open, the tables are not built yet |
| R4. Wiring allowance from a whole-cell total | `eggtimer.hand wiring` sums the extracted capacitors of each ring net into designs/sky130/vco.wiring.toml, with s5p and s5n kept apart; tests/test_hand.py | covered |
| R5. KLayout LVS and own rules never saw the SG13G2 layout | brief:lvs:klayout_sg13g2, brief:rules:lu_b_sg13g2 and brief:rules:wide_metal_sg13g2 | open, SG13G2 is not drawn yet |
| R6. The crossed-stage fault could end as a crash | tests/test_post.py: a sweep with no oscillating point prints f_high_mhz = 0 and exits 0; the benches start the ring by .ic on s1p and s1n, labelled in the top cell (tests/test_layout.py) | covered; the fault itself is brief:fault:crossed_stage_sky130 |
| R7. Halving the tail might not push the range out | superseded by case 4 below: no halved-tail constraint; the tune bench on the half-tail layout reads f_high = 32.0 MHz at ss_cold | open as miss:half_tail_sky130 |
| R8. xschem under an empty HOME dropped every device | `eggtimer.views` runs xschem with the kit's rcfile, `-o build/sky130`, a HOME of its own and the old netlist deleted, and fails on IS MISSING or a missing subcircuit; tests/test_views.py. The plan's command also needs `--tcl 'set top_is_subckt 1'`, without which xschem writes the top cell's .subckt as a comment | covered |
| R9. Duty under mismatch held at tt only | the binding row duty_mc_corners runs the duty bench in 40 samples at each extreme corner, at the predicted 5 and 20 MHz voltages | measured, out of reach (signoff/pending) |
| R10. The budget left out faults, jitter and signoff | tune runs 29 transients a corner, every transient 12 periods and at most 2,000 points; the timed run below | covered for this release's benches |
| R11. A 3-sigma duty margin does not hold 40 of 40 | brief:tool:size_vco, whose search carries the 3.5 sigma constraint | open; the first sizing's mismatch is in docs/sizing-sky130.md |

## Second review

The four cases of the second review are entered, each with its answer and the test or row that covers it, in the
project's note Second review of the plan.

## Timed run

| run | result |
|---|---|
| `taskset -c 0,1 .ci/run` on a clean clone of commit 71a120d, with an empty HOME, on an 8-core machine held to 2 cores | exit 0 after 528 s; 114 unit tests passed in 68 s; SIGNOFF OPEN, with spec taking 403 s of it |
