# Static offset moved by the smaller pump switches

When the pump current was cut to 0.73 of its old value, the output switches shrank with it, and the unchanged PFD drivers then switched them faster. The down switches turned off earlier than before, so the net charge at zero phase error fell less than the current did, and the static offset of detector and pump moved by about -1 ps at every corner (-4.0 ps at typical, -0.9 ps at slow and -5.1 ps at fast in odd mode). The pull-down of the down driver, which sets the down switch turn-off, is now 1.89 um instead of 2 um, which brings the offset back to about -3.1 ps at typical, +0.3 ps at slow and -4.3 ps at fast.
