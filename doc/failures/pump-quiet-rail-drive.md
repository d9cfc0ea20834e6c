# Pump drivers on a 1.0 V quiet rail

The PFD's four output drivers and the gate of the nmos replica switch were put on a quiet rail from a small regulator of their own (`spremo_ldo_pfd` in 23c7b58, 1.0 V, about 0.25 mV of ripple for 20 mV at 1 MHz at slow in its own bench), so that the pump's switches no longer see the vdd12 ripple. The pump ripple deck at slow gave 0.157 fC (odd) and 0.067 fC (even) of net charge at the worst control voltage, against 0.25 and 0.22 fC on vdd12, and the model bench at slow gave 0.556 / 0.508 ps.

The pump bench then showed what the lower gate drive does to the nmos switches. At 1.0 V on the gate they cannot be in triode with the output at 0.55 V, so each is a cascode whose source sits one gate-source voltage below the rail, and the current moves from the dump switch to the output switch only near the top of the dn edge. The down pulse is then shorter than the up pulse by an amount that depends on the pulse's length. At typical the net charge at zero phase error rose from 0.9 to 4.7 fC and the slope at ±5 ps from 1.19 to 1.54 times the pump current (1.27 at slow, 1.74 at fast, plan 0.8 to 1.2), which from the slope alone would move the loop's crossover at typical from 2.97 to about 3.8 MHz. Nmos switches 1.5 times wider left the ripple deck's net charge at zero phase error where it was (1.89 against 1.81 fC at 0.37 V at slow).

Two other arrangements were run in the pump ripple deck at slow. With the drivers' first stages and pass gates on the quiet rail as well, the charge grew to 0.35 fC. With only the pmos switches' drivers on the quiet rail, so that the nmos switches keep vdd12 on their gates, the slope at ±5 ps came back to 1.15 but the charge grew to 0.53 fC. The ripple terms of the drivers' supply, of the nmos gate level and of the PFD's own timing cancel in part, and only the arrangement that starves the nmos switches shrinks their sum.

The drivers and the replica gate are back on vdd12 (72fa7f8) and the regulator is not kept. A quiet rail at the nmos switches' full drive would have to sit at or above vdd12, which no supply of the macro gives.
