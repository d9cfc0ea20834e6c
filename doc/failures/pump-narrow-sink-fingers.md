# Down current low after narrowing the output fingers

The pump current was cut to 0.73 of its old value by narrowing every output unit (pmos fingers from 5 to 3.65 um, nmos fingers from 4 to 2.92 um) while the replica branch and the master diode of the down sinks kept their old fingers. The down current then came out 7% below the up current at typical, because at L = 1 um the kit's nmos carries about 7% less current per micron in a 2.92 um finger than in a 4 um finger at the same gate voltage. Matching only the replica fingers was not enough either: the amplifier then had to supply the difference at the master diode as trim current, and the mismatch at 0.30 V rose from 0.3% to 0.85%. The replica branch and the master diode now use the same fingers as the output units, and the master's fixed feed is cut to the same 18.25 uA, which gives 0.24% at typical.
