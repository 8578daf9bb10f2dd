# Design notes

Each entry is a failure met while building the design, with its cause and the fix.

## Oscillator and bias

- **Top varactor group could not hold Kvco at vtune 0.95 V.** Its gate needs about 1.45 V, above
  vdd. With the gate bias at vdd the ff gate-source voltage reached 1.37 V (schematic, development
  runs of commit 1ad03e8). We bias it at 0.96·vdd from a divider and accept a lower Kvco at the
  top of the range.
- **Bandgap found a false operating point.** Both core nodes sat at 0.43 V with the bipolars off
  (schematic, development runs of commit 1ad03e8). The start-up device was released by any core
  current. A third npn now senses the collector current of Q1 and releases the start-up only then.
- **Full tail current too low at ss (loop gain 1.83).** The long tail device was close to triode
  and the pair ran at low gm/Id (schematic, development runs of commit 1ad03e8). Fixed with a
  wider pair (now 144 µm) and a short 32:1 mirror.
- **Swing overshot at start-up.** The amplitude loop went through three mirrors, then a 1 pF
  filter on the tail gate added a pole of about 0.5 ns while the swing grows by e in about 0.1 ns
  at ff and −40 °C, so devices saw 1.41 V. The rectifier now sinks from the tail reference
  directly and the filter is gone. The whole-run maximum is 1.311 V at ff (schematic, development
  runs of commit 1ad03e8).
- **Worst device was the top varactor, not the pair.** Its gate carries vvar2 plus about 0.34 V
  of coupled swing. Halving the coupling capacitors cut that to about 0.3 V (schematic,
  development runs of commit 1ad03e8).
- **Real divider load pulled the bands down about 0.35 GHz.** The divider input adds about 36 fF
  per side (schematic, development runs of commit 1ad03e8). The fixed capacitor was reduced to
  re-centre the bands.
- **vmid moved ±95 mV for a 30 µA load.** The buffer now has a 100 µA tail and a wider pair
  (±38 mV, schematic, development runs of commit 1ad03e8).
- **Kvco falls at the top of vtune** (−27 % at tt, −53 % at ss in the last 50 mV, schematic,
  development runs of commit 1ad03e8). Body effect holds the top group's transition near 0.6 V and
  raising its bias breaks the 1.32 V limit. The lock window was then cut to 0.25 to 0.75 V
  (below), which closed this entry in the development runs of commit eb7cdf9. The sign-off run of
  commit 51037b1 met the Kvco flatness rows over that window at tt, ss and ff (vco bench,
  schematic).
- **A small kick is not small.** The operating point is solved with the 20 mV kick held, so the
  coil carries about 6 mA through its series resistance at t = 0. The start-up time is therefore
  optimistic; the peak device voltage was the same with a 2 mV kick (schematic, development runs
  of commit 1ad03e8).

- **The bench read gate-bias settling as Kvco.** The varactor gate nodes settled in 1.2 to 2 ns,
  and 2 ns vtune steps counted that settling as tuning gain. Most of the 28 to 66 MHz spread of
  bank steps came from it; settled, the old bank stepped 38 to 59 MHz at tt (schematic,
  development runs of commit eb7cdf9). The gate nodes now settle in about 1 ns, each vtune point
  dwells 3 ns, every band starts settled at mid-window, and the first fine point is held for two
  steps.
- **The top group cannot hold Kvco above about 0.8 V at ss.** Its bias is at most 0.96·vdd
  (1.09 V at ss), and its Kvco falls to 73 % of peak by 0.8 to 0.85 V. The lock window is now
  0.25 to 0.75 V with vmid at 0.5 V, and local Kvco stays within −11 to +7 % of the window mean
  at every corner (schematic, development runs of commit eb7cdf9; the sign-off run of commit
  d74cf11 read −13.2 to +8.4 %).
- **A first window of 0.25 to 0.8 V missed at ss** (flatness −16 %, reach margin 9 %, schematic,
  development runs of commit eb7cdf9). The narrower window needed smaller bank steps (LSB 15 %
  smaller) and 7 % more varactor.
- **Fixed lower biases against a vdd-tracking top group** gave a −18 % dip at ff and a bump at
  ss (schematic, development runs of commit eb7cdf9). Every group bias is now a share of vdd from
  one string, so the groups move together.
- **Decoupling the group biases needs megohms**, which rppd would make millimetres long. One long
  PMOS in triode per group gives them, with 8 pF at each tank pin (corners 1.2 to 4.1 kHz). A
  pulse after enable, timed by rppd and cap_cmim, shorts the biases to the string; it ends 0.43
  to 0.68 µs after enable and the biases are within 0.5 % by 0.23 to 0.38 µs at tt, ss, ff and
  slow-cold, inside the bias wait (schematic, development runs of commit 7a58d33).
- **The first fast-start pulse lasted 0.71 to 2.17 µs over corners** and ended inside the first
  search window at ss (schematic, development runs of commit 7a58d33). It was timed by long PMOS;
  the RC timing above tracks far less.
- **vvar0 sat 1.3 % high at ss.** The pseudo-resistor's PMOS switch leaked 0.23 nA from its vdd
  well through 35 MΩ (schematic, development runs of commit 7a58d33). Each well now sits on its
  own tap.
- **vvar2 sat 0.7 % low at tt and ff** from gate tunnelling through 24 µm² of pseudo-resistor
  gate at 1.15 V (schematic, development runs of commit 7a58d33). The gate now sits on a tap and
  the device is one short unit.
- **Two runs sharing a folder failed with "Unknown model type".** The deck runner rewrote
  `.spiceinit` while another ngspice was starting there. It now writes the file whole by rename
  and only when it changes, and every bench run has its own folder.
- **Gate-to-bulk overstates a depleted varactor's oxide stress.** In depletion the gate-to-bulk
  voltage divides between the oxide and the depletion layer, so the oxide sees that voltage less
  the surface potential. In inversion the surface is tied to the channel at vtune, so gate to
  source is what the oxide sees, and that is what `max_device_v` counts. The bench prints
  `varactor_gate_bulk_v` beside it for information.

- **The whole core ran 310 ppm above its oscillator curve at tt.** The estimated divider loads
  were not the cause. With the real first MMD cell and retime converter on I, their dummies on
  Q and the four output converters in place of the estimated capacitors, band 3 at tt read only
  6.6 to 8.7 ppm higher (oscillator deck at vtune 0.25, 0.5 and 0.75 V, schematic, development
  runs of commit ec0d5f4), while every oscillator run took 2.4 times as long and the `vco` bench
  11.5 CPU-minutes at tt instead of 5. We kept the estimated capacitors, because the sign-off's
  CPU budget cannot carry that cost for under 9 ppm. The output gates and pins behind the
  converters moved the band by a further 0.05 ppm.
- The offset came from `rshunt=1e10` in the deck of the whole core. It puts 10 GΩ on every
  node, and the varactor group biases, which reach their string through megohm pseudo-resistors,
  sat 0.9 % low (vvar0 0.5729 V against 0.5782 V at tt). Without the shunt the core, held with
  the PFD in reset and vtune on the preset, ran +8.6 ppm from the oscillator deck with the real
  loads on band 8 at tt and −25.9 ppm at ss (`benches/core_offset.py`, schematic, 30 ns). At ff
  its operating point did not converge without a shunt, and with 100 GΩ it ran +21.8 ppm. With
  10 GΩ and the estimated loads it ran +310, +547 and +127 ppm at tt, ss and ff. The loop bench's
  transistor deck now sets 100 GΩ.
- **The whole core sat 125 ppm above the loop bench's curve at ss.** That curve was the chosen
  band's vtune staircase, read 1.8 to 3.0 ns after each 50 mV step, while the core holds vtune
  from its own operating point. On band 3 each step still lacked 40 to 69 ppm of its settling
  in that window at tt, ss and ff (against 9 ns steps). The varactor group biases sit on 8 pF
  behind megohm pseudo-resistors, so over a staircase they drift off their DC values. At
  0.5 V on the staircase at tt, vvar0 sat 3.0 mV high and vvar2 6.2 mV low against an
  oscillator run held at 0.5 V from its own operating point, and 9 ns steps read 55 ppm above
  such a held run at tt and 7 ppm below it at ss. At the core's vtune the staircase read
  66 ppm under a held run at ss, 55 ppm over it at tt and 11 ppm over it at ff.
- The loop bench now moves the staircase onto one run held at the preset vtune from its own
  operating point and read from 18 to 30 ns, as the core is read, for about 15 CPU-seconds
  more. At ss the curve moved up 65 ppm, the core sat +58.7 ppm from it and the transistor
  run started 133 ppm from its target (loop bench at ss, schematic, development runs of commit
  f64d65d, 28.1 CPU-minutes). The settling run met the model within 6.2 % of the step there,
  against 3.2 % in the sign-off run of commit 5c11ab3. In the sign-off run of commit 9a293a9
  the core sat +39, +59 and +14 ppm from the moved curve at tt, ss and ff, the curve had moved
  −51, +65 and −6 ppm, and the transistor runs started +92, +113 and +61 ppm from their
  targets. Held with the PFD in reset on band 3 (`benches/core_offset.py`, same commit), the core
  ran +31.5 and +12.3 ppm from the moved curve at ss and tt with 100 GΩ, and −26.9 ppm at ss
  without the shunt, so about 58 ppm at ss is still the shunt's.
- The `vco` bench takes its Kvco rows from the same staircases. Between 0.45 and 0.5 V on band
  3 the staircase's slope was 2.8 % above that of two held runs at tt and 0.1 % below at ss
  (schematic, same commit). That bench is unchanged.

- **The bands did not cover 6.0 to 6.3 GHz at the passive crossings.** At `ff_passive_wcs`
  band 0 reached 6.2641 GHz at the top of the lock window. At `ss_passive_bcs` band 15 gave
  6.0185 GHz at 0.245 V, the lowest vtune the loop holds there, so outputs from 3.000 to about
  3.009 GHz could not be made. Passives at the corner opposite the transistors move the whole
  range by 280 to 360 MHz, and the bank had been centred for the three sign-off corners, so
  over both crossings together it covered only 6.019 to 6.264 GHz (`vco` bench, schematic,
  development run on commit 842ed4a with the present bench).
- The `vco` bench now reads band 15 at the lowest vtune the loop holds, which is the higher of
  the pump's floor and the low tune_ok threshold. At both passive crossings the threshold sets
  it (0.245 and 0.255 V), 51 and 35 mV above the floor that the same sweep gives.
