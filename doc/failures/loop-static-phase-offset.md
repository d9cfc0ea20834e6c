# Static phase offset of the first pump

The first settling runs at typical settled at -23 and -32 ps, against the 20 ps lock limit. The pump delivered about 5 fC more up than down charge per cycle at zero phase error, from a break-before-make gap at its switches, and the 1.2 V reference switched the PFD's input stage earlier than the 1.0 V feedback did. The input stages now switch at the middle of their own swing and the switch drivers overlap, which leaves about -3 ps at typical (pump-pfd-input-swing and pump-break-before-make).
