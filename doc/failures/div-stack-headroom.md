# CML latch without regeneration at 1.0 V

With 10 um data and hold pairs and 400 ohm loads, the latches had a loop gain below one, the outputs sat at 0.83 V with a few millivolts of swing and the divider followed its input instead of halving it. Three stacked levels (load, pair, clock switch) leave the pairs' sources near 0.2 V at 1.0 V supply, so the tail source was removed, the pairs were widened to 12 um and the loads raised to 1 kohm, which gives 0.5 V of single-ended swing and a loop gain near three.
