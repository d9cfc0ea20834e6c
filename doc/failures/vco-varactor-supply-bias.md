# Varactor channels biased from vdd10

The varactor channels took their bias from vdd10, and from a ladder on vdd10, through 19.4 kOhm with a 73 ns time constant against the coupling capacitor. The varactor responds to vctrl less its channel voltage, so vdd10 tuned the oscillator as strongly as vctrl did (-2.11 GHz/V against +2.06 GHz/V at typical, even mode), and 20 mV of ripple at 1 MHz reached the frequency almost unattenuated. The main slices are now fed from vdd10 through 5 MOhm into a 15 pF coupling capacitor (a pole near 2 kHz), and the low slices from a 0.8 V tap through 2.5 MOhm into 7.5 pF (near 9 kHz), so a supply step or ripple above a few kHz no longer reaches the channels. The static gain from vdd10 remains, and the loop removes it by moving vctrl by about the same step. A pushing bench must therefore step the supply after the operating point, because a second operating point at another supply voltage includes the static gain.
