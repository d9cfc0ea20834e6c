# Divider chain took 15 ns to settle from zero

Started from zero with the supplies on, the divider chain bench needed 12 to 15 ns before its edges stopped moving: at typical the clk_a edge was still 1.4 ps from its final phase at 8 ns and 0.3 ps at 11 ns. The 50 uA bias sources first charge the CML dividers' coupling capacitors to the diode voltage (0.66 V at typical) and then settle through the 5 kohm bias resistors with a time constant near 1.4 ns, which moves the second divider's output common mode and with it the converter's delay. The bench now sets the bias nodes and clock gates of both CML dividers to 0.66 V with `.ic`, and the same edge is then within 0.06 ps of its final phase at 6.8 ns. At slow the diode sits at 0.68 V, and with the edges taken from 7 ns on the supply figures come within 1.1% (0.2 ps on an edge) and the chain delay within 0.03 ps of a run that waits 14 ns.