- We widened the bank and moved the centre. Every bank capacitor is 11.6 to 11.8 % larger in
  area (sides of XCB0 to XCB3 4.07, 5.62, 7.83 and 11.02 µm, from 3.85, 5.32, 7.41 and
  10.43 µm), XCF is 3.5 % smaller in area (13.46 µm from 13.7 µm), and the switches are
  unchanged.
  Band 15 now gives 5.9872 GHz at `ss_passive_bcs` and band 0 6.3127 GHz at `ff_passive_wcs`.
  At the sign-off corners (`vco` bench, schematic, development runs on commit 842ed4a with
  the present bench, before with that commit's bank and after with the present one):

  | Figure | tt before | tt after | ss before | ss after | ff before | ff after | Limit |
  |---|---|---|---|---|---|---|---|
  | band 15 at 0.25 V (GHz) | 5.809 | 5.777 | 5.663 | 5.630 | 5.925 | 5.895 | ≤ 6.0 |
  | band 0 at 0.75 V (GHz) | 6.477 | 6.525 | 6.365 | 6.416 | 6.546 | 6.590 | ≥ 6.3 |
  | least band overlap (%) | 69.0 | 64.7 | 66.8 | 62.0 | 71.2 | 67.1 | ≥ 10 |
  | largest band step (MHz) | 41.0 | 48.0 | 44.0 | 51.5 | 37.2 | 43.5 | |
  | local Kvco against its mean (%) | −9.7 / +6.4 | −10.5 / +7.3 | −9.1 / +6.7 | −10.3 / +7.0 | −13.2 / +8.4 | −13.7 / +9.0 | ±14 |
  | calibration reach margin (%) | 33.3 | 18.6 | 27.6 | 12.9 | 34.4 | 20.5 | ≥ 10 |
  | largest thin-oxide voltage (V) | 1.232 | 1.234 | 1.169 | 1.171 | 1.297 | 1.299 | ≤ 1.32 |

  The start-up loop gain at the worst band is 4.39 / 2.73, 3.73 / 2.33 and 5.09 / 3.20 at
  −40 / 125 °C at tt, ss and ff (`startup` bench, schematic, development runs on commit 842ed4a with the present bank).
- The calibration reach at ss bounds the bank. Each percent of bank area cost about 1.2 points
  of it, because the largest step, band 0's at ss where the capacitors are at wcs, grows with
  the bank while the least Kvco, at band 15, falls. A bank 18 % larger in area with XCF at
  13.36 µm left 5.5 % at ss (largest step 55.4 MHz, least Kvco 183 MHz/V), under the 10 % the
  row needs. A bank 13.4 to 13.7 % larger with XCF at 13.44 µm met every row, but with 10.7 %
  at ss and a Kvco flatness of −13.97 % at ff, while the crossings cleared their limits by 21
  and 17 MHz. The present
  sizing leaves both crossings about 13 MHz past their limits for 2.2 points more reach and
  0.3 points more flatness (`vco` bench, schematic, development runs on commit
  842ed4a with each bank).
- Band 8 at mid-window, where the divider bench measures the quadrature, moved by 34 to
  81 ppm. The mmd bench's held points, which put the I clock near 3.148 GHz, would have clocked
  the MMD at about 3.161 and 3.171 GHz at tt and ss by the `vco` bench's curves, above the
  bench's 3.16 GHz limit. They were chosen again by the gate bench's survey of the same chain,
  which gave the old points back on the earlier tank. On the new points the MMD ran at 3.1483,
  3.1472 and 3.1489 GHz at tt, ss and ff and drew 8.63, 6.74 and 10.95 mW, its worst device saw
  1.508, 1.478 and 1.532 V, and at ff the first counted cycle again counted 24 for 21, as in
  the sign-off run of commit fcc8fe9 (`mmd` bench, schematic, development runs on commit 842ed4a
  with the present bank).
- At `ff_passive_wcs` Kvco dips 28.0 % under its mean between 0.5 and 0.55 V and the reach
  margin is −13.1 %, against −27.2 % and −1.9 % with the earlier bank. That stands as a miss
  of the crossing (doc/crossings.md).

## Phase detector, pump and filter

- **Icp 15 % high.** The NMOS DAC units sat at 0.65 V drain against a 0.31 V reference diode.
  A cascode from vmid holds the DAC drains near the reference (now +7/−4 %, schematic, development
  runs of commit 1ad03e8).
- **DN current moved 15 to 30 % over vctrl.** Plain sinks have low output resistance even at
  4 µm. DN and the offset sink are now cascoded (flat to about 2 %, schematic, development runs of
  commit 1ad03e8).
- **UP lost 25 to 35 % of its charge in the filter bench.** The UP source's drain capacitance
  must follow the ripple on the 1.85 pF C2. A shorter source halved the loss. About 11 % is still
  lost near lock (schematic, development runs of commit 1ad03e8), so the loop bench uses trim code
  10 for the nominal charge.
- **Dump node drooped 0.12 V.** Buffer tails of Icp/2 and a 1 pF dump capacitor could not hold
  it (schematic, development runs of commit 1ad03e8). The dump capacitor is now 4 pF.
- **lock_ok missed a 0.5 ns feedback lead at ss.** DN's clock-to-Q of 0.39 ns let DN rise only
  0.1 ns before ref (schematic, development runs of commit 1ad03e8). The DN latch is now closed
  through a delay cell on ref.
- **Floating PMOS mirror gate with the pump disabled** gave a singular matrix at ff. A pull-up
  now holds it.

- **The first PFD cost 146 transistors** in kit flip-flops and delay cells, the largest block
  of the loop run. It was redrawn as two TSPC flip-flops with a NAND reset and C2MOS lock_ok
  stages, 66 transistors.
- **Output skew of 50 ps between up and upb.** upb had one more, small, inverter. A larger
  inverter and a cross-coupled pair on each output pair bring it under 15 ps at ss (schematic,
  development runs of commit 71b5c9c).
- **False UP pulses with ref parked high at ff, 125 °C and 1.14 V.** The dynamic node leaked up
  within 1 µs (schematic, development runs of commit 71b5c9c). A weak keeper switched by ref holds
  it.
- **lock_ok read DN too late**, so a 0.4 ns lead gave a half level at ss (schematic, development
  runs of commit 71b5c9c). The lock stage now reads DN two gates earlier.

- **A release of the PFD reset could split a comparison.** Released just after a rising edge of
  ref, the UP flop missed that edge while DN took the next fb edge, so the loop started about
  7 ns DN-first. The PFD now retimes `rst` to a falling edge of ref through its own static flop.
  Released at eight points of the ref cycle with fb 0.4 ns late and early, the first UP−DN width
  matched the third pair within 2 ps at tt, ss and ff (`benches/pfd_stress.sp`, schematic,
  development runs of commit e60525b).
- **The offset sink was the loudest device in the pump** (5.4 pA/√Hz at 100 kHz at ss). It now has
  its own PMOS copy at 2·Icp into 16 long units, the sink being one more unit (1.8 pA/√Hz at
  100 kHz, schematic, development runs of commit e60525b). Degenerating it with rppd, while
  leaving headroom for vctrl at 0.2 V, added more noise than it removed.
- **The tune_ok thresholds lay outside the pump's range at ss and ff** with trim code 31. They are
  now 0.81·vdd and 0.45·vmid, inside the range where UP and DN keep 90 % of their current at
  every corner (schematic, development runs of commit e60525b), and they enclose the 0.25 to 0.75
  V lock window.
- **Moving vmid to 0.5 V cost the DAC 8 % at code 31.** The cascode gated from vmid was widened
  from 20 µm to 60 µm (schematic, development runs of commit e60525b).
- **The low tune_ok threshold lay 4 mV below the pump's range at the `ss_passive_bcs` crossing**
  (0.219 V against 0.223 V, `make crossings` run of commit aff2bd8), and the high one was only 4
  to 14 mV inside the range at ss, ff and three crossings. At ss with bcs resistors the bottom of
  the range rises 9 mV over ss while the low threshold falls 12 mV. The strings now give 0.5·vmid
  and 0.795·vdd with the same string currents. The pump bench leaves at least 20 mV inside the
  range on both sides at tt, ss, ff and the four crossings (schematic, pump bench runs of commit
  fab58c9). The low threshold now reads 0.253 to 0.258 V everywhere except
  `ss_cold` and `ss_passive_bcs`, a few mV above the bottom of the 0.25 to 0.75 V lock window.
  The model at tt gave the same bandwidth, peaking, lock time and fractional spur with either
  string.
- **The pump bench took 5.6 CPU-minutes at tt and 4.0 at ss**, 4.1 of them at tt in a 200-cycle
  lock run (37,267 time points) and 1.0 in a 40-cycle probe. The offset sink pulled vctrl about
  60 mV under vmid while the PFD was held in reset, and the filter took some 20 cycles to
  recover, so each run spent its first 20 to 40 cycles settling. The lock deck now holds the
  preset until the PFD reset lets go, as the sequencer does, and releases both at 10 ns instead
  of 18 ns. The probe runs 16 cycles and takes its charge over the last 8, and the lock run
  runs 56 cycles with the spur window over the last 32. The range sweeps, the oscillator run,
  the thresholds and the arithmetic of the spur are unchanged.
- We checked the window on the records. In the 200-cycle run at tt without the preset, a
  32-cycle window read the spur at −70.52 dBc after 24 cycles and −70.57 dBc after 40, against
  −70.57 dBc for the bench's 160 cycles after 40. In an 80-cycle run of the lock deck with the
  preset, every window of 16 to 48 cycles that opened 24 or more cycles after the first
  comparison read −70.56 to −70.59 dBc. A 250 ps maximum step saved only 7 % of that run's
  time and moved the net charge a cycle by 2 fC, so the step stays at 100 ps.
- The bench before and after, at tt and ss (schematic, pump bench of commits cac5351 and b076f6b,
  one ngspice process, CPU by /usr/bin/time):

  | Figure | tt before | tt after | ss before | ss after |
  |---|---|---|---|---|
  | `ref_spur_dbc` | −70.566 | −70.562 | −73.434 | −73.433 |
  | `ref_spur_vco_dbc` | −64.545 | −64.542 | −67.413 | −67.412 |
  | `tune_low_v` less `pump_out_low_v` (mV) | 89.1 | 89.1 | 41.5 | 41.5 |
  | `pump_out_high_v` less `tune_high_v` (mV) | 47.5 | 47.5 | 31.5 | 31.5 |
  | `kvco_mhz_v` | 228.29 | 228.29 | 232.84 | 232.84 |
  | `lead_source_ns` | 1.0793 | 1.0793 | 1.0655 | 1.0652 |
  | `net_charge_fc` | −1.05 | −1.09 | −0.72 | −0.84 |
  | `vctrl_v` | 0.4961 | 0.4990 | 0.4967 | 0.4985 |
  | `icp_delivered_ua` | 100.8 | 100.3 | 93.1 | 91.3 |
  | CPU (minutes) | 5.6 | 1.7 | 4.0 | 1.4 |

  The spur moved by under 0.01 dB and the thresholds' margins not at all. vctrl sits closer to
  vmid because the preset holds it there until the release. `icp_delivered_ua` is an
  information figure from the probe's charge, which after 8 cycles still differs by about
  0.1 fC from that after 20, so it moved by 0.5 % at tt and 2 % at ss. After the change the
  lock run takes 10,604 time points at tt and the probe 3,241. At ff, run only after the change,
  the bench read −68.14 dBc in 1.9 CPU-minutes (−68.1 dBc in the sign-off run of commit
  d74cf11).

- **PFD nodes beyond the rails.** With every thin-oxide node recorded in the pump bench's lock
  run, the PFD reached 1.645 V drain-source at ff (1.482 V at tt). The causes and fixes were:
  - `rss` at −0.29 V. UP and DN falling together left the reset NAND's stack node floating
    after a channel-charge kick. An NMOS on `upb` now holds `rss` whenever UP is low, with a
    matching dummy on `dnb`.
  - The release flop's clocked-inverter stacks (−0.38 V) and the lock check's `lnext` (1.54 V),
    `lka` (1.44 V) and `dheld` (−0.13 V). These are now pass-gate latches with weak keepers that
    are always on, with 3 to 6 fF MIM capacitors on the latch nodes.
  - `upa` and `dna` at 1.47 V, kicked by the `clr` gate while isolated, and `upre`/`dnre` at
    −0.20 and +1.39 V from the keeper's and precharge device's charge at ref edges. They now
    carry 6 fF MIM capacitors, the short keeper device is the one on ref, and `clr` falls
    slowly, so the clear device's charge drains to vss.
  - `rd1` at 1.377 V, coupled from the fast rise of `rstn` through the long delay PMOS. The
    delay is now a minimum PMOS charging 5.1 fF.
  - `fdiv` overshot to 1.324 V from its kit buffer. A 6 fF capacitor on `fb` takes it down and
    brings the input's load near ref's.

  After the change `block_device_v` reads 1.315, 1.288 and 1.229 V at ff, tt and ss (pump
  bench, schematic, development runs of commit dae6e60). Every device within 10 mV of the
  limit at ff has a gate on `ref`, `fdiv` or `rst`, which the bench's kit buffers overshoot to
  1.31 to 1.32 V by themselves. The reset pulse is 0.40, 0.57 and 0.86 ns at ff, tt and ss, and
  the spur moved by under 0.1 dB.
- **The lock check's threshold moved to 0.25 to 0.5 ns with the static latches.** The extra
  inverter, the latch capacitor and the keeper fight delayed it. A wider DN copy and pass gate,
  the first latch closing on a delayed ref, a weaker keeper with a low trip point and no
  capacitor on `dheld` bring the smallest feedback lead that clears `lock_ok` to 0.125, 0.15
  and 0.175 ns at ff, tt and ss (same runs).
- **The dead-zone deck read a negative lead slope.** `benches/pfd_deadzone.sp` fitted its lead
  slope from the first cycle, which starts from the PFD's DC state. It now fits from the second.
- **vtune dipped to 0.05 V after loop close.** The top varactor group then saw 1.42 V at ff.
  A second low comparator in the pump now cuts the DN cascode and the offset sink when vctrl
  falls under about 0.23 V, so vctrl holds a floor there, and the sequencer holds `preset` in
  FAIL. The `vco` bench reads the device voltage at the pump's output limits as well as over
  the lock window: at ff 1.279 V at the top limit (vtune 1.253 V, band 15) and 1.297 V in the
  window (vco bench, schematic, development run of commit 83cb597). The model's cold starts
  at tt then dipped no lower than vctrl 0.218 V and vtune 0.224 V and locked in 14.98 µs
  (model bench, model on the schematic's block fits, same commit).
- **Under the floor a free output with DN held has no operating point but leakage's.** The
  pump fit now finds the floor from DC sweeps of a held vctrl, where the held pull falls under
  1 % of its value at vmid, and the model's DN and sink tables take their first point at or
  over the floor for every point under it, because a straight line from a cut-off reading
  weakened the pull just above the floor.

## Dividers and output gate

The divide-by-2 is a master and a slave CML latch that see only each other and their own
buffers. I (ip, in) is the master latch through one CML buffer and Q (qp, qn) the slave latch
through another, so Q lags I by 90°. The Q buffer carries a dummy of the feedback divider's load
(a first MMD cell and a retime converter), which is placed a level above in `pll_loop` beside
the real ones.

Each CML to CMOS converter is a resistor-loaded NMOS pair that takes both input sides, then one
AC-coupled, self-biased inverter on each side, joined by weak cross-coupled inverters, and an
output inverter. out follows inp. The B side repeats the A side with its output unused, so both
sides of the cross-coupled stage are loaded alike. The pair's gain is set by resistors, which
match far better than the inverter stages it replaced. The earlier chain of four inverters took
255 ps at ss, and its delay moved by 6 ps from one converter to the next under mismatch
(schematic, development runs of commit f77ad5d).

- **First divider load was 690 Ω and RC-limited.** The rppd squares were miscounted; the load is
  now 340 Ω.
- **Tailless latches stuck in a symmetric state at ss**, with a hold-loop gain of about 1
  (schematic, development runs of commit 71b5c9c). The latches have tails again.
- **Divider swing collapsed at 6.3 GHz and ss** with 16 µm devices at 60 µA/µm (schematic,
  development runs of commit 71b5c9c). Now 24 µm and 1.5 mA per latch.
- **The CML to CMOS converter had gain below 1 at 3 GHz at ss.** Its trip point sat near
  threshold (schematic, development runs of commit 71b5c9c). The input stage is now 3 µm/6 µm.
- **modin raced the TSPC evaluation** and produced false modout pulses. An output inverter makes
  the next cell clock on Q1 rising, and cell 1 now clocks on Q1 falling.
- **The three-cell ripple (630 to 820 ps at ss) sat at two input periods.** Faster cells bring it
  to 570 ps (schematic, development runs of commit 71b5c9c), and the retime takes two flops.
- **The first MMD cell loaded the divider with 61 fF per side.** It is now AC-coupled (27 fF,
  schematic, development runs of commit 71b5c9c).
- **The MMD drops every p0 swallow at ff with a 3.0 GHz input.** At ff modin reaches the first
  cell about 170 ps after the edge that moves it, inside the 167 ps window. An even delay on
  modin mended ff and broke ss at 3.15 GHz. Two skewed inverters that delay only its falling
  edge give no error at ff and 3.0 GHz or at ss and 3.15 GHz on the bench's source model, with
  only 26 ps of margin at ss (schematic, development runs of commits 71b5c9c and dd55a27).
- **With the real div2_quad at tt and 3.075 GHz every odd modulus divides by N+1.** The first
  cell swallows twice. Its clock from the real divider swings about ±0.24 V differential, well
  below the ±0.4 V of the bench's source model, and its latch phases probably overlap. The loop
  bench's transistor run showed it as one wrong cycle in nine (schematic, development runs of
  commit dd55a27). The sign-off run of commit 20d59f1 closed this entry: its transistor runs at tt
  and ss counted every divider cycle right, and ff, which gave no count there, counted right in
  the sign-off run of commit 51037b1.
- **The output gate's shortest pulse was 40.9 % at ss.** The dynamic second flop's output floated
  at 0.2 to 0.4 V while ck was low, the latch pull-up barely conducted, and the hold level rose
  only at the next ck edge. The flops are now static master-slave latches, and the latch drives
  the AND directly. The gate bench gives 46.1 % at ss (schematic, development runs of commit
  7028138), where the shortest pulses are the ordinary low pulses of the converter's duty, not
  enable events.
- **The gate never opened at ss** when the converter gave only 0.2 to 0.96 V (schematic,
  development runs of commit 7028138), because its inverter chain at a fanout of about 3 stopped
  swinging by the second stage. The input is one 2u/4u inverter and the chain runs at a fanout of
  about 2.
- **The second flop raced the latch.** With both on ck and its inverse, the synchronised enable
  could reach the latch just after ck rose. The flops now open one and two inverters after the
  latch clock.
- **Dynamic flops passed a runt at ss.** A sample taken near an edge of en was left at mid-supply
  on a floating node. Static flops with clocked feedback, weaker than their input stage so that
  writes near a clock edge still land, replaced them.
- **The synchroniser has little time to resolve at ss.** At 3.15 GHz a period is about six stage
  delays. An earlier version gave one 21.4 % pulse (schematic, development runs of commit 7028138)
  when an enable edge landed at 0.1 of a ck90 period and both flops stayed undecided in turn.
- **A disable near the first flop's deciding phase gave runts at ss.** With two flops, a
  disable within about 1 ps of the end of the first master's open phase left m1 near
  mid-supply. The first slave then changed half a cycle late, the second master had reached only
  about 0.8 V when it shut, and s2 was still rising when ckp shut the latch, so `hold` stayed
  near 0.8 V and the next pulse at q started late. The events run's disables, 20 ps apart, read
  46.0 % at ss, and the disable scan found a runt (gate bench at ss, schematic, development run
  of commit 23b08b0). A third flop, a copy of the first, now lies between them, so a late
  sample has a period more to settle before it reaches the latch. The gate alone at ss (ideal
  clock at 3.148 GHz with 30 ps edges, 40 fF) gave pulses under 40 % out to 1.24 ps either side
  of the deciding phase with two flops, and out to 39 fs with three. In the gate bench the three
  flops read 49.31, 0 and 48.24 % in the disable scan at tt, ss and ff, where the ss runt lay
  within 4 fs of a deciding phase, and 49.16, 45.28 and 48.20 % in the events run (schematic,
  development runs of commit 842ed4a with the third flop). The sign-off run of commit 7e7dd5a
  read 49.31, 35.24 and 48.24 % in the scan. The four gates draw 0.24 mW more at tt. The
  quadrature at the pins read 15.72° worst and 7.59° mean of 20 samples at ss in that run,
  against 12.00° and 7.18° for the same samples with two flops. The same three-flop gate with
  its second flop placed after the AND in the netlist gave 13.10° and 7.28°, so most of that
  move is the mismatch draws that ngspice takes in netlist order (divider bench, schematic,
  development runs of commit 7e7dd5a). The miss
  stays listed with its attempts in `doc/attempts/gate_disable.md`.
- **The synchroniser's flops write slowly at ss.** Even with a clean input a master can reach
  only 0.5 to 0.8 V in its open phase at ss and finish in the next, because ckd follows ckb by
  about 60 ps and both edges take about 80 ps. A disable therefore takes two periods a flop
  (s1, s2 and s3 move 0.61, 1.25 and 1.90 ns after en falls), and a late sample travels the
  chain as a slow level rather than resolving in one stage. Faster flops and a divided clock
  step once a period but bring s3 to the latch too late at ss (gate alone, schematic,
  development runs of commit 794912c; attempts 8 to 18 in `doc/attempts/gate_disable.md`).
  A first stage on a divided clock left the window at ss where it was (gate alone, schematic,
  development runs of commit 9bdeaa6; attempts 19 to 22 there).

- **At ss the divider chain stops in the whole core.** With the MMD and four converters on its
  outputs the divide-by-2 swings too little at ss; the MMD gave 2 fdiv edges in ten reference
  cycles and ck0 did not toggle in the loop bench's transistor run (schematic, development runs of
  commit 1b5cba2). The block benches drove the MMD from a stronger source model and missed it. The
  CML buffers of commit 7c76079 (below) mended it, and the sign-off run of commit 20d59f1 closed
  this entry: its transistor runs at ss counted every divider cycle right.

