# Pushing bench printed zero for cases it never ran

The pushing bench fills its frequency vector with -1 and tested that a pair of cases had run by the sign of their product. Two cases that never ran give a positive product as well, so the first version printed 0 MHz/V for the fast figures while the channel-node test was broken. The bench now takes the smaller of the two frequencies and prints a figure only when it is positive, and otherwise prints an error line naming the figure.
