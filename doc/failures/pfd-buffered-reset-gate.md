# PFD reset gate fed from the buffered pulse nodes

The reset gate loads the pulse gates uy and dy with its series pmos, and that load is larger on the later input, so it was moved behind the first driver inverters as a NAND of ux and dx followed by an inverter. At tt in odd mode the charge slope near lock fell to 1.05 times the pump current, but the reset loop then ran through five gates and the switch pulses at zero phase error grew to 166 to 178 ps. The reset gate stays a nor of uy and dy, narrowed from 6 to 3.6 um to limit the coupling.
