# Stress ramp that ran past the bank

The rising stress ramp of the logic bench drifts the oscillator by -300 ppm/K over -40 to 125 °C, 4.95% in all. On the tables of the older oscillator that was about 3.4 odd-mode steps at typical, and code 0 still reached the target at 125 °C. Today's typical table has steps of 2.9 counts (1.19%) in odd mode, so the ramp needs about 4.1 steps from code 3 and runs past code 0. In the run of `make logic` on the tables of `make tuning-tables`, the search at 91.6 °C found the target 2.04 counts past code 0, whose step there is 2.93 counts, and stopped with cal_fail, as the plan's half-step rule requires. The bench still expected lock at 125 °C.

The case now accepts cal_fail at the end of a ramp only at the extreme code in the drift's direction and only when, at the temperature where cal_fail rose, the target lay more than half a step less one count past that code. Otherwise it still requires lock at the end with the lock voltage inside the window. The stimulus is unchanged. With today's bank the rising stress ramp therefore checks that the search follows the drift to code 0 and then fails calibration, and it no longer checks a lock at 125 °C.
