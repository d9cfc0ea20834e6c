# Oscillator damping switches too weak

The first damping branches (1 pF coupling, 60 um switch) gave only 3.6 mS of G_on against 4.6 mS of Gm - GL for the even mode while the oscillator ran in odd mode at typical. The switch nodes are biased at 0.45 V to keep every junction above ground, so the switch has only 0.55 V of gate drive and about 400 ohm of on-resistance at 60 um. The branches now use 2 pF coupling capacitors and 100 um switches, which gives 6.3 mS of G_on at typical and a damping margin of 1.7 at fast. Wider switches add about 25 fF to Cp for each 40 um and pull the band centre down.
