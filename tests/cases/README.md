# Test cases

The waveform readers are tested on files that ngspice writes at test time. Each test copies its generator deck
(`wrdata_rc.sp` for the wrdata reader, `raw_rc.sp` for the ASCII raw reader, hierarchical node names included)
into a temporary folder and runs `ngspice -b` there. No waveform file is kept in this folder, and the tests fail
when ngspice is missing.

The `tuning_*.csv` files are the oscillator's tuning tables, written by `scripts/tuning_table.py` and read by the logic tests.
The committed tables come from tuning-bench runs of the oscillator before its varactor bias moved behind megohm filters,
whose bands lie within a code of today's; the slow and fast tables take their drift from runs at -40 and 125 °C of that
same oscillator.
