# PFD reset pulse wider than 100 ps

The reset pulse at zero phase error is 137 ps at typical, 193 ps at slow and 96 ps at fast, against the 100 ps allowed. An inverter with a fanout of one switches in 27 ps and with a fanout of four in 50 ps at typical in this kit, and the shortest pulse that still reaches full swing on the later side after the two driver stages needs about five gate delays in the reset loop. Narrower versions of the detector (reset gate driving the latches directly, or a faster reset gate) lost the later pulse at 100 ps phase error, so the wider pulse is kept, and the supply-ripple term of the pump grows in proportion, from 0.10 ps to about 0.19 ps at slow in the ripple budget.
