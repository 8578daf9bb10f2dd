# apafrac

apafrac is a fractional-N clock PLL for the clock and strobe timing of a DRAM interface PHY in
IHP SG13G2 at 1.2 V. An NMOS cross-coupled LC oscillator runs at 6.0 to 6.3 GHz and a CML
divide-by-2 gives the PHY quadrature clocks at 3.0 to 3.15 GHz. The loop compares the 3 GHz
I clock, divided by a multi-modulus divider that a third-order MASH swings over 21 to 29, with a
125 MHz reference, and closes at about 1.5 MHz.

The loop holds its bandwidth over bands and corners with a per-band pump trim. The pump current
is a bandgap voltage over rppd, the same resistor as the filter's R1. The varactors sit in three
groups biased at different gate voltages, and an amplitude loop holds the swing near 0.8 V peak.
A constant offset sink of Icp/8 keeps every comparison on the UP-first side of the PFD, and the
divider output is retimed by the 3 GHz clock.

```
 ref ──► PFD ──► pump ──► loop filter ──vtune──► vco_tank + coil ──► div2_quad ──► out_gate ──► ck0/90/180/270
 125M    ▲ lock_ok  ▲ trim[4:0], preset      band[3:0] ▲                │ I 3.0-3.15 GHz
         │          │ tune_ok                          │                ▼
         └── fdiv ◄─┴── retime ◄── 3 x tspc23 ◄── cml23 (2/3)  ◄────────┘   N = 16..31
                      p[3:0] ◄── MASH 1-1-1 (fdiv clock) ◄── lock_detect (ref clock)
 vco_amp: peak detector on the tank sets the tail     bias: bandgap currents, vmid, varactor biases
```

## Results

Every figure below comes from the schematic (no block is drawn yet). The loop figures come from
the loop bench, `make loop`, which runs two decks at a corner because the whole loop on PSP
transistors for 3 µs would take hours (see `doc/design_notes.md`):

- the settling run: bias, PFD, pump and filter on transistors, the oscillator and dividers
  behavioural and fitted to the transistor oscillator at that corner, the MASH and lock
  detector in Icarus through d_cosim, 2.5 µs from a preset band, vtune and trim with a 0.4 ns
  phase error;
- the transistor run: every block of the loop on transistors with the same logic, ten
  reference cycles started in lock, checking that each divider cycle counts its modulus and
  that the filter corrects with the right sign.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Frequency error, last µs of the settling run (ppm) | −4.56 | −3.94 | −4.63 | ±10 | loop bench, settling run (schematic, fitted oscillator and dividers) |
| Lock flag held over the last µs of the settling run | 1 | 1 | 1 | 1 | loop bench, settling run |
| Divider cycles counted wrong in ten transistor cycles | 1 of 9 | 9 of 9 | 1 of 9 | 0 | loop bench, transistor run (schematic) |
| Sign of the filter's correction | right | undecided | undecided | right | loop bench, transistor run (schematic) |
| Supply power of the core, output phases running (mW) | 14.26 | 10.85 (outputs stopped) | 17.50 | 35 at tt | loop bench, transistor run (schematic) |
| Lowest frequency, band 15 (GHz) | 5.719 | 5.567 | 5.843 | ≤ 6.0 | vco bench (schematic) |
| Highest frequency, band 0 (GHz) | 6.593 | 6.483 | 6.658 | ≥ 6.3 | vco bench (schematic) |
| Least band overlap (%) | 62.6 | 61.2 | 62.8 | ≥ 10 | vco bench (schematic) |
| Kvco, band 8, 0.25 to 0.95 V (MHz/V) | 222 | 218 | 218 | | vco bench (schematic) |
| Local Kvco over bands 0, 8, 15 in 50 mV steps (MHz/V) | 139–306 | 87–318 | 154–294 | | vco bench (schematic) |
| Largest thin-oxide voltage, start-up included (V) | 1.235 | 1.173 | 1.311 | ≤ 1.32 | vco bench (schematic) |
| Start-up loop gain, worst band, at −40 / 125 °C | 4.38 / 2.71 | 3.71 / 2.30 | 5.16 / 3.20 | ≥ 2 | startup bench (schematic) |

Every figure in the table is from the `signoff run` of `.ci/run` on this revision, whose benches
are the scripts above (`make loop`, `make bench BLOCK=vco`, `make bench BLOCK=startup` run the
same code by hand). The correction sign is undecided where the transistor run's mean phase
error stayed under 0.1 ns (ff) or the divider gave too few edges (ss).

The divider count errors of the transistor run come from the MMD's first cell at tt and ff and
from the divide-by-2's output swing at ss, where the MMD and the output phases stop (see
`doc/design_notes.md`), so the lock flag on transistors is still open. Rows that are not met
or not built yet are listed, with their reasons, in `signoff/pending`.

![Lock transient](doc/lock_transient_tt.png)

The lock transient above is the settling run of `make loop CORNER=typical` (schematic, with
the oscillator and dividers fitted at typical), drawn by `make plot`. The lag of fdiv behind
the reference takes one of several values in each cycle because the MASH moves the modulus.

## Getting started

A fresh machine with the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45 and Icarus Verilog 13 needs
the Python packages, then runs the loop at a corner:

```
python3 -m pip install -r requirements.txt
make loop CORNER=typical
```

The unit tests of the measurements, the logic (in Icarus) and the loop filter run with:

```
make test
```

Other targets: `make bench BLOCK=vco CORNER=slow` sweeps every band at a corner, `make bench
BLOCK=startup CORNER=fast` gives the start-up loop gain, and `make plot` draws the lock transient
of the last `make loop` run.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification in
`signoff/apafrac.toml` against the locked limits in `signoff/apafrac.limits.toml`. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list. `.ci/run` installs the Python packages, runs `make test`, prints the pending list
and runs `signoff run` on each configuration.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the levels `mmd`, `pll_loop`, `pll_core` |
| `rtl/` | `mash111.sv`, `lock_detect.sv` |
| `benches/` | the signoff benches (`vco.py`, `startup.py`, `loop.py`) and block decks |
| `apafrac/` | deck runner, measurements, oscillator and loop-filter helpers, MASH model |
| `tests/` | pytest tests and the Icarus testbenches |
| `doc/` | design review, design notes, plots |
