Review table
============

Every finding of the four reviews of the plan, with its severity, what we did about it and the test or run that
covers it. Severity is high where the finding would let a wrong figure pass or a right design fail, medium where it
would cost accuracy, budget or a check, and low otherwise. Figures named "the signoff run" are from
``signoff run signoff/vco_sky130.toml`` on the extracted layout of the tree that carries this table, as listed in
the SKY130 sizing note, section Results.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The reference configurations had no layout and only stretch rows, so they could never pass.
     - high
     - Not built in this release. The reference is planned as its own cell with two binding rows.
     - the rows bias_sky130:* and bias_sg13g2:* in signoff/pending
   * - R2
     - Prediction points spread from 10% to 90% of vdd fell where the ring does not run, so the prediction row
       failed for any sizing.
     - high
     - The ten points lie between the 5 and 20 MHz output voltages that the sizing chain's large-signal level
       predicts at each corner (``eggtimer predict``), and a point that does not run counts as 100%.
     - designs/sky130/vco.prediction.csv; tests/test_post.py (tune_no_oscillation, tune_predict_past);
       tests/test_chain.py (committed prediction); the signoff run reads 3.6% at tt
   * - R3
     - The device tables stopped at VSB = 0.4 V, below the pair's source.
     - medium
     - ``eggtimer tables`` sweeps VSB from 0 to the first 0.1 V step at or above vdd at every corner of both kits,
       so any source between the rails lies inside the table, and a lookup outside the grid raises.
     - tests/test_tables.py (grid per supply, a point just past each end of each axis); tests/test_chain.py
       (test_sized_lookup_matches_the_square_law_and_marks_points_off_the_grid); the tables of both kits are built
       in CI (doc/device-tables.md)
   * - R4
     - A whole-cell wiring total put every ring node 40 to 60% high.
     - medium
     - ``eggtimer wiring`` sums the extracted capacitors of each ring net, with s5p and s5n apart, a capacitor
       between two ring nets weighted by 1 - cos of their phase difference, and stores the command and the
       layout's SHA-256 with them.
     - tests/test_chain.py (wiring cases); designs/sky130/vco.wiring.toml
   * - R5
     - No make target ran the kit's KLayout LVS or our rule scripts on the SG13G2 layout.
     - medium
     - Not built in this release; SG13G2 is not drawn yet.
     - brief:lvs:klayout_sg13g2, brief:rules:lu_b_sg13g2 and brief:rules:wide_metal_sg13g2 in signoff/pending
   * - R6
     - With one stage crossed, a post script that treats an empty sweep as bad input crashes, and a crash is no
       catch; an .ic on an inner net fails under a layout fault.
     - high
     - A sweep with no running point prints f_high_mhz = 0 and exits 0. The ring is started on s1p and s1n,
       labelled in the top cell.
     - tests/test_post.py (tune_no_oscillation, tune_latched, tune_undivided); tests/test_layout.py (labels); the
       faults check of the signoff run, where tests/faults/crossed_stage.patch fails lvs and spec:f_high
   * - R7
     - With the letter's slope a halved tail might keep the range.
     - medium
     - Withdrawn by S4: a constraint that exists to catch a fault narrows the design.
     - the faults check of the signoff run, where tests/faults/half_tail.patch fails spec:f_high (19.78 MHz at
       ss_cold on the sized design)
   * - R8
     - xschem under an empty HOME wrote its netlist into HOME and marked every kit device missing.
     - high
     - The views run xschem with the kit's rcfile, ``-o build/sky130``, a HOME of their own, the old netlist
       deleted and ``set top_is_subckt 1``.
     - tests/test_views.py; CI runs with an empty HOME (timed run below)
   * - R9
     - Duty under mismatch was held at tt only.
     - high
     - The binding row duty_mc_corners runs 40 samples at each extreme corner.
     - the signoff run: duty_mc 80 of 80 inside; duty_mc_corners 298 of 320, open in signoff/pending
   * - R10
     - The budget left out the fault passes, jitter and everything around signoff.
     - medium
     - Tune transients run 12 output periods and duty transients 8, each asking for 1990 points; the timed CI run is
       recorded below.
       Since the divider came in, ngspice adds points inside the logic edges (2,000 to 10,000 a run, see the sizing
       note, section Simulator settings), and one VCO run takes 27 minutes on 2 cores against the plan's 20. The
       whole CI run stays within its 60 minutes.
     - the timed run below
   * - R11
     - A 3-sigma duty margin does not hold 40 of 40 samples.
     - medium
     - ``eggtimer size`` holds the buffer's toggling at every running point from the 5 MHz point up with the
       buffer's and the fifth stage's offset at 3.5 sigma, from Pelgrom coefficients measured on the kit's mismatch
       models. No candidate meets it; the search takes the one nearest to it.
     - tests/test_size.py (toggle_margin, steering, the choice); tests/test_mismatch.py; the sizing note, section
       Toggle figure against the duty Monte Carlo; miss:size_toggle_model and duty_mc_corners in signoff/pending
   * - S1
     - A ring with too little gain, started large, still drives the output after 12 periods.
     - high
     - The 5 MHz point starts from 5 mV and must grow; any other point may lose at most a tenth of its first-stage
       amplitude over the counted ring periods.
     - tests/test_post.py (tune_dying, tune_small_start_held)
   * - S2
     - A VCO benched at the nominal ibias can miss its rows with the reference's current at hot or cold.
     - medium
     - Until the reference is sized, every bench, the chain and the search feed ibias at each corner's factor
       (B1), which the search reads from designs/sky130/vco.fixed.toml and writes into the sizes file. ibias sets
       only floors of 0.105 of itself in the buffer.
     - the signoff run at those currents; tests/test_post.py (test_bench_feeds_its_corner_bias_at_every_run);
       release2:bias_beside_vco_sky130 in signoff/pending
   * - S3
     - Sweep points inside the span can miss the bow of a curved tuning law.
     - medium
     - The fit runs over the interpolated 5 and 20 MHz ends and every point between.
     - tests/test_post.py (tune_linearity_ends, tune_linearity_past)
   * - S4
     - The R7 constraint would drop rings with more range.
     - medium
     - The search holds no halved-tail constraint and prefers no narrow tail.
     - eggtimer/size.py (the constraints, listed with their margins in the sizing note); the half_tail fault
   * - D1
     - No saturated tail reaches 40 MHz of ring at ss_cold, and the old ring's linearity over the new span was
       2.9 MHz.
     - high
     - The chain's operating point and large-signal level read the tail at its own drain voltage, triode
       included. ``eggtimer size`` holds the linearity row through that level, with a 25% margin.
     - tests/test_chain.py (operating point against ngspice); tests/test_size.py (linearity just past its margin);
       the signoff run of the sized design: linearity at most 1.35 MHz (ss_cold), prediction at ss_cold 3.9%
   * - D2
     - The divider needs the buffer to toggle every period, and the old buffer's offset reached 0.9 of the
       ring's amplitude.
     - high
     - A low-offset push-pull buffer with a starved first inverter, chosen over a duty-correction loop by the
       study in the sizing note; its currents follow the ring since H1.
     - the signoff run: duty_mc 80 of 80, duty_mc_corners 298 of 320; the misses stand open in signoff/pending with
       ten attempts in the sizing note
   * - D3
     - A ring at 40 MHz would draw about 31 uA at tt and 43 uA at ff_hot with buffer and divider.
     - high
     - Smaller ring devices, a divider of six NAND gates and a placement that keeps the logic nets short.
       ``eggtimer size`` counts the ring, the buffer, the divider's switched charge and the corner's ibias at the
       20 MHz point, and keeps an 18% margin for that model.
     - the signoff run of the sized design: idd_20mhz 29.41 uA at ff_hot (the search predicted 24.31 uA);
       tests/test_post.py (test_supply_current_against_tails_legs_and_switched_nodes); tests/test_size.py
   * - D4
     - Behind a divider every output edge is full swing, so a missed or extra buffer edge or a dying ring would
       still read as a frequency.
     - high
     - The frequency comes from the first stage; out must run at half of it within 1%, and the ring's amplitude
       must hold.
     - tests/test_post.py (tune_missed_edge, tune_extra_edge, tune_ratio_inside, tune_ratio_past, tune_undivided,
       tune_ring_count)
   * - D5
     - With a latched ring both counts are 0, and 0 is half of 0.
     - high
     - The counts are checked before any ratio; a duty run without them reads 0%.
     - tests/test_post.py (duty_latched, duty_ring_still, duty_missed_edge, duty_extra_edge)
   * - H1
     - out stopped dividing above 53 to 97 MHz of ring at four corners, and f_high read the highest point that still
       counted.
     - high
     - f_high is read at the top sweep point and reads 0 when any point from the 5 MHz point up fails the counting
       rule. A schematic study chose buffer currents that follow the ring over a bounded control current, and the
       buffer's tail and starving now have devices on vctrl.
     - tests/test_post.py (tune_f_high_gap, tune_f_high_low_fails, tune_f_high_below_range, tune_f_high_middle,
       tune_dying); the signoff run: f_high 41.0 to 216.7 MHz, out divides to the top at every corner
   * - H2
     - The chain answered at two thirds of held-out points, and lookups between table lengths read far off.
     - high
     - The chain gives a frequency or a reason at every control voltage, and one point that fails never aborts a call.
       The tables hold every length and finger width that the search may pick, with VDS from 0 V and VSB to vdd,
       and the chain refuses any other size, so the drawn design moved onto the grid. The chain models a tail in
       deep triode, a buffer tail that starves, the diode load's charge (cgg - cgd + cdd - cdg), nodes stiffer than
       its sample step and the common level of a ring whose tail is a near short, and its ring current is the
       average over its own period. Fourteen case rings that span the grid are held to 10% of ngspice at four points of every corner:
       225 of 280 points are within, 8 agree that the ring does not run, and 47 on 22 rings and corners fail,
       mostly long devices 10 to 19% off where the common source's charge is left out. Each stands as a miss row
       in signoff/pending with its figures; one, miss:rings_fixture_still_rule, is the fixture's own fault.
     - tests/test_rings.py (test_chain_against_ngspice, points 0 and 3 of every case ring at every corner, and the
       fixture's reader and verdicts); tests/test_chain.py (test_reasons_name_the_first_cause,
       test_a_tail_in_deep_triode_has_an_operating_point, test_ring_current_against_a_transient,
       test_buffer_drain_against_ngspice, test_a_failing_point_leaves_the_others); tests/test_tables.py (lengths
       and widths off the grid, deep triode against a second run); the ``eggtimer rings`` table in the SKY130 sizing
       note, section Case rings
   * - E1
     - Two VCO signoff runs would leave little of CI's 60 minutes.
     - medium
     - The duty runs count 4 settling and 4 measured output periods, against 4 and 8 in tune.
     - tests/test_post.py (test_run_length_follows_its_bench); the timed run below; the score run of 240 samples at
       two corners took 3 min 46 s on 8 cores
   * - E2
     - The duty Monte Carlo ran below 20 MHz when the chain read fast.
     - high
     - The duty points are the chain's control voltages for 5/1.1 and 20 x 1.1 MHz, and a nominal run whose out is
       below 20 MHz at the high point or above 5 MHz at the low point reads 0%.
     - tests/test_post.py (duty_inside, duty_outside); tests/test_chain.py (test_prediction_csv_reads_back); the
       signoff run: the nominal high points run at 20.98 to 21.37 MHz and the low points at 4.31 to 4.46 MHz
   * - E3
     - A least-current search could keep rings that fail the new f_high reading.
     - medium
     - The search requires, at every corner, that every sweep point from the 5 MHz point to the top runs, holds
       the loop gain with a margin and toggles the buffer.
     - tests/test_size.py (f_high and gain just past their margins, a corner without a figure)
   * - E4
     - The large-signal level is too slow for a one-minute search over the whole grid.
     - medium
     - A small-signal screen of all 59,904 rings at five corners, then the large-signal level on a short list of
       eight rings in one batch of 29 points a corner.
     - the sizing note, section Sizing search, Benchmark; the timed run below
   * - E5
     - The reference's currents break idd_20mhz at ff_hot and starve the buffer at ss_cold.
     - high
     - The output-path study and the benches run at B1's currents. The buffer's current follows vctrl, so idd at
       ff_hot moves little with ibias; the cold corners' duty samples still miss.
     - the signoff run: idd_20mhz 29.41 uA at ff_hot; duty_mc_corners open in signoff/pending with the attempts
   * - B1
     - A plain beta multiplier moves 0.64 to 1.71 times its nominal current over the corners.
     - high
     - The sizes file's [ibias_factor] holds 0.65, 1.05, 1.05 and 1.6 at ss_cold, ss_hot, ff_cold and ff_hot; the
       points file, confirm and the chain read it.
     - tests/test_post.py (test_points_with_a_bad_bias_factor_fail, test_bench_feeds_its_corner_bias_at_every_run);
       tests/test_chain.py (test_buffer_source_against_ngspice at ss_cold)
   * - B2
     - Sub-1 V operation is out of reach with pfet_01v8, and the floor is set by line sensitivity.
     - medium
     - Not built in this release: the reference is not sized yet.
     - brief:tool:size_bias and brief:stretch:supply_floor_sky130 in signoff/pending
   * - B3
     - ngspice drops the temperature coefficients of res_xhigh_po.
     - medium
     - Not built in this release: the reference is not sized yet.
     - brief:tool:size_bias and bias_sky130:* in signoff/pending

