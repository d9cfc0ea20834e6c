# Bench missed a count window one cycle short

The first bench timed the search only by the band steps, with a tolerance of a few cycles for the drain, and checked the last count to within 1.5 counts of the model. A window of 239 cycles instead of 240 moves the count by 0.4%, about one count, so both checks passed with that slip in the sequencer. The bench now times the sequencer's window signal itself and requires exactly 240 cycles for every window and exactly 30 cycles from each band step to the window.
