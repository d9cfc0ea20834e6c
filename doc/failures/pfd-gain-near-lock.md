# PFD gain near lock from unsettled drivers

With the first dynamic detector the net pump charge per cycle changed 2.1 times as fast as the pump current between -5 and +5 ps of phase error (pfd bench, tt, odd mode), so the loop crossed over near 5 MHz instead of 3 MHz. The reset already started from the later of the two pulse gates, but no driver node reached its rail within the 85 ps pulse: ux peaked at 0.89 V and dz bottomed at 0.32 V. A node that turns back before it settles ends the pulse later the longer the pulse has lasted, so the width at the switches moved 1.57 ps for each picosecond of phase error. The pump adds about 5% more at these widths, because its source drains have not settled either (ideal 80 to 120 ps pulses give 153 to 156 uA of charge slope against 146 uA).

The first driver inverters, the pass gates, the pulse-gate pull-downs and the second input inverters are now twice as wide, and the reset nor is narrowed from 6 to 3.6 um because its series pmos load the later pulse gate more than the earlier one. That brings the slope to within 20% of the pump current in both modes at tt, slow and fast, but the switch pulses at zero phase error grew from 84 to 133 ps at tt and from 115 to 180 ps at slow, over the 100 ps limit. Every faster reset loop that was tried raised the slope again, as the trial runs below show (tt, odd mode, pump as the load).

| Change from the first detector | Switch pulse (ps) | Slope over pump current |
|---|---|---|
| none | 84 | 2.07 |
| driver inputs doubled | 111 | 1.27 |
| and pulse gates and input inverters doubled | 118 | 1.21 |
| driver inputs, reset nor and discharge doubled | 102 | 1.51 |
| inputs, pulse gates and drivers doubled, nor 4.2 um | 127 | 1.16 |
| the same with a 3 um nor | 140 | 1.08 |

The kept version has a 3.6 um nor. Its figures with the wire loads of the PLL top are in the pfd bench (pfd_gain_ratio_odd, pfd_gain_ratio_even and pfd_reset_ps).
