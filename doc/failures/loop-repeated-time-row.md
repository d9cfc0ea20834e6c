# Waveform reader refused a repeated time point

The ten-cycle analysis stopped on a waveform whose last two rows had the same time. ngspice writes a breakpoint's time twice, with values that differ in the last digits. The reader now keeps the later of two equal rows and still refuses time that falls.
