# Tail filter settling after enable and mode switches

The tail current's noise below a few MHz came mostly from the bias block, which reaches the mirror gate through the 16 kohm filter with its pole near 136 kHz. Raising the resistor to 100 kohm moves the pole to 24 kHz, but on its own it broke the start. The reference charges the hold through the resistor only once vdd10 is up, and with a 6.5 us time constant the gate was still far from its value when en rose: in a hand run at typical, with vdd10 up 2.3 us before en, each tail carried 0.16 mA of its 5.6 mA 0.5 us after en. A bypass across the resistor while en is low charged the gate in time, but it exposed the kick of en itself. When the tail switches close, the mirror drains fall from vdd10 into saturation and the mirror channels take up about 2.7 pC from the gate, which drops it by about 40 mV. The tail then ran 33% high 0.5 us after en and 13% high after 5 us. Switching the 30 odd units gives a third of that kick.

The 16 kohm filter has the same kick. In the settling deck `benches/vco_tail_settle.sp` the gate was still 37 mV short of its settled value at typical when en rose, so the two nearly cancelled and the tail was 1.5% high 0.5 us after en. At slow it was 6.1% low and at fast 9.1% high, and 0.5 us after a switch into odd mode it was 6.3 to 7.3% high at all three corners.

The core now bypasses the filter with a transmission gate while it is off and for about 1 us after en rises or the odd units switch. A delayed copy of each tail switch drive (300 kohm into 5 pF, reset at once while the core is off) marks the change, and the gate settles through the reference diode in about 0.2 us. In the same deck (`make tail-settle`) the tail is within 2% of its settled value 0.5 us after en or a mode switch and within 0.7% after 1 us, at typical, slow and fast. Since the filter then holds the gate alone, a residue of 0.1 to 0.2% is left 5 us after a switch. The mirror gates' leakage across 100 kohm lowers the tail's DC current by 0.2% at slow, 0.3% at typical and 0.6% at fast.

The bypassed filter was not kept. With it the oscillator's transistor decks ran about a third slower in the fresh-clone CI run of 7738e75 (the tuning deck in the loop bench took 268 to 277 s against 177 s before), and with the heavier load the loop bench at slow ran past its 40 minutes while its even-mode ten-cycle run retried its operating point. The core is back on the 16 kohm filter, the tail-current term stays in the model, and `benches/vco_tail_settle.sp` went with the bypass it checked. The last paragraph above and its figures describe the core of 249d263.
