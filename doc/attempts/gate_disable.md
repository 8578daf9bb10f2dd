# Output gate disable at ss

The row `glitch_free_disable_scan` asks that every pulse at the clock pins after a disable is
at least 40 % of a period, runts counted, with the disable stepped over a period of ck0 and
every change of pulse count bisected to under 0.1 ps. The gate bench's scan runs the whole
clock path. The attempts below were first run on the gate alone at ss, which takes 15 to 45 s a
point: ideal clock at 3.148 GHz with 30 ps edges, en with 30 ps edges, 40 fF on q, the disable
stepped over 16 phases of a period and every change of pulse count bisected to 0.01 fs.
Attempts 8 to 18 step 17 phases, so that the scan's last interval closes on the next period,
and use the simulator's default tolerances, under which attempt 2 gives the same figures as
before (under 40 % out to 39 fs, runts out to 2.4 fs). The figure is how far from the deciding
phase a pulse under 40 % was still found. Attempts 19 to 22 drive en from 200 Ω with 50 ps
edges through an `sg13g2_buf_2` with 12 fF for the other three gates, judge every pulse from
the enable on, and step 18 phases over two periods, since a stage on a divided clock decides
once in two periods; each step of the bisection runs 8 points, down to 0.004 fs. On that deck
the design gives a runt within 26 fs of one deciding phase and 37.0 % at 2.8 fs, with runts
within 0.32 fs, of the other.

With two flops a disable near the end of the first master's open phase leaves m1 near
mid-supply, and s2 arrives at the latch as it shuts. Waveforms of the three-flop gate show why
more flops help less than a synchroniser usually gains. At ss a master fed by a clean input
reaches only 0.5 to 0.8 V in its open phase and finishes in the next, because ckd follows ckb
by about 60 ps and both edges take about 80 ps. The keeper, weaker than the input so that the
overlap of the two clocks cannot block a write, regenerates slowly. A late sample therefore
travels the chain as a slow level and reaches the latch late at any depth.

## Attempts