- **The saturated clock pair of the first MMD cell does not fit at ss.** The lv NMOS needs 0.6 to
  0.7 V of gate-source voltage at usable current densities, so load, data, clock and tail with
  a 0.4 V swing exceed 1.14 V at 3 GHz. Lowering the clock common mode until the clock pairs
  saturate starves the tail mirror, and the cell stops dividing at ss (schematic, development runs
  of commit ffc0c47). The cell now counts through its timing instead (below), and the development
  runs of commit aff2bd8 closed the miscount at ss. The clock pairs still leave saturation, which
  the pending list keeps as `mmd_clock_region`.
- **A passive common-mode shift lost the clock.** The 12 µm clock gates take about 20 fF each, so
  a resistor and capacitor shift passed only 0.55 to 0.66 of the swing. Source followers shifted
  too far (0.55 to 0.65 V), leaving the tail node at or below ground. A mirror-clocked version
  was too slow, because the diode node's pole sits near 3 GHz. The cell now has its own
  DC-coupled clock pair whose loads hang from a common-mode resistor, which divides every modulus
  right at tt and ff on the MMD bench and still miscounted at ss (schematic, development runs of
  commit ffc0c47).

- **The loaded divide-by-2 stopped the chain at ss.** The latches drove the MMD, four converters
  and the Q dummy directly. Each phase now goes out through its own 1 mA CML buffer, so the
  latches see only each other; the buffers swing at least ±319 mV at ss under the real loads,
  against ±172 mV before (schematic, development runs of commit 9fff591).
