# Hold release kick grown with twice the pump units

With 32 pump units the replica and dump amplifiers steer more net current into out while they settle after the hold is released, and the 1.5 kOhm tap no longer absorbed it. The largest deviation of vctrl after the release grew from 7.0 mV to 10.6 mV at tt and 13.4 mV at slow in odd mode (cp_hold bench). Both tap resistors are now twice as wide, which halves them, and the transmission gate and the divider switch are twice as wide too, so out sees 0.72 kOhm during hold and the divider draws about 600 uA from vdd12 while hold is asserted. The table gives the largest rise and fall of vctrl after the release with both taps.

| Corner | Mode | 1.5 kOhm tap, rise / fall (mV) | 0.72 kOhm tap, rise / fall (mV) |
|---|---|---|---|
| tt | odd | 10.6 / -3.4 | 7.2 / -4.3 |
| tt | even | 6.6 / -3.9 | 4.5 / -4.7 |
| slow | odd | 13.4 / -5.0 | 9.0 / -6.6 |
| slow | even | 8.2 / -5.1 | 5.5 / -6.4 |
| fast | odd | 8.0 / -6.7 | 5.5 / -9.7 |
| fast | even | 4.6 / -7.5 | 3.1 / -10.2 |

The worst deviation falls from 13.4 mV to 10.2 mV, but at fast vctrl now dips further below the held voltage than before, so the fall at fast is the figure to watch if the tap changes again.