| # | Change | Gate alone at ss | Gate bench |
|---|---|---|---|
| 0 | two flops (commit 23b08b0) | under 40 % out to 1.24 ps | scan 0 % at ss (runt) |
| 1 | two flops, the second flop's enable path wider (1.75 to 4 µm) | | runt and 15.2 and 21.6 % pulses at ss |
| 2 | three flops, the new second a copy of the first | under 40 % out to 39 fs, runts within 2.4 fs | scan 49.31, 0 and 48.24 % at tt, ss and ff (runt within 4 fs at ss); events 49.16, 45.28 and 48.20 % |
| 3 | attempt 2 with ckd's inverter twice as wide | 36.6 % at 155 fs, runt at 39 fs | runt at ss |
| 4 | attempt 2 with every keeper device at 2 µm | writes failed, 32 % pulses at plain phases | |
| 5 | attempt 2 with ckb's and ckd's inverters 1.5 and 2 times as wide | runt at 9.7 fs | |
| 6 | four flops with the clocks of attempt 5 | 36.6 % at 4.8 fs, first pulse 45.6 % | |
| 7 | attempt 2 with every flop input, loop inverter and clock inverter twice as wide | 22.1 % at 39 fs, runt at 4.8 fs | |
| 8 | cross-coupled (jamb) latches written by nmos stacks, masters on ckb and slaves on ckd | each flop took two periods, since the rising side of a latch climbs through the pair's 1 µm pmos in about 110 ps and the next write failed and recovered | |
| 9 | jamb masters written by nmos on ckb, jamb slaves written by pmos on ckb alone | the last slave's falling side, through a 0.4 µm nmos, did not finish in its half period, so r3 fell back before it flipped | |
| 10 | jamb latches written by nmos stacks on ckb and ckp, with buffered outputs | a shared write tail fed charge into the stored node, and with a stack on each side both sides of a slave were pulled low together while the previous latch's rising side was still high | |
| 11 | three sense-amplifier flops, a StrongARM latch on ckd and a set-reset stage | push-pull set-reset stage: under 40 % out to 1.2 fs. Cross-coupled set-reset stage with a precharge too weak to reset the latch between samples: out to 0.15 fs, and 0.61 fs with four flops, but its s3 reached the gate's latch 1 ps after ckp rose at tt | |
| 12 | attempt 11 with a full precharge | runts out to 1.24 ps, because s3 reached the gate's latch about 25 ps before ckp rose at ss, as the latch shut | |
| 13 | attempt 12 clocked two inverters ahead of ckp (ck, cka, cks, ckm, ckp) | s3 96 to 141 ps after ckp rose at ss and 53 to 67 ps at ff; runts out to 155 fs, 4.85 fs and 0.30 fs in three sizings; plain pulses 46.0, 45.5 and 43.4 % from the longer clock chain | |
| 14 | six flops, the new ones copies of the second, ckb and ckd drivers 1.5 and 2 times wider | each flop passed a disable in two periods, so the gate shut 12 periods after the disable and the scan's window of 13 periods could not judge it | |
| 15 | the three flops on a TSPC divide-by-2 of a clock beside ckp | each flop stepped once a slow period (0.60 to 0.66 ns) at tt, ss and ff, but s3 reached the latch 370 to 406 ps after the launching ckp edge at ss, 274 to 298 ps at tt and 199 to 219 ps at ff, a spread wider than the latch's window. At tt hold moved a period late. With the last slave opened by ckp on the divider's parity, s3 came 105 to 166 ps after ckp at tt and ff, but at ss the slave missed its window and s3 moved two periods late. Not scanned | |
| 16 | transmission-gate flops at full rate, masters on ckb and ckp | every flop passed enables and disables in one period at tt, ss and ff. s3 reached the latch 176 to 260 ps after ckp rose at ss against 66 to 135 ps at ff, whichever clock opened the last slave, so at ss hold moved within a few ps of the next ckp edge or a period late. Not scanned | |
| 17 | two transmission-gate flops ahead of the design's third flop | s3 211 to 264 ps after ckp rose at ss, and hold crossed mid-supply three times. Not scanned | |
| 18 | three transmission-gate flops on en inverted, the last slave's output inverter driving the latch's input stack | s3 160 to 189 ps after ckp rose at ss and 80 to 98 ps at ff, plain pulses 48.4 %, but under 40 % out to 310 fs and runts out to 77 fs at ss. With two flops every run of the scan held a runt (not traced) | |
| 19 | transmission-gate flops whose feedback is opened one inverter ahead of the write (writes on ckb and ckd, feedback on ckp and ckb) | at ss the master's loop did not flip in its open phase: m1 stalled at 0.72 V, since the feedback, switched on by ckp one inverter before the write shut, pulled it back while mb1 still held the old state, and s1 moved a period late | |
| 20 | a first flop on a divided clock: a TSPC divide-by-2 of cka clocks the design's first flop, with 2 µm keepers, at half rate, and a retime flop whose slave opens on ckp in alternate periods (NAND of ckp and the divided clock) drives the latch | plain pulses 47.9 % at ss, s3 144 to 177 ps after ckp rose and hold 55 to 65 ps before the next rise; under 40 % out to 26 fs and runts out to 2.8 fs at ss, as the design on the same deck. The first flop's output reached the retime only about 200 ps ahead of its sample at ss, and a late one left the retime's slave near mid-supply for about 300 ps | |
| 21 | attempt 20 with a StrongARM sampler of en against its inverse and a set-reset latch as the first stage, evaluating on the retime's gated clock, or on the divided clock retimed to ckp by a TSPC flop | gated clock: plain pulses 48.3 %, under 40 % out to 26 fs and runts out to 2.8 fs at ss. At a deciding phase the sampler decided 150 to 200 ps into its evaluation, the set-reset latch was left part-set when the precharge came and took about 250 ps to resolve, and the retime sampled it late. Retimed clock: the same window, and the enable's first pulse 31.8 % | |
| 22 | attempt 20's retime fed straight from a StrongARM sampler that evaluates for the whole period pair but for the retime's open phase (a second NAND of ckp and the divided clock), with no set-reset latch | the sampler's decision reached the retime 306 to 313 ps ahead of its sample at ss, 335 at tt and 370 at ff; but at ss s3 fell 187 ps after ckp and the enable's first pulse was a runt, hold stalling at 0.7 to 0.8 V. With the retime's pull-up opened by cka and the undivided phase instead, plain pulses 56.1, 52.6 and 50.6 % at ss, tt and ff, but at ss runts within 230 fs of four deciding phases, where the pulse count also fell as the disable moved later (not traced) | |

