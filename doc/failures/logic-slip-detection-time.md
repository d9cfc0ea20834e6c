# Slip case passed a detector that waits for three counts

The slip case first allowed 25 µs for locked to fall under a 0.1% slip. A lock detector that accepts a move of two counts and falls only at three still passed, at 19.8 µs. Because the baseline is taken while the loop is on frequency, a detector that falls on a move of two must fall within two counts of slip, 16.7 µs at 0.1%, so the case now allows 17 µs.
