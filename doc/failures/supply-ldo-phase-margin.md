# Regulator phase margin at light load

Raising the amplifier current for rejection put the loop's unity-gain frequency at 90 to 125 MHz, above the output pole of the 100 pF capacitor at 8 mA, and the loop-break analysis gave 28 to 30 degrees at typical and fast. Putting 80 pF of the 100 pF behind 63 ohm of rppd places a zero near 30 MHz that cancels that pole, while 20 pF stays directly on vdd10 for fast load edges. The margin is now 55 to 69 degrees from 8 to 22 mA at the three corners.
