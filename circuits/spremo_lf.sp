* Spremo loop filter

.subckt spremo_lf in vctrl vss

* zero resistor R1, 4.53 kOhm at typical
xr1 in mid vss rppd w=2u l=34.6u $ 260 ohm/sq times 17.3 sq plus two 17.5 ohm heads, 3 MHz crossover in even mode at tt

* integrating capacitor C1, 82 pF at typical, four equal plates
xc1a mid vss cap_cmim w=116.9u l=116.9u $ 20.5 pF each, R1 C1 is 7 over the crossover
xc1b mid vss cap_cmim w=116.9u l=116.9u
xc1c mid vss cap_cmim w=116.9u l=116.9u
xc1d mid vss cap_cmim w=116.9u l=116.9u

* ripple capacitor C2, 1.64 pF at typical
xc2 in vss cap_cmim w=33u l=33u $ C1/C2 = 50

* third pole near 110 MHz
* Nearly all of C3 is the oscillator's own decoupling and varactor load, 5.5 pF at 0.55 V and tt, so the
* filter adds only a small plate and R3 must be placed again whenever that load changes.
xr3 in vctrl vss rppd w=2u l=1.7u $ 250 ohm, kept small because the oscillator load on vctrl acts as part of C2 below the pole
xc3 vctrl vss cap_cmim w=11.5u l=11.5u $ 0.2 pF

.ends spremo_lf