- **8 µm latch and buffer pairs were too small.** 8 µm latch pairs stop dividing at ss, and 8 µm
  buffer pairs gave most of the quadrature error through their offsets. Both are 16 µm.
- **The tail mirrors gave 1.29 mA instead of 1.5 mA.** The unit worked at its own gate voltage
  (0.47 V) while the tails sat near 0.24 V. The bias current now passes a replica of a clock
  device, gate at vcb, before the unit, so the unit's drain (0.22, 0.25 and 0.30 V at ss, tt
  and ff) sits where the latch tails' drains do on average (0.18, 0.24 and 0.30 V). The tails
  then carry 1.18 mA at tt for 1.19 mA asked (schematic, development runs of commit 7c76079).
- **An unbiased Q dummy cost 1.2° of quadrature.** With its bias pin at ground the dummy first
  cell loads Q differently from the live cell on I. The bias gives 100 µA to ibg_mmd, so the
  cell and the dummy each draw their own 50 µA unit (schematic, development runs of commit
  9fff591).
- **A DC-coupled converter chain gave 38 % duty at ss** (schematic, development runs of commit
  9fff591). The converter now has two AC-coupled, self-biased stages with weak cross-coupled
  inverters joining the two sides, then two DC-coupled stages to the rails.
- **A plain `.ic` on the tank gave a false 0.7° of quadrature.** It charged the clock coupling
  capacitors unequally, and the offset decayed over 5 ns, inside the measuring window (schematic,
  development runs of commit 9fff591).
- **`rshunt=1e10` loads the varactor biases.** They are fed through pseudo-resistors of about
  16 MΩ, so the shunt moved vvar0 by 9 mV (schematic, development runs of commit 9fff591). Decks
  that need `rshunt` use 1e12 or more.

- **The converter outputs' phase spacing read up to 15.5° at ss under mismatch.** Four slow
  inverting stages (255 ps) and a trip-point offset at the first DC-coupled stage moved each
  edge by several ps. The converter is now a resistor-loaded pair and one self-biased stage
  (158 ps at ss), which gives 4.2° worst over 20 samples (schematic, development runs of commit
  16be447). This is open, and the sign-off run of commit d74cf11 read 4.58°.
- **The converters settle for about 1.2 ns after the operating point**, as their coupling
  capacitors relax from the divider's static outputs, so the divider bench measures from 8 ns
  (schematic, development runs of commit 16be447).
- **ngspice draws mismatch in netlist order.** An edit of the MMD redrew the converters and moved
  the worst sample from 4.15° to 5.16° (schematic, development runs of commit 16be447). The bench
  places the converters ahead of the MMD.
- **Wider converter devices did not shrink the delay spread**, because the kit's length mismatch
  (2 nm) does not fall with width.

- **The first MMD cell swallowed on the previous cycle's p0 at ss.** modin of cell 0 rose about
  3.3 input periods after fdiv, before p had settled, and the swallow enable was taken in the
  end-of-cycle slave, which follows it for as long as its clock is high. Master and slave were
  not both transparent. The enable is now taken in the end-of-cycle master, and modin is retimed
  on the falling edge of clk1, so it rises 1.0 to 1.4 periods after p has settled. Every modulus
  21 to 29 and 16 counts right at tt, ss, ff and both crossings on the MMD bench (schematic,
  development runs of commit aff2bd8).
- **The MMD bench stopped with a time step too small on its logic supply** at ss and at fast, hot
  and low supply. The supply was ideal; it now comes through 1 Ω and 20 pF.
- **mod3 rises above the supply** (1.58 V at ff) while the last cell's output floats with clk3
  low and the gates it drives couple it upward. A weak keeper shortened the time above 1.36 V
  but left the peak at 1.47 V, so it was taken out (schematic, development runs of commit
  87986c9). Keepers that hold each cell's modulus output high through the low half of its
  clock later took `mod1` to `mod3` from 1.59 to 1.31 V at tt, but their own series middle
  nodes reach 1.43 to 1.44 V, and the retime setup at ss fell from 75.6 to 61.3 ps (MMD bench,
  schematic, development runs of commit 82fdd98). Moving the modulus device to the bottom of
  its stack drove the cell's internal nodes to −0.47 V and was dropped. Every dynamic and
  stacked node of the TSPC cells goes past a rail, by −0.2 to −0.28 V at the internal nodes
  and 0.17 V over the supply between series PMOS, so the MMD's device voltage stays open.
- **The first cell's clock pairs sat in triode.** The latch tails now take their current
  through a replica of a clock device whose gate sits at the clock's common mode, averaged
  from ckp and ckn through 20 kΩ and a capacitor, and the clock runs 0.25 V lower into 16 µm
  pairs. Two tries failed first. With the clock buffer on the same mirror the loop latched up
  and drove every tail off, so the buffer keeps its plain mirror. A replica gate from a divider
  of vdd did not follow the clock and gave 260 to 375 µA instead of 450 µA. The median
  saturation margin at the peaks went from −0.12 to −0.17 V to about 0 V at tt and ff, but the
  worst peaks still read −0.19 V, and master and slave still both carry over 20 % of the tail
  for 30 % of the period, because one clock pair drives both and each carries half at every
  crossing. The MMD draws 0.5 mW more (MMD bench, schematic, development runs of commit
  2e5abbb).
- **The swallow-enable gate saw 1.43 V at tt and 1.51 V at ff.** Its NAND stack node floated
  while p was low, charged from enb and kicked below ground by modin's fall. A PMOS on p now
  holds it at vdd, and 6 to 24 fF of MIM capacitance on the stack node, modin, p and en takes
  the kicks, with wider pull-ups to keep en's timing. The cell's worst device reads 1.248,
  1.313 and 1.192 V at tt, ff and ss, and the modin margin at ss fell from 143 to 103 ps (MMD
  bench, schematic, development runs of commit 1c4baed). A 9 fF capacitor on enb made en 50 ps
  late at ss and was dropped.
- **p changed while the cells read it.** The cells read p from the last to the first over
  several ns after fdiv rises. Four static flops inside the MMD now take p on the fall of
  fdiv, after every cell has read its bit, and the cells read the registered bits 1.0 to 1.9 ns
  after the rise. The logic's p must settle at the pins within 2.6 ns of the fdiv rise (ff) and
  hold 5.6 ns after it (ss). A p given after one rise sets the cycle that starts at the next,
  so the loop bench, the settling run's fitted divider and the logic bench's plant read the
  moduli one edge late. In the logic bench the far DN-first case can then no longer place its
  first edge within a VCO cycle of the release: over wake-up counts 0 to 63 at tt the first
  edge came 0.53 to 5.65 ns after it, so that case is a listed miss.
- **The MMD bench on the real oscillator costs 12.5 to 16.5 CPU-minutes a corner**, about 4 to
  6 CPU-seconds per simulated ns at a 1.7 ps mean step with about 470 PSP devices. Its
  sequence was cut to 17 counted cycles to fit the sign-off's time.
- **The gate bench clocked the gate faster than the loop ever runs.** It took band 0 at the top
  of the lock window, which gives 3.31 GHz at ss, 1.14 V, 125 °C with bcs passives, and there
  the converter's ordinary high pulses fell to 36.3 % (`make crossings` run of commit aff2bd8).
  The bench now takes the band that the
  band search would take for 3.15 GHz and sets vtune for 3.148 GHz, both from short survey runs
  of the same chain, and it fails if its own run clocks the gate above 3.15 GHz. At that
  crossing the gate bench then clocked band 8 at 3.148 GHz, and the shortest pulse was 46.5 %
  (schematic of commit a175022).
- **The gate bench took 6.2 CPU-minutes at tt and 6.1 at ss.** At tt its band survey (6,962 time
  points) and vtune survey (6,062) cost 123 and 108 s against 140 s for the events run
  (7,815), because they ran the whole chain with the MMD, converters and output gates at about
  18 ms a time point, although only the tank is read. The surveys now run the bias, oscillator
  and quadrature divider alone, each divider output loaded with 70 fF in place of the stages
  beyond its buffers, at under 3 ms a time point. Their schedules, the band and vtune choice
  and the events run are unchanged, and the events run still fails if it clocks the gate above
  3.15 GHz.
- The survey on the clock path alone reads the clock 2 to 11 ppm under the whole chain at tt
  (six vtune points of band 3) and 3 to 19 ppm under it at ss (six points of band 0), and it
  read the same 16 band clocks within 20 ppm. It chose the same band at both corners, and vtune
  moved by 0.18 mV at tt and 0.35 mV at ss.
- The bench before and after (schematic, gate bench of commits cac5351 and 6bee923, one
  ngspice process, CPU by /usr/bin/time):

  | Figure | tt before | tt after | ss before | ss after |
  |---|---|---|---|---|
  | `min_pulse_pct` | 48.231 | 48.231 | 46.186 | 46.187 |
  | `enable_min_pct` | 48.347 | 48.346 | 46.200 | 46.200 |
  | `band_min_pct` | 48.231 | 48.231 | 46.186 | 46.187 |
  | `lor_min_pct` | 48.367 | 48.367 | 46.287 | 46.288 |
  | `enable_phase_gap_pct` | 6.552 | 6.554 | 6.684 | 6.689 |
  | `clock_ghz` | 3.14841 | 3.14843 | 3.14801 | 3.14806 |
  | `step_clock_ghz` | 3.12887 | 3.12889 | 3.12638 | 3.12643 |
  | band, `vtune_v` | 3, 0.53175 | 3, 0.53193 | 0, 0.48042 | 0, 0.48077 |
  | CPU (minutes) | 6.2 | 2.9 | 6.1 | 3.0 |

  Every enable edge was followed at every corner run, and the 16 phases of each polarity were
  placed as before. The events run now takes about 80 % of the bench. At ff, run only after the
  change, the bench took band 5 at 0.4845 V, clocked the gate at 3.14837 GHz and read a
  shortest pulse of 49.64 % in 2.8 CPU-minutes (49.6 % in the sign-off run of commit d74cf11).
