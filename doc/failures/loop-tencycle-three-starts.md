# Ten-cycle run simulated its start four times

The ten-cycle run began with a 10 ns open-loop run with the pump off, which gave the oscillator's offset from the tuning fit, its own lock voltage and the charge that the growing swing put on the filter. Two short runs with the pump on followed, one to find the divider chain's first feedback edge and one, with a reference edge on it, to find the second. The judged run then started from t = 0 again. Each of the four runs solved the whole PLL's operating point, and the start up to the second feedback edge was simulated three times before the judged run. At typical, with two lock runs at once on a loaded 8-core machine, the chain took 837 s in odd mode and 831 s in even mode, of which the three earlier starts took 365 s and 340 s.

The run is now one deck with one operating point. The pump is on from the start at the fitted lock voltage. The control script stops on each of the first three feedback edges and alters a pulse source so that a reference edge follows within about 23 ps, so the phase detector never starts on a lone feedback edge and the loop stays open while the swing builds up. On the second edge the reference comes late by the time the pump needs to take off C2 and C3 the charge that the swing pushed onto them, read over whole oscillator cycles before that edge, so that the filter is at rest when the oscillator is timed. The script then times the 12 whole oscillator cycles before the third edge, runs three lead edges at N times that period from the next feedback edge, steps the reference 200 ps ahead and stops itself after ten cycles. The model takes its offset from the same 12 cycles and runs at the run's reference period, 262 ppm (odd) and 142 ppm (even) above 240 MHz at typical.

Both versions at typical, on schematic blocks around the extracted tank switch, from the same block fits and the same netlist, each mode's two runs side by side on the same loaded machine:

| Figure | Three starts, odd / even | One start, odd / even |
|---|---|---|
| Count error | 0 / 0 | 0 / 0 |
| Slips | 0 / 0 | 0 / 0 |
| Correction over the model's | 1.158 / 0.948 | 1.132 / 1.107 |
| Largest difference from the model (ps) | 1.49 / 31.13 | 4.19 / 1.26 |
| Power from the 1.2 V supply (mW) | 19.99 / 16.68 | 19.99 / 16.68 |
| Lead cycles' largest phase error (ps) | 2.9 / 10.7 | 1.8 / 1.8 |
| vctrl above C1 at the step (mV) | 2.5 / 1.0 | 1.0 / 0.3 |
| Wall time (s) | 837 / 831 | 559 / 414 |

The even-mode ratio and difference moved because the three-start model took its offset from a run with the pump off (see the note on the even-mode model offset). With the offset read as the one-start run reads it, over the 12 cycles before the second feedback edge with the pump on, the three-start records give 1.145 and 3.76 ps (odd) and 1.133 and 1.53 ps (even), within 1.2% and 2.4% of the one-start ratios.
