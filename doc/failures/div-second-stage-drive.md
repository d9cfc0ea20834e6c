# Second CML divider not clocked by the first

At the slow corner the second CML divider divided by about 1.6 instead of 2 from 5.76 to 8.3 GHz tank input, with or without the CML-to-CMOS converter on its output. Its clock gates sat on a 0.6 um diode about 0.37 V above threshold, so the first divider's 0.2 V peak output only shifted the switch currents by about 3 to 1 and the latches followed their data instead of holding it. The diode is now 1.4 um (0.23 V above threshold at slow) with 12 um clock switches and 96 fF coupling, which divides from 4.9 to 8.3 GHz at all three corners for 15 fF of differential input capacitance instead of 9 fF. At slow the chain still needs about 0.4 V peak on each tank node at 8.3 GHz (0.3 V at 7.68 GHz), while typical and fast divide over the whole range at 0.25 V.
