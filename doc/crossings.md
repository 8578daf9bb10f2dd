# Crossings

Beyond the three sign-off corners, each block's shortest bench was run once at the crossings
that the specification's ranges allow. `make crossings` runs them (scripts/crossings.py); the
corners are defined in `apafrac/spice.py`.

| Crossing | Process | Supply | Temperature | Resistors, capacitors, bipolars |
|---|---|---|---|---|
| `ss_cold` | ss | 1.14 V | −40 °C | wcs |
| `ff_hot_low` | ff | 1.14 V | 125 °C | bcs |
| `ss_passive_bcs` | ss | 1.14 V | 125 °C | bcs |
| `ff_passive_wcs` | ff | 1.26 V | −40 °C | wcs |

## Results

Run by `make crossings` on the circuits and benches of commit aff2bd8, schematic, one sample
each, without mismatch.

| Bench | Figure | `ss_cold` | `ff_hot_low` | `ss_passive_bcs` | `ff_passive_wcs` | Limit |
|---|---|---|---|---|---|---|
| startup | loop gain, worst band | 3.80 | 3.02 | 2.71 | 4.52 | ≥ 2 |
| startup | largest device voltage (V) | 1.166 | 1.175 | 1.169 | 1.294 | ≤ 1.32 |
| pump | reference spur at 3 GHz (dBc) | −72.9 | −66.0 | −66.7 | −75.6 | ≤ −40 |
| pump | pump output range (V) | 0.123 to 0.957 | 0.232 to 0.931 | 0.223 to 0.929 | 0.130 to 1.030 | |
| pump | tune_ok thresholds (V) | 0.215, 0.927 | 0.233, 0.919 | **0.219**, 0.925 | 0.229, 1.020 | inside the range |
| divider | spacing error, no mismatch (°) | 0.14 | 0.09 | 0.07 | 0.33 | ≤ 3 |
| divider | least buffer swing (mV) | 379 | 360 | 314 | 401 | |
| divider | converter duty (%) | 51.1 | 50.3 | 51.0 | 49.9 to 50.0 | 50 ± 5 |
| mmd | count errors, moduli 21 to 29 and 16 | 0 | 0 | 0 | 0 | 0 |
| mmd | three-cell ripple (input periods) | 1.86 | 1.13 | 1.78 | 0.93 | < 2 |
| gate | shortest pulse (% of period) | **no result** | 49.3 | **36.3** | **no result** | ≥ 40 |

The tune_ok strings were changed after that run. The pump bench was then run again at each
crossing with `python3 benches/pump.py --corner CROSSING`, on the schematic of commit fab58c9,
which holds the new strings and the bandgap's new start-up path, one sample each, without
mismatch. The output range and the spur did not move. The margin is the
distance of each threshold inside the range, and it must be at least 15 mV.

| Figure | `ss_cold` | `ff_hot_low` | `ss_passive_bcs` | `ff_passive_wcs` |
|---|---|---|---|---|
| pump output range (V) | 0.123 to 0.957 | 0.232 to 0.931 | 0.223 to 0.929 | 0.130 to 1.030 |
| tune_ok thresholds (V) | 0.239, 0.909 | 0.258, 0.901 | 0.243, 0.907 | 0.255, 1.001 |
| margin, low and high (mV) | 116, 48 | 26, 30 | 20, 22 | 125, 29 |
| reference spur at 3 GHz (dBc) | −72.9 | −66.0 | −66.7 | −75.6 |

The gate bench was changed after the `make crossings` run so that it clocks the gate at the
fastest clock the loop runs. It was then run at each crossing with
`python3 benches/gate.py --corner CROSSING --run build/gate_helper/CROSSING`, on the schematic
of commit a175022, one sample each, without mismatch. The band is the one the band search takes
for 3.15 GHz, vtune is set for 3.148 GHz, and the band step event goes to the next slower band
and back. Both clocks are measured in the bench's own run. The shortest pulse must be at least
40 %.

| Figure | `ss_cold` | `ff_hot_low` | `ss_passive_bcs` | `ff_passive_wcs` |
|---|---|---|---|---|
| band, and the band of the step | no result | 3, 4 | 8, 9 | 0, 1 |
| vtune (V) | | 0.548 | 0.441 | 0.750 |
| clock at the band and at the step (GHz) | | 3.148, 3.127 | 3.148, 3.131 | 3.133, 3.112 |
| shortest pulse (% of period) | | 49.3 | 46.5 | 49.3 |

At `ff_passive_wcs` band 0 reaches only 3.133 GHz at the top of the lock window (a VCO at
6.27 GHz), so the bench takes that point, the fastest the oscillator gives there. At `ss_cold`
the operating point of the first survey run failed its gmin and source stepping, and its
transient operating point had not finished after 74 minutes, when the run was stopped.

## Misses

- **The gate bench did not run at `ss_cold` and `ff_passive_wcs`.** Its operating point failed
  with a time step too small at the bandgap's npn (`xbias.xq1`). The bandgap's start-up sense
  npn now stays out of saturation, and `ff_passive_wcs` runs (second gate run above). At
  `ss_cold` gmin and source stepping still fail, also with ideal sources in place of the bias,
  and the transient operating point had not finished after an hour. This is listed as
  `crossing_gate_operating_point`.
- **Band 0 does not reach the top of the range at `ff_passive_wcs`.** At the top of the lock
  window it gives a 3.133 GHz output, a VCO at 6.27 GHz, as the gate bench's band survey read
  it. The vco bench was not run at this crossing. This is listed as `crossing_vco_range`.
- **The gate's shortest pulse was 36.3 % at `ss_passive_bcs`.** The bench clocked the gate from
  band 0 at the top of the lock window, which at this crossing is 3.31 GHz, above the 3.15 GHz
  that the loop ever runs. The short pulses were the ordinary high pulses of the converter
  output, not enable events. The bench now surveys every band at mid-window in a short run of
  the same chain, takes the band nearest 3.15 GHz as the band search would, and sets vtune for
  3.148 GHz from a second short run of that band. Its own run fails if it clocks the gate above
  3.15 GHz. In the gate run above, `ss_passive_bcs` clocks band 8 at 3.148 GHz and gives
  46.5 %. This miss was listed as `crossing_gate_duty`.
- **The low tune_ok threshold (0.219 V) lay 4 mV below the pump's low limit (0.223 V) at
  `ss_passive_bcs`.** A VCO held at its low limit could then leave tune_ok high, and the high
  threshold was only 4 mV inside the range at the same crossing. The strings now set the
  thresholds at 0.5·vmid and 0.795·vdd instead of 0.45·vmid and 0.81·vdd. In the second run
  above every threshold lies at least 20 mV inside the range. This miss was listed as
  `crossing_tune_threshold`.
