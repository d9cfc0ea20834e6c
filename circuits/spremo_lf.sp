* Spremo loop filter

.subckt spremo_lf in vctrl vss

* zero resistor R1, 2.2 kOhm at typical
xr1 in mid vss rppd w=2u l=16.9u $ 260 ohm/sq times 8.45 sq plus two 17.5 ohm heads, zero at 0.36 MHz with C1, sets the 3 MHz crossover at the lock points that the search picks from cold

* integrating capacitor C1, 200 pF at typical, eight equal plates
* C1 is sized against the whole shunt capacitance at the pump node, C2 plus the oscillator's 5.5 pF on
* vctrl, because below the R3 pole both act as one capacitor. The plates take 0.133 mm2.
xc1a mid vss cap_cmim w=129.1u l=129.1u $ 25 pF each
xc1b mid vss cap_cmim w=129.1u l=129.1u
xc1c mid vss cap_cmim w=129.1u l=129.1u
xc1d mid vss cap_cmim w=129.1u l=129.1u
xc1e mid vss cap_cmim w=129.1u l=129.1u
xc1f mid vss cap_cmim w=129.1u l=129.1u
xc1g mid vss cap_cmim w=129.1u l=129.1u
xc1h mid vss cap_cmim w=129.1u l=129.1u

* ripple capacitor C2, 2.5 pF at typical
xc2 in vss cap_cmim w=40.8u l=40.8u $ C1/C2 = 80, so C1 is 25 times the shunt capacitance with the oscillator load, second pole near 10.5 MHz at tt

* third pole near 0.92 GHz with the oscillator load
* Nearly all of C3 is the oscillator's own decoupling and varactor load, 5.5 pF at 0.55 V and tt, so the
* filter adds only a small plate and R3 must be placed again whenever that load changes. R3 and that load
* alone have their corner at 280 MHz, but C2 sits in series with the load, which moves the pole up.
xr3 in vctrl vss rppd w=4u l=1.3u $ 100 ohm, kept small because the oscillator load on vctrl acts as part of C2 below the pole
xc3 vctrl vss cap_cmim w=11.5u l=11.5u $ 0.2 pF

.ends spremo_lf
