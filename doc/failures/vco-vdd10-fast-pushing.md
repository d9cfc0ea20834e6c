# Pushing from vdd10 after the varactor bias filter

With every varactor channel behind a pole of 2 to 9 kHz, a 50 mV step on vdd10 applied after the operating point still moved the oscillator at typical and its lock point by -85 MHz/V in odd mode (code 4, 0.62 V) and -165 MHz/V in even mode (code 4, 0.55 V), against 15 MHz/V. Filtering the damping switch bias a hundred times harder changed the odd-mode figure by less than 1%, so that bias is not the path. The vdd10 current at the operating point rises by about 4.5% for the same 50 mV, which points at the tail current and, through the amplitude, at the frequency. Lengthening the three cascodes of the tail from 0.2 to 0.5 um only moved the odd-mode figure to -77 MHz/V, so the tail devices lack headroom rather than output resistance. At the operating point (typical, odd mode) the tail node sits at 0.65 V, which leaves 0.16 V across the tail cascode and 0.19 V across the mirror, and the swing lifts the tail node further. Neither change was kept, and this case is still open.
