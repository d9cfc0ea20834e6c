# Pump and PFD charge under supply ripple

The pump ripple deck gives 0.20 fC of net charge per cycle for 20 mV on vdd12 at slow in odd mode, against about 0.045 fC that the supply-ripple row needs. The figure is not one path that can be removed. It is the sum of terms of 0.1 to 0.4 fC with opposite signs, and it changes sign over the control window: -0.145 fC at vctrl 0.37 V, -0.012 fC at 0.55 V and +0.202 fC at 0.73 V. With a 2 ps or a 1 ps step limit instead of 4 ps the figure stays within 0.002 fC, so the deck itself is not the cause.

Each path was measured with the deck's method (supply held at +20 mV and -20 mV, charge of the third reference cycle, half the difference) at slow in odd mode, with some blocks or groups of devices on a separate supply that carried no ripple.

| Supply arrangement | 0.37 V (fC) | 0.73 V (fC) |
|---|---|---|
| everything rippled | -0.145 | +0.202 |
| only the PFD rippled | -0.469 | -0.363 |
| only the bias block rippled | +0.012 | -0.006 |
| PFD quiet, pump and bias rippled | +0.323 | +0.565 |
| PFD output drivers (last inverter of each switch drive) quiet | +0.126 | +0.373 |
| pump sources, their diode and every tail fed from it quiet | -0.232 | +0.079 |
| gate of the nmos replica switch quiet | -0.355 | -0.156 |
| bulks of the pmos output and dump switches quiet | -0.122 | +0.202 |
| PFD and both replica switches quiet, so that only the pump carries ripple | +0.097 | +0.186 |

Three mechanisms stand out. The switch pulses shorten by 6.7 ps (up) and 4.5 ps (down) for each 20 mV, mostly in the reset nor and the pulse-gate pull-ups, and within these 170 ps pulses the pump is far from its static currents (380 uA up against 326 uA down in the middle of the pulse at 0.37 V), so a shorter pulse changes the net charge. The pump current rises by 1.4 to 1.7% for each 20 mV, and most of that comes from the bias sink isnk_cp, which moves by 2.45% for 40 mV (about 60%/V) because its drain follows the pump's diode at vdd12 - 0.68 V. Near the top of the window the nmos output and dump switches saturate (0.45 V drop at 0.80 V at slow), so the sink drains follow vdd12 one to one. The replica tracks this statically, but the main sink's drain moves by about 21 mV for 20 mV during the pulse and the replica's by about 14 mV.

The sizing trials below were run in the same deck with the full ripple. None lowered the larger of the two window ends.

| Trial | 0.37 V (fC) | 0.73 V (fC) |
|---|---|---|
| pump diode decoupling 1.0 pF to 4 pF | -0.146 | +0.204 |
| pmos sources, diode and tails 1.5 times wider | -0.189 | +0.168 |
| nmos sinks, replica sink and master 1.5 times wider | -0.121 | +0.206 |
| nmos output, dump and replica switches twice as wide | -0.195 | +0.182 |
| pmos output, dump and replica switches twice as wide | -0.166 | +0.306 |
| dump buffer replaced by an ideal follower (experiment only) | -0.190 | +0.110 |
| PFD reset nor, precharge and pulse-gate pull-ups on vdd10 | -0.027 | +0.515 |
| the same with the first driver inverters on vdd10 | -0.103 | +0.346 |
| whole PFD on vdd10 | +0.441 | +0.596 |

Removing any one of the large terms makes the other end of the window worse, because the terms partly cancel today. The flattest result came from the PFD output drivers and both replica switches on one common quiet supply (-0.101 fC at 0.37 V, -0.007 fC at 0.73 V), which no rail of the macro provides: vdd10 at 1.0 V would leave the nmos switches with too little gate drive at the top of the window. The sizes were left unchanged.

These trials used the third reference cycle, which the deck then took. The tenth cycle, which it takes now, reads 0.183 fC at 0.73 V at slow in odd mode, against 0.202 fC, so the paths and their balance are as described.
