Second review of the plan
=========================

Four cases were raised by reading the plan and the specification. Each held for the plan as written, and each is
entered here with what we built or listed for it.

.. list-table::
   :header-rows: 1

   * - case
     - what held
     - answer
     - covered by
   * - 1. A dying ring counted as oscillating
     - A ring with too little gain, started by .ic at 0.3 V, still drives the buffer after 12 periods, so the 5 MHz
       point would read as running.
     - fixed
     - The tune bench starts each corner's 5 MHz point from 5 mV and requires the first-stage amplitude to grow. A
       point whose amplitude falls by more than 10% over the measured periods reads 0 Hz (tests/test_post.py,
       tune_dying and tune_small_start_held).
   * - 2. A corner-independent bias the reference can't deliver
     - The benches feed the nominal ibias at every corner, while the reference's current moves with temperature.
     - not built yet
     - ibias sets only the buffer in this cell. The rows brief:tool:size_vco and release2:bias_beside_vco_sky130 in
       signoff/pending carry the rule that the VCO is sized and benched with the reference's own current at each
       corner, with the measured sensitivity.
   * - 3. Linearity leaving out the span's ends
     - Sweep points between 5 and 20 MHz can all miss the ends of a curved tuning law, where the deviation is largest.
     - fixed
     - The fit and the largest deviation run over the interpolated 5 and 20 MHz end points and every sweep and
       prediction point between (tests/test_post.py, end points case).
   * - 4. The sizer limiting headroom to catch half_tail
     - A halved-tail constraint in the search would throw out rings with more tuning headroom.
     - not built yet
     - brief:tool:size_vco carries the rule that the search holds no halved-tail constraint and no narrower-tail
       preference. The drawn ring with its tail halved still reaches f_high, so the case stands as
       miss:half_tail_sky130.