- **The gate bench's late-pulse check has no window for most disables.** A pulse more than six
  clock periods after a disable counts as late, but a slot is about 4.4 periods long, so the
  next enable comes first and the disable rests on the gate closing alone. The events slots
  cannot be lengthened within the bench's CPU budget, and the check stands as it is, listed in
  the pending list (development runs of commit cc379cb).

- **fdiv moved with the modulus at ss.** The loop bench's transistor run at ss read fdiv 96.2 to
  107.9 ps after the I clock edge before it, while tt and ff held within 0.3 ps, and the fitted
  gain of the run's correction came out at 1.53 and 0.23 in two runs (loop bench at ss,
  schematic, development runs of commits 4cc4612 and 6118cd0). The `mmd` bench at ss and
  3.15 GHz showed the cause: mod3 rose 1.76 input periods after the clk1 edge that started the
  ripple, 72 ps before the clk1 edge that takes it, and the first retime flop's output moved
  with the arrival, so fdiv lay 101 to 144 ps after an input edge. Both retime flops now take
  their clock through a chain of four inverters of their own, which moves both samples later by
  the same delay and keeps the second flop where it was against the first. In the `mmd` bench,
  once the start-up edges have passed, fdiv now lies 250.0 to 251.3 ps after an input edge at
  ss (was 101 to 144), 98.7 to 98.8 ps at tt and 321.3 to 321.4 ps at ff, and every modulus is
  counted right at all three (schematic, development runs of commit efe67a3).

- **The static rework of the output gate glitched at ss.** Driving `hold` from a static
  inverter behind a pass gate, and turning every clocked stage of the flops into a static
  inverter into a pass gate, kept every stacked node within the rails, but the enable's
  shortest pulse at ss fell to 24.5 % of a period (0 % with the flops' rework alone), against
  45.9 % with the earlier gate (gate bench, schematic, development runs of commits 2aba636,
  fdf471c and aa4d346). The earlier gate is back, so `hold` floats again and the gate's device
  voltage stays open. At ff the gate's driven storage node reached 1.409 V and the converter's
  output 1.374 V through coupling from fast edges, not floating.
- **Longer pull-ups in the gate stopped the pins at ss.** At 0.26 µm and twice the width the
  gate's first stage swung only 0.17 to 0.90 V. The gate's pull-ups stay at minimum length.
- **No operating point with the MMD powered.** With the larger converter coupling, and with
  the MMD's static p register and keepers, neither the gate bench nor the loop's transistor
  run found an operating point: gmin and source stepping failed at every shunt tried, and the
  transient operating point ran for over 30 minutes. Swapping back one block at a time (the
  converter, the MMD, its cells, the PFD, the pump, the gate) did not help, while the whole
  core with the MMD's supply at zero converged in seconds. Both decks now power the MMD up on
  a supply of its own over the first 0.5 ns, while the oscillator starts, and the loop's
  power counts both supplies.
- **The divider bench's counting run cost too much.** With the whole output path and the MMD
  on transistors at a 3 ps step, the record that counts the first cell's moduli took about
  350 CPU-seconds a sample. The sign-off run now ends after the quadrature window (about 112
  CPU-seconds at ss), and the counting runs with `--count`. The first counted cycle after
  power-up read 15 in 17 of 20 samples at ss, with every cell toggling right: the first fdiv
  edge comes 1.12 ns after `mod3` against 0.69 ns later on, so counting starts at the second
  edge.

## Logic and co-simulation

- **Plusargs through d_cosim were ignored.** ngspice lower-cases every string on a `.model` and
  `.param` line. The plusargs are lower case, and image paths are relative to the run folder.
- **An unreadable d_cosim image let the run continue with dead logic, or hang.** The bench checks
  the image before the run.
- **Two Icarus images in one deck crashed.** ngspice runs one Icarus image per process, so the
  fitted divider of the settling run shares the logic's image.
- **Icarus received 3 GHz clock edges out of order with 1 ns time steps.** The shim advances only
  at analog time points, so the settling run caps the step at 100 ps.
- **Time reversals in the Icarus shim.** When ngspice rejects a time step, events already given
  to Icarus cannot be taken back. The bench counts them and fails any larger than 100 ps, which
  is under a third of the 3 GHz period and so can move an edge but not drop or repeat one.

## Loop

- **The whole loop on transistors does not fit the run time.** PSP devices cost about 11 µs per
  device per Newton iteration here. The 3 µs loop at 3 ps steps with about 600 devices is some
  four hours a corner (schematic, development runs of commit 1ad03e8). The loop bench therefore
  runs the settling run with the oscillator and dividers fitted at the corner, and ten reference
  cycles on transistors started in lock.
- **The operating point of the whole loop did not converge.** gmin and source stepping failed,
  and the pseudo-transient ran for over 20 minutes, because TSPC and latch nodes float in DC.
  `rshunt=1e10` gives every node a path and the operating point takes seconds. It leaks 60 pA
  from vctrl, under a millionth of the pump current (schematic, development runs of commit
  1ad03e8).
- **The PFD's DC state had DN high at ff**, which discharged the filter by 0.3 V before the first
  reference edge (schematic, development runs of commit dd55a27), and the divider's output can be
  high in DC so that a PFD forced to a precharged state captured it at once. Both loop runs start
  the PFD in its reset state (the precharge nodes low, the outputs low), as the sequencer leaves
  it at loop close.
- **The d_cosim instance cut trtol to 1**, which doubled the time points of the transistor run
  (schematic, development runs of commit 1ad03e8). `xtrtol=7` keeps the usual tolerance there.
- **With `xtrtol=7` the settling run lost one 3 GHz edge on its way to the fitted divider** at
  590 ns, a 325 ps phase step that the loop was still recovering from at the end of the run
  (−67 ppm, schematic, development runs of commit 71b5c9c). The settling run keeps trtol at 1, and
  its analysis now checks every divider cycle against the fitted oscillator, so a lost edge fails
  the lock flag.
- **The bias npn's self-heating node received NaN** in the loop's operating point, and the
  transistor run later stopped with a time step too small on the start-up sense transistor.
  Self-heating is off on the bandgap's three npn, which carry 25 µA or less.
- **The offset sink pulled vtune 0.2 V low during the PFD reset.** With the preset off, the sink
  current dropped about 0.23 V across R1 in the 100 ns before the release, so the oscillator
  was 47 MHz low when the loop closed (schematic, development runs of commit 8c5002e). The loop
  runs now take the logic's preset and start from vmid, as the sequencer leaves them.
- **Shifting the whole reference could not place the first comparison,** because the reference
  also clocks the logic's close path. The bench keeps the reference's edges up to the PFD
  release and then steps its phase once; the first compared fdiv edge is foretold from the last
  edge before the release, the MASH moduli and the clock period.
- **The MASH moves the mean lag over ten cycles by up to ±0.3 ns** (development runs of commit
  8c5002e), so the first comparison is placed against the foretold wander of the moduli.
- **Starting from the preset left 50 ppm at 3 µs** from the integral tail (schematic, development
  runs of commit 8c5002e), so the settling run now lasts 6 µs.
- **Half of each transistor run came before the PFD release**, about 100 ns of the logic's close
  path. The bench's logic wrapper now enters loop close at once, with the MASH running, and the
  sequencer releases the PFD 54 ns after reset at tt instead of 94 ns (schematic, development runs
  of commit 8c5002e).
- **A probe record ended 0.2 ps short of its planned stop.** ngspice printed the stop time with
  six digits, rounded down (schematic, development runs of commit 8c5002e). The probe now runs 10
  ps past its stop.
- **The settling run's fitted divider in Icarus lost a 3 GHz edge at ss** in the sign-off run of
  commit 20d59f1, 0.57 µs into the run, just after a time reversal of 38 ps. The Icarus shim
  cannot take back an edge given at a rejected time step. The fitted MMD is now an XSPICE
  `d_state` machine clocked by the `d_osc`, which XSPICE rolls back with a rejected step, and
  Icarus sees only fdiv and ref. A settling run at tt with it (band 6, 6 µs) took 10.7 minutes
  and 94,000 time points instead of about 20 minutes and 150,000, settled at −3.7 ppm with no
  lost edge, and its divider cycles matched the fitted curve within 0.007 of a clock period rms
  (schematic, development runs of commit fffc9cb).
- **A divider in the phase domain drifted.** One `d_osc` at the divider rate, whose rate was
  switched between the first eight clocks and the rest of the modulus, needed 66,000 time points
  in the same run, but settled at −6.4 ppm and moved every fdiv edge by 10 ps rms. The `d_osc`
  takes the rate at the end of each step for the whole step and places its edges from the rate
  at its last call. With a swept vtune alone it erred by up to 0.007 of a clock period a cycle,
  so we did not trace the rest of the error (schematic, development runs of commits fffc9cb and
  53fde4b). The clock stays at 3 GHz.
- **The loop bench measured all 16 tuning curves to choose one band.** The search now reads each
  band it visits at the preset vtune alone, and only the chosen band gets its 17-point curve.
- **The transistor probe stops at ff with a time step too small at the bandgap.** In the sign-off
  run of commit 20d59f1 the loop bench's transistor probe at ff stopped 10 ns into the run at the
  start-up sense npn (`xbias.xq3`), after the settling run had locked at −1.9 ppm. The gate
  bench's operating point fails at the same bandgap at two crossings (`xbias.xq1`). The bandgap's
  start-up path was not robust in the largest decks. The sense npn of the entry below mended it,
  and the sign-off run of commit 53ec51a closed this entry: its transistor runs at ff ran through
  and held the lock checks.
- **The start-up sense npn sat in deep saturation.** Q3 worked into the 1.1 to 2.4 µA pull-up
  alone and held its collector near 14 mV, and its VBIC model failed at the probe's 10 ns
  breakpoint at ff and −40 °C. Q3 now works into a PMOS diode, and a quarter of its current comes
  back through an NMOS mirror that pulls the kick gate down with all of Q3's current. Q3 keeps
  0.49 to 0.75 V of VCE over the corners, the bias outputs moved by 0.15 % at most, and the
  branch draws 7 to 19 µA (schematic, development runs of commit f973ffe). The ff probe deck with
  this bias ran its first 12 ns, and the gate bench's operating point converged at ff_passive_wcs
  (schematic of commit a175022). At ss_cold its gmin and source stepping still fail, also with
  ideal sources in place of the bias, and the transient operating point had not finished after an
  hour. That is open.
- **At ff the late transistor run corrected the wrong way.** With the bandgap mended the ff
  probe ran, every divider cycle counted right, and the early case was right, but the late
  run's filter charge fell by 0.06 pC. The probe's comparisons all sit near −2 ns, DN first,
  and a straight line through them puts the equilibrium at 0.61 ns (schematic, development runs of
  commit 92ca84c). The late run's own charges cross zero near 1.05 ns, so the late case was placed
  at the true equilibrium and not 0.4 ns after it. At ss the same estimate left the late case
  right by only 0.005 pC. When every probe comparison is DN first, the line's charge at zero lag
  is now carried to the UP side at the nominal UP current less its C2 loss. With that, tt and ff
  correct the right way both ways, but the ss late run's charge fell by 0.036 pC against an
  equilibrium of 0.54 ns (schematic, loop runs of commit 53ec51a). The probe rested on a long
  extrapolation. The placed probe of the next entry mended ss, and the sign-off run of commit
  51037b1 closed this entry: its transistor runs corrected with the right sign both ways at tt, ss
  and ff.
- **The transistor probe now measures its equilibrium near it.** The probe's first comparison
  lies wherever fdiv happens to be at the release, about −2.7 ns at ss and −2 ns at ff, so its
  line had to be carried 3.7 ns, and a 20 % slope error there is 0.5 ns of equilibrium. The
  transistor chain is now a start run that stops just after the PFD release, whose fdiv edges
  place every later run (all are the same deck up to the release), then a probe placed like
  the late and early runs with the mean lag of its four charged comparisons at the pump fit's
  equilibrium (`model.equilibrium_lead` at the trim code and the fitted lock vtune, over
  1 − UP_LOSS). The prior only places the probe: the equilibrium is the probe's own line
  through its comparisons, which must lie within 0.5 ns of it (`loop.near_equilibrium`), or
  the bench fails. At ss the prior was 1.14 ns, the probe's lags 0.96 to 1.39 ns, its charges
  crossed zero, and it found 1.047 ns at 76.9 µA (nominal 83.4 µA) with its nearest
  comparison 0.03 ns away; the settling run's mean lag was 1.06 ns. Placed against that, the
  late run gained 0.290 pC at +0.440 ns and the early run lost 0.207 pC at −0.337 ns, so the
  correction is right both ways at ss, with every one of 41 divider cycles counted right. The
  start run costs 7.4 minutes at ss (70 ns of the core), which the loop bench adds to every
  corner in wall and CPU time: 37 minutes wall at ss, on a host shared with other runs.
  The loop bench at tt and ff with the placed probe found 1.076 and 1.123 ns from comparisons
  0.013 and 0.015 ns away, and both corrected the right way both ways with no miscount
  (late +0.324 and +0.426 pC, early −0.307 and −0.293 pC). Every figure of this entry comes from
  development runs of commit f5ff605 (loop bench, schematic).
- **The model bench stopped at ff after the bandgap change.** Its power-up deck solved the
  group biases' operating point after the transient, starting from the transient's last
  point, and at ff and −40 °C it converged to a false point with every group bias below ground
  (−0.75, −0.85 and −1.48 V, sign-off run of commit 53ec51a). Solved alone, the same deck gave
  0.61, 0.77 and 1.20 V. The operating point is now solved before the transient, and the model
  bench ran through at ff (schematic, development runs of commit 5a7cccb).
- **A transistor run spent about 60 ns before the PFD release at tt**, over 40 % of the time
  points of a placed run. The logic wrapper waits two fdiv cycles off 16 for mash_ready, two
  reference cycles in the sequencer's synchroniser, and one more before the PFD passes the
  release. Handing mash_ready to the sequencer one fdiv cycle early and past the synchroniser
  moved the release to 30 ns and cut the loop bench at tt from 55 to 42 CPU-minutes, but the
  runs then released from a less settled state: the old probe's equilibrium moved from 1.01 to
  0.84 ns and the settling run's end by 8 ppm (loop bench at tt, schematic, development runs of
  commit 74f6a91). The wrapper keeps the sequencer's own timing.
