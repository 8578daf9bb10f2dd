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
     - ``rtl`` bench cases with targets 2 and 15 MHz above a mid-tune and at a band edge;
       model tests of the search with uneven steps in both orders. A target 10 to 15 MHz above
       a mid-tune can end one band high at some window phases (a listed miss).
   * - R3
     - The kit moves the tank by 3.5 to 3.9 % over corners, so ±2.5 % of coverage lost 6.3 GHz
       at ss and 6.0 GHz at ff.
     - fatal
     - Coverage at typical 5.74 to 6.60 GHz, 16 bands of about 47 MHz step.
     - ``vco`` bench rows at every corner, and ``make crossings`` at the passive crossings.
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
     - ``rtl`` bench cases with ref stuck low and stuck high (``lor_close`` row); the ``gate``
       bench's loss-of-reference case.
   * - R6
     - ``lock_ok`` sampled UP at 3.0 ns and missed lock at ss; a VCO stuck fast read as locked.
     - serious
     - ``lock_ok`` needs DN low at the rising edge of ref and UP low at its falling edge.
     - PFD phase bench at tt, ss and ff with lags of 0.2, 1.0, 3.0, 3.8 ns and a 0.5 ns lead.
       The ``rtl`` bench's calibration-failure cases never raise the flag. The PFD driven by
       the MASH sequence of FRAC 0.37 at ss is not built yet.
   * - R7
     - I drives the MMD input and retime clock, Q does not, which skews I by 4.5°.
     - serious
     - ``div2_quad`` loads Q with a dummy of the MMD input and retime load.
     - ``divider`` bench, which loads I and Q with their real next stages, 20 mismatch
       samples at ss (``quadrature`` row).
   * - R8
     - The reference spur estimate used the wrong filter and a 1.5 ns offset.
     - moderate
     - Offset sink of Icp/8, about 1.0 ns of mean lead.
     - ``pump`` bench (``reference_spur`` row), which prints the spur at the 3 GHz output and at
       the oscillator.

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
     - ``tests/test_rtl.py`` case with ``tune_ok`` low; ``rtl`` bench and model cases with the
       target 5 to 50 MHz out of reach, which raise ``cal_fail`` and never the flag.
   * - C2
     - No run starts the bias from zero, so a slow or stuck bandgap would pass every row.
     - serious
     - The bandgap has a start-up device released only by its own collector current.
     - The ``model`` bench powers bias, amplitude loop and tank up from zero state at its
       corner and starts the band search only once they have settled, so a slow bias moves
       ``lock_time_us``. Bias currents reached 1 % in 68 to 104 ns and the swing 90 % in 16 to
       37 ns over tt, ss, ff and slow-cold.
   * - C3
     - Three vtune points give two average slopes and hide the Kvco ripple that the
       bandwidth rows must judge.
     - serious
     - The varactors are split in three staggered groups.
     - The ``vco`` bench sweeps vtune in 50 mV steps in the lowest, middle and highest bands
       and prints the least and greatest local Kvco; the ``model`` rows judge the bandwidth at
       both.

Review of the first loop on transistors
---------------------------------------

