# Tank swing above 0.5 V at fast

At the fast corner with 5 mA in each core, odd mode at bank code 0 swung 0.62 V from ground on a tank node, above the 0.5 V allowed, because Q rises to 12 and the bias current does not fall at fast. About 0.07 V of that is an even-harmonic common-mode swing on top of half the differential amplitude. Cutting the tail alone would have taken the odd-mode swing at slow and code 7 below 0.5 V, since the bank switches' on-resistance at 125 °C adds a third to the tank loss there, so the bank switches were made twice as wide and the tail set to 4 mA in odd mode (2.8 mA in even mode). This case is still open: a tank node reaches 0.52 V at fast and code 0, and the odd-mode swing at slow and code 7 is 0.48 V differential at mid window, so the spread between those two cases must shrink by about 10%.
