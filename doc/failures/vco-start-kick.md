# Oscillator start-up kick through .ic

Starting the tuning bench with `.ic` of 50 mV on the tank nodes forced about 70 mA through the coil at the operating point, because the coil shorts each tank node to its grounded centre tap. The tank rang to nearly 1 V per node in the first 0.2 ns and the largest-terminal-voltage figures reported that ringing. The benches now start each tank with a 1 mA, 40 ps current pulse in the selected mode's pattern.
