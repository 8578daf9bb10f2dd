# Quadrature spacing at ss

The row allows at most 3° of spacing error before any trim, worst of the 20-sample mismatch
run at ss. The `divider` bench judges the worst of two spacings: at the divide-by-2's buffer
outputs and at the four converter outputs that the PHY receives. Every figure below is from
that bench on the schematic, 20 fixed-seed samples at ss, worst and mean of the converter
spacing.

The buffer outputs alone reach 2.8° worst, from many similar offsets inside `div2_quad`
(with the divider's own mismatch switched off the error drops to 0.08°). Larger latch pairs,
larger buffer pairs and larger latch resistors each moved the 20-sample result very little.
The converters add their delay spread, about 0.8 to 1.5 ps (1σ) at ss, because an inverter
near its trip point is close to subthreshold at ss and 125 °C. Threshold and length mismatch
contribute about equally, and the kit's length mismatch (2 nm) does not shrink with width.

## Attempts

| # | Converter | Worst / mean (°) | Other figures |
|---|---|---|---|
| 0 | four inverting stages, two AC-coupled and self-biased, two DC-coupled | 15.5 / not recorded | delay about 255 ps at ss, one duty at 55.3 % |
| 1 | resistor-loaded NMOS pair (8 µm, 1.6 kΩ, 0.6 mA), one self-biased inverter stage, output inverter | 4.20 / 2.24 | delay 151 to 162 ps, duty 50.05 to 52.4 %, 4.9 mW for four at ss |
| 2 | two resistor-loaded pairs, then one self-biased inverter as the output | 5.12 / 2.40 | delay 106 ps, 6.2 mW for four at ss |
| 3 | attempt 2 with 16 µm pairs and a 6/12 µm output | 4.52 / 2.17 | buffer swing fell to 264 mV and the buffer spacing rose to 3.44° |

Attempt 1 is the design. Attempts 0 to 2 ran while the first MMD cell was being changed, and
ngspice draws mismatch in netlist order, so their draws differ from the final run. The bench
now places the converters ahead of the MMD so that an MMD edit no longer redraws them.

The sign-off run of commit 20d59f1 (`.ci/run` on a clean clone) read 4.83° worst and 2.79°
mean over the 20 samples, with the buffer outputs alone reaching 3.58° and the converter outputs
4.83°. Its draws differ from the runs above because the netlists around the divider changed
between them. The row stays unmet at 4.83°. What has not been tried: a converter whose switching point does
not rest on one inverter's threshold (a sense-amplifier latch clocked by the CML phase), and
a smaller spread in the divide-by-2 itself, which takes up most of the allowance.
