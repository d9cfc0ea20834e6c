# Model pump fitted at the benches' bias current

At ff, 1.14 V, 125 °C the settling run differed from the model by 14.1% of the step in odd mode and 14.7% in even mode, against 0.5 to 3.3% at the three corners. The run corrected faster than the model from the second cycle on. At cycle 10 the odd-mode run was 94.1 ps behind against the model's 116.4 ps, and at cycle 16 39.4 ps against 67.3 ps. Scaling the model's pump by 1.3 brought both modes within 3%, so the loop gain of the transistors was about a third higher than the model's.

The oscillator and dividers of the settling run are the behavioural ones fitted at the corner, so the difference had to come from the transistor blocks. The pump and PFD benches feed the pump's bias diode from an ideal 25 uA, while in the loop the bias block's constant-gm sink feeds it. The bias bench, which loads that sink with the pump's own diode, gives 24.9 uA at typical, 26.1 uA at slow, 25.0 uA at fast and 34.4 uA at ff, 1.14 V, 125 °C. With 34.4 uA in copies of the two benches, the pump gave 489 uA instead of 358 uA in odd mode (1.37 times), and the model fed by those curves agreed with the same settling runs within 0.98 / 1.51% (odd / even).

The fit now runs the bias bench with the other fit benches and scales both pump currents and the charge curve by the bias current over 25 uA. The charge at zero phase error does not follow the bias in proportion (-6.40 fC measured at 34.4 uA in odd mode, -7.24 fC scaled), which leaves a static offset of a few picoseconds between run and model at the crossing.

| Run | Odd / even before (% of step) | Odd / even after (% of step) |
|---|---|---|
| ff, 1.14 V, 125 °C | 14.1 / 14.7 | 1.5 / 3.2 |
| tt | 0.45 / 0.65 | 0.42 / 0.56 |
| slow | 3.27 / 1.34 | 1.02 / 1.52 |
| fast | 0.63 / 1.09 | 0.62 / 1.08 |

Every figure is from schematic blocks around the extracted tank switch. The crossing's come from the loop bench's settling runs there on cc56e02 and from the whole loop bench with the change (`make loop-crossing` runs it). The typical figures after the change come from the whole loop bench and the slow ones from its settling runs. The figures before the change at the corners, and the fast figure after it, come from the sign-off run of 85c7691, whose settling records were compared again with the model of the new fit. A settling record does not depend on the pump's fit, and the comparison at slow gives exactly the new run's figures. The model's crossover at the lock point is now 3.04 / 2.74 MHz at the crossing, and it moves by about +4% at slow and -0.3% at typical.

The tuning, varactor and divider benches bias their blocks from ideal 50 uA in the same way, while the bias block gives 69 uA to each oscillator tail and 72 uA to each divider at the crossing. The settling run cannot show this, since its oscillator is fitted from the tuning bench, but the ten-cycle run on transistors can. Read against the new model, its correction over the model's is 1.21 / 1.16 (1.46 / 1.41 against the former model) and its largest phase difference over the ten cycles grew from 2.65 to 25.9 ps in odd mode, because in the former model a pump too weak and an oscillator gain too high had cancelled. A copy of the tuning bench with the bias block's currents gives 461 MHz/V at the odd-mode lock point instead of 572 MHz/V, with 0.92 to 1.09 V of amplitude instead of 0.73 to 0.82 V, and puts the even-mode target at code 4 instead of 3. Fitted from that run, the model differs from the odd-mode ten-cycle run by 8.9 ps and its correction ratio is 1.12.
