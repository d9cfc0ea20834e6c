# Ten-cycle run started before the oscillator had settled

The ten-cycle run first stepped the reference at the first feedback edge, about 4 ns after the oscillator's kick, while the swing was still building up. The varactor nodes behind their bias resistors still carried the charge that the growing swing had pushed onto them, the varactor gates had lifted vctrl by tens of millivolts, and the model's offset was fitted from the same ten cycles that it judged.

A charged start from two open-loop runs was tried next. The first run gave each oscillator node's average once the swing had built up, and the second run started every node as far on the other side of its operating point. With the oscillator of that time vctrl still sat 21 mV above the oscillator's own lock voltage at the step (typical, odd mode), so the filter relaxed against the step, and the measured correction of -6.3 mV had the opposite sign to the 137 ps step.

The varactor bias nodes now sit behind megohm filters whose operating point is already their settled value, and the charged start no longer earns its run. In an open-loop run from the operating point at typical, odd mode, the last 12 oscillator cycles ran 1.50 MHz below the tuning fit, and the charged start moved that by 0.14 MHz and the own lock voltage by 0.18 mV. In even mode its initial conditions cost three failed operating points and 595 s. The charged start has been removed.

One open-loop run with the pump off now starts from the operating point at the fitted lock voltage. It gives the oscillator's own lock voltage, the frequency offset for the model, the first feedback edge and the charge that the growing swing puts on the filter. The judged run starts at the own lock voltage with vctrl lowered by that charge over C3, tracks the feedback edges for three cycles and then steps the reference. Its figures at typical, on the schematic, from the lock runs of the loop bench's run-time note:

| Figure | Odd | Even |
|---|---|---|
| own lock voltage (V) | 0.6113 | 0.5924 |
| oscillator offset from the tuning fit (MHz) | 1.61 | -9.82 |
| vctrl above the own lock voltage at the step (mV) | 2.2 | 6.3 |
| phase step (ps) | 185 | 139 |
| correction, measured / model (mV) | 18.4 / 15.6 | 1.47 / 2.13 |
| largest phase difference from the model over the ten cycles (ps) | 3.3 | 30.6 |
| slips, count error | 0, 0 | 0, 0 |

The correction has the sign of the step in both modes. In even mode the filter was still 4.5 mV from rest at the step and the correction is small, so its ratio to the model's (0.69) is poorly conditioned.

The one-start run has since replaced this chain (see the note on the ten-cycle run that simulated its start four times).
