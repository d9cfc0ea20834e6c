# Varactor bias resistors set the phase noise

The four 19.4 kOhm channel resistors behind 3.75 pF carried nearly all of Kvco, and at 1 MHz their thermal noise was still below their 2.2 MHz corner, so each channel carried the full 4kTR. With the odd-mode gain at lock this gave about -106 dBc/Hz at 1 MHz against -120 dBc/Hz from the core and tank. Above its corner the noise on a channel falls as 4kT/(R (2 pi f C)^2), so the main slices now have 5 MOhm behind 15 pF and the low slices 2.5 MOhm behind 7.5 pF. By the same estimate, with the gain at lock from the tuning bench at typical, this term is about -137 dBc/Hz in odd mode and -129 dBc/Hz in even mode at 1 MHz. Note that a channel must keep a large capacitance to the tank, because with a small capacitor a larger resistor only adds noise below its corner.
