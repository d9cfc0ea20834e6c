# Loop gain sized for the oscillator of an ideal reference

The loop was sized for a 3 MHz crossover from the tuning bench's Kvco, and that bench fed each core's
reference diode an ideal 50 uA, while the bias block gives about 56 uA at typical. With the larger tail the
swing is larger and Kvco 9 to 10% lower at every control voltage. The bench also picked the target code
from a line through codes 0 and 7, while the logic's search keeps the code whose count is nearest 240. With
the cores on the bias block and the code that the search picks from cold, the loop locked at code 4 and
0.588 V with 504 MHz/V in odd mode, and the model's crossover was 2.52 MHz (2.81 MHz in even mode), against
2.7 to 3.3 MHz. The loop had been sized with no margin for either.

A pump unit 1.12 times wider gave 2.81 / 3.13 MHz, but it raised the odd supply-ripple figure at slow
from 0.752 to 0.845 ps. Its net charge under the ripple grows faster than its current, and the pushing
bench, which picked its own code from codes 0 and 7, had moved to code 2 while the loop locks at code 1.
The pump is back at its former unit. R1 is 1.18 times larger (2.2 kohm), which at typical gives 2.89 /
3.21 MHz with 61.7 / 61.0 degrees of margin over the window, and at slow 59.3 / 58.5 degrees. The
pushing bench now runs at the searched codes, and the ripple figures at slow are 0.749 / 1.153 ps against
0.752 / 1.163 ps before (model bench by hand on both designs).
