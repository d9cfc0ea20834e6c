# Control-voltage correction read from ripple

The first ten-cycle runs gave correction ratios of 9 and 15 although the averaged control voltage followed the pump node within a few millivolts. The varactor gates couple tens of millivolts of ripple at the oscillator frequency and its harmonics onto vctrl, and the correction was read from single samples of vctrl. The start and end values are now averages over five whole oscillator cycles, and the model's oscillator is shifted by the transistor oscillator's mean offset from its tuning fit over the ten cycles.
