# Tail deck read no operating point after its transients

The first tail-current deck ran its two free-running transients with a `save` list of the tank and tail nodes, and then the operating point with the tails held. That `save` list stayed in force, so the operating point kept no branch currents, `i(vhold_ta)` was an invalid vector and `.noise` ran with no data saved. The deck now gives `save all` before the operating point.

The same deck first printed both transients' frequencies, and the runner took their difference. `echo` prints a vector to six digits, 10 kHz at 5.77 GHz, while the two runs differ by about 630 kHz, so the pushing would carry 2% of rounding. The deck now computes and prints the change itself.
