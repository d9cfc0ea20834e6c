# Gate rail droop from gate leakage

The damping gate rail is fed from vdd12 through 2 Mohm. At ff, 1.14 V and 125 °C its operating point was 1.014 V in odd mode and 1.091 V in even mode, against 1.140 V on vdd12, and at ss and -40 °C it was within 0.2 mV of vdd12. The current that drops across the filter is the gate leakage of the thin-oxide devices on the rail, the damping switches and the drivers' PMOS, which the kit's models give at about 0.7 nA/um2 at that corner. Drivers with 0.5 um channels made it worse (0.85 V), since they add gate area. A thin-oxide MOS capacitor of 2500 um2 as the reservoir leaked 1.7 uA at ff and 125 °C and would have pulled the rail down by volts, so the reservoir is thick oxide, which leaks nothing measurable.

The drop is left as it is. It is largest where the switches need least gate drive (hot), and the damping ratio and the mode bench at the hot crossing were checked with it. It sets the rail's 2 Mohm as an upper bound.
