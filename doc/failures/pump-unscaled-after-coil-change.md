# Pump not rescaled after the coil change

The coil was resized for the extracted tank switch, and the odd-mode Kvco fell from 622 to 511 MHz/V (window mean at typical), but the pump kept its 7.3 um source unit. The loop gain fell with Kvco. The model's crossover at the lock point came out at 2.41 MHz in odd mode and 2.58 MHz in even mode at typical, below the 2.7 to 3.3 MHz of the loop bandwidth rows. These crossovers use the charge slope at ±5 ps from the pfd bench and Kvco at lock from the vco_tune bench. A larger R1 would also raise the crossover, but it costs phase margin at slow, so the pump current was raised instead.

The unit is now 1.22 times wider, with 8.9 um sources, 3.56 um sinks, and 0.445 um and 0.27 um switch fingers. The replica's two units and the replica amplifier's feed and master grew with it. The 18 and 14 unit split is unchanged, so the even setting is still 9/16 of the odd one. The pump gives 356 uA in odd mode and 200 uA in even mode at typical, and the charge slope near lock rose from 345 to 422 uA in odd mode and from 197 to 241 uA in even mode. The table gives the model's crossover at lock and the worst phase margin over the control window. Each corner's figures come from the model fed by its vco_tune, cp, pfd, lf_ac, vco_cin and div_chain block benches, run on the schematic blocks around the extracted tank switch at commit 49a2e82 (before) and with the wider unit (after).

| Corner | Crossover before, odd / even (MHz) | Crossover after, odd / even (MHz) | Margin before, odd / even (°) | Margin after, odd / even (°) |
|---|---|---|---|---|
| tt | 2.41 / 2.58 | 2.90 / 3.11 | 63.4 / 64.6 | 63.5 / 63.0 |
| slow | 2.61 / 2.81 | 3.12 / 3.36 | 63.3 / 62.8 | 61.0 / 60.3 |
| fast | 2.49 / 2.38 | 3.03 / 2.90 | 60.6 / 64.2 | 62.8 / 64.6 |

At slow, the pump bench's worst up/down mismatch over the window went from 0.37% to 0.42%. The dump loop gain at 1 MHz stayed at 19.6 to 19.7 dB at 0.80 V, and the replica loop gain fell from 20.9 to 20.2 dB at 0.30 V and from 16.0 to 15.3 dB at 0.80 V. In the pfd bench, the static offset of detector and pump moved from +4.3 / +5.2 ps to +6.7 / +7.5 ps at slow (odd / even), from -3.7 / -2.7 ps to -2.2 / -1.3 ps at typical and from -5.5 / -3.9 ps to -4.5 / -3.2 ps at fast. The charge slope over the pump current rose by 0.01 to 0.035, to 1.14 / 1.16 at slow, 1.19 / 1.21 at typical and 1.25 / 1.28 at fast. In the cp_hold bench the largest kick after the hold is released is 10.5 mV (slow, odd mode), against 10.2 mV before (fast, even mode). A tap 1.22 times wider brought the slow rise down to 9.2 mV but deepened the fast dip to -10.2 mV, so the tap was left at 0.72 kOhm.