The first loop was reviewed from its netlists, the loop bench's waveforms at tt, ss and ff and
short block runs at tt and ss, with the budgets recomputed from the measured figures. Figures in
this table are from the schematic unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ``div2_quad`` swung ±0.27 V at tt and ±0.21 V at ss under its real loads, so ck0 stopped
       at ss; its tail mirror gave 1.29 mA instead of 1.5 mA.
     - fatal
     - A 1 mA CML buffer on I and on Q, so the latches see only each other; the mirror unit
       works at the tails' drain voltage through a replica clock device.
     - ``divider`` bench prints ``div_swing_mv`` with the real loads (at least 319 mV at ss);
       the loop bench's transistor run at ss.
   * - L2
     - The first MMD cell's clock was AC-coupled into triode clock pairs, so master and slave
       were transparent together and odd moduli divided by N+1.
     - fatal
     - The cell is clocked DC-coupled from the I buffer through its own clock pair with a
       common-mode shift. The odd-modulus fault was a modin race, not overlapping latches: the
       swallow enable is taken in the end-of-cycle master and modin is retimed on clk1.
     - ``transistor_counts`` row at every corner; ``benches/mmd.py`` over every modulus 21 to
       29 and 16 at tt, ss, ff and both crossings (no count error).
   * - L3
     - ``cml2cmos`` gave 0.34 V peak-to-peak at ss from one input side; the retime converter
       is the same circuit.
     - serious
     - Differential converter: two AC-coupled self-biased stages joined by weak cross-coupled
       inverters, then two stages to the rails.
     - ``divider`` bench duty and spacing at the converter outputs; ``gate`` bench; the
       loop's transistor run.
   * - L4
     - The lock rows passed on the settling run while the transistor run miscounted at every
       corner; at ff the correction sign was undecided.
     - serious
     - Rows ``transistor_counts`` and ``transistor_correction``; the transistor run places its
       error against its own equilibrium and runs a late and an early case.
     - Those rows at tt, ss and ff. In the sign-off run of commit d74cf11 they hold at every
       corner. Each transistor run pauses at the PFD release and is placed there from its own
       record; the probe is placed near the pump fit's equilibrium and finds its own from
       comparisons within 0.5 ns of it
       (``tests/test_loop.py`` plants a probe whose comparisons all lie DN first, which must
       fail).
   * - L5
     - Local Kvco 139 to 306 MHz/V at tt and 87 to 318 MHz/V at ss missed the bandwidth rows.
     - fatal
     - Lock window 0.25 to 0.75 V, every varactor group biased at a share of vdd; local Kvco
       within −11 to +7 % of the window mean at every corner.
     - ``kvco_flatness_low`` and ``kvco_flatness_high`` rows on the ``vco`` bench; the
       ``model`` rows use the least and greatest local slope over the window.
   * - L6
     - ``max_device_v`` did not say what it counts; the varactor's gate-to-bulk voltage was
       not shown.
     - moderate
     - The bench states that it counts gate-source, gate-drain and drain-source, and prints
       ``varactor_gate_bulk_v`` beside it. The design notes give the reason a depleted
       varactor's oxide sees less than its gate-to-bulk voltage.
     - ``device_voltage`` row.
   * - L7
     - The offset sink, the UP source and the undecoupled varactor biases gave about 0.49,
       0.22 and 0.48 ps of jitter.
     - moderate
     - Group biases decoupled by 8 pF at the tank behind megohm pseudo-resistors (corners 0.7
       to 2.7 kHz); offset sink on its own quiet branch (1.8 pA/√Hz at 100 kHz at ss).
     - The ``jitter`` rows, which are not built yet and stand in ``signoff/pending``.
   * - L8
     - The vtune pin loads 0.22 to 0.51 pF against the 0.18 pF assumed in C3.
     - moderate
     - The model takes the measured pin capacitance at each operating vtune.
     - ``model`` rows.
   * - L9
     - The deck runner dropped an error line holding the deck's title, and a cut waveform was
       read without complaint.
     - serious
     - Only the exact echo of the title passes; every record must reach its planned stop.
     - ``tests/test_spice.py`` with a planted error line; ``tests/test_measure.py`` with a cut
       record.
   * - L10
     - A DC-coupled clock at the I buffer's common mode leaves the first cell's clock devices
       in triode.
     - fatal
     - The cell's own clock pair with loads under a common-mode resistor shifts the clock to
       0.85 to 0.97 V. The clock devices still run in triode by 0.13 to 0.25 V at the peaks,
       because load, data, clock and tail with a 0.4 V swing do not fit 1.14 V at 3 GHz; the
       cell counts right through its timing instead (L2).
     - ``benches/mmd.py`` at ss over every modulus; the ``transistor_counts`` row. The triode
       clock pairs stand in ``signoff/pending`` (``mmd_clock_region``).
   * - L11
     - A trim table indexed by the band the search returns is ×0.89 off at ss and ×1.13 at ff.
     - serious
     - ``pump_trim`` is indexed by the band the target takes at typical, from NINT and FRAC,
       with the table from the typical fit (``rtl/trim_table.svh``).
     - ``model`` rows at ss and ff over every band; ``tests/rtl/pump_trim_tb.sv``.
   * - L12
     - The PFD reset released just after a rising edge of ref paired fb(k) with ref(k+1), so
       the run started about 7 ns DN-first.
     - serious
     - The PFD retimes ``rst`` to a falling edge of ref; the sequencer releases it after the
       MMD has left 16 for two fdiv cycles.
     - ``benches/pfd_stress.sp`` at eight release points; the loop's transistor run, started
       by that release; ``step_error_pct``.
   * - L13
     - With the PFD held reset ``lock_ok`` was true on every cycle; a VCO held at its limit
       could pass 64 cycles; ``tune_ok`` could stay high at the rail.
     - serious
     - ``lock_detect`` is held clear until loop close; ``cal_fail`` when ``tune_ok`` stays low
       after close; the window thresholds lie inside the pump's range.
     - ``rtl`` bench cases with the target 5 to 50 MHz out of reach; model tests; the
       ``pump`` bench prints the thresholds against the output range at every corner.
   * - L14
     - A probe, a late and an early transistor run cost about 24 minutes a corner.
     - moderate
     - The late and early runs run side by side.
     - CI time, stated in the README for 8 and 2 cores. The three transistor runs now start
       together and each pauses at the PFD release to be placed from its own record, with no
       start run; the late and early runs hold six comparisons; the settling run moved from
       reltol 1e-4 to trtol 1. The loop bench costs about 50 CPU-minutes a corner (loop bench
       at ss, schematic), and the sign-off run of commit 86b1b51 took 43 minutes on 8 cores and
       267 CPU-minutes, so a 2-core machine would still exceed its 120 minutes
       (``ci_time_two_cores`` in ``signoff/pending``, M4).
   * - L15
     - The bank stepped 28 to 66 MHz between bands.
     - serious
     - Most of the spread was gate-bias settling read as tuning; bit sizes now follow the
       settled steps (32 to 41 MHz at tt).
     - ``vco`` bench prints the largest and least step; ``calibration_reach`` row (reach margin
       at least 10 %).

