# Varactor gates loaded the third pole

The filter's third pole was set with 0.3 pF at vctrl, on the assumption that the oscillator's control input is small. The varactor gates of both cores put 1.8 to 2.4 pF on vctrl (benches/vco_cin.sp), which moved the R3 C3 pole from 60 MHz to about 9 MHz and left about 45° of phase margin in the model. R1 is now 3.5 kOhm, C2 2.9 pF and R3 1.26 kOhm, so the pole lies at 60 MHz with the varactor load and the model gives 58° at the lock point. The model and the behavioural oscillator now carry the measured input capacitance.