Timed run
---------

.. list-table::
   :header-rows: 1

   * - run
     - result
   * - ``taskset -c 0,1 .ci/run`` on a clean clone, with an empty HOME, on an 8-core machine held to 2 cores
     - exit 0 after 1742 s, commit 28de811; 161 unit tests passed in 73 s; SIGNOFF OPEN with spec 9 of 10 (duty_mc_corners
       open) taking 1620 s of it, over the plan's 20 minutes for one VCO run
   * - the same, after the device tables came in
     - exit 0 after 1537 s, commit f4b6f38; tables of SKY130 in 47 s and of SG13G2 in 18 s; 313 unit tests passed
       and one expected failure (miss:tables_cdd_sg13g2) in 72 s; SIGNOFF OPEN with spec 9 of 10 taking 1360 s
   * - the same, after the sizing chain came in
     - exit 0 after 1469 s, commit 471ca3e; tables of SKY130 in 67 s and of SG13G2 in 26 s; 361 unit tests passed
       and two expected failures (miss:tables_cdd_sg13g2, miss:tables_cdg_sg13g2) in 78 s; SIGNOFF OPEN with spec 9
       of 10 (duty_mc_corners open) taking 1258 s
   * - the same, after out came to follow the ring to the top of the sweep
     - exit 0 after 1372 s, commit 1c7a36e; tables of SKY130 in 61 s and of SG13G2 in 26 s; 411 unit tests passed
       and four expected failures (miss:tables_cdd_sg13g2, miss:tables_cdg_sg13g2 and miss:chain_buffer_drain_sky130
       at two corners) in 91 s; SIGNOFF OPEN with spec 9 of 10 (duty_mc_corners open) taking 1160 s, within the plan's
       20 minutes for one VCO run, and the faults 7 s
   * - the same, after the chain came to answer over the whole search grid
     - exit 0 after 2354 s, commit 6a8345d; tables of SKY130 in 132 s and of SG13G2 in 61 s on the new grid; 539 unit
       tests passed and two expected failures (miss:tables_cdd_sg13g2, miss:tables_cdg_sg13g2) in 745 s, most of it
       the case rings, past the plan's 10 minutes for setup and tests (miss:unit_budget_case_rings); SIGNOFF OPEN
       with spec 9 of 10 (duty_mc_corners open) taking 1364 s, and the faults 7 s
   * - the same, after the grid search sized the VCO
     - exit 0 after 2920 s, commit cbf7698; tables of SKY130 in 137 s and of SG13G2 in 63 s; 585 unit tests passed and
       two expected failures in 810 s; ``eggtimer size`` in 375 s (screen 37 s, large signal 256 s, prediction
       83 s); rebuilt 9 of 9; SIGNOFF OPEN with spec 9 of 10 (duty_mc_corners open) taking 987 s, and the faults 5
       of 5 in 521 s, two of them a tune pass each
   * - ``taskset -c 0-3 .ci/run`` beside ``taskset -c 4,5 .ci/run``, after the notes named out's load and two failing
       stretch rows
     - exit 0 after 2196 s and 3263 s, commit 87481c1; SIGNOFF OPEN, spec 9 of 10, faults 5 of 5
