# Pump ripple run too long at a usable step

The first pump ripple deck ran the PFD and pump for 1.1 µs with 20 mV at 1 MHz on vdd12 and took the 1 MHz part of the net charge per cycle. The charge per cycle depends on the step limit far more than the ripple moves it. At typical, odd mode and zero phase error, one cycle gave 0.91 fC with a 4 ps limit, 1.46 fC with 20 ps and 2.5 to 4.4 fC from cycle to cycle with 100 ps, against a ripple term of a few tenths of a femtocoulomb. A 4 ps limit takes about 16 minutes for each of the six cases.

The deck now holds vdd12 at the ripple's peak and at its trough in turn, runs three reference cycles from the operating point with the 4 ps limit and takes half the difference of the third cycle's charge. This assumes that the pump and bias follow a 1 MHz ripple as they follow a static offset. A step of 20 mV on vdd12 at typical, odd mode, vctrl 0.37 V, run once by hand with the 4 ps limit, moved the charge per cycle from 0.651 fC to 0.464 fC within three reference cycles (12 ns), against -0.200 fC for the static half-difference. The cycle that holds the step's 0.5 ns edge carried 1.3 fC more, which a 1 MHz sine spreads to about 0.03 fC a cycle.

The third cycle proved unsettled, and the deck now takes the tenth (see the failure note on the pump ripple's settling).
