# CML divider stays in its balanced state

The first CML divide-by-2 gave no differential output at 5.76 GHz in a noiseless transient, because a perfectly symmetric master-slave loop has a stable balanced operating point that the common-mode part of the clock never disturbs. One master load resistor is now 2% longer than its partner, which gives the loop a few millivolts of offset to regenerate, as noise and mismatch do in silicon.
