# PFD pulse lost on the later side

With the NAND reset gate of the first detector wired straight to the latches, the reset pulse was about 35 ps wide and the down pulse never reached half of vdd12 at zero phase error, and with feedback leading by 100 ps the up pulse vanished the same way, which is a dead zone. That detector then got two delay inverters in its reset path. The present dynamic detector needs no added delay, because its pulse gate pulls down through two transistors only and reaches vss before the reset arrives, and both output switch drives reach the rail at zero and at plus and minus 5 ps phase error at all three corners.
