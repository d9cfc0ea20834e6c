# Long bias resistor loaded the tank

Connecting a 6.7 mm rppd resistor straight to the varactor channel node lowered the odd-mode frequency at code 3 from 5.72 to 5.38 GHz and the odd-mode amplitude from 0.69 to 0.31 V, and even mode barely started. The kit's rppd model places the end capacitance of the whole resistor (about 0.3 pF) at each terminal behind its contact resistance, which the coupling capacitor puts on the tank as a lossy capacitor. A 100 kOhm rppd segment now sits between the channel node and the long resistor, so the long resistor's end capacitance is held at ground at the tank frequency and the short segment adds only about 9 fF to the channel.
