# Mode start-up runs could not be shortened

The mode bench's two 20 ns runs were to be halved to cut its cost, but the waveforms of the full runs at typical show that the selected mode's amplitude has not settled at the end of either run. At typical the even mode that starts from a full odd-mode swing grows from the seed in about 3 ns after the switch at 5 ns, reaches 0.677 V at 10 ns and is still rising by about 1.5 mV/ns at 20 ns (0.690 V, the bench's amplitude_v). The odd mode after the even one rises from 0.695 V at 15 ns to 0.698 V at 19.5 ns. The unselected mode stays at 0.36 to 0.44 mV from about 3 ns after the switch, so the rejection is set by a settled floor and changes by less than 0.2 dB. Read from the same waveform, a run ending 5 ns after the switch would give an amplitude_v about 14 mV lower at typical, and at slow the odd mode after a full even swing needs most of the 15 ns window to grow ("New mode started late after a switch"), so the runs keep their length, and amplitude_v stays the amplitude 15 ns after the switch rather than a settled one. The source of the slow rise was not traced.
