# Feedback clock runt from the divide-by-6/8

At fast in even mode the feedback clock showed a 10 ps pulse to 0.1 V about 1 ns before each real rising edge, and first_b dipped to 0.31 V. At the rising edge of the internal half-rate clock, the precharged middle node of the last two TSPC stages was still high while the clocked output stack had already turned on, so an output that should stay high was pulled down until that node fell. The middle pull-downs are now 3 um instead of 1 um, 1.5 to 2 times the output stack, and fb stays within 15 mV of ground between edges at every corner.
