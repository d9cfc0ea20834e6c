# Oscillator target at bank code 1

After the damping switches were widened to 160 um for G_on, both modes at typical reached their target at bank code 1 instead of 3 or 4, because the switches' junction and overlap capacitance added about 100 fF to Cp through the damping branches. A .ac breakdown at the tank port showed 26 fF in the trim capacitors, 25 fF for each 40 um of damping switch and 9 fF in the switch-node capacitors. The trim and switch-node capacitors were removed and the damping switches set to 100 um, which keeps G_on at 1.7 times Gm - GL at fast, and both modes now reach their target at code 3 with the lock point near 0.55 V at typical.
