# Loop bench over its time limit

The loop bench did not finish at typical within its 40 minutes on a loaded machine. Before its lock runs it ran all thirteen block benches and built the gm/ID tables, although the fits read only six of the benches. Its settling runs lasted 0.5 µs, about 18 minutes a mode at two workers, and the ten-cycle chain took about 9 minutes a mode because of a second open-loop run from a charged start.

The bench now runs only the block benches that the fits read (vco_tune, cp, pfd, div_chain, vco_cin and lf_ac), because the model bench runs every block bench itself, and it builds no tables. The ten-cycle chain has a single open-loop run (see the note on the ten-cycle start).

The settling run could not be shortened. The filter zero (R1 C1, about 0.38 µs) leaves a slow tail, and in 0.4 µs runs at typical the largest phase error over the last 20 cycles was 25.0 ps in odd mode and 20.3 ps in even mode, above the 20 ps limit. The model followed both runs within 2.3 ps. Run on for longer, it gives 19.7 ps (odd) and 15.9 ps (even) at 0.5 µs and 15.1 ps and 12.3 ps at 0.6 µs. The run was first set to 0.5 µs, where the odd-mode figure had almost no margin, and later to 0.6 µs. Its length now comes from the model with a margin at every corner (see the note on the settling run's cost). It also keeps 50 steps a cycle. At 25 steps the run took 40% less time, but in a 0.1 µs run (odd mode, typical) its phase errors moved by up to 1.05 ps against the 50-step run, more than the 0.5 ps that a halved step may change them.

This is not yet enough for half of the bench's 40 minutes. The oscillator tuning bench is the longest piece, because it sweeps every bank code in both modes in one deck while the fits read only the control sweep at the target code. On a machine with a load of about 8 on 8 cores, at typical and two workers, the pieces took the times below. The block benches and the odd-mode open-loop run come from a `signoff sim` run of the loop bench, and the other lock runs from a repeat on the same netlist and block figures after that run's even-mode ten-cycle run found no operating point.

| Piece | Wall time (s) |
|---|---|
| vco_tune | 598 |
| cp | 227 |
| pfd | 212 |
| div_chain | 159 |
| vco_cin, lf_ac | 5 |
| open-loop run, odd / even | 69 / 171 |
| ten-cycle run, odd / even | 291 / 665 |
| settling start run, odd / even | 12 / 11 |
| settling run (0.4 µs), odd / even | 584 / 778 |

The block benches end together after about 600 s, since the pool runs vco_tune on one worker and the rest on the other. The even-mode open-loop and ten-cycle times include two and five failed operating points (see the note on the ten-cycle operating point). The lock runs took 1435 s in all, so the bench needed about 34 minutes with 0.4 µs settling runs and will need about 37 minutes at 0.5 µs.