Attempt 2 is the design. Attempts 1 and 3 were run as development scans of the gate bench on
the clock path, the others on the gate alone. Every attempt from 2 to 7 that wrote right gave a
pulse under 40 % within 40 fs of a deciding phase at ss, while a disable more than 1.24 ps away
gave full pulses with three flops as with two. A scan that lands a disable that close to the
deciding phase at ss will still read a runt. With the simulator's tolerances a thousand times
tighter (reltol 1e-6, vntol 1 nV, abstol 1 fA) the three-flop gate alone still gave 27.1 % at
9.7 fs and runts within 4.8 fs, so the window is the circuit's and not the simulator's.

Attempts 8 to 18 were run on the gate alone with the design of commit 794912c around them,
at ss and, where the table gives them, at tt and ff (schematic, development runs). Their
waveforms show why no stage gains much at ss:

- A static flop of the design passes a disable in two periods. s1, s2 and s3 move 0.61,
  1.25 and 1.90 ns after en falls. With the master's pmos side on ckp instead of ckd, m1
  reached 0.47 V in its open phase, was restored by its keeper and was written in the next.
  With 4 µm pmos write stacks the nmos side slowed and enables also took two periods a flop.
- A sense-amplifier flop decides a full-swing input in 80 to 110 ps at ss, but the first
  evaluation after en changes is weaker. Its inner nodes keep charge from the previous
  decision, so the loser dips to 0.75 V and the winner takes about 130 ps. The set-reset stage
  is then left near mid-supply and each following flop passes the weak state on. A fourth flop
  in attempt 11 gained nothing either.
- A clock tapped ahead of ckp puts s3 inside the latch's window at ss and ff, but the extra
  inverters shorten the plain pulses.
- Transmission-gate flops step once a period at every corner, and a divided clock gives the
  static flops a full slow period. Either way two or three stages lie between the last clock
  edge and s3, and at ss they take longer than the latch allows. At ss hold follows s3 by
  about 80 ps, so s3 must arrive between about 60 ps after ckp rises, when ckb has fallen and
  the latch is shut, and about 230 ps.

At 3.15 GHz and ss neither the design's flops nor the sense-amplifier flops settle in half a
period with margin, so an added stage buys little, and the faster flops miss the latch's window
at ss. Transmission-gate flops that meet the window (attempt 18) regenerate through a feedback
inverter of 0.5 µm, and leave a wider window of short pulses than the design.

Attempts 19 to 22 were run on the gate alone with the design of commit 9bdeaa6 around them
(schematic, development runs). A first stage on a divided clock, a static flop or a StrongARM
sampler, gives its output two periods, but the retime that brings it back to ckp samples it 200
to 310 ps after its nominal arrival at ss, and every latch in that path, the set-reset latch
included, resolves a part-set state over 100 to 300 ps at ss. So the window at ss stayed where
the design has it. With the retime, hold settled 55 to 65 ps before ckp rose at ss in plain
runs, and in attempts 20 and 21 the short pulses came from a retime slave left near
mid-supply, upstream of the latch. Not tried yet: a second stage on the divided clock, which adds two periods of latency to
every enable and disable, where the gate bench allows six periods from an edge of gate_en to
the first or last pulse.
