# Band search on a bias that is still charging

After every enable vdd10 rises from 0 V, and the oscillator's slow bias nodes charge behind their
filters: the main varactor channels through 4.9 Mohm into 15 pF (about 75 us), the low slices through
2.4 Mohm into 7.5 pF, and the damping bias through 340 kohm into its reservoir. The loop filter started
from 0 V when vctrl_hold rose with the search. The band search counts 4 to 13 us after enable, so it
counted an oscillator about 1.4% (odd) and 4% (even) faster than the one the loop locks with, and picked
a code one or two steps too high. On the circuits of 86809d6 the search bench picked codes 5 / 6 at
typical, 2 / 5 at slow and 7 / 7 at fast (odd / even) against 3 / 4, 1 / 4 and 6 / 5 with the bias
settled, and at typical the loop then locked at 0.79 V with a crossover of 1.23 / 1.85 MHz (model).
Every oscillator bench had started from the DC operating point, where these nodes already sit at their
bias.

vctrl_hold now rises with bias_en, so the pump's tap holds the loop filter from power-up. While
vctrl_hold is high, the core bypasses the long resistors of its varactor channels, from vdd10 and from
the low slices' tap, and the main slices' isolating resistor is 30 kohm, so the channels follow vdd10 with
about 0.5 us. The low slices' tap is four times stiffer. The tank switch shorts the damping bias filter
while the oscillator is off. The search bench now picks the settled code in both modes at typical, slow
and fast, with every window's count equal to its settled count.

The window deck first ran the whole top level. Its operating point failed in about one even-mode window
in three, on the bandgap's bipolar or the idle reference input, and six different starting guesses did not
always rescue it, so the window deck runs the oscillator with the bias block and its prescaler, and takes
vdd10 and the held vctrl from the start run.
