# Output gate disable at ss

The row `glitch_free_disable_scan` asks that every pulse at the clock pins after a disable is
at least 40 % of a period, runts counted, with the disable stepped over a period of ck0 and
every change of pulse count bisected to under 0.1 ps. The gate bench's scan runs the whole
clock path. The attempts below were first run on the gate alone at ss, which takes a few
seconds a point: ideal clock at 3.148 GHz with 30 ps edges, en with 30 ps edges, 40 fF on q,
the disable stepped over 16 phases of a period and every change of pulse count bisected to
0.01 fs. The figure is how far from the deciding phase a pulse under 40 % was still found.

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

Attempt 2 is the design. Attempts 1 and 3 were run as development scans of the gate bench on
the clock path, the others on the gate alone. Every attempt from 2 on that wrote right gave a
pulse under 40 % within 40 fs of a deciding phase at ss, while a disable more than 1.24 ps away
gave full pulses with three flops as with two. A scan that lands a disable that close to the
deciding phase at ss will still read a runt. With the simulator's tolerances a thousand times
tighter (reltol 1e-6, vntol 1 nV, abstol 1 fA) the three-flop gate alone still gave 27.1 % at
9.7 fs and runts within 4.8 fs, so the window is the circuit's and not the simulator's.

What has not been tried: clocks for the flops that do not overlap, so that a keeper as strong
as the input can regenerate, and a synchroniser clocked from a divided clock, which gives each
stage several periods to settle.
