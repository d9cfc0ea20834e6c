# Pump sized for the oscillator of an ideal reference

The pump's unit width was set for a 3 MHz crossover from the tuning bench's Kvco, and that bench fed each
core's reference diode an ideal 50 uA, while the bias block gives about 56 uA at typical. With the larger
tail the swing is larger and Kvco 9 to 10% lower at every control voltage. The bench also picked the
target code from a line through codes 0 and 7, while the logic's search keeps the code whose count is
nearest 240, which at typical in odd mode locks higher in the window, where Kvco falls. With the cores on
the bias block and the code that the search picks from cold, the loop locked at code 4 and 0.588 V with
504 MHz/V in odd mode and the model's crossover was 2.52 MHz (2.81 MHz in even mode), against 2.7 to
3.3 MHz, and the pump had been sized with no margin for either.

The tuning bench now feeds its cores from the bias block and the fits read the code that the search picks,
and the pump's unit is 1.12 times wider: 10 um sources, 4 um sinks, 0.5 and 0.3 um switch fingers and the
replica's and amplifier's units with them, 12.5 uA a unit. By the fits at typical the crossover is 2.81 /
3.13 MHz, which leaves about 4% to each end of the row. At slow the replica loop's gain at 0.80 V fell from
17.1 to 16.4 dB.
