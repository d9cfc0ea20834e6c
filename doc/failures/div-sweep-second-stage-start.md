# Shortened divider sweep failed four points at slow

With the divider sweep cut to 80 input cycles after a 10-cycle start, the slow corner failed 4 of its 6 points: the second divider's ratio read 2.011 at 7.68 GHz and 1.949 to 1.964 from 8.45 to 9.6 GHz, while the full sweep had passed every point within 0.0003. The sweep starts from the operating point, where the second divider's latches sit at balance, and at slow it had not yet settled into dividing by 2 after 10 input cycles. The count now starts after 20 input cycles, as in the full sweep, and at slow every point passes with the largest ratio error 0.0009 over the 60 cycles that are now counted.
