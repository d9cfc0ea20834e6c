# Loop filter swamped by the oscillator's vctrl decoupling

The filter was first re-sized for an oscillator that put 2.0 pF on vctrl (vco_cin bench, tt, 0.55 V). With R1 = 3.27 kOhm, C1 = 114 pF, C2 = 2.27 pF and R3 = 1 kOhm the model gave a worst phase margin over the control window of 62° at tt and 60° at slow. The oscillator then gained decoupling at each core, and the vco_cin bench now reads 5.5 pF at tt and 5.8 pF at slow. Below the R3 pole that load adds to C2, so the shunt capacitance at the pump node is about 7 pF, and with the R1 that a 3 MHz crossover needs at the present pump current its pole falls near 5 MHz. No choice of R1, C1 and R3 with C1/C2 = 50 then gives more than about 49° at tt. The model gives 57° to 60° at tt with twice the pump current (292 uA odd, 165 uA even) and C1 of 165 to 190 pF, or the oscillator's decoupling can be cut back to about 2 pF.
