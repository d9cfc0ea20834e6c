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

The committed tables come from one run of `make -j2 tuning-tables` on the circuits of commit 85c7691, schematic blocks around
the extracted tank switch, with the single-mirror oscillator tail and the filtered damping drive. The make target ended with an
error, because in odd mode at tt the bench's target code is 3 and the table's nearest code at 0.55 V is 4. The target of 5.76 GHz
lies between code 3 (5.799 GHz at 0.55 V) and code 4 (5.730 GHz, interpolated), and the bench picks its code from a 1/f² line
through codes 0 and 7, which puts 5.76 GHz just on the side of code 3. The logic's band search, which counts, picks code 4. Both
codes hold 5.76 GHz inside the control window. The miss is listed in `signoff/pending` (`tuning_table_code_tt`).

| Table | Run | Drift from | Bench target code, odd / even | Table's nearest code, odd / even | Drift, odd / even (ppm/K) |
|---|---|---|---|---|---|
| tt | tt, 27 °C | | 3 / 4 | **4** / 4 | |
| slow | slow, 125 °C | slow, -40 °C (target codes 2 / 5) | 1 / 4 | 1 / 4 | -45.3 / -90.5 |
| fast | fast, -40 °C | fast, 125 °C (target codes 5 / 3) | 6 / 4 | 6 / 4 | -37.9 / -69.0 |

The drift is the mean over codes 0, 3 and 7 at 0.30, 0.55 and 0.80 V. Its points range from -71.5 to -20.8 and -128.5 to
-36.0 ppm/K at slow, and from -55.3 to -11.6 and -97.0 to -12.6 ppm/K at fast. The tables before these came from the
oscillator with the cascoded tail and the damping gates on vdd10, with target codes 4 / 4 at tt, 1 / 4 at slow and 6 / 5 at fast.

On these tables `make logic` ends with 3 failures in 487 checks and 0 unknown outputs. All three are in `search_odd_fast`,
where the search fails calibration at code 6 in the middle of the bank (doc/failures/logic-cal-fail-mid-bank.md).
