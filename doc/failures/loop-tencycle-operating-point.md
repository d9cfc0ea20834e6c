# Ten-cycle run without an operating point

The loop bench at typical failed in even mode because the judged ten-cycle run found no operating point. Its start voltage and the three retries 0.5 mV and 1 mV away all ended with gmin and source stepping failed and the timestep too small at the bandgap's substrate pnp. The open-loop run of the same mode needed its third start voltage too. Newton's search for the operating point of the whole PLL is chaotic, so a nearby start can converge where the first did not, and three retries were too few.

Each lock run now tries up to seven start voltages within 1.5 mV of its own, and the run log names every retry. In the repeated run the judged even-mode run converged at its sixth, 1.5 mV above the own lock voltage. The model starts from the filter voltages that the run measures, so the nudge does not bias the comparison. The operating point itself remains fragile and each failed attempt costs about 40 s.
