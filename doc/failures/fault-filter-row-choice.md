# Filter fault aimed at the lock-time row

The planted slip in R1's length (1.43 um for 14.3 um) was first aimed at the lock-time row at slow. A hand run of the model bench on a patched copy gave 20.30 and 20.10 us against the 20 us limit, a catch by 1.5%, which any small change of the settling could undo. The same run moved the even-mode jitter at slow to 1.84 ps against 1.5 ps, with the phase margin at 13 degrees, so the fault now names the jitter row. Before that run the lock-time model also stopped at 1200 reference cycles (5 us) and left the row unmade for a slow loop, so it now settles over 4800 cycles (20 us).

With the extracted tank switch, its smaller coil and the lower Kvco that came with them, the same slip gave 0.61 and 1.26 ps of jitter at slow in the fresh-clone CI run of a0f1c44, under the 1.5 ps limit, so the fault was no longer caught. Its phase margin was 12 and 11 degrees and its lock time 21.3 and 20.9 us at slow. The fault now names the odd-mode lock time, which the model bench gives at slow alone, so the fault still costs one model bench.
