# PFD pulse lost on the later side

With the NAND reset gate wired straight to the latches, the reset pulse was about 35 ps wide and the down pulse never reached half of vdd12 at zero phase error, and with feedback leading by 100 ps the up pulse vanished the same way, which is a dead zone. Two inverters now delay the reset, and the output gates and the reset gate were resized for sharp edges. Every up and down pulse at zero and at plus or minus 100 ps now reaches at least 1.14 V at slow, at the cost of a reset pulse of 137 ps at typical and 193 ps at slow.
