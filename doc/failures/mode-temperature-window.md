# Odd mode leaves the control window over temperature

`benches/vco_temperature.sp` at the typical corner calibrates odd mode at -40 °C (code 4), takes the worst residual of the band search (half a bank step plus one count, 1.3% here) above the code's frequency at 0.55 V, and holds the code at 125 °C. The target then needs vctrl of 0.83 V, outside the 0.30 to 0.80 V window. The true value is higher, because the bench extends its last tuning segment past 0.80 V, where the gain is already falling. At fixed vctrl the oscillator drifts -96 ppm/K in odd mode and -165 ppm/K in even mode, so 165 K moves odd mode by about 1.6%, nearly a whole 1.8% bank step, and the residual and the drift together need more than the upper half of the window. At the slow corner the same case needs 0.86 V. Even mode stays inside (0.38 to 0.78 V at typical) because its bank step and gain are larger. These figures come from the schematic with the varactor channels fed through megohm filters. With the earlier channels on vdd10 the same run needed 0.80 V. The case is open. It can be closed by a wider window or a smaller bank step in odd mode, by a channel bias that rises with temperature to cancel the drift, or by letting the logic recalibrate when vctrl nears a window edge.

The same bench on the single-mirror tail and the filtered damping drive (hand runs on the models and netlists of the fresh-clone run of dea9bcb, extracted tank switch) needs up to 0.87 V at typical and 0.91 V at slow in odd mode, with drifts of -68 and -76 ppm/K at fixed vctrl, and 0.37 to 0.79 V in even mode. The case is still open.
