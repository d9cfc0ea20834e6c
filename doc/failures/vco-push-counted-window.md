# Pushing figures tied to the counted window

The pushing bench was to be shortened by counting fewer cycles or by a coarser step. On one typical run (odd mode, code 4) the frequency difference between the supply cases kept drifting through the run, because the bias and the amplitude are still settling from the preset: the fast pushing from vdd10, taken over eight cycles at a time, went from -7.2 MHz/V at 3 ns to -4.8 MHz/V at 7 ns. Counting 15 cycles instead of 30 moved that figure from -6.3 MHz/V to between -4.5 and -6.6 MHz/V, depending on the start, and 25 steps a cycle gave -15.9 MHz/V and picked code 3 instead of 4.

The bench keeps its start, its 30 cycles and 50 steps a cycle. It runs the plain vdd12 steps only to their operating point whenever the held vdd12 cases run, since their frequencies gave only the DC pushing from vdd12, which nothing reads. Note that the pushing figures depend on the counted window by several percent.
