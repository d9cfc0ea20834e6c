# Damping bench sweep start

The tank switch's damping bench finds the unselected mode's resonance as the first rising zero of tank A's susceptance between 4 and 11 GHz. Once the damping switches had their stronger gate drive, their branches looked more capacitive and pulled the unselected mode down, from 8.1 to 5.9 GHz in even mode and from 5.8 to 4.9 GHz in odd mode at typical, and to 4.43 GHz at fast. That left less than 0.5 GHz between the resonance and the sweep's start, and a corner a little further down would have printed no ratio. The sweep now starts at 3 GHz with the same 50 MHz step. The ratio is still judged at the pulled resonance, which is the frequency the unselected mode would take.
