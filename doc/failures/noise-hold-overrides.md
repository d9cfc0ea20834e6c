# Held-point noise equal at every point

The first oscillator noise run gave the same current noise at all eight points of the cycle. The tank voltages reached the deck as `.param` lines placed ahead of the deck's own defaults, and ngspice keeps the last definition of a parameter, so every point ran with the tanks at 0 V. The runner now passes them through the same composition as every other bench, which places overrides after the deck's body, and the deck reads them through `.csparam`.
