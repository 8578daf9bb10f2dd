# Quadrature spacing at ss

The row allows at most 3° of spacing error before any trim, worst of the 20-sample mismatch
run at ss. The `divider` bench now judges the spacing of the rising edges at the output gates'
outputs, which are the PHY's clock pins, each loaded with 40 fF. It prints the spacing at the
divide-by-2's buffer outputs and at the converter outputs for information. Attempts 0 to 3
were judged on the worst of the buffer and converter spacings, before the gates were in the
bench. Every figure below is from that bench on the schematic, 20 fixed-seed samples at ss,
worst and mean of the judged spacing.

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
| 4 | attempt 1 with a 1.0 kΩ preamp, the first inverters at twice the area and the output PMOS at 8/0.26 µm, both sides used; judged at the pins | 11.44 / 6.09 | converters 2.91 / 1.91, buffers 4.10 / 1.81, delay 167 to 177 ps, pin duty 47.9 to 54.1 % |

Attempt 4 is the design. Attempts 0 to 2 ran while the first MMD cell was being changed, and
ngspice draws mismatch in netlist order, so their draws differ from the final run. The bench
now places the converters ahead of the MMD so that an MMD edit no longer redraws them.

The sign-off run of commit 20d59f1 (`.ci/run` on a clean clone) read 4.83° worst and 2.79°
mean over the 20 samples, with the buffer outputs alone reaching 3.58° and the converter outputs
4.83°. Its draws differ from the runs above because the netlists around the divider changed
between them, and the row stayed unmet. What had not been tried then: a converter whose switching point does
not rest on one inverter's threshold (a sense-amplifier latch clocked by the CML phase), and
a smaller spread in the divide-by-2 itself, which takes up most of the allowance.

## Attempt 4

Attempt 4 moved the converter's sensitive devices to larger or longer ones and took ck180 and
ck270 from the second side of the ck0 and ck90 converters, so two converters serve the four
pins. Before the mismatch run, each change was checked by shifting one device at a time in
the divider deck at ss without mismatch, run to 20 ns: a length 2 nm longer (the kit's length
mismatch), or a threshold one sigma higher for the device's area. The table gives the shift
of that phase's rising edge at its pin, with the converter at its attempt 1 sizes and at its
attempt 4 sizes, and the gate at minimum-length pull-ups in both (development runs of the
divider deck at commit fdf471c, schematic).

| Device shifted | Attempt 1 sizes (ps) | Attempt 4 sizes (ps) |
|---|---|---|
| converter output PMOS, length | +1.51 (4/0.13 µm) | +0.74 (8/0.26 µm) |
| converter first NMOS, threshold | +1.05 (6 µm, 4.4 mV) | +0.75 (12 µm, 3.1 mV) |
| converter first NMOS, length | −0.16 | −0.21 |
| converter first PMOS, length | +0.21 | +0.22 |
| converter output NMOS, length | +0.02 | −0.03 |
| converter preamp input, threshold 3.8 mV | +0.09 | +0.18 |
| gate, ck input pull-up (cka), length | −0.40 | −0.40 |
| gate, ckp pull-up, length | +1.09 | +1.09 |
| gate, NAND pull-up, length | −0.18 | −0.18 |
| gate, pin pull-up (q), length | +0.96 | +0.96 |

The converter changes did what was intended: the root sum of the converter's terms fell from
about 1.9 ps to 1.1 ps for each pin, and the 20-sample converter spacing reads 2.91° worst
against 4.20° for attempt 1, from other draws. The gates now dominate. Their two minimum-length pull-ups on the
rising path (ckp and q) add about 1 ps each, and the gates' small input NMOS and NAND stack add
threshold terms that these runs did not isolate. The 20-sample run at ss (development run of
commit 2aba636, schematic) read 11.44° worst and 6.09° mean at the pins, with 17 of the 20
samples over 3°.

Two gate sizings with longer pull-ups were tried in the same deck and dropped:

- Every clock-path and output pull-up at 0.26 µm with twice the width. At ss the ck input
  stage could not drive the fourfold gate area of the ckp pull-up, cka swung only 0.17 to
  0.90 V and the pins stopped.
- The ckp and q pull-ups at 16/0.26 µm, the input stage at 4/8 µm, the NAND at 4 µm with an
  8 µm pull-up. The pins ran, 56 ps later, and the ckp and q terms fell to +0.67 and +0.65 ps,
  but cka no longer reached the supply (1.07 V at ss), so the ck input pull-up's term rose to
  −1.37 ps and the gate's sum did not improve.

What has not been tried: fewer stages between the converter and the pin, for example the AND
taken from the converter output with the latch closed by the converter's other side, so that
only one PMOS lies on the pin's rising path, and a smaller spread in the divide-by-2, whose
buffers alone reached 4.10° in this run. The row stays unmet.

After the 20-sample run the static rework of the output gate, which attempt 4 ran with, was
taken back because it cut the enable's shortest pulse at ss to 24.5 % of a period. The gate
of attempts 0 to 3 is in place with attempt 4's converter. With them the sign-off run of
commit fcc8fe9 read 11.98° worst and 7.18° mean at the pins over the 20 samples at ss, with the
converter outputs at 3.35° worst and the buffers at 4.15° (schematic). The row stays unmet.
