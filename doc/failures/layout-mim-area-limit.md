# Damping bias reservoir over the MIM area limit

The damping bias reservoir was given as one cap_cmim of 82 by 82 um (10 pF). The kit's maximal deck allows at most 5625 um² of MIM in one device (MIM.g), and a run of that deck on the PCell alone reported one MIM.g error for it and none for a half of 82 by 41 um. The schematic now holds the reservoir as two parallel halves of 82 by 41 um (xdamp_hold0 and xdamp_hold1), the same 6724 um² in all, and the layout draws the two halves stacked over the gate rail's reservoir, with their Metal5 plates merged on vss. The perimeter grows from 328 to 492 um, which adds about 7 fF to the 10 pF.
