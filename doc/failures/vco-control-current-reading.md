# Oscillator control current misread as a varactor leak

Averaging the current of the vctrl source with `meas avg` over a fixed 12 to 20 ns span gave up to -5 µA at typical, which looked like gate tunnelling in the thin-oxide varactors. The span holds no whole number of cycles, and the source carries a ripple of several milliamperes at twice the tank frequency, which `meas avg` misreads by several microamperes, while the kit model's gate conduction of all twelve varactor slices is only about 1.3 nA at 0.55 V. Even an average from integrated charge over the 20 cycles of the frequency measure reads about 0.5 µA at typical and 3 µA at slow, which is charge that the varactors take while the swing and their 85 ns bias nodes settle after start-up. In a 250 ns run at typical it still wanders between -0.07 and -0.22 µA without a trend, which is the integration error on the ripple. The tuning bench therefore takes its averages from integrated charge, prints that source average as `_source_ua`, and reports the varactor gate conduction, the only part that remains in lock, as the leak.
