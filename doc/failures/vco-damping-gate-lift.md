# Damping gate lifted above its rail

With the damping gates on the filtered vdd12 rail, `benches/vco_swing.sp` at fast (ff, 1.26 V, -40 °C, odd mode, code 0) found the on switches' shared gate at 1.36 V above the substrate, above the 1.32 V that no lv device may see. The rail itself sat at 1.26 V. The on switches' channels swing with the tanks, and their gate capacitance lifts the gate about 0.1 V at the tank frequency and its harmonic, because the 4 um driver holds it through about 2 kOhm while 300 fF of gate capacitance is about 90 Ohm at 6 GHz.

Each damping gate net now has a 2 pF thick-oxide MOS capacitor to ground, and the two drivers that feed them are twice as wide. The gate's peak fell to 1.31 V on the schematic tank switch. The capacitors add about 1.5 pC to the charge that a mode change draws from the rail's reservoir, so the rail's droop at a switch grew from about 8 mV to about 40 mV at typical (hand runs of the mode bench on the schematic tank switch), and the damping ratio there still stays above 3. The switch into even mode took about 2 ns longer at typical (4.6 against 2.8 ns to 90% of the final amplitude).