- **The loop runs do not start at the preset's own operating point.** The preset voltage is
  solved with trim 14 wired into the pump, while the logic gives code 7 from the trim table,
  and the runs' operating points are solved with every logic output still low. vctrl rises from
  0.481 V to about 0.49 V in the first 10 ns and vtune follows through R3 and C3, so it is still
  moving by a few mV at the release. Solved at code 7 the preset is 0.489 V, and the band search
  at tt then takes band 7 instead of band 6, because the target lies nearly midway between them.
  On band 7 the settling run ended at +2.9 ppm (loop bench at tt, schematic, development runs of
  commit 74f6a91). The preset stays at trim 14 for now, and this is open.
- **ngspice kept every node of the whole core.** A transistor run of 145 ns held about 1.2 GB,
  and two ran at once. The decks now save the recorded vectors alone. The probe's record up to
  the release and the settling run's figures stayed the same to the last digit, and the bench's
  largest process at tt fell from 1.6 GB to 0.46 GB (schematic, development runs of commit
  74f6a91).
- **A longer step cap moved the settling run's fitted edges.** With the cap at 160 ps instead of
  100 ps the first microsecond of the settling run at tt took 14 % fewer time points and 9 %
  fewer Newton iterations, but its fdiv edges moved by up to 70 ps and vtune by 3.8 mV, because
  the `d_osc` reads vtune at the analog time points (schematic, development runs of commit
  74f6a91). The cap stays at 100 ps.
- **Every transistor run simulated the same 54 ns before the PFD release.** The start run,
  the probe and the late and early runs are one deck up to the release, and the start run
  existed only to place the others. Each run now pauses where the logic lets the PFD reset
  go: ngspice writes its record so far and waits in a `shell` command until the bench has
  placed it from that record, then sources the `alter` of the ref's PWL and its stop time and
  goes on. The release is foretold from the pause as the first scheduled fall of ref at least
  1 ns later, and every run checks afterwards that its PFD released within 10 ps of it. The
  probe, late and early runs start together; the late and early runs wait at their pause for
  the probe's own equilibrium. On the start record of the sign-off run of commit 51037b1 at
  tt, cut at its reset fall, the foretold release and the probe's placement came within
  0.3 ps of those from the whole start record.
- **A stop set in a sourced script slowed the run many times over.** With `delete all` and
  `stop when time > ...` in the script that a paused run sources, the whole core at tt had
  not run 2 ns on in 100 s, where the same lines in the deck's own control section took 40 s
  for those 2 ns (runs of the transistor deck paused at 2 ns, on a shared host, schematic,
  development runs of commit d74cf11). The sourced script now holds only the `alter` and a `let`
  of the stop time, which the control section's own `stop when` reads.
- **The settling run's tolerance moved from reltol to the truncation error.** At reltol 1e-3
  and the XSPICE truncation tolerance of 7 a pulse run at ff with a 1.3 ns lead lost 4.8 fC a
  comparison against reltol 1e-4; at reltol 1e-3 with trtol 1 it came within 0.02 fC of
  reltol 1e-4 (trtol 2 and 3 lost 0.4 and 0.7 fC) in 0.8 of the time. Over the first
  microsecond of the settling run at tt, trtol 1 gave every comparison's lag within 2 ps of
  reltol 1e-4 and vtune within 0.1 mV, in 0.84 of the time (schematic, development runs of commit
  d74cf11). The settling and pulse runs now run at trtol 1 and reltol 1e-3.
- **The late and early runs now hold six comparisons instead of ten.** The sign of the
  correction and the model comparison need only a few, and each comparison costs about
  8 ns of the whole core. At ss with six, the late run gained 0.157 pC at +0.382 ns and the
  early run lost 0.134 pC at −0.377 ns, every one of 29 divider cycles counted right, and the
  model met the runs within 4.3 % (settling), 7.0 % (late) and 10.0 % (early) of the step
  (loop bench at ss, schematic, development runs of commit d74cf11; 18.8 minutes wall on a shared
  host, against 37 before). The sign-off run of that commit read the same charges and agreement at
  ss.
- **A forked ngspice lost its logic.** The three transistor runs still each simulate the same
  54 ns before the release. Run through ngspice's shared library, paused there and forked,
  the parent ran on, but the forked child ended without writing its record or any error
  once it resumed; a small RC deck forked the same way ran on in both. The likely cause, not
  checked further, is that d_cosim runs Icarus in a thread of its own, and a fork keeps only
  the calling thread. The runs stay separate processes.
- **The settling run's oscillator and dividers now count clock cycles in the analog domain.**
  The `d_osc` at 3 GHz and the `d_state` MMD gave way to a count of clock cycles, f0 times the
  time plus a node that integrates the fitted curve's deviation from f0 at one volt a cycle.
  The node held −0.2 to 3.2 V over the 6 µs run at tt, so reltol on it is under 1 ps, where a
  node holding the whole count of about 18,000 cycles would have allowed 18 cycles. `pll_settle` keeps beside `pll_cosim` the counts at which the current fdiv cycle starts
  and falls, and fdiv is a product of two tanh edges of those counts against the cycle count,
  through the kit buffer as before. The start count moves on by 16 + p half a cycle after the
  fall, and the fall count four cycles before the next start, so neither moves while its own
  edge is under way. The logic moves p only at the fdiv rise, so the modulus read at the fall
  is the one that the cell chain takes eight clocks in. The Icarus shim passes at most 32 bits a
  port and never passes an output's first value, so each count has its own port and starts at
  zero. Against a fixed modulus sequence at a fixed vtune every fdiv cycle lasted its modulus of
  clock periods within 1 ps at the smooth crossing and within 5 ps after the kit buffer. Over
  the first microsecond at tt (band 6, schematic) the run's lags less the model's, each from
  its own state at the release, came within 3.2 ps (1.2 ps rms) of the same for the `d_osc`
  deck, and a step cap of 100 ps instead of 500 ps moved the lags by at most 2.7 ps. At ss
  (band 3) the same comparison came within 4.8 ps (1.8 ps rms).
- **The solver stepped over smooth fdiv edges.** A tanh edge from a B source sets no
  breakpoint and no truncation error, and steps of 100 to 130 ps passed over some edges, which
  moved them by up to 12 ps after the kit buffer. An event half a cycle before each rise now sets
  breakpoints, and the edge was widened to about 50 ps, which held the edges within 2 ps.
- **The 3 GHz events were not what made the settling run slow.** Run at tt on band 6
  (schematic), the first microsecond took 31,950 time points with the `d_osc` and 29,337 with
  the cycle count, and the 6 µs run 171,631 points and 17.1 CPU-minutes on a shared host,
  settling at −3.80 ppm with the lock flag held, no lost divider edge and the model within
  1.9 % of the step. At ss the 6 µs run took 166,933 points and 18.0 CPU-minutes and settled
  at −4.91 ppm, with the model within 4.2 %. Most points follow each edge of ref, fdiv and the PFD and pump, where the
  kit buffers and the pump keep the step near 17 ps for about 0.4 ns at trtol 1. The 100 ns
  probe took 2298 points, 1794 with the PFD and pump taken out, and 1394 at trtol 7. With
  `chgtol` at 1e-13 the first microsecond took half the points but moved the lags by up to
  41 ps against the default, and trtol 2 took 22 % fewer points but moved them by up to 12 ps.
  Gear integration took 31 % more points. The tolerances stay.
