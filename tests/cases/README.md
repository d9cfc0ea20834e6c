# Test cases

The waveform readers are tested on files that ngspice writes at test time. Each test copies its generator deck
(`wrdata_rc.sp` for the wrdata reader, `raw_rc.sp` for the ASCII raw reader, hierarchical node names included)
into a temporary folder and runs `ngspice -b` there. No waveform file is kept in this folder, and the tests fail
when ngspice is missing.

The `tuning_*.csv` files are the oscillator's tuning tables, written by `scripts/tuning_table.py` and read by the logic tests.
`make tuning-tables` makes them. It runs the tuning bench with every code at tt, slow and fast through `signoff sim`, and for the
drift of the slow and fast tables it runs the same corner at the other end of the temperature range (slow at -40 °C, fast at
125 °C), with every other setting of the corner unchanged. It then writes the three tables and compares, in each mode, the code
whose frequency at 0.55 V is nearest the target in the table with the target code that the tuning bench printed. CI reads only
the committed tables and runs no tuning bench.

The committed tables come from one run of `make -j2 tuning-tables` on the circuits of commit c3e7d35, schematic blocks around
the extracted tank switch, with the cores and the prescaler fed by the bias block and the bypassed varactor bias. The tuning
bench's target code and the table's nearest code at 0.55 V agree in both modes at every corner.

| Table | Run | Drift from | Bench target code, odd / even | Table's nearest code, odd / even | Drift, odd / even (ppm/K) |
|---|---|---|---|---|---|
| tt | tt, 27 °C | | 4 / 4 | 4 / 4 | |
| slow | slow, 125 °C | slow, -40 °C (target codes 2 / 5) | 2 / 4 | 2 / 4 | -42.7 / -94.0 |
| fast | fast, -40 °C | fast, 125 °C (target codes 5 / 4) | 6 / 5 | 6 / 5 | -39.9 / -85.8 |

The drift is the mean over codes 0, 3 and 7 at 0.30, 0.55 and 0.80 V. Its points range from -72.1 to -2.5 and -174.9 to
-1.9 ppm/K at slow, and from -75.1 to -0.6 and -152.3 to -21.2 ppm/K at fast.

On these tables `make logic` ends with 0 failures in 503 checks and 0 unknown outputs.
