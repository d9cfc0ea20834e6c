# Even mode survives its damping at slow and cold

At the slow-and-cold crossing (ss, 1.14 V, -40 °C) `benches/mode.sp` fails its switched case into odd mode. After a full-swing even-mode run the switch to odd mode lets the even mode fall from 0.43 V to 0.12 V in 3 ns, and then the even mode grows again to 0.24 V and holds there for more than 12 ns with the even-mode damping branches on. The odd mode meanwhile grows from about 2 mV and only takes over 20 ns after the switch, so at the end of the bench's 15 ns window the figures are 0.035 V selected against 0.24 V unselected (-17 dB). A 35 ns run of the same case ended at 62 dB, with odd mode alone at 0.39 V. An unwanted mode that grows means G_on is below Gm - GL at this crossing, and only the competition between the modes removes it. The likely cause is the damping switches' drive, since their gates see vdd10 and their channels sit at the 0.45 V switch bias, which leaves about 0.55 V of gate drive against the highest NMOS threshold of the ranges. This has not been confirmed with the tank switch's .ac bench at this crossing. The same crossing also leaves the selected mode at 0.39 to 0.43 V differential, at the 0.4 V amplitude limit. The case is open.