- **The settling run now starts in lock and runs 4 µs.** It takes the transistor run's ratio,
  trim and preset, so the fitted oscillator starts on its target and only the 0.4 ns phase
  step is left to settle. In the model on its nominal fit such a step leaves −8.5 ppm over the
  last microsecond at 3 µs and −3.5 ppm at 4 µs. The run then took 9.4 to 10.0 CPU-minutes
  and settled at −1.30, −0.43 and −3.01 ppm at tt, ss and ff with the lock flag held (loop
  bench, schematic, development runs of commit efe67a3).
- **The transistor runs were not in lock.** The probe, late and early runs started from vtune
  preset to 0.49 V, solved with trim 14 wired into the pump while the logic gives 7, against a
  lock voltage of 0.41 to 0.43 V on the chosen band, so the core ran 2,000 to 3,500 ppm above
  the target at the PFD release and fdiv drifted 16 to 28 ps a cycle. They are now one run a
  corner, started in lock. The preset is solved at the trim of the logic's table, and the run's
  own ratio (NINT, FRAC) puts its target on the band's curve at that preset vtune. Its trim is
  the one the table gives that ratio, and a trim that moves is solved once more. The bench
  fails when the core's clock over the last three fdiv cycles before the release lies more
  than 300 ppm from the run's target.
- **We keep the product's preset rather than hold it off.** The preset ties vctrl to vmid
  through 0.5 kohm until the release, so the state at the release follows from the operating
  point of bias and pump alone. With the preset held off and the filter started by `.ic` at the
  lock state, the pump's Icp/8 offset sink would droop vctrl by up to Icp/8·R1 (about 0.17 V)
  before the release unless the `.ic` state were exact, and the bench would drive the
  sequencer's outputs differently from the product. Both ways rest on the same tuning curve.
  In the loop bench at tt (schematic) the core's vctrl stayed within 0.3 mV of the preset
  operating point (0.4886 V) from 0 to 54 ns.
- **The transistor run's operating point was solved with every logic output low.** The
  preset switch was open and the trim 0 in the operating point, and the logic drives its
  outputs 83 ps into the run. vctrl then rose by 8 mV in the first 12 ns and was still 1.6 mV
  high at 52 ns, which put the start 455 ppm above the target at tt (276 ppm of it the curve
  offset). The deck now holds the logic's outputs (preset, pfd_rst, trim and band) at their
  loop-close values by `.ic` for the operating point. vtune still rings by about ±4 mV around
  vctrl for the first 50 ns, as the oscillator starts.
- **The transistor run at tt starts 303 ppm above its target, over the 300 ppm limit.** Of
  that, 270 ppm is the core's offset from the band's curve at the vtune it holds (the `vco`
  bench loads the tank with estimated divider loads) and about 30 ppm is vtune's start-up
  ringing, 0.9 mV above the preset over the last three fdiv cycles. The bench fails there
  until the curve is fitted with the real divider and its loads. The rest of the run met
  its checks: every one of 14 divider cycles counted right, the late group (+0.54 ns from
  the run's own equilibrium of 1.091 ns) gained 0.134 pC and the early group (−0.25 ns)
  lost 0.147 pC, and the fitted gain of the correction was 0.877 (12.3 %). The run took
  17.8 CPU-minutes, 6.6 of them up to the pause at 54 ns (loop bench at tt, schematic).
  The offset came from the core deck's 10 GΩ node shunt, not from the divider loads
  (Oscillator and bias). With 100 GΩ the run started 31, 176 and 47 ppm from its target at
  tt, ss and ff, 11, 125 and 9 ppm of it the curve offset (loop bench, schematic, development
  runs of commit efe67a3), which closed this entry.
- **At ss the transistor run starts 644 ppm high and its correction gain is 1.53.** The core
  lies 591 ppm off the band's curve at ss, so the start check fails as at tt. Every one of 14
  divider cycles counted right and the sign was right both ways (+0.55 ns gained 0.118 pC,
  −0.24 ns lost 0.119 pC), but the fitted gain of the correction came out 1.53 (53 %, over
  the 20 % limit). It is not the start offset alone. Run on the core's own clock (the curve
  raised by the 591 ppm) the model gives 1.48, and with its Kvco scaled by 1.2 and 1.5 it
  gives 1.39 and 1.31 (the fits and the comparison run again on the ss record). The cause
  is open. At ff the run met every check: it started 147 ppm high (109 ppm curve offset),
  counted 14 cycles right, gained 0.165 pC at +0.52 ns and lost 0.194 pC at −0.26 ns, and the
  gain came out 0.998. Loop bench at ss and ff, schematic, 19.5 and 21.8 CPU-minutes for the
  transistor run. The cause was the MMD's retime, whose first flop took mod3 72 ps ahead of
  its clock at ss, so fdiv moved by up to 11 ps with the modulus before (Dividers and output
  gate). With the retime's clock chains the gain came out 0.915, 0.958 and 0.884 at tt, ss and
  ff (loop bench, schematic, development runs of commit efe67a3), which closed this entry.
- **The transistor run costs 18 to 22 CPU-minutes, not 15.** At 3 ps steps the whole core
  costs 7.3 to 9 CPU-seconds a nanosecond here (on a shared host), and the run covers 145 to
  150 ns: the PFD release
  at 62 ns, ten comparisons, and the charge sample before the eleventh. At tt the MMD leaves
  16 at 10 ns and has run the three cycles that the placement needs by 34 ns, but the PFD is
  released at 62 ns, because the sequencer waits two whole fdiv cycles, synchronises the flag
  to the reference, and the PFD retimes its release to a falling ref edge. Only a shorter
  ready path in the logic would cut those 28 ns, and it was left as it is.
- **The ready path cost the transistor run 16 ns.** The loop benches' logic wrapper now takes
  the MMD's ready flag as synchronised to the reference the moment it rises, so CLOSE releases
  the PFD one reference cycle after the MMD has run two whole cycles off 16 rather than three.
  The benches still fail a run whose MMD has not run three cycles off 16 before the release.
  The PFD reset now falls at about 30 ns instead of 46 ns. Alone on the host the transistor
  run took 11.3 and 11.4 minutes by ngspice's own analysis time at tt and ss, 3.0 and 3.5 of
  them to the pause (loop bench, schematic, development runs of commits 9a293a9 and
  46ed0c2); that time is wall-clock time (next entry).
- **ngspice's analysis time is wall-clock time, not CPU.** The loop bench took the settling
  and transistor runs' "CPU minutes" from ngspice's rusage lines. An RC deck of 20 million
  time points sharing one core with a busy process reported 166 s of analysis time against
  83 s of CPU that the kernel counted for it (55.8 user, 27.4 system), so under the sign-off's
  load those figures read high. Each ngspice run's CPU now comes from the kernel's record of
  that process alone (`wait4`), with a test of a half-busy process, and the bench's
  `settle_cpu_minutes` and `core_cpu_minutes` are CPU. Alone on the host at tt the settling
  run took 11.4 CPU-minutes and the transistor run 13.3, 3.8 minutes of it to the pause, and
  the whole loop bench 27.4 CPU-minutes (loop bench, schematic, development run of commit
  c7b5b9e).
- **The settling run costs 11 CPU-minutes a corner, not about 3.** In the sign-off run of
  commit e346c4e it took 10.9 to 11.3 CPU-minutes a corner (11.0 to 12.1 in that of
  d716759): at tt 115,519 time points and
  27,552 rejected ones for 4 µs, 3.3 iterations a step, about 1.7 ms an iteration on some 270
  PSP devices of bias, PFD, pump, kit buffers and loads. The 4 µs are set by the phase step's
  slow tail, which the model puts at −8.5 ppm over the last microsecond at 3 µs against the
  ±10 ppm row. On the first 0.6 µs of that run's deck at tt, driving the nine logic ports
  that change at most once (trim, preset, rstn, lock_ok, tune_ok) through resistors instead of
  kit buffers cut the CPU by 15.6 % with the same points and rejections (81.0 against 96.4
  CPU-seconds, development runs outside the benches). That alone would not have held
  the CPU budget with margin, and the bench was left unchanged then.
- **Tolerance and solver options could not make the settling run cheap.** On the first
  0.6 µs of the settling deck at tt (development runs of commit 947602f outside the benches,
  20,939 time points with rejections), chgtol 1e-13 or 1e-12, reltol 2e-3 and trtol 2 or 3
  each stopped the run with a time step too small (ngspice named the bias's bipolar Q1 at
  trtol 2, chgtol 1e-12 and reltol 2e-3), gear integration took 27,585 points, and abstol 1e-10 or 1e-9, vntol 1e-5 and
  a longer count ramp left the points as they were. Nine tenths of ngspice's time goes to
  loading the devices (the whole core at 4.1 ms an iteration on about 1,050 devices), so the
  cost follows devices times iterations. The ideal bias sources, tried only to learn, cut the
  CPU by 18 % with the same points. The bias stays on transistors.
- **Kit buffers at the logic's ports cost the transistor run devices.** The kit buffers at
  the logic's five inputs and its nine held outputs (trim and band) added 56 devices that never
  decide a timing. In the transistor run the inputs are now their pin load (2.3 fF, the typical
  library's buf_1 input) and the held outputs reach their loads through 500 Ω. The switching
  outputs (p, pfd_rst, preset) keep their buffers. The run took 11.23, 11.95 and 13.31
  CPU-minutes at tt, ss and ff on a shared host, against 14.2, 15.1 and 15.7 in the sign-off
  run of commit d716759, about 5 % fewer devices and within the host's spread (loop bench,
  schematic, development runs of commit 1b345fd at tt and ss and of ed1bfc4 at ff). The same change in the settling run took its points at tt from 115,519 to 110,769
  and passed at tt and ss, but at ff the run stopped on a time step too small at 1.47 µs, in the
  UP pulse just before an fdiv rise, with ngspice naming no device. With the logic answering
  after 100 ps instead of 10 ps it stopped at 163 ns. A half-cycle-earlier fdiv mark let it
  pass, a mark one cycle earlier still stopped at 1.03 µs, and hysteresis on the logic's input
  bridges or on the fitted divider's sense let the first 250 ns pass. The stop follows the
  exact placement of events rather than one change, and the original settling deck passes
  at every corner, so the settling run keeps kit buffers at every port and the 10 ps answer.
- **With the earlier pause the start clock took the MMD's start-up cycle.** The clock at the
  release was the count over the last three fdiv cycles before it. The paused record now ends
  before the fourth, and the first cycle after the start is the MMD's own start-up count, 20
  input cycles where p gave 16. The start then read −57,253 ppm at tt and +31,256 ppm at ff
  and failed the bench (sign-off run of commit cc9e97f). The start clock is now the I clock's
  rising zero crossings over the 16 ns before the PFD reset falls, with vtune over the same
  span. At tt the run then started 92 ppm from its target and sat 39 ppm from the curve (loop
  bench, schematic, development run of commit 9a293a9).
