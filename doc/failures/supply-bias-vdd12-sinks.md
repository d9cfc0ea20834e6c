# Oscillator sinks followed vdd12

The pushing bench at slow moved the oscillator by 8.0 MHz/V in odd mode and 14.3 MHz/V in even mode for a vdd12 step with the varactor channels held, while vref moved by only 0.94 mV/V. The oscillator sink currents moved by 19.5%/V of vdd12 at slow and 29.5%/V at typical, because the beta multiplier had no cascodes. Its xmn2 and xmp2 took every change of vdd12 across their drains, and an NMOS at L = 1 um in this kit changes its current by about 30% a volt at that bias (gm/gds near 30), which the loop passed on to nd and every sink. Self-biased cascodes on both mirrors bring the sinks to 4.4%/V at slow and 2.4%/V at typical, and the bench to 1.5 and 1.6 MHz/V at slow. Part of what is left comes from the regulator's DC line term on vdd10 (20 mV/V at slow), which reaches the oscillator sinks through their drains, since they sit at 0.15 V in triode at slow. Fed from a second bias on a fixed supply, they still moved by 3.0%/V with the old bias.

Without the old mirror error the loop's current fell from 9.1 to 7.6 uA at typical, so every output was widened to keep its current at typical. The divider sources, whose reference sink is now cascoded, spread wider over the corners (55 uA at slow and 45 uA at fast, against 50 and 51 uA before), because the old supply error had partly hidden the temperature slope. The oscillator sinks sit within 2% of 50 uA at slow, typical and fast, and the pump sink within 4% of its old current.

Split runs of the pushing bench, with one group of consumers fed from a second bias on a fixed supply, show what is left. The logic levels that drive the bank and mode gates give -0.75 MHz/V at typical in even mode, and the divider sources -0.35 MHz/V. Note that the pushing bench steps the supplies at DC, so a filter in the bias or in the core does not change its figures.
