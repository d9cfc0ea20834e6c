# Test cases

`wrdata_rc.txt` is generated: ngspice writes it from `wrdata_rc.sp` (run `ngspice -b wrdata_rc.sp` in this
folder). The waveform reader's tests read it as a real wrdata file.

`raw_rc.raw` is generated the same way from `raw_rc.sp` (run `ngspice -b raw_rc.sp` in this folder). The
ASCII raw reader's tests read it, hierarchical node names included.
