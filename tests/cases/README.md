# Test cases

`wrdata_rc.txt` is generated: ngspice writes it from `wrdata_rc.sp` (run `ngspice -b wrdata_rc.sp` in this
folder). The waveform reader's tests read it as a real wrdata file.
