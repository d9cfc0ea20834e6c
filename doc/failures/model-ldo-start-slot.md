# Regulator start longer than its sequencer slot

The lock-time model first took the regulator's start from the regulator bench, 1.6 µs at typical. That bench enables the bias and the regulator together, so its figure holds the bias start as well and cannot be held to the 1 µs (120 clk_120 cycles) that the sequencer leaves between ldo_en and vco_en. The start deck `benches/supply_start.sp` now drives bias_en and ldo_en 1 µs apart, as the sequencer does, and times each until it stays within 2% of its final value. Its first version took the final value at 3 µs, before vdd10 had finished rising, and read the regulator's start 0.2 to 0.4 µs short. The final value is now taken at 8 µs.

With the bias already settled the regulator still needs 1.57 µs at typical, 1.92 µs at slow and 1.26 µs at fast into an 8 mA load. At typical vdd10 reached 0.61 V 0.1 µs after ldo_en and then crept up with a time constant of about 0.5 µs while the pass gate moved by only 40 mV, which points at the slow zero of the feedback capacitor (xcff with xrf1, 320 kHz). Without the slot check the model gave 14.2 to 14.7 µs over the three corners in both modes, well inside 20 µs, so the sequencer now gives the regulator 300 cycles (2.5 µs): vco_en rises at 420 cycles and cp_en with vctrl_hold at 480. This adds 1.5 µs to every lock and leaves the regulator's feedback network as it is.
