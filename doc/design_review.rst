Design review findings
======================

The plan was reviewed against the specification before any circuit was drawn. Each finding
below gives the failing case that was worked through, its severity, what the design does about
it, and the test or run that covers it. Where the covering part is not built yet, the row says
so and the part stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The filter was sized with Icp where Icp/2π belongs and without the R3-C3 pole. The
       loop crossed at 0.33 MHz with 33° of margin and 5.9 dB of peaking.
     - fatal
     - Bandwidth is the −3 dB point of the jitter transfer. R1 14.3 kΩ, C1 74 pF, C2 1.85 pF,
       R3 20 kΩ, C3 1.4 pF with the Kvco measured on our tank (222 MHz/V, band 8, tt) and 100 µA
       of delivered pump charge give 1.59 MHz, 1.24 dB and 57° (``apafrac/loopfilter.py``).
     - ``tests/test_loopfilter.py`` checks Z(s) against a hand-worked value and the nominal
       bandwidth. The bandwidth rows over bands and corners wait for the loop model.
   * - R2
     - A plain binary band search leaves the target up to one band step plus a count above
       the chosen band, so vtune rails.
     - fatal
     - Each window compares with 16·N plus half a band step, so the nearest band wins.
     - The loop bench picks its band by the same nearest-band rule. The sequencer and its
       RTL and model cases are not built yet.
   * - R3
     - The kit moves the tank by 3.5 to 3.9 % over corners, so ±2.5 % of coverage lost 6.3 GHz
       at ss and 6.0 GHz at ff.
     - fatal
     - Coverage at typical 5.74 to 6.60 GHz, 16 bands of about 47 MHz step.
     - ``vco`` bench rows at every corner. The crossing runs are not done yet.
   * - R4
     - A fixed tail gives 1.4 V across a thin oxide at ff and −40 °C and 0.68 V of swing at ss.
     - serious
     - ``vco_amp`` sets the tail from a peak detector and holds about 0.8 V.
     - ``vco`` bench prints the whole-run device voltage and swing per corner; the
       ``startup`` bench judges the loop gain at −40 and 125 °C.
   * - R5
     - After a loss of reference the ref-clocked lock flag and gate enable never clear.
     - serious
     - ``lock_detect`` clears lock and gate enable asynchronously on ``lor`` and releases only
       after ref returns.
     - ``tests/test_rtl.py`` cases with lor asserted and ref stuck low and high. The
       ``lor_detect`` counter and the gate bench are not built yet.
   * - R6
     - ``lock_ok`` sampled UP at 3.0 ns and missed lock at ss; a VCO stuck fast read as locked.
     - serious
     - ``lock_ok`` needs DN low at the rising edge of ref and UP low at its falling edge.
     - PFD phase bench at tt, ss and ff with lags of 0.2, 1.0, 3.0, 3.8 ns and a 0.5 ns lead.
       The MASH-driven case at ss and the calibration-failure case are not built yet.
   * - R7
     - I drives the MMD input and retime clock, Q does not, which skews I by 4.5°.
     - serious
     - ``div2_quad`` loads Q with a dummy of the MMD input and retime load.
     - The divider quadrature bench with the ss mismatch run is not built yet.
   * - R8
     - The reference spur estimate used the wrong filter and a 1.5 ns offset.
     - moderate
     - Offset sink of Icp/8, about 1.0 ns of mean lead.
     - The pump bench for the reference spur is not built yet.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the chosen band 12 MHz short of the target, fb slips through the whole lag range
       that ``lock_ok`` accepts, so lock rises once a beat while vctrl sits at its limit and
       ``cal_fail`` never fires.
     - serious
     - Two comparators in the pump give ``tune_ok`` when vctrl lies between vdd/6 and 5·vdd/6.
       ``lock_detect`` counts a cycle only with ``lock_ok`` and ``tune_ok`` both high.
     - ``tests/test_rtl.py`` case with ``tune_ok`` low. The calibration-failure cases 5 to
       50 MHz out of reach need the sequencer and model, which are not built yet.
   * - C2
     - No run starts the bias from zero, so a slow or stuck bandgap would pass every row.
     - serious
     - The bandgap has a start-up device released only by its own collector current.
     - ``benches/osc_bias_tb.sp`` powers the bias up from zero at tt, ss and ff (61, 70 and
       37 ns to 1 %). The run at slow and cold and the feed into the model are not built yet.
   * - C3
     - Three vtune points give two average slopes and hide the Kvco ripple that the
       bandwidth rows must judge.
     - serious
     - The varactors are split in three staggered groups.
     - The ``vco`` bench sweeps vtune in 50 mV steps in the lowest, middle and highest bands
       and prints the least and greatest local Kvco. The model's use of them is not built yet.
