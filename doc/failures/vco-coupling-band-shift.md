# Larger coupling capacitor moved the band

Raising the varactor coupling capacitor from 3.75 to 15 pF for noise put more of the varactor on the tank (about 0.97 of it instead of 0.85), and odd mode at typical moved its target from code 3 to code 2. The varactor was trimmed from 200 um a side to 180 um and then, with the low slice, to 140 plus 24 um, which moves the target of both modes to code 4 at typical and leaves odd mode at code 2 at slow. That code is one step further from code 0 than before, for the extracted layout, which runs slower.
