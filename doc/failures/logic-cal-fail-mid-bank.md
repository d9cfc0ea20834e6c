# Calibration failed in the middle of the bank

On the fast tuning table of today's oscillator the odd-mode search fails calibration at code 6, although code 6 is the nearest code and lies 0.17 of a count from the target. The table puts code 5 at 242.73 counts and code 6 at 240.17. The second window counted no more than 240 at code 6, so the search stepped down to code 5, and the fourth window counted 241 at code 6, as COUNT reads back. The sequencer raises cal_fail when twice the chosen code's miss exceeds the spread between the last two counts. With 241 at code 6 that happens only if code 5 counted 242, one count of miss against one count of spread. The plan raises cal_fail only when the extreme code misses by more than half a step. The sequencer applies the rule at every code, and today's odd-mode steps of 2.6 to 3.0 counts (the plan expected 4.3) leave no room for one count of quantisation in each of two windows.

The case `search_odd_fast` of the logic bench failed (3 of 487 checks in the run of `make logic` on the tables of `make tuning-tables`). Applying the rule only at codes 0 and 7 passed that case but let a dead oscillator through, because its search ends at code 1 with both windows at zero counts. The sequencer now allows one count of quantisation in each of the two windows, so it fails calibration when twice the chosen miss exceeds the spread by more than two counts. The logic bench then passes every case (0 failures of 498 checks), `search_odd_fast` and `cal_fail_dead` among them.
