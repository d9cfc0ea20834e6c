# New mode started late after a switch

With 12 ns after the mode switch, the odd mode at the slow corner reached only 0.54 V differential, still growing, when it followed a full-swing even-mode run. The 40 fC seed given at the switch decays while the old mode keeps the cores in compression for the first 2 ns, so the new mode grows from about 1 mV at 1.3 ns per e-fold. The window after the switch is now 15 ns and the amplitude is read over its last nanosecond.

The margin is small. At the slow-and-cold crossing the odd mode needs about 20 ns after the switch, for the reason given in "Even mode survives its damping at slow and cold".
