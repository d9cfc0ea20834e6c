# Reference spur read with the control voltage's mean

The cp_spur bench took the reference-frequency part of vctrl from the integrals of vctrl times a sine and a cosine over six whole cycles, after removing only the drift of vctrl. The 0.55 V mean stayed in both products, and the small error that the integ measure makes at the window edges, multiplied by that mean, was of the same order as the ripple itself. The bench printed 182.5 µV (odd mode) and 97.0 µV (even mode) at tt and 124.6 µV and 78.7 µV at slow, where a Fourier sum of the same waveforms over the same cycles with exact window edges gives 172.2 µV and 85.7 µV at tt and 111.8 µV and 66.5 µV at slow. That put the reference spur 0.5 to 1.5 dB high. The line that is removed before the products now passes through the first and last cycle means, so it takes out the mean as well as the drift.