Review of the corners
---------------------

The loop with the logic, the model and the corner benches was read again from the sign-off
run's records at tt, ss and ff. Rows M1 to M8, M13, M16, M17 and M19 are covered below. M15,
the band centring at the crossings, is covered as N10 of the next review. M9, M10, M11, M12,
M14 and M18 concern the logic and the tank's biases. Their fixes are not built yet, and they
stand together in ``signoff/pending`` (``review_corners_open``).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The transistor runs held 4, 6 and 7 comparisons and were not in lock: at the PFD
       release the core ran 2,070 to 3,500 ppm above the target.
     - serious
     - One transistor run a corner with ten comparisons, three late and seven early of the
       pump fit's equilibrium. The preset is solved at the logic's trim, and the run's ratio puts
       its target on the band's curve at the preset vtune. The core's node shunt went from
       10 GΩ to 100 GΩ, because 10 GΩ pulled the varactor group biases 0.9 % low (310 ppm at
       tt). The bench fails when the clock at the release is more than 300 ppm off.
     - ``loop`` bench prints ``core_start_error_ppm``, ``core_curve_offset_ppm`` and the ten
       lags; ``transistor_counts``, ``transistor_correction``, ``lock_flag``.
   * - M2
     - ``step_error_pct`` could not fail on the transistor runs, and the curves sat +107 to
       +688 ppm off the core.
     - serious
     - The run is judged by a fitted gain of its correction (M16). The offset came from the
       core deck's shunt and from the vtune staircase the curves are read from, not from the
       divider loads: the real next stages moved the curve by under 9 ppm at 2.4 times the
       CPU, so the oscillator decks keep their estimated loads (``oscillator_next_stages`` in
       ``signoff/pending``). The loop bench moves the band's staircase curve onto one
       oscillator run held at the preset vtune; the core sat +39, +59 and +14 ppm from it at
       tt, ss and ff in the sign-off run of commit 9a293a9.
     - ``tests/test_loop.py`` (gain ×2, ×0.5 and ×−1 fail, nominal passes);
       ``tests/test_fits.py`` (the anchored curve); ``model_agreement``;
       ``core_curve_offset_ppm`` and ``curve_anchor_ppm`` of the loop bench;
       ``benches/core_offset.py`` (core against curve, run outside CI).
   * - M3
     - The model bench used the UP current at its DC value.
     - serious
     - The block fit carries a charge table over leads 0.3 to 1.7 ns at the trim table's end
       codes; bandwidth, peaking, trim design and spur use it. The trim table was regenerated.
     - ``model`` bench; ``tests/test_model.py`` (a bowed table moves the spur, a straight one
       gives the linear pump).
   * - M4
     - ``.ci/run`` used 322 CPU-minutes.
     - serious
     - The settling run counts clock cycles in the analog domain with no 3 GHz event, starts in
       lock and runs 4 µs; one transistor run, whose logic wrapper takes the MMD's ready flag
       at once; end-band tuning curves in the model bench; shorter pump and gate runs, the
       pump fit in one DC sweep; the start-up loop gains in one run.
     - The sign-off run of commit d0bd6af on a clean clone used 113.3 CPU-minutes by bash
       ``times`` and 1,269 s on 8 cores, after the model bench's bank law and shorter
       settling and the transistor run's logic ports as pin loads; CPU by bench and corner in
       the README from ``scripts/cpu_table.py``. Earlier runs of nearly the same benches took
       up to 150.5 CPU-minutes on a slower host, so the budget holds without margin for that
       speed (``loop_cpu_share`` in ``signoff/pending``).
   * - M5
     - The quadrature row was judged at the buffers and converters, not at the IP's pins, the
       output gates' outputs. Each converter had a 1.13 ps delay σ at ss, most of it from the
       first inverter's NMOS threshold and the length of its minimum-length PMOS, because the
       kit draws its length mismatch once a device.
     - serious
     - The converter's output PMOS is at twice minimum length and twice the width and its
       first NMOS at twice the area, behind a stronger preamp. Single-device runs at ss moved
       the pin by 0.74 ps for 2 nm of PMOS length (1.51 ps before) and 0.75 ps for 1σ of NMOS
       threshold (1.05 ps before). The gate's pull-ups stay at minimum length, because at
       0.26 µm the gate's first stage swung only 0.17 to 0.90 V at ss. The row is now judged at
       the gates' outputs, each loaded with 40 fF, and the buffer and converter spacing are
       printed for information.
     - ``divider`` bench, 20 samples at ss (``quadrature`` row); the fourth attempt in
       ``doc/attempts/quadrature.md``. The row is unmet and stands in ``signoff/pending``.
   * - M6
     - The last TSPC cell's ``mod3`` reached 1.58 V at ff while it floated, and no bench read
       device voltage outside the oscillator.
     - serious
     - Each TSPC cell's modulus output, and the retime's ``early`` and ``late``, are held high
       through the low half of their clock, which took ``mod1`` to ``mod3`` from 1.59 to
       1.31 V at tt. Every bench that runs a block records every thin-oxide device under its
       block instances and prints the largest gate-source, gate-drain and drain-source voltage
       with its device (``apafrac/stress.py``).
     - ``device_voltage_blocks_pump``, ``_mmd``, ``_divider`` and ``_gate`` rows at every corner;
       ``tests/test_stress.py`` (a deck with a known 1.40 V, missing and garbled lines fail).
       The MMD's other stack nodes are still over the limit (``signoff/pending``).
   * - M7
     - The first MMD cell counted right only through its timing. Its clock pairs ran in triode
       and master and slave conducted together for 28 to 39 % of the period, and its bench
       drove it from ideal sines without mismatch.
     - serious
     - The latch tails take their current through a replica of a clock device at the clock's
       common mode, with the clock 0.25 V lower into 16 µm pairs. The ``mmd`` bench drives the
       MMD from the real oscillator and divide-by-2, and the first cell runs in the divider
       bench's 20 mismatch samples at ss counting moduli 16, 21 and 22. The clock pairs are
       still in triode by 0.19 to 0.24 V at the worst peaks, because one clock pair drives both
       latches and both carry half the tail at every crossing.
     - ``mmd_counts`` at every corner; ``mmd_first_cell_mismatch`` at ss over 20 samples;
       ``mmd_clock_region`` in ``signoff/pending`` with its figures.
   * - M8
     - Power was 32.3 mW at tt against 35 mW. The Q dummy was a whole first MMD cell and
       converter, and each output converter's second side ran unused.
     - moderate
     - ck180 and ck270 come from the second side of the ck0 and ck90 converters. The Q dummy is
       cut to copies of the input stages that the I pair drives (the first cell's clock pair
       and the retime converter's preamp) with capacitors for what lies beyond them.
     - ``power`` row on the loop bench at tt.
   * - M13
     - ``make bench BLOCK=rtl`` failed, a bad run folder ended in a traceback, results landed
       under a doubled path, a missing kit was reported by ngspice only.
     - moderate
     - Every bench checks its corner, the kit and its run folder first, with a one-line error,
       and works in the folder it is given; a rerun clears its deck's old record and log.
     - ``tests/test_spice.py`` (``nokit``, unknown corner, unwritable and file run folders).
   * - M16
     - Over ten comparisons the correction of a 0.4 ns step grows only to about 60 ps, so a
       comparison in % of the step passes a gain of twice the model's.
     - serious
     - The lag less the model's unstepped lag and the step is fitted to a + b·k + g·c_k; the
       figure is \|g − 1\| in %. A correction too close to a straight line to measure g fails.
     - ``tests/test_loop.py``; ``model_agreement`` at tt, ss and ff.
   * - M17
     - 110 ns of the whole core costs 12 to 18 CPU-minutes, not 10.
     - serious
     - The transistor run holds ten comparisons after its PFD is released at about 36 ns; the
       MMD's first cell under mismatch waits for the divider bench (M7). In the sign-off run of
       commit d0bd6af it took 11.6 to 13.4 CPU-minutes a corner and the settling run 8.6 to 9.2,
       against about 15 and 3 (CPU from the kernel's record of each ngspice run). Three
       attempts at the settling run's cost are recorded in ``doc/attempts/settling_cpu.md``,
       and its share stays in ``signoff/pending`` (``loop_cpu_share``).
     - ``core_cpu_minutes`` of the loop bench; CPU table in the README.
   * - M19
     - The modulus signal runs from the last 2/3 cell to the first, so the cells read p over
       several ns. A p that changed about 1 ns after fdiv could be read half-changed (7 to 8
       read as 0 gives 16 for a cycle), and the ``mmd`` bench held p static.
     - serious
     - p is registered inside the MMD by four static flops on the fall of fdiv, after every
       cell has read its bit. A p given after one rising edge of fdiv sets the cycle that starts
       at the next. The logic's p must settle at the pins within 2.6 ns of the fdiv rise (ff)
       and hold 5.6 ns after it (ss). The loop bench, the settling run's fitted divider and the
       logic bench's plant take the same timing.
     - ``mmd`` bench with p static over 21 to 29 and 16, toggling 7 and 8 and following the
       MASH of FRAC 0.37, from early and late players (``mmd_counts``); ``tests/test_loop.py``
       and ``tests/test_settle.py`` (moduli read one edge late).

Review of the two-core sign-off
-------------------------------

The sign-off after the cut to two cores was read again with every node of the blocks' decks
saved. Rows N5, N6, N12 and the filter's part of N8 are covered below, N10 on the schematic,
and N2 and N3 are named with their fixes, which are not built yet. N1, N4, N7, N9, N11, N13
and N14 and the tank's part of N8 are not built yet either.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N2
     - The gain comparison passes a wrong oscillator gain: refitted from each run's recorded
       state, the model with the gain ×0.5 still gives g within 20 %.
     - serious
     - The prior placed at the model's own equilibrium lead, c_k from the charge table, and
       refits with the gain ×0.5 and ×2 in every run, the comparison undecided unless both
       fall outside 20 %. Not built yet.
     - ``step_error_pct``, which still rests on the unrefitted comparison (``model_agreement``).
   * - N3
     - The model compared with the transistor run is not the model behind the signed-off rows:
       c_k comes from a two-point pulse fit, the rows from the charge table.
     - serious
     - c_k from the same charge table at the run's trim, from the preset. Not built yet.
     - ``step_error_pct`` on the present two-point fit.
   * - N10
     - Bands centred for the three corners missed 6.3 GHz at ``ff_passive_wcs`` and 6.0 GHz at
       ``ss_passive_bcs``.
     - serious
     - Bank capacitors 11.7 % larger, XCF 3.5 % smaller, on the schematic. The extracted tank
       is not drawn yet.
     - ``crossing_vco_low`` and ``crossing_vco_high`` in ``make crossings``.
   * - N5
     - Dynamic nodes outside the oscillator floated beyond the rails: in the PFD ``lnext``
       1.53 V, ``lka`` 1.44 V and ``rss`` −0.29 V at ff, in the MMD ``mod1`` to ``mod3`` and
       the retime's ``xa`` and ``early``, and in every output gate the latch node ``hold``.
     - serious
     - The PFD's release flop and lock check are pass-gate latches with weak keepers, its
       precharge and latch nodes carry MIM capacitors and ``rss`` is held by an NMOS on
       ``upb``. The MMD's modulus outputs and retime nodes carry keepers. A static rework of
       the output gate kept its nodes within the rails but cut the enable's shortest pulse at
       ss to 24.5 % of a period, so it was taken back and ``hold`` floats again.
     - One row a bench at every corner: ``device_voltage_blocks_pump``, ``_mmd``,
       ``_divider`` and ``_gate``, each printing its device. The pump bench read 1.315, 1.288
       and 1.229 V at ff, tt and ss (schematic, development runs of commit dae6e60). The MMD's
       stack nodes and the converters' and gates' driven nodes still pass the limit and stand
       in ``signoff/pending`` with their figures.
   * - N6
     - The top varactor group saw 1.42 V at ff when vtune dipped to 0.05 V after loop close,
       and 1.33 V at the pump's low limit, where FAIL left the loop closed.
     - serious
     - A second low comparator cuts the pump's DN cascode and offset sink below about 0.23 V,
       so vctrl holds a floor there, and the sequencer holds ``preset`` in FAIL. The ``vco``
       bench reads the device voltage at the pump's output limits, measured from the pump's
       own operating point with DN and UP held, as well as over 0.25 to 0.75 V.
     - ``device_voltage`` at every corner (the worst of the window and the limits);
       ``tests/rtl/sequencer_fail_tb.sv``; the model bench's cold starts, whose lowest vtune
       and lock time it prints (``lock_time`` row).
   * - N8
     - (the filter's part) The loop filter's C1 units, 78.4 µm squares, exceeded the kit's
       largest MIM capacitor of 5,625 µm².
     - serious
     - C1 is eleven units of 74.75 µm square, 92.3 pF with the perimeter, sized by the filter's
       own rule (``apafrac/loopfilter.py``). The tank's part of N8 waits for the drawn tank.
     - ``tests/test_loopfilter.py`` (every ``cap_cmim`` in the circuits under the kit's largest);
       the planted fault ``model_filter_c1_decade`` follows the new line.
   * - N12
     - An ``mmd`` bench driving p from the old register would either fail or certify a timing
       the product would not have.
     - serious
     - The register is retimed with the MMD repairs (M19) and its timing window printed
       (``p_settle_by_ns``, ``p_hold_ns``). The flow's output-delay constraint on p waits for
       the flow.
     - ``mmd`` bench's toggling and MASH cases at every corner (``mmd_counts``).

Faults found after the sign-off
-------------------------------

Faults found in the design after the review of the two-core sign-off, one row each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A disable within 1 ps of the first flop's deciding phase gave runts and 7.8 % pulses at ss.
     - serious
     - A third synchroniser flop. Runts remain within 40 fs of that phase at ss.
     - ``glitch_free_disable_scan`` at every corner, listed as unmet.
