# Reference carried the supply ripple

The first regulator bench at typical gave 1.0 mV of vdd10 ripple for 20 mV at 1 MHz on vdd12, and 0.75 mV of that came from vref, which carried 0.5% to 1% of the ripple. The causes were the output resistance of the vref source against R3, an amplifier tail and a cascode bias taken from the constant-gm core (3% of the ripple on its gates), and the regulator's input pair kicking the 100 kohm vref node. The sources are now cascoded, the tail and the cascode bias are copies of the bandgap current with 2 pF holding the cascode gates on vdd12, and vref is driven at 13 kohm with 10 pF. The bias alone now puts about 10 uV on vref, and the regulator's input still adds 60 to 100 uV, which the regulator's supply feedforward was set against.
