# Regulator rejection over the corners

The 0.12 pF feedforward from vdd12 into fb moved the pass gate by a fixed share of about 19% more than vdd12, sized for slow near dropout. The gate must move by the pass device's gds/gm more than the supply, which is 0.17 to 0.5 at slow over the three vref cases and the ripple's trough but only 0.06 to 0.12 at typical and fast. The fixed share therefore overshot at typical and fast (0.30 to 0.41 mV of vdd10 ripple for 20 mV at 1 MHz), while slow still carried 0.18 to 0.26 mV. Through the amplifier the share also arrived with a phase lag, and the output conductance of the L = 1 um input pair (gm/gds about 20) on the gate left an in-phase error that followed gds/gm, which no capacitor can cancel over the corners.

The input pair is now cascoded and 240 um wide at L = 0.5 um, which raises the loop gain at 1 MHz 1.4 to 1.7 times. The feedforward is a 5.3 pF capacitor from the mirror's diode node to vss, whose ripple current the mirror puts into the gate. Most of the charge the gate needs goes into the pass device's gate-drain capacitance, so a fixed capacitor follows it over the corners far better than a fixed voltage share. The capacitor first went straight onto the diode node and pulled the mirror pole down to the crossover, which left 47 degrees of margin at 8 mA by the ring ratio. A 3.8 kohm resistor in series now hides it above 8 MHz, and the mirror is 30 um at L = 0.5 um to keep its own pole clear. The transient bench gives 0.06 to 0.08 mV at slow, 0.08 to 0.09 mV at typical and 0.10 mV at fast over the three vref cases.

An RC filter on the tail bias helped little once the capacitor was set again and slowed the regulator's settling in the start bench by 13 to 23%, so it was left out.
