# Temperature ramp that never left the window

The first stress ramps used a drift of 160 ppm/K, about 1.5 odd-mode bank steps over -40 to 125 °C. In the ramp from 125 to -40 °C the loop stayed locked at the calibrated code and ended at 0.309 V, because at typical the window of code 3 spans 3.4% below its mid-window frequency and 2.8% above, more than the 1.25 steps assumed. The case passed without the band ever having to move. The stress drift is now 300 ppm/K, which forces a new search in both directions.
