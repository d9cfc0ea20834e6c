# Pump enable disturbed the control voltage

A settling run that turned the pump on one nanosecond after the first feedback edge, to keep it out of the PFD's start state, lowered vctrl by 13 mV over the next five cycles although the phase error asked for up pulses. The replica and dump amplifiers of the pump need tens of nanoseconds to settle from off, and they steer charge into the output meanwhile. The pump is now on from the operating point in both lock decks, and the reference simply starts 200 ps ahead of the first feedback edge.
