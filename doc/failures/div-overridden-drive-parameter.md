# Drive amplitude ignored in a divider test deck

A divider test deck driven at 0.25, 0.39 and 0.43 V a side gave the same results as at 0.3 V. The run script places its extra `.param` lines ahead of the rest of the deck, and the deck declared the same parameter again with its own default, which took precedence. A deck that is to be run with a parameter from the command line must leave that parameter out of its own `.param` lines.
