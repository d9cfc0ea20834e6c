# Loop filter swamped by the oscillator's vctrl decoupling

The filter was first re-sized for an oscillator that put 2.0 pF on vctrl (vco_cin bench, tt, 0.55 V). With R1 = 3.27 kOhm, C1 = 114 pF, C2 = 2.27 pF and R3 = 1 kOhm the model gave a worst phase margin over the control window of 62° at tt and 60° at slow. The oscillator then gained decoupling at each core, and the vco_cin bench now reads 5.5 pF at tt and 5.8 pF at slow. Below the R3 pole that load adds to C2, so the shunt capacitance at the pump node is about 7 pF, and with the R1 that a 3 MHz crossover needs at a 147 uA pump its pole falls near 5 MHz. No choice of R1, C1 and R3 with C1/C2 = 50 then gave more than about 49° at tt.

The pump now has 32 units (292 uA in odd mode) and C1 is 200 pF, so at the same crossover C1 is 25 times the whole shunt capacitance. With C1/C2 = 50 the best filter in a search over C1 and R3 (C1 = 170 pF) gave only 57° at tt and slow in the model, because C2 then takes a larger share of that shunt, so C2 is cut to 2.5 pF (C1/C2 = 80) and R3 to 100 Ohm. The model then gives a worst margin over the window of 58.5° (fast, odd mode, 0.80 V), with the filter from the lf_ac bench, the oscillator load from the vco_cin bench and the pump current times the gain ratio from the pfd bench.
