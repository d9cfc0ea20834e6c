# First DRC of the tank switch

The first runs of the kit's KLayout deck on the drawn tank switch, one by hand before any LVS and one in the sign-off, found three faults. Via arrays of more than three rows and columns need 0.29 um between vias in one direction (V4.b1), not the 0.22 um of a single pair, so every via array now keeps 0.29 um. The inverters' gate pads were 0.30 by 0.26 um, under the 0.09 um² least Metal1 area (M1.d), and are now 0.35 by 0.30 um. A box call with its coordinates in the wrong order drew one Metal1 plate of 195 by 194 um over the bank, which the slit rule Slt.c.M1 flagged. The plate would have shorted most Metal1 nets of the cell, so LVS would have failed as well.
