# Slow reset loop from loaded pulse gates

The first sizing of the dynamic detector gave a pulse gate low for 165 ps at typical, longer than the detector it replaced. The nor of the two pulse gates took 68 ps to rise through its series pmos, and each pulse gate drove the nor, the driver inverter and the pass gate with a 2 um pull-up. The pull-up of the pulse gate is now 8 um, the nor pmos 6 um and the armed-node discharge 3 um, and the driver inputs are cut to 0.7 um, which brings the on time of the output switches to 85 ps at typical.
