# Oscillator gain falls at the top of the window

With varactor slices weighted 1:2:3 on taps of 0.76, 0.88 and 1.0 V, the odd-mode gain between 0.75 and 0.80 V was only 0.37 to 0.42 of its window mean (the limit is 0.5), because no tap can sit above vdd10 and under full swing even the 1.0 V slice has its steepest point near vctrl 0.5 V. Moving the lower taps up or reweighting the slices changed that ratio by less than 0.05, since the lower slices only raised the mean. The varactor now sits almost entirely on the 1.0 V tap behind a coupling capacitor about six times its own, so that the tank swing on its channel spreads the transition over the whole window, and the odd-mode ratio is 0.52 at typical, 0.56 at slow and 0.55 at fast.
