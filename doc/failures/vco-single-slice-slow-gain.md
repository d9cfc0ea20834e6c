# One varactor slice left the bottom of the window weak at slow

With all of the varactor on the vdd10 channel bias (180 um a side behind 15 pF), even-mode Kvco at slow between 0.30 and 0.35 V was 0.45 of its window mean, because at ss and 125 C the transition moves up by about 50 mV while the swing, 0.57 V differential, spreads it less than at typical. Lowering that bias would have taken the top of the window below half of the mean at typical, where it was already 0.58 in odd mode. A low slice of 24 um on a 0.8 V tap was added beside a main slice of 140 um, which lifts the bottom of the window at every corner by less than it raises the mean, and the even-mode ratio at slow is now 0.58.
