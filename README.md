# apafrac

apafrac is a fractional-N clock PLL for the clock and strobe timing of a DRAM interface PHY in
IHP SG13G2 at 1.2 V. An NMOS cross-coupled LC oscillator runs at 6.0 to 6.3 GHz and a CML
divide-by-2 gives the PHY quadrature clocks at 3.0 to 3.15 GHz. The loop compares the 3 GHz
I clock, divided by a multi-modulus divider that a third-order MASH swings over 21 to 29, with a
125 MHz reference. The loop bandwidth after trim is 1.21 to 1.62 MHz over bands and corners
(loop model on the schematic's block fits, sign-off run of commit 7e7dd5a).

The loop holds its bandwidth over bands and corners with a per-band pump trim. The pump current
is a bandgap voltage over rppd, the same resistor as the filter's R1. The varactors sit in three
groups biased at fixed shares of vdd, so the local Kvco stays within −13.7 to +9.0 % of its mean
over the 0.25 to 0.75 V lock window (vco bench, schematic, sign-off run of commit 7e7dd5a).
An amplitude loop holds the swing at 0.74 to 0.79 V peak at tt (vco bench, schematic, sign-off run of commit d0bd6af). The trim table is indexed by the band that
the target takes at typical, worked out from NINT and FRAC.
A constant offset sink of Icp/8 keeps every comparison on the UP-first side of the PFD, and the
divider output is retimed by the 3 GHz clock. A second low comparator in the pump holds vctrl
on a floor near 0.23 V, so vtune never takes a varactor past 1.32 V. The MMD takes p into a
register of four static flops on the fall of fdiv, after every 2/3 cell has read its bit, so a
p given after one rising edge of fdiv sets the cycle that starts at the next.

```
 ref ──► PFD ──► pump ──► loop filter ──vtune──► vco_tank + coil ──► div2_quad ──► out_gate ──► ck0/90/180/270
 125M    ▲ lock_ok  ▲ trim[4:0], preset      band[3:0] ▲                │ I 3.0-3.15 GHz
         │          │ tune_ok                          │                ▼
         └── fdiv ◄─┴── retime ◄── 3 x tspc23 ◄── cml23 (2/3)  ◄────────┘   N = 16..31
                      p[3:0] ◄── pll_logic: regs, sequencer, MASH 1-1-1, band counter, trim, lock, LOR
 vco_amp: peak detector on the tank sets the tail     bias: bandgap currents, vmid, varactor biases
```

## Results

Every figure below is from the sign-off run of commit 7e7dd5a, and the runs of commits 855b125
(tests only changed), 73d57c2 and 907022d (documents only changed) gave every figure the same
(`.ci/run` on a clean clone, CI time below). Each comes from the schematic, or from the model on the schematic's
block fits, as the table's last column says: no block is drawn or extracted yet. Model rows
are the numba loop model with block fits that the model bench measures at that corner. The loop bench runs two
kinds of deck at a corner, because the whole loop on PSP transistors for microseconds would take
hours:

- the settling run: bias, PFD, pump and filter on transistors, `pll_logic` in Icarus through
  d_cosim, and the oscillator, divide-by-2 and MMD fitted at that corner. The clock cycles are
  counted on an analog node from the chosen band's tuning curve (its vtune staircase, moved
  onto one oscillator run held at the preset vtune from its own operating point), fdiv is a smooth function of
  that count against the cycle starts that the logic's modulus gives, and no 3 GHz edge is an
  event. It runs 4 µs from loop close at the transistor run's ratio and preset, with fdiv
  placed 0.4 ns late. Its fitted divider takes p a cycle late, as the MMD's register does. A
  run that stops on a time step too small is run again with the next of three sets of
  tolerances (`settle_tries`);
