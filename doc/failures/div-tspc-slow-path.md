# Divide-by-6/8 delay close to one clock period

The first divide-by-6/8 had 460 ps from its clock to its output at typical, close to the 520 ps clock period in even mode, which made the chain delay ambiguous and left no margin at slow. The first stage and the counter's output stage were widened and one output inverter was removed (the output is now the complement of the second bit, because the PFD uses rising edges only), which brought the delay to 273 ps at typical and 353 ps at slow.
