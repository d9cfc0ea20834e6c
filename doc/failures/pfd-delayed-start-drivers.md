# PFD drivers with a delayed start

To shorten the switch pulses without shortening the reset loop, each output switch drive was made a NAND (or NOR) of the driver node and a copy of it delayed by two inverters, so that the pulse started late and ended early with sharp edges. At tt in odd mode, with the pulse gates doubled and a 3 um reset gate, the up pulse fell to 56 to 101 ps but the down pulse either never reached half of vdd12 or grew to 137 ps, and the dump switch turned off about 10 ps before the output switch turned on. The charge slope near lock rose to 1.4 to 3.3 times the pump current, because a switch pulse that is shorter than the time its own drive needs to settle has a width that depends on its input width. The delayed-start drivers were dropped, and the detector keeps its inverter and pass-gate drivers.
