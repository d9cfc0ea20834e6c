# PFD range halved by a pull-up from the input

The first dynamic version of the detector had a pull-up from ri on the pulse gate, as in an ordinary NAND. The gate then ended the up pulse as soon as ref fell, so for phase errors above half a period the pulse was cut to half a period and the detector range shrank to plus or minus pi, which weakens frequency acquisition after a cycle slip. The pulse gate now has only the pull-up from the armed node, so the pulse ends only on reset, and the precharge of the armed node waits for the reset to end.
