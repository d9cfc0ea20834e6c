# Kick step of half a period

A check of the kick size at 20 fC gave one kick out of 24 with a sensitivity of 157 rad/pC against about 0.8 rad/pC for its neighbours, while every other step was exactly twice its 10 fC value. That kick fell a quarter period after a rising crossing, so the crossings on either side lay half a half-period from the kick, and rounding their time offsets to a count of half periods went one way before the kick and the other way after it. The fit took the half period as the kick's step, with a small residual, so the residual limit did not catch it. The half periods are now counted by each crossing's position in the sorted list, and a test places kicks at that phase with attosecond noise on the crossings.
