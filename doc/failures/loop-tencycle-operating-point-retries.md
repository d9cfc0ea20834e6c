# Ten-cycle run's operating point after the tail filter

In the fresh-clone CI run of 7738e75 the even-mode ten-cycle run found no operating point at its first start voltage at typical, and six of the runner's nudges failed before the seventh (0.525 V, 6 mV below the first) converged. At slow one nudge was needed. Each failed attempt ran gmin and source stepping on the whole PLL, which took the loop bench at typical from 1143 s to 2127 s of its 40 minutes. The failures name the damping bias tap and the varactor channels' filter nodes, which hang on megohms.

Hand runs of the same deck's operating point at typical, with the oscillator core, the regulator or the pump of the previous design swapped in alone, converged or failed at 0.531 and 0.528 V with no pattern (old core: both failed; old regulator: failed, converged; old pump: converged, failed; today's: failed at 0.531 V, converged at 0.525 V). No one change caused it. Newton's search for the whole PLL's operating point is chaotic, as the runner's own note says, and today's circuits landed on failing start voltages.

Not fixed yet. Nodesets for the high-impedance nodes that the failures name are the next thing to try, checked at every corner and at several start voltages before they go into the deck. The loop bench's time stands in `signoff/pending` (`ci_time`).
