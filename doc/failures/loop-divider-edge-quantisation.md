# Behavioural divider edges fell on the time grid

The behavioural divider's slicer sees the oscillator's zero crossing only at the first time point after it, so every feedback edge came up to one time step late. On a test deck of the Verilog-A oscillator at 5.76 GHz driving the divider by 24, the delay from the counting crossing to the feedback edge spread over 3.4 ps at a 3.47 ps step, and its mean moved by 0.66 ps when the step was halved. That is as large as the settling figure. A second counter now marks the oscillator cycle that holds the counting crossing, and during that cycle a steep current into a small RC node makes the step control put a time point within a fraction of a picosecond of the crossing. On the same deck the spread fell to 0.42 ps, the mean moved by 0.05 ps with the step halved, and the run took 4% more time points.
