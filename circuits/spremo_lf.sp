* Spremo loop filter

.subckt spremo_lf in vctrl vss

* zero resistor R1, 3.50 kOhm at typical
xr1 in mid vss rppd w=2u l=26.9u $ 260 ohm/sq times 13.4 sq plus two 17.5 ohm heads

* integrating capacitor C1, 87.0 pF at typical, four equal plates
xc1a mid vss cap_cmim w=120.4u l=120.4u $ 21.76 pF each, area and edge terms of the kit model
xc1b mid vss cap_cmim w=120.4u l=120.4u
xc1c mid vss cap_cmim w=120.4u l=120.4u
xc1d mid vss cap_cmim w=120.4u l=120.4u

* ripple capacitor C2, 2.90 pF at typical
xc2 in vss cap_cmim w=43.8u l=43.8u $ 2.9 pF, so that the oscillator's 1.8 pF on vctrl does not swamp it

* third pole at 60 MHz
xr3 in vctrl vss rppd w=1u l=4.65u $ 1.26 kOhm, pole at 60 MHz with C3 and the varactor gates together
xc3 vctrl vss cap_cmim w=14.1u l=14.1u $ 0.30 pF beside the 1.8 pF that the varactor gates put on vctrl

.ends spremo_lf
