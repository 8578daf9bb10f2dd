# Crossings

Beyond the three sign-off corners, each block's shortest bench was run once at the crossings
that the specification's ranges allow. The `vco` bench also runs at the two passive crossings,
where the passives pull the band range one way and the transistors the other. `make crossings`
runs them all (scripts/crossings.py) and judges the rows below. It fails when a bench fails or
a row is missed, and a row whose figure is missing counts as missed. The corners are defined
in `apafrac/spice.py`.

| Crossing | Process | Supply | Temperature | Resistors, capacitors, bipolars |
|---|---|---|---|---|
| `ss_cold` | ss | 1.14 V | −40 °C | wcs |
| `ff_hot_low` | ff | 1.14 V | 125 °C | bcs |
| `ss_passive_bcs` | ss | 1.14 V | 125 °C | bcs |
| `ff_passive_wcs` | ff | 1.26 V | −40 °C | wcs |

| Row | Figure of the `vco` bench | Limit | Crossings |
|---|---|---|---|
| `crossing_vco_low` | band 15 at the lowest vtune the loop holds, `f_low_hold_ghz` | ≤ 6.0 GHz | `ss_passive_bcs`, `ff_passive_wcs` |
| `crossing_vco_high` | band 0 at the top of the lock window (0.75 V), `f_high_ghz` | ≥ 6.3 GHz | `ss_passive_bcs`, `ff_passive_wcs` |

The lowest vtune the loop holds is the higher of the pump's floor and the low tune_ok
threshold. Below that threshold tune_ok falls, which fails the calibration after loop close.
The bench reads both from its own DC sweeps of bias and pump at trim codes 0 and 31, and takes
the higher of the two codes' thresholds. Band 15's staircase ends with two steps at that vtune,
and the second is read.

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

### Band range

The `vco` bench was run by `scripts/crossings.py --bench vco` at both passive crossings,
schematic, one sample each, without mismatch, in development runs on commit 842ed4a with the
present `vco` bench: before with that commit's bank, after with the present one, in which every
bank capacitor is about 11.7 % larger and the fixed capacitor 3.5 % smaller.

| Figure | `ss_passive_bcs` before | `ss_passive_bcs` after | `ff_passive_wcs` before | `ff_passive_wcs` after | Limit |
|---|---|---|---|---|---|
| lowest vtune the loop holds (V) | 0.245 | 0.245 | 0.255 | 0.255 | |
| band 15 there (GHz) | **6.0185** | 5.9872 | 5.5994 | 5.5684 | ≤ 6.0 |
| band 0 at 0.75 V (GHz) | 6.6725 | 6.7190 | **6.2641** | 6.3127 | ≥ 6.3 |
| least band overlap (%) | 71.5 | 67.9 | 65.6 | 60.6 | ≥ 10 |
| largest band step (MHz) | 38.8 | 45.5 | 41.9 | 49.1 | |
| local Kvco against its mean (%) | −12.5 / +9.1 | −12.7 / +9.1 | **−27.2 / +17.4** | **−28.0 / +17.9** | ±14 |
| calibration reach margin (%) | 48.0 | 34.0 | **−1.9** | **−13.1** | ≥ 10 |
| largest thin-oxide voltage (V) | 1.174 | 1.175 | 1.295 | 1.297 | ≤ 1.32 |

At both crossings the lowest held vtune is set by the tune_ok threshold, at trim code 31. The
pump's floor in the same sweep lies lower, at 0.194 and 0.220 V. Beside the two crossing rows,
the limits are those of the sign-off corners, given for comparison.

The `startup` bench was run again at every crossing by `scripts/crossings.py --bench startup`
in a development run on commit 842ed4a with the present bank, schematic, one sample each,
without mismatch.

| Figure | `ss_cold` | `ff_hot_low` | `ss_passive_bcs` | `ff_passive_wcs` | Limit |
|---|---|---|---|---|---|
| loop gain, worst band | 3.73 | 2.99 | 2.67 | 4.46 | ≥ 2 |
| largest device voltage (V) | 1.167 | 1.176 | 1.170 | 1.296 | ≤ 1.32 |

The gate runs above were made with the earlier bank, so the bands they name are that bank's.

## Misses

- **The gate bench did not run at `ss_cold` and `ff_passive_wcs`.** Its operating point failed
  with a time step too small at the bandgap's npn (`xbias.xq1`). The bandgap's start-up sense
  npn now stays out of saturation, and `ff_passive_wcs` runs (second gate run above). At
  `ss_cold` gmin and source stepping still fail, also with ideal sources in place of the bias,
  and the transient operating point had not finished after an hour. This is listed as
  `crossing_gate_operating_point`.
- **Band 0 did not reach the top of the range at `ff_passive_wcs`, and band 15 did not reach
  the bottom at `ss_passive_bcs`.** Band 0 gave 6.2641 GHz at the top of the lock window, and
  band 15 gave 6.0185 GHz at 0.245 V, the lowest vtune the loop holds there, so outputs from
  3.000 to about 3.009 GHz could not be made. The passives move the whole range by 280 to
  360 MHz against the transistors, and the bank was sized for the three sign-off corners.
  Every bank capacitor is now about 11.7 % larger and the fixed capacitor 3.5 % smaller. Band 0
  reaches 6.3127 GHz and band 15 5.9872 GHz (Band range, above). This miss was listed as
  `crossing_vco_range`.
- **At `ff_passive_wcs` the lock window's Kvco is far from flat, and the calibration reach falls
  short.** Local Kvco lies −28.0 to +17.9 % from its mean, against ±14 % at the sign-off
  corners, and the reach margin is −13.1 % against at least 10 %. On every band Kvco dips
  between 0.5 and 0.55 V, where the low and top varactor groups hand over, to 140 MHz/V on
  band 15 against a mean of 194 MHz/V. At ff with bcs passives the same dip is −13.7 %, and we
  have not traced why wcs passives deepen it. The larger bank took the reach margin from
  −1.9 % to −13.1 %, because the largest step grew from 41.9 to 49.1 MHz. A target that the
  band search leaves far from its band's mid-tune may then rail vtune at this crossing. This
  is listed as `crossing_vco_gain`.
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