- the transistor run: the whole core on transistors with the same logic, started in lock at
  the preset (its ratio puts the target on the band's curve at the preset vtune, with the trim
  the logic's table gives it), paused at the PFD's reset release and placed there from its own
  record, with fdiv 0.4 ns late of the pump fit's equilibrium lag for three comparisons and
  0.4 ns early for seven, checking every divider count, the sign of the correction both ways
  and the gain of the correction against the model. Its clock at the release is the I clock
  over the 16 ns before the PFD reset falls. The bench's logic wrapper starts the MASH on
  reset release and takes the MMD's ready flag one fdiv cycle after it rises instead of
  through the synchroniser, so the PFD is released a few tens of ns into the run. The MMD powers up on a supply of its own over the first 0.5 ns, because with its
  flops and latches powered the core's operating point did not converge.

The model that the loop bench compares with its runs takes the chosen band's curve, the pump,
filter and pin fits, and the charge per comparison of PFD, pump and filter driven at two fixed
leads. On the settling run it is compared on the phase step's response, in % of the step. On
the transistor run the lag less the model's unstepped lag and the step is fitted to
a + b·k + g·c_k, with c_k the model's own correction, and the figure is |g − 1|.

| Row | tt | ss | ff | Limit | Bench | From |
|---|---|---|---|---|---|---|
| Frequency error after settling (ppm) | −0.95 | −6.66 | −2.12 | ±10 | loop, settling run | schematic |
| Lock flag held, no lost edge, transistor checks right | 1 | 1 | 1 | 1 | loop | schematic |
| Transistor run's clock at the release against its target (ppm) | +65 | +86 | +49 | ±300 | loop, transistor run | schematic |
| Divider cycles counted wrong on transistors | 0 | 0 | 0 | 0 | loop, transistor run | schematic |
| Sign of the correction on transistors | right | right | right | right | loop, transistor run | schematic |
| Model against the loop's runs, worse of the two (%) | 14.32 | 4.97 | 4.98 | ≤ 20 | loop and model | model against schematic |
| Supply power, output phases running (mW) | 31.84 | 26.59 | 38.29 | ≤ 35 at tt | loop, transistor run | schematic |
| Lowest frequency, band 15 (GHz) | 5.777 | 5.630 | 5.895 | ≤ 6.0 | vco | schematic |
| Highest frequency, band 0 (GHz) | 6.525 | 6.416 | 6.590 | ≥ 6.3 | vco | schematic |
| Least band overlap (%) | 64.7 | 62.0 | 67.1 | ≥ 10 | vco | schematic |
| Local Kvco over the lock window, against its mean (%) | −10.5 / +7.3 | −10.3 / +7.0 | −13.7 / +9.0 | ±14 | vco | schematic |
| Calibration reach margin (%) | 18.6 | 12.9 | 20.5 | ≥ 10 | vco | schematic |
| Largest thin-oxide voltage, oscillator, lock window and pump limits (V) | 1.234 | 1.171 | 1.299 | ≤ 1.32 | vco | schematic |
| Start-up loop gain, worst band, −40 / 125 °C | 4.39 / 2.73 | 3.73 / 2.33 | 5.09 / 3.20 | ≥ 2 | startup | schematic |
| Bandwidth after trim, least and greatest (MHz) | 1.29 / 1.55 | 1.41 / 1.62 | 1.21 / 1.47 | 0.975 to 2.025 | model | model on the schematic's block fits |
| Peaking (dB) | 1.34 | 1.24 | 1.58 | ≤ 2 | model | model on the schematic's block fits |
| Lock time from cold start, worst of 4 targets and 32 phases (µs) | 14.98 | 15.28 | 14.05 | ≤ 20 | model | model on the schematic's block fits |
| Fractional spur, stretch (dBc) | −60.0 | −53.8 | −59.5 | ≤ −50 | model | model on the schematic's block fits |
| Reference spur at 3 GHz (dBc) | −70.7 | −73.5 | −68.3 | ≤ −40 | pump | schematic |
| Quadrature spacing error at the clock pins, worst of 20 samples (°) |  | 15.72 |  | ≤ 3 | divider | schematic |
| Shortest output pulse, enable, band step and loss of reference (% of period) | 49.1 | 45.3 | 48.2 | ≥ 40 | gate | schematic |
| Shortest output pulse, disable stepped over a period (% of period) | 49.3 | 35.2 | 48.2 | ≥ 40 | gate | schematic |
| MMD cycles counted wrong, p static, toggling and MASH | 0 | 0 | 1 | 0 | mmd | schematic |
| Largest thin-oxide voltage, PFD and pump in lock (V) | 1.288 | 1.229 | 1.315 | ≤ 1.32 | pump | schematic |
| Largest thin-oxide voltage, MMD (V) | 1.508 | 1.478 | 1.532 | ≤ 1.32 | mmd | schematic |
| Largest thin-oxide voltage, divider chain, worst of 20 samples (V) |  | 1.356 |  | ≤ 1.32 | divider | schematic |
| Largest thin-oxide voltage, whole core in the gate bench (V) | 1.479 | 1.349 | 1.527 | ≤ 1.32 | gate | schematic |

The settling run met the model within 2.22, 4.97 and 2.14 % of the step at tt, ss and ff, and the
transistor run's fitted gain lay 14.3, 0.7 and 5.0 % from the model's (|g − 1|). The transistor run's
clock sat +25, +44 and +14 ppm from the band's curve. The specification states power at tt, and ss and ff
draw 26.6 and 38.3 mW (loop bench, schematic, same run). The MMD draws 8.63, 6.74 and 10.95 mW at tt, ss and ff
(mmd bench, schematic, same run).

The output gates' disable is stepped over a period of ck0 on the clock path and every change of
pulse count is bisected to under 0.1 ps (46, 57 and 44 disables at tt, ss and ff). At ss a disable
close to a deciding phase of the synchroniser still gives a 35.2 % pulse, and this row stands
with its attempts in `doc/attempts/gate_disable.md` (gate bench, schematic, same run).

The model's pump now delivers its charge from a table over leads of 0.3 to 1.7 ns, measured at
the trim table's end codes. The table bows by about 0.5 fC, which lifts the fractional spur
at tt from −74.2 dBc with a linear pump to −53.1 dBc (loop model on the schematic's block
fits, development runs in the design notes; the sign-off run above reads −60.0 dBc at tt). Its rounds scatter by 1.5 to 2.7 fC, so part
of that bow may be the order of the leads rather than the pump (design notes, Loop model).

The logic bench (cocotb on Verilator around the model) ran its 18 cases with no failure. One of
them, the far DN-first start, is a listed miss that is expected to fail: since the MMD
registers p, the logic's release never comes within 0.53 ns before the first fdiv edge. Loss
of reference closed the gate and dropped the flag within 0.534 µs, and the Icarus reset test
found no unknown output (logic bench, model, same run).

The loop is locked on transistors at tt, ss and ff in the sense of the lock rows: the settling
run settles and holds the lock flag, and the transistor run starts within 300 ppm of its
target, counts every cycle right and corrects with the right sign both ways. The MMD counts
every modulus right at tt and ss with p static, toggling and following the MASH, but at ff
the first counted cycle after the warm-up ran with the warm-up's modulus (24 for 21), which is
not traced yet and stands on the pending list. The
quadrature row, judged at the clock pins, is unmet after four recorded attempts
(`doc/attempts/quadrature.md`), and the gate's disable at ss after twenty-two
(`doc/attempts/gate_disable.md`). The MMD's stack nodes and the output path's driven nodes
still pass 1.32 V, and the jitter rows and the logic's flow are not built yet. Every such row stands with its reason in
`signoff/pending`, which `.ci/run` prints. The crossings beyond the three corners are in
`doc/crossings.md`.

![Lock transient](doc/lock_transient_tt.png)

The lock transient above is the settling run at tt of the sign-off run of commit d0bd6af (schematic, with the
oscillator and dividers fitted at typical), drawn by `scripts/plot_lock.py`. The lag of fdiv
behind the reference takes one of several values in each cycle because the MASH moves the
modulus.

## Getting started

A machine with the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2`, ngspice 45, Icarus Verilog 13 and
Verilator 5 needs the Python packages. The unit tests and a short bench come first:

```
python3 -m pip install -r requirements.txt
make test
make bench BLOCK=divider CORNER=typical
```

`make test` runs the tests of the measurements, the model, the logic (in Icarus) and the loop
filter in under a minute (39 s in the sign-off run of commit 7e7dd5a). The divider bench at
typical is one transient of the oscillator, divide-by-2, MMD and output path to the end of
its quadrature window, about two CPU-minutes (its 20 samples at ss took 60.7 CPU-minutes in
the sign-off run of commit 7e7dd5a, schematic). Every bench checks its corner, the kit and
its run folder before any deck runs, and a bad one ends it with a one-line message.

The loop bench is the long one. At one corner it used 38.4 to 40.5 CPU-minutes in the sign-off
run of commit 7e7dd5a (22 to 25 in that of d0bd6af), because its settling and transistor runs go
side by side on two cores. The gate bench follows at 17.2 to 24.6, most of it the disable scan.

| Target | What it runs |
|---|---|
| `make test` | the unit tests |
| `make bench BLOCK=divider CORNER=fast` | one bench at a corner: `vco`, `startup`, `pump`, `divider`, `mmd`, `gate`, `model`, or `rtl` (the logic bench, which has no corners) |
| `make loop CORNER=slow` | the loop bench at a corner: block fits, settling run, transistor run |
| `make crossings` | the shortest bench of each block at the four crossings of `doc/crossings.md`, and the `vco` bench at the two passive crossings, judged by the rows `crossing_vco_low` and `crossing_vco_high`; it fails on a failed bench or a missed row |
| `make plot` | the lock transient of the last `make loop` run at that corner, under `build/` |
| `make clean` | removes `build/` |

| Variable | Default | Use |
|---|---|---|
| `CORNER` | `typical` | `typical`, `slow` or `fast` (or `tt`, `ss`, `ff`) |
| `RUN` | `build/run` | run folders: a bench works in `RUN/BLOCK/CORNER`, the logic bench in `RUN/rtl` |
| `APAFRAC_JOBS` | 2 | most oscillator and fit runs a bench runs side by side, one ngspice thread each |
| `JOBS` | 2 | benches that `make crossings` runs at once |

## Sign-off

The project needs the `signoff` command, which judges every row of the specification in
`signoff/apafrac.toml` against the locked limits in `signoff/apafrac.limits.toml`. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list. `.ci/run` installs the Python packages, runs `make test`, prints the pending list,
runs `signoff run` on each configuration and prints its own wall and CPU time.

The sign-off run of commit 7e7dd5a, `.ci/run` with an empty HOME in a clean clone beside the
project's shared folder on this host (8 cores of an AMD EPYC, as /proc/cpuinfo names it), ended
SIGNOFF OPEN with every failure on the pending list, and passed the lock check. The run of
commit 7c41902 before it ended SIGNOFF FAIL: the pump bench's held-DN run at tt stopped on a
time step too small and the gate bench at ss ran past its 20 minutes, both mended in 7e7dd5a.
The run of fcc8fe9 ended SIGNOFF FAIL on mmd_counts at ff, which is listed since, and those of
d0bd6af, ada5fa6 and 7f0a1cc ended SIGNOFF OPEN. The run of commit 855b125, which changed only
tests, was made in a clean clone under /tmp with an empty HOME on the same host, with nothing
else running: it ended SIGNOFF OPEN with every figure as in the run of 7e7dd5a, and its lock
check was not applicable there, because no shared folder lies beside that clone. It took
2,888 s and 292.4 CPU-minutes, and the run of commit 73d57c2 (documents only changed) 2,419 s
and 244.0. The latest run, of commit 907022d (documents only changed since 73d57c2), was made
the same way on the same host with nothing else running. It ended SIGNOFF OPEN with every
figure as before, faults 3 of 3, and `make test` gave 626 passed and 1 xfailed. It took
2,980 s (50 minutes) on 8 cores and 296.1 CPU-minutes by bash `times`, a fifth more than the
run of 73d57c2; the benches and their figures were the same, so the difference lies in the
host. That is over the 170 allowed with everything built. A 2-core machine would need at
least 148 minutes, over the 120 allowed. Earlier runs are listed below for their CPU.

| Commit | Wall time | CPU-minutes (bash `times`: user + system) | Spec check | Faults |
|---|---|---|---|---|
| 907022d | 2,980 s | 296.1 (294.2 + 1.8) | 2,603 s | 337 s |
| 73d57c2 | 2,419 s | 244.0 (242.5 + 1.5) | 2,137 s | 248 s |
| 855b125 | 2,888 s | 292.4 (290.6 + 1.8) | 2,564 s | 284 s |
| 7e7dd5a | 3,332 s | 336.9 (334.9 + 2.0) | 2,965 s | 324 s |
| 7c41902 | 3,600 s | 324.7 (322.7 + 2.0) | 3,174 s | 381 s |
| fcc8fe9 | 2,735 s | 256.0 (254.5 + 1.5) | 2,433 s | 262 s |
| d0bd6af | 1,269 s | 113.3 (112.2 + 1.1) | 1,060 s | 186 s |
| ada5fa6 | 1,287 s | 116.6 (115.5 + 1.1) | 1,068 s | 195 s |
| 7f0a1cc | 1,352 s | 121.1 (120.0 + 1.1) | 1,136 s | 192 s |
| d716759 | 1,624 s | 150.5 (149.4 + 1.1) | 1,274 s | 320 s |
| e346c4e | 1,540 s | 148.4 (147.2 + 1.2) | 1,217 s | 294 s |
| e3c72c1 | 1,330 s | 123.8 (122.9 + 0.9) | 1,007 s | 301 s |

The run of 7e7dd5a took 56 minutes on 8 cores against the aim of 30 (in its last 12 minutes a
divider run of five cores shared the host), and 336.9 CPU-minutes
against the 155 that this revision may use of the architecture's 170. That is over both, and over the 170 of the whole design, which `ci_cpu_budget` in `signoff/pending` records. On a 2-core
machine it would take at least 168 minutes, more than the 120 allowed. Most of the growth since
d0bd6af is the `mmd` bench on the real oscillator and divide-by-2 at every corner (14.3 to
18.5 CPU-minutes a corner against the architecture's 3, `mmd_cpu_share` in `signoff/pending`),
the divider's 20 samples with the whole output path on transistors (about 182 CPU-seconds a
sample in this run, against 26) and, since fcc8fe9, the gate bench's disable scan (17.2 to 24.6
CPU-minutes a corner for the whole bench, against 2.7 to 2.9 before). The loop bench's share
stays in `loop_cpu_share`.

Since d716759 the model bench reads four single-bit bands and a check band instead of fourteen
one-point bands, its charge tables settle over seven comparisons instead of ten, and its
power-up tank runs are 14 ns instead of 20 ns. The transistor run has the logic's inputs as
their pin loads and its held outputs through resistors instead of kit buffers.

The benches' own CPU figures (`cpu_s`, gathered by `scripts/cpu_table.py`) give the split by
bench and corner in CPU-minutes for the run of commit 7e7dd5a.

| Part | Bench | Corner | Runs | CPU-minutes |
|---|---|---|---|---|
| spec | divider | ss | 20 | 60.7 |
| spec | gate | ff | 1 | 17.2 |
| spec | gate | ss | 1 | 24.6 |
| spec | gate | tt | 1 | 17.4 |
| spec | loop | ff | 1 | 40.5 |
| spec | loop | ss | 1 | 38.4 |
| spec | loop | tt | 1 | 38.9 |
| spec | mmd | ff | 1 | 18.5 |
| spec | mmd | ss | 1 | 14.3 |
| spec | mmd | tt | 1 | 17.0 |
| spec | model | ff | 1 | 4.6 |
| spec | model | ss | 1 | 4.1 |
| spec | model | tt | 1 | 4.2 |
| spec | pump | ff | 1 | 2.4 |
| spec | pump | ss | 1 | 2.2 |
| spec | pump | tt | 1 | 2.3 |
| spec | rtl | tt | 1 | 0.7 |
| spec | startup | ff | 2 | 0.2 |
| spec | startup | ss | 2 | 0.2 |
| spec | startup | tt | 2 | 0.2 |
| spec | vco | ff | 1 | 4.9 |
| spec | vco | ss | 1 | 4.3 |
| spec | vco | tt | 1 | 4.5 |
| faults/logic_lock_before_close/run | rtl | tt | 1 | 0.7 |
| faults/model_filter_c1_decade/run | model | ff | 1 | 3.7 |
| faults/model_filter_c1_decade/run | model | ss | 1 | 4.2 |
| faults/model_filter_c1_decade/run | model | tt | 1 | 4.1 |
| faults/tank_tail_short/run | startup | ff | 2 | 0.2 |
| faults/tank_tail_short/run | startup | ss | 2 | 0.2 |
| faults/tank_tail_short/run | startup | tt | 2 | 0.2 |
| spec | all | | | 322.1 |
| faults/logic_lock_before_close/run | all | | | 0.7 |
| faults/model_filter_c1_decade/run | all | | | 11.9 |
| faults/tank_tail_short/run | all | | | 0.6 |
| all | all | | | 335.4 |

Within the loop bench the settling run took 15.2, 14.6 and 16.1 CPU-minutes at tt, ss and ff
against the architecture's aim of about 3, since its step is capped at 100 ps, and the
transistor run 20.4, 20.6 and 20.8 with the MMD's register and keepers and the output path's
converters and gates (sign-off run of commit 7e7dd5a). These are each ngspice process's own CPU
(`wait4`), since ngspice's analysis time is wall-clock time. The settling run's attempts are
in `doc/attempts/settling_cpu.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the levels `mmd`, `pll_loop`, `pll_core` |
| `rtl/` | the loop logic, one module a file, with `pll_logic` on top; `trim_table.svh` is generated by `scripts/trim_table.py` |
| `benches/` | the sign-off benches and block decks |
| `apafrac/` | deck runner, measurements, oscillator decks, block fits, the numba loop model, MASH model |
| `tests/` | pytest tests, Icarus testbenches, the cocotb bench, planted faults |
| `doc/` | design review, design notes, crossings, attempts |
