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

The committed tables come from one run of `make -j2 tuning-tables` on the circuits of commit 49a2e82, schematic blocks around
the extracted tank switch. Every table's nearest codes agreed with the bench's.

| Table | Run | Drift from | Bench target code, odd / even | Table's nearest code, odd / even | Drift, odd / even (ppm/K) |
|---|---|---|---|---|---|
| tt | tt, 27 °C | | 4 / 4 | 4 / 4 | |
| slow | slow, 125 °C | slow, -40 °C (target codes 2 / 5) | 1 / 4 | 1 / 4 | -46.8 / -95.3 |
| fast | fast, -40 °C | fast, 125 °C (target codes 5 / 4) | 6 / 5 | 6 / 5 | -50.2 / -79.9 |

The drift is the mean over codes 0, 3 and 7 at 0.30, 0.55 and 0.80 V. Its points range from -77.3 to -21.9 and -140.8 to
-43.8 ppm/K at slow, and from -71.9 to -19.6 and -112.0 to -20.8 ppm/K at fast. The tables before these came from the
oscillator before its varactor bias moved behind megohm filters, with target codes 3 / 3 at tt, 1 / 2 at slow and 4 / 3 at fast.

On these tables `make logic` ends with 3 failures in 487 checks and 0 unknown outputs. All three are in `search_odd_fast`,
where the search fails calibration at code 6 in the middle of the bank (doc/failures/logic-cal-fail-mid-bank.md).
