# Fast pushing from vdd10 in even mode

With the varactor channels behind megohm filters, `benches/vco_push.sp` holds the channel nodes at their operating point and steps vdd10 by 5 mV from each side of its own operating point, which gives the pushing that 1 MHz supply ripple sees. Odd mode at typical meets the 15 MHz/V of the plan (-6 MHz/V), but even mode gives -51 MHz/V at typical, +116 MHz/V at slow and -95 MHz/V at fast, and odd mode gives +65 and -41 MHz/V at slow and fast. Holding the damping switch bias (0.45 V, a divider on vdd10) as well moved even mode at typical to -178 MHz/V. The figure is therefore the difference of two large terms, about +127 MHz/V through the damping branches, whose switch nodes follow that bias, and about -178 MHz/V through the other paths on vdd10, and its sign changes between corners.

The note "Pushing from vdd10 after the varactor bias filter" places most of the second term in the damping switch gate drivers. It reads a 50 mV transient step within about 15 ns of the step and finds -83 and -163 MHz/V at typical. That window misses the first term, because the switch nodes follow their bias through about 20 kOhm and 2 pF (about 40 ns), which still acts at 1 MHz, so the two benches differ by about that term. A fix of the gate drive alone will therefore leave about +127 MHz/V in even mode, and the damping switch bias must be filtered or made independent of vdd10 at the same time.

The DC pushing from vdd10 (-0.64 to -0.80 GHz/V in odd mode, -1.7 to -1.8 GHz/V in even mode) is the static gain of the channel bias, which the loop removes. The fast case is open.
