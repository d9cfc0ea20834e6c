# Smaller coil lowered the swing and slowed the start-up

The 0.673 nH coil that recentred the bands for the extracted tank switch lowered the tank's parallel resistance by the same ratio, and the core tails were left at 4 and 2.8 mA. In the fresh-clone CI run of that commit the mode bench at slow gave 0.49 to 0.50 V of settled swing and only 0.349 V for the odd mode after a switch from even mode, against at least 0.4 V. The ten-cycle run in odd mode at slow also failed: the feedback ran near 234.7 MHz while vctrl fell from 0.52 to 0.17 V, so the loop slipped, and the run had too few edges for its figures.

The tails are now 1.19 times larger (67 and 96 units, 3.35 and 4.8 mA), which keeps the current times the parallel resistance, and so the swing, where it was with the first coil. The mode bench at slow (`signoff sim signoff/spremo.toml mode --corner slow`) then gave 0.597 V in the same case and 53.4 dB of rejection.
