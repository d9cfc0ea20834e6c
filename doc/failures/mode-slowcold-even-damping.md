# Even mode survives its damping at slow and cold

At the slow-and-cold crossing (ss, 1.14 V, -40 °C) `benches/mode.sp` fails its switched case into odd mode. After a full-swing even-mode run the switch to odd mode lets the even mode fall from 0.43 V to 0.12 V in 3 ns, and then the even mode grows again to 0.24 V and holds there for more than 12 ns with the even-mode damping branches on. The odd mode meanwhile grows from about 2 mV and only takes over 20 ns after the switch, so at the end of the bench's 15 ns window the figures are 0.035 V selected against 0.24 V unselected (-17 dB). A 35 ns run of the same case ended at 62 dB, with odd mode alone at 0.39 V. An unwanted mode that grows means G_on is below Gm - GL at this crossing, and only the competition between the modes removes it. The likely cause is the damping switches' drive, since their gates see vdd10 and their channels sit at the 0.45 V switch bias, which leaves about 0.55 V of gate drive against the highest NMOS threshold of the ranges. This has not been confirmed with the tank switch's .ac bench at this crossing. The same crossing also leaves the selected mode at 0.39 to 0.43 V differential, at the 0.4 V amplitude limit. The case is open.

## Fix

The damping switches' gate drive was the cause. An on switch at VGS = 0.553 vdd10 sits near threshold, and at ss and -40 °C one 130 um switch gives 1.6 mS against 8.3 mS at the slow corner, so the damping ratio there was 0.34 (tank switch .ac bench on the schematic). The mode drivers now run on a rail filtered from vdd12, so the on switches get about 0.69 V of gate drive at ss, 1.14 V and -40 °C, and the damping ratio there is 3.4. The mode bench's even-to-odd switch at that crossing went from -18.5 dB (0.031 V) on the old drive to 69.7 dB (0.685 V), in hand runs of the project's bench on the schematic tank switch. The crossing is now a row of the sign-off configuration (`mode_start_slow_cold`, `damping_slow_cold`), and `make mode-cold-samples` runs its ten mismatch samples.
