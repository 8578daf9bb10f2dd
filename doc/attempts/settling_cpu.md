# CPU of the settling run

The architecture gives the loop bench about 20 CPU-minutes a corner, of which about 3 for the
settling run. The settling run keeps bias, PFD, pump and filter on transistors and puts the
oscillator and dividers, fitted at the corner, behind events at fdiv only. It runs 4 µs after
the PFD release, because the 0.4 ns phase step leaves a slow tail that the model puts at
−8.5 ppm over the last microsecond at 3 µs and −3.5 ppm at 4 µs, against the ±10 ppm of
`freq_error_ppm`.

Nine tenths of ngspice's time goes to loading the devices, so the cost follows devices times
Newton iterations. The run solves about 270 devices at some 35,000 time points a microsecond,
with 3.3 iterations a point. Most points follow the edges of ref, fdiv, the PFD and the pump,
which the truncation-error tolerance of 1 resolves in steps of a few picoseconds. A looser
tolerance lost charge a comparison, and the charge sets the equilibrium lag that the model
is compared on.

## Attempts

| # | Change | Time points at tt | CPU-minutes a corner | Outcome |
|---|---|---|---|---|
| 1 | the 3 GHz clock counted in the analog domain, no event at each clock edge, started in lock and run 4 µs instead of 6 µs | 115,519 | 11.0 to 12.1 (sign-off run of commit d716759), 8.6 to 9.2 with the same deck (sign-off run of commit d0bd6af) | the design |
| 2 | tolerance and solver options on the first 0.6 µs: chgtol 1e-13 or 1e-12, reltol 2e-3, trtol 2 or 3, gear, abstol 1e-10 or 1e-9, vntol 1e-5, longer count ramps, slower fdiv edges | no change, more (gear), or the run stopped on a time step too small | | dropped |
| 3 | the logic's ports as pin loads and resistors instead of kit buffers, and the logic answering after 100 ps instead of 10 ps | 104,746 (both), 110,769 (ports alone) | 6.4 at tt, 6.2 at ss, both on a shared host | stopped on a time step too small at ff in both forms; dropped for the settling run and kept for the transistor run |

Attempts 2 and 3 are development runs of commits 947602f, e912cd2 and 1b345fd (loop bench and
its settling deck, schematic). The trials of attempt 2 are listed in the design notes (Loop).

The settling run stays at 8.6 to 9.2 CPU-minutes a corner in the sign-off run of commit
d0bd6af, and `loop_cpu_share` stays in `signoff/pending` with its best figure. What has not been tried: a
shorter run, since 3.5 µs would read −4.1 ppm at tt in the record of attempt 1 and −5.2 ppm at
tt and −0.8 ppm at ss in those of attempt 3, against ±10 ppm. Ideal sources in place of the
bias cut the CPU by 18 % with the same points in a trial, but the bias stays on transistors.
