# Circuit fault of the damping branch after the cell was drawn

The planted fault that moved one damping capacitor to the wrong tank terminal was a patch to the tank switch's schematic. Once the sign-off simulates the extracted layout, that patch no longer reaches any bench, so the mode rows cannot catch it. The same slip is now planted in the layout script (`tests/faults/layout_damping_branch.patch`), where LVS against the schematic finds it.

The circuit fault moved to the oscillator level: the tank switch instance with B+ and B- exchanged (`tests/faults/circuit_switch_ports.patch`). A hand run of the mode deck at typical on the merged extraction gave -52.3 dB of rejection against at least 20 dB. A divide-by-6 or 8 with its mode select taken without the inversion was tried first. It did give two wrongly dividing modes in the divider chain deck at slow and cold, but three measures of that deck failed on the wrong ratio, and a failed measure voids a run, which would not count as a catch.
