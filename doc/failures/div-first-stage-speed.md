# First CML divider too slow for the top code

At slow the first CML divider stopped dividing between 8.0 and 8.5 GHz with 0.3 V a side of tank drive, while the top code of the even mode reaches 9.09 GHz at vctrl 1.0 V (9.05 GHz at typical, 8.94 GHz at fast). Its hold pairs were as wide as its data pairs, so the latches could not be turned over within half a tank period. Lowering the load resistors to 830 or 720 ohm, or widening the clock switches to 16 or 20 um, moved the first divider only to about 9 GHz and shrank its output until the second divider, which is the same cell, lost count. Halving the hold pairs of every instance let the first divider run to 10 GHz, but the second divider then stayed in its balanced state at 6 GHz input (14 mV of output) and followed its clock at 9 GHz, because its clock from the first divider switches the tails only partly and a weaker hold no longer regenerates.

The cell now has a parameter `first`. With `first=1` (the divider at the tank and its dummy) the hold pairs are 6 um, and with the default `first=0` (the second divider) they stay 12 um. The clock switches and coupling capacitors are unchanged, so the load on the tank is the same in both settings. In the divider sweep bench, driven with 0.3 V a side, the first two dividers now divide from 4.9 to 9.6 GHz at typical, slow and fast with no failed point (schematic).