- **Three comparisons late and seven early, judged by the fitted gain.** The model's own
  correction of a 0.4 ns step grows only to some tens of ps over ten comparisons, so a figure
  in % of the step passed an oscillator gain ×2. The bench fits the run's lag less the model's
  unstepped lag and the step to a + b·k + g·c_k (c_k the model's correction) and prints
  |g − 1|. Only the part of c_k that a line cannot follow measures g. In the model on its
  nominal fit that part gives σ of g per ps of lag error of 0.137 for five late and five early,
  0.080 for three and seven, 0.064 for two and eight and 0.063 for ten late. Three late keep
  enough comparisons for the sign of the late correction. The model with the oscillator gain
  ×2, ×0.5 and ×−1 as the run gives g of 1.95, 0.54 and −0.77.
- **The pump fit spent most of its time on operating points.** Its 98 DC sweeps each began
  from a new operating point with gmin stepping, and took 47,620 Newton iterations in all, about
  19 a point. One sweep now steps an index through every trim code, state
  and vctrl point, with the trim bits, UP, DN and vctrl set from the index by behavioural
  sources, so each point starts from the last. It takes 20,883 iterations. The currents agree with the 98 sweeps within
  1 pA and the fit took 11 s instead of 24 s at tt (pump fit alone, schematic, development runs
  of commit 46ed0c2).

- **The settling run stopped at ff on a time step too small** at 2.68 µs, 1 ns into an UP
  pulse, with ngspice naming no device, after the PFD, the pump's floor and the fitted
  divider's p register came in. Gear integration, xmu 0.4, itl4 50 and 100, reltol 1e-4, gmin
  1e-11 and 10 to 30 fF on the bandgap's diode nodes each stopped there or earlier (at 0.34 to
  2.85 µs, most naming the bandgap's Q1). With abstol 10 pA and vntol 10 µV the deck ran
  through in about the same CPU (746 CPU-seconds, schematic, development runs of commit
  af00755), so the settling run takes them at every corner.

## Loop model

- **tune_ok fell during acquisition.** With `cal_fail` on any low `tune_ok`, about a third of
  cold starts failed in the model (loop model, development runs of commit 7d02337). When the first
  comparison after close is DN-first by about 3 ns, R1·Icp/2 pulls vctrl to 0.12 to 0.2 V for 10
  to 30 cycles. The sequencer now needs 64 low cycles in a row, and the model follows it.
- **A stale trim table moved the bandwidth.** A table fitted ten minutes before a tank and bias
  change gave 0.98 to 1.33 MHz at tt (loop model, development runs of commit 7d02337). The table
  is regenerated by `scripts/trim_table.py` whenever the tank, pump or filter changes.
- **The vtune pin is not a fixed capacitor.** It measured 0.21 to 0.60 pF over vtune across the
  corners (schematic, development runs of commit 7d02337), so the model takes C3 at each operating
  vtune.
- **The model gave the pump its DC currents in every comparison.** At ff the model settled
  0.11 ns ahead of the loop bench's settling run (29.1 % of the step, schematic, loop runs of
  commit 53ec51a), with the same trim code and vtune. PFD, pump and filter driven at fixed leads
  showed why. At ff and trim code 7 the charge per comparison grows by 95 µA per ns of lead where
  the DC table gives 107 µA of UP, and the PFD's reset pulse lasts 0.43 ns at ff, 0.60 ns at tt
  and 0.86 ns at ss, where the model assumed 0.25 ns. The loop bench now drives PFD, pump and
  filter at leads of 0.8 and 1.3 ns from the lock vtune, and the model takes from those two runs a
  share of the DC UP current, a charge added at each reset and the reset pulse. The model's
  equilibrium lead moved by +56 ps at tt, +43 ps at ss and +76 ps at ff (pulse runs from vmid at
  trim code 7, schematic, development runs of commit 134d86a).
- **The settling run lost charge to its tolerance at ff.** At the default reltol of 1e-3 a
  pulse run at ff with a 1.1 ns lead delivered 5 fC less a comparison than at 1e-4, and 1e-4
  and 1e-5 agree within 0.1 fC (schematic, development runs of commit 134d86a, as are the settling
  runs below, while the agreement before the change is that of the loop runs of commit 53ec51a).
  At tt and ss the two tolerances move the equilibrium lead by
  under 5 ps. The settling run now sets reltol to 1e-4. At ff its mean lag over the last
  microsecond fell from 1.140 to 1.094 ns, and the run took 18.6 minutes instead of 9.9. With
  both changes the model agrees with the settling run within 1.9 % of the step at tt, 3.8 % at
  ss and 1.6 % at ff, against 14.5, 15.1 and 29.1 % before (schematic, settling runs alone,
  which took 18.7, 16.3 and 18.6 minutes).

- **The model bench spent nine tenths of its time on tuning curves.** Sixteen staircases of
  17 points took 658 of 762 CPU-seconds at tt. A band's bank adds a fixed capacitance, so
  1/f² of every band lies between that of bands 0 and 15 by one share over the whole curve.
  Bands 0 and 15 are now measured whole and bands 1 to 14 at 0.2 V alone, the staircase's
  first point after the same 8 ns start, and band 8 also at 0.25 V as a check that fails the
  fit beyond 0.5 MHz. At tt the interpolated curves lie within 0.16 MHz of the sixteen
  measured staircases, with every 50 mV slope within 0.56 % (model bench, schematic). Two
  cheaper ways failed. A vtune ramp of 200 mV/ns read cycle by cycle was 6 to 10 MHz off the
  staircase each way and up to 2 MHz off as the mean of both directions, because the
  varactor gates trail vtune by 20 to 50 mV through their bias resistors. Bands switched
  within one run were up to 1.5 MHz off, because an opened bank settles through its 40 kohm
  hold resistor. A start of 4 ns instead of 8 ns read band 8 2.4 MHz low.
- **The model bench gave the pump its DC UP current.** Bandwidth and peaking took the DC UP
  current, and the closed loop delivered a charge linear in the lead. One pulse run at each
  end code of the trim table now steps fdiv through six leads from 0.3 to 1.7 ns, after ten
  comparisons at 1.0 ns, in four rounds that go up and down the leads in turn, because a
  comparison's charge moved by up to 2 fC with the lead before it (steps up against steps
  down, trim code 6). The charge beyond the DC currents is tabulated over the leads and
  carried to the codes between in units of the DC UP current, which gave code 7 from codes 6
  and 9 within 0.1 fC; one code alone was 1.1 fC off at the other. The model adds the table's
  charge at every PFD reset, at that comparison's lead. Bandwidth, peaking and the trim design
  take the slope of the charge over ±0.25 ns about the equilibrium lead, 0.86 to 0.87 of the
  DC UP current at tt. With the old trim table the bandwidth fell from 1.28 to 1.54 MHz to
  1.10 to 1.34 MHz, so `scripts/trim_table.py` was run again, twice, until the table's end
  codes held: the codes moved from 6 to 9 to 8 to 11, and the band edges did not move.
- **A charge table that bows moves the fractional spur.** The table at tt falls by 11 to 14 fC
  per ns of lead and bows by up to 0.5 fC about its straight line, with the same shape at
  codes 6 and 9 within 0.1 fC. The spur at N 25.005 rose from −74.2 to −53.1 dBc (0.63 MHz, inside
  the loop), against −75.4 dBc with a straight line through the same table and −57.5 dBc with
  a quadratic (tt, with the old trim table for the last two). The row thus rests on
  fractions of a femtocoulomb. The rounds scatter by 1.5 to 2.7 fC at a lead, and the table
  does not tell a bow of the pump from one of its own lead order.
- **Fourteen one-point band runs cost the model bench a third of its CPU.** The bank's bits
  add their capacitance, so bands 0 and 15 and the four single-bit bands now give every other
  band's point through (f0/f)² = 1 + x + q·x². Straight in the bits (q = 0) the law was up to
  1.5 MHz off, and a bow taken from the end bands' curve shape 1.25 MHz off. Band 7 is measured
  at 0.2 and 0.25 V as the check (model bench at tt, ss and ff, schematic, development runs of
  commit 947602f).
- **Holding the bias still in the fit runs moved the spur.** The bandgap and start-up devices
  took a quarter to a third of each band and charge run's CPU while holding still, but with
  them held at their operating point one charge table point at ss moved by 0.134 fC and the
  fractional spur by 2.2 dB, and the tank runs of the power-up moved by 0.36 to 0.71 MHz. Every
  fit run keeps the whole bias.
- **The charge tables' settling was cut, not skipped.** Starting the charge runs from the
  filter's predicted state after ten comparisons left vctrl 5 to 7 mV high, because the
  prediction lacked the charge beyond the DC currents, and moved table entries by up to
  0.29 fC. Seven settling comparisons instead of ten gave the table within 0.04 fC at tt. A
  200 or 500 ps step cap saved nothing, because the edges set the steps. The power-up's tank
  runs stop at 14 ns instead of 20 ns; at 12 ns the swing's drift at ss reached 0.205 % against
  its 0.25 % limit (model bench, schematic, development runs of commit 947602f).
- **Model bench figures at tt after both changes** (run `build/run/final_tt`, schematic, one
  ngspice run at a time): bandwidth 1.318 to 1.557 MHz (1.281 to 1.545 before), peaking
  1.32 dB (1.34), lock time 15.28 µs (15.05), fractional spur −53.1 dBc (−73.9), in 305
  CPU-seconds (762). With the planted fault that drops C1 a decade the peaking is 12.57 dB.
  At ss and ff (runs `build/run/final_ss` and `final_ff`) the figures are 1.424 to 1.605 and
  1.220 to 1.468 MHz, 1.22 and 1.57 dB, 15.54 and 13.98 µs, −53.6 and −58.1 dBc, in 269 and
  342 CPU-seconds. The pump gain is 0.855 to 0.880 of the DC UP current over the three
  corners, and the checked point of band 8 lies within 0.04 MHz of its curve. The power-up
  tank runs were then cut from 30 to 20 ns, which moved the group-bias sensitivity by under
  0.1 % at every corner, and `signoff sim` of the model bench at tt gave the same figures in
  270 CPU-seconds.

## Loop logic

- **`cal_fail` fired while the loop pulled in.** A whole reference period of UP lifts vctrl by
  about 0.3 V on C2 (development runs of commit ffc0c47) and trips the window comparators for a
  moment. `cal_fail` now needs `tune_ok` low for 64 reference cycles in a row.
- **Loss of reference railed vctrl.** `tune_ok` fell and set `cal_fail`, so the loop never
  relocked once ref returned. `lor` now sets the preset and the PFD reset at once, without
  waiting for a ref edge, and the sequencer closes the loop again two ref edges after `lor`
  clears.
- **Icarus 13 cannot read the trim table.** It has no unpacked array parameters, so the image
  builder gives Icarus a copy of `trim_table.svh` with the arrays as initialised variables.
  Verilator and synthesis read the header unchanged.
