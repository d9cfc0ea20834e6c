* Spremo loop filter

.subckt spremo_lf in vctrl vss

* zero resistor R1, 4.40 kOhm at typical
xr1 in mid vss rppd w=2u l=33.8u $ 260 ohm/sq times 16.8 sq plus two 17.5 ohm heads

* integrating capacitor C1, 87.0 pF at typical, four equal plates
xc1a mid vss cap_cmim w=120.4u l=120.4u $ 21.76 pF each, area and edge terms of the kit model
xc1b mid vss cap_cmim w=120.4u l=120.4u
xc1c mid vss cap_cmim w=120.4u l=120.4u
xc1d mid vss cap_cmim w=120.4u l=120.4u

* ripple capacitor C2, 1.74 pF at typical
xc2 in vss cap_cmim w=34u l=34u $ C1/C2 = 50

* third pole R3 C3 at 60 MHz
xr3 in vctrl vss rppd w=1u l=33.9u $ 8.84 kOhm, 1u wide to keep C3 plus its own plate capacitance small
xc3 vctrl vss cap_cmim w=14.1u l=14.1u $ 0.30 pF, about one sixth of C2 so R3 C3 barely loads the main filter

.ends spremo_lf
