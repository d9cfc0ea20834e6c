# Ten-cycle run started before the oscillator had settled

The ten-cycle run stepped the reference at the first feedback edge, about 4 ns after the oscillator's kick. The swing was still building up, the varactor nodes behind their bias resistors still carried the charge that the growing swing had pushed onto them, and the varactor gates had lifted vctrl by tens of millivolts. The model's offset was fitted from the same ten cycles that it judged, and the count of oscillator cycles in each divided cycle would have passed a loop that ran away. In an open-loop run at typical, odd mode, the largest varactor node (varp3) sat 4.8 mV below its operating point 10 ns after the kick and vctrl had risen 15 mV.

The run now starts from a charged start. A first open-loop run with the pump off gives every oscillator node's operating point and its average once the swing has built up, and each node is then started as far on the other side of its operating point as the swing moves it. The filter nodes are started low by the rise that the first run shows. A second open-loop run from that start, at the lock voltage the first one gives, supplies the oscillator's frequency offset, its own lock voltage and the model's offset. The judged run starts at that voltage, the reference follows the feedback edges for three cycles while the swing and the filter settle, and then it jumps ahead by a step large enough for a model correction of at least 1 mV. Reference and feedback edges are counted against each other for slips.

This is not yet enough. In a ten-cycle run at typical, odd mode, on the circuits of the work tree as they stood during the pump's hold change and with block fits from an earlier run, vctrl still sat 33 mV above the oscillator's own lock voltage at the first reference edge and 21 mV above it at the step. The filter was therefore not at rest, and the model predicted a correction of -6.6 mV against a measured -6.3 mV although the feedback lagged by 137 ps. The charge that the varactors put on vctrl during the first 3 ns is larger than the open-loop run's end shows, so the start of vctrl still needs a better estimate.
