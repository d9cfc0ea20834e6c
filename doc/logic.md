# Control logic

The control logic is the SystemVerilog in `rtl/`, one module a file, with `spremo_ctrl` at the top. It runs
from clk_120, the reference divided by two inside the logic, and holds the start-up sequencer, mode select,
the band search, lock detection and an SPI register block. The feedback clock fb_cal has its own small
domain for the search counter and the lock detector's counter. Every flop resets asynchronously on rst_n,
and the clk_120 and fb_cal domains leave reset through their own two-flop synchronisers, so every output
has a defined value from the moment rst_n falls.

| Port | Direction | Reset value | Meaning |
|---|---|---|---|
| ref_clk | in | | 240 MHz reference |
| rst_n | in | | asynchronous reset, active low |
| en | in | | enable, synchronised to clk_120 |
| mode | in | | requested mode (0 odd, 1 even), synchronised to clk_120 |
| fb_cal | in | | feedback divided by 2, about 120 MHz |
| sclk, csb, sdi | in | | register port, SPI mode 0, sclk up to 20 MHz |
| sdo | out | 0 | register read data, low outside a read |
| bias_en, ldo_en, vco_en, cp_en | out | 0 | sequencer enables |
| vctrl_hold | out | 0 | holds vctrl at 0.55 V during power-up and a search |
| mode_even, div_sel_8, icp_even | out | 0 | mode, divider and pump settings, all equal to the mode in use |
| band[2:0] | out | 4 | bank code |
| out_en_a, out_en_b | out | 0 | output buffer enables |
| locked, cal_fail | out | 0 | status, also in the STATUS register |

The reference port is called `ref_clk` because `ref` is a SystemVerilog keyword.

## Start-up

The sequencer starts when en is high and the ENABLE bit of CTRL is set (it is set after reset). Times
are counted in clk_120 cycles of 8.33 ns from the rise of bias_en, which follows en by two or three
cycles of synchronisation.

| Output | Rises at (cycles) |
|---|---|
| bias_en, vctrl_hold | 0 |
| ldo_en | 120 |
| vco_en | 420 |
| cp_en | 480, and the band search starts |

vctrl_hold is also high during power-up, because it holds the loop filter at 0.55 V and bypasses the
oscillator's slow bias filters, so that both have settled when the search starts.

mode_even follows the requested mode until vco_en rises, so the oscillator starts in that mode. The
requested mode is the mode pin, or the MODE bit when MODE_SELECT is set. out_en_a and out_en_b follow
OUT_EN_A and OUT_EN_B one cycle later while vco_en is high. When en falls or ENABLE is cleared,
bias_en, ldo_en, vco_en, cp_en, vctrl_hold, locked and cal_fail fall on the same cycle and the band
returns to 4. out_en_a and out_en_b fall one cycle later.

## Band search

The search counts fb_cal at vctrl held at 0.55 V. Each of its four windows sets the band, waits 30
cycles for the oscillator to settle and then counts fb_cal for 240 cycles (2 µs), so 240 is the target
count. The counter is clocked by fb_cal and gated by a window enable synchronised into the fb_cal
domain. The fb_cal side sends the state of its window back through a synchroniser, and the count is
sampled in clk_120 only after that state has been seen to fall, when the count is at rest. This drain
adds 5 cycles to each window, so a window takes 275 cycles and the whole search 1100 cycles (9.2 µs).
A window that fb_cal never acknowledges within 32 cycles of its end reads as zero.

The first three windows are a successive approximation from code 4. A higher code adds capacitance and
lowers the frequency, so a trial bit is kept when its count exceeds 240. The fourth window counts the
other code of the pair that brackets the target (code 6 when the approximation ends at 7), and the code
whose count lies nearer 240 is kept. A tie keeps the third window's code. vctrl_hold then falls and the
loop closes.

If twice the kept code's miss from 240 exceeds the difference between the two counts of the last pair by
more than two counts, calibration stops with cal_fail. The two counts allow one count of quantisation in
each window, because two neighbouring codes near the target can otherwise read a count apart on the same
side of it and fail a search in the middle of the bank. When the count falls steadily with the code,
cal_fail therefore rises only at code 0 or 7, when the target lies more than half a step plus one count
beyond it. After cal_fail, vctrl_hold stays high, locked stays low and the band stays at the kept code
until a recalibration request, a mode change or a new enable. A dead oscillator counts zero in every
window and also ends in cal_fail.

A mode change or a recalibration request restarts the search with the oscillator running. vctrl_hold
rises and locked falls at once, the mode outputs take the new mode, and the search starts 60 cycles
later, which gives the oscillator the same time to settle in its new mode as at start-up. bias_en,
ldo_en, vco_en and cp_en stay high. Requests made before cp_en rises are ignored, because the search is
about to start anyway.

## Lock detection

An 8-bit Gray-coded counter of fb_cal is synchronised into clk_120 and compared with a counter of
clk_120. The detector is armed when a search ends without cal_fail. It takes the difference of the two
counters as its baseline, and locked rises once the difference has stayed within one count of that
baseline for 240 consecutive cycles (2 µs). locked falls when the difference moves two counts from the
baseline, which a slip of 0.1% does within 16.7 µs.

After a loss of lock the logic starts a new search when AUTO_RECAL is set (after reset it is). When
AUTO_RECAL is clear, the logic disarms the detector and sets LOST, and locked stays low until a
recalibration request or a mode change has completed a new search. A loop that slips slowly therefore
never shows locked between slips.

## Registers

A frame is 16 bits, most significant first: a read bit (1 to read), a 7-bit address and 8 data bits.
sclk, csb and sdi are sampled through synchronisers in clk_120, which delay every edge by two to three
clk_120 periods. sdi is taken on the synchronised rising edge of sclk, and sdo changes on the
synchronised rising edge as well, just after the master has sampled the previous bit. At 20 MHz this
leaves the master about 25 ns of setup. Shifting on the synchronised falling edge could deliver a bit
after the master's next rising edge. Keep sclk high and low for at least 25 ns each and let csb fall at
least half an sclk period before the first rising edge. A frame cut short by csb writes nothing, and
bits after the sixteenth are ignored. The register block keeps working when the sequencer is disabled.

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | CTRL | read and write | 0x39 | ENABLE (bit 0), MODE_SELECT (bit 1), MODE (bit 2), AUTO_RECAL (bit 3), OUT_EN_A (bit 4), OUT_EN_B (bit 5); bits 7 and 6 read as 0 |
| 0x01 | COMMAND | write | 0x00 | RECAL (bit 0): writing 1 starts a new search; reads as 0 |
| 0x02 | STATUS | read | 0x40 | LOCKED (bit 0), CAL_FAIL (bit 1), SEARCHING (bit 2), LOST (bit 3), BAND (bits 6 to 4) |
| 0x03 | COUNT_LOW | read | 0x00 | bits 7 to 0 of the count of the last window |
| 0x04 | COUNT_HIGH | read | 0x00 | bits 9 and 8 of that count |
| 0x05 | SCRATCH | read and write | 0x00 | no effect, for testing the link |

Other addresses read as 0 and ignore writes. Read COUNT_LOW and COUNT_HIGH while SEARCHING is low, so
that both come from the same window.

## Testbench

Run every case with

    python3 tests/logic/run.py

or with `make logic`, which runs the same script.

It first runs a reset test, a plain SystemVerilog testbench (`tests/logic/reset_test.sv`) in Icarus that
samples every output bit at eight points: in reset with the clocks stopped and running, after release
with en low, after enabling, again in reset while running, and after release with fb_cal stopped. Any
bit that is x or z at any of these points counts as an unknown output. It then runs the cocotb cases
(`tests/logic/bench.py`) in Icarus around a Python model of the oscillator and loop, prints each check
as it is made and a table of cases, and ends with three figures: `failures` (failed checks, plus one
for every case that stopped on an error), `checks` and `unknown_outputs`. It exits with a non-zero
status when a simulation cannot be built or run or writes no results. Add `--case REGEX` to run only
the cases whose cocotb name matches (for example `--case slip`). The build goes to `build/logic/`.

### Oscillator and loop model

The model (`tests/logic/oscillator.py`) takes the oscillator frequency against mode, band code and vctrl
from a tuning table `tests/cases/tuning_CORNER.csv`. The table is written by `scripts/tuning_table.py`
from the run log of `benches/vco_tune.sp` at that corner. `make tuning-tables` runs the tuning bench at
tt, slow and fast, and runs slow again at -40 °C (slowcold) and fast again at 125 °C (fasthot) with every
other setting of the corner unchanged. It then writes the three tables with

    python3 scripts/tuning_table.py LOG tt
    python3 scripts/tuning_table.py LOG slow --drift-log LOG_SLOWCOLD --drift-corner slowcold
    python3 scripts/tuning_table.py LOG fast --drift-log LOG_FASTHOT --drift-corner fasthot

and fails when a table's nearest code at 0.55 V differs from the target code that the tuning bench printed.

The tuning bench measures codes 0, 3 and 7 at 0.30, 0.55 and 0.80 V, and the code nearest the target at
eleven points over the window. The table holds every code at those eleven points. Codes that were not
measured are interpolated with 1/f² linear in code between measured codes, and the shape between the
coarse voltages is taken from the fine sweep. The drift in ppm/K is the mean over the coarse grid of
the frequency change between two logs of the same process at the two ends of the temperature range.
The script refuses a log with a missing or zero frequency, a target code outside 0 to 7 or an error
line. Its tests and the model's are in `tests/logic/test_tuning_table.py`.

The model divides the oscillator by 2N (48 in odd mode, 64 in even mode) to give fb_cal. While
vctrl_hold is high or cp_en is low, vctrl is 0.55 V. With the loop closed, vctrl settles with a time
constant of 0.25 µs toward the voltage that puts fb_cal on the reference divided by two, clamped at
0.30 and 0.80 V when no voltage in between will do. These clamps stand for the pump's rails, because
the table holds no frequency outside the window. The bench can also scale the frequency, add a slip
that the loop does not correct, stop the oscillator and set the temperature.

### Cases

The counts below come from the logic bench of the fresh-clone CI run of f548e90 and include one check in each case
that the case ran to the end.

| Case | What it does | Checks |
|---|---|---|
| search_odd and search_even at tt, slow and fast | start-up timing, the width of each window and its settling, the search path against the model's counts, a nearest band, lock within 20 µs of en, the mode outputs, STATUS and the last count read back | 25 each |
| cal_fail_fast_odd, cal_fail_slow_even | oscillator 1.5 steps beyond code 7 or code 0, giving cal_fail, no lock and vctrl_hold high, then (odd case) a request with a good oscillator locks | 17, 6 |
| cal_fail_dead | fb_cal never toggles, giving cal_fail, then a request with a running oscillator locks | 17 |
| cal_fail_top_edge, cal_fail_bottom_edge | even mode with code 7 missing by 0.9 of a step (cal_fail) and code 0 missing by 0.25 of a step (locks at code 0) | 6, 12 |
| mode_change | odd to even by the pin while locked, then back to odd by the register, with the enables held high | 39 |
| loss_recal | oscillator stepped down by 3%, so locked falls, a new search moves the band and the loop locks | 25 |
| slip_recal_off | AUTO_RECAL clear and a sustained 0.1% slip, so locked falls within 17 µs and stays low for 150 µs and after the slip ends, LOST reads back, then a request locks | 29 |
| ramp_stress_up, ramp_stress_down | -40 to 125 °C and back at -300 ppm/K from a calibration 0.45 of a step off on the worse side, so the band must follow, locked is never high more than 0.2% off frequency, and the ramp ends locked inside the window or, past the extreme code, in cal_fail | 14, 15 |
| ramp_stress_recal_off | the rising ramp with AUTO_RECAL clear, so locked falls and stays low | 14 |
| ramp_measured_slow, ramp_measured_fast | the rising ramp with the measured drift of the slow and fast tables | 15 each |
| spi_phase | start of sclk swept over 12 phases of clk_120 at 20 MHz, SCRATCH written and every register read back, sdo steady for 5 ns before each sampling edge | 85 |
| bad_writes | writes to read-only and unused addresses, reserved bits, a short frame, a long frame and a command without RECAL, none of which may change anything | 19 |
| reset_mid_search | rst_n in the middle of a search, every output at its reset value within 1 ns, a new sequence and lock, then en dropped and raised | 25 |

The temperature ramps last 800 µs, which is far faster than any real ramp. The frequency error that
builds up before locked falls grows with the square root of the ramp rate, so the 0.2% allowed here
covers the compressed ramp and a real ramp leaves far less. The stress drift of -300 ppm/K moves the
frequency by 4.95% over the range. The model's odd-mode steps at 0.55 V on the tt table listed under
Results are 2.5 to 3.0 counts (2.80 counts, or 1.2%, on average), so the ramp moves odd mode by about
4.2 bank steps, forces new searches in both directions and carries the target past code 0 at 0.55 V on
the way up. The stress drift is a stimulus of the bench, not a measured figure.

A ramp must end locked with the lock voltage inside the window. The bench accepts cal_fail at the end
instead only at the extreme code in the direction of the drift, and only when the target lay more than
half a step less one count past that code at the temperature where cal_fail rose. In the fresh-clone CI
run of f548e90, the rising ramp moved the band from code 3 to code 0 in three searches and ended in
cal_fail at 125 °C, where the target lay 4.63 counts past code 0, whose step is 2.83 counts. The falling
ramp moved the band from code 4 to code 6 in one search and ended locked at 0.332 V.

### Results

These results come from the logic bench of the fresh-clone CI run of f548e90 (`signoff run`, the same
`tests/logic/run.py` that `make logic` runs), with Icarus 13 and cocotb 2.1 running one simulation at a
time beside the analog benches. It is a logic simulation around the oscillator model, with the tables that
one run of `make -j2 tuning-tables` made from the schematic tuning bench with the extracted tank switch
and the cores fed by the bias block, on the circuits of commit c3e7d35, whose oscillator is today's. The row with the planted fault comes from the same sign-off's fault
run, which applies the patch to a copy.

| Logic | failures | checks | unknown_outputs | Run time |
|---|---|---|---|---|
| as in `rtl/` | 0 | 503 | 0 | 87 s |
| with the planted fault below | 4 | 503 | 0 | 75 s |

The tables of that tuning run are listed below. The drift of the slow and fast tables comes from the same
corner at the other end of the temperature range, so each pair differs in temperature alone. The tt
table carries no drift. The target codes, the agreement of every table's nearest codes with them and the
ranges over the grid are as recorded for that run in Test cases.

| Table | Run | Target code, odd / even | Odd mode drift (ppm/K) | Even mode drift (ppm/K) |
|---|---|---|---|---|
| tt | tt, 27 °C | 4 / 4 | | |
| slow | slow, 125 °C, against -40 °C | 2 / 4 | -42.7 (-72.1 to -2.5 over the grid) | -94.0 (-174.9 to -1.9) |
| fast | fast, -40 °C, against 125 °C | 6 / 5 | -39.9 (-75.1 to -0.6) | -85.8 (-152.3 to -21.2) |

The drift depends strongly on vctrl and the model takes its mean. With that mean, in the run of
the fresh-clone CI run of f548e90, an odd-mode band calibrated at -40 °C held the loop up to 125 °C without
a new search, and the lock voltage of the first band ended at 0.714 V on the slow table and 0.678 V on the
fast table.

### Planted fault

`tests/faults/logic_lock_after_slip.patch` is a deliberate bug for testing the bench. It keeps the
sequencer tracking after a loss of lock, so with AUTO_RECAL clear locked rises again between slips.
Apply it to a copy of the project, never to the work tree, and run the bench there:

    patch -p1 < tests/faults/logic_lock_after_slip.patch
    python3 tests/logic/run.py

In the fault run of the fresh-clone CI run of f548e90, the slip case fails three checks (locked rises nine times
during the slip, STATUS never reads LOST, and locked is high after the slip ends), and the ramp with
AUTO_RECAL clear finds locked high 0.83% off frequency.

## Lint and synthesis

Lint with Verilator:

    verilator --lint-only -Wall --top-module spremo_ctrl rtl/*.sv

Read and synthesise with Yosys and the kit's standard cells:

    yosys -p "read_liberty -lib $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
      read_slang rtl/*.sv --top spremo_ctrl; synth -top spremo_ctrl -flatten; \
      dfflibmap -liberty $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
      abc -liberty $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
      opt_clean; check -assert; stat -liberty $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

Both commands were run on commit 0a2cbcc. Verilator 5.046 reports no warning. Yosys 0.69 maps the logic
to 1045 cells, 194 of them flops (sg13g2_dfrbpq_1), with 17,757 µm² of cell area from the typical
library, and `check -assert` finds no problem. For timing, note that clk_120 comes from a flop
clocked by ref_clk and that fb_cal is asynchronous to both. Every path from fb_cal into clk_120 ends in a
synchroniser except the window count, which is sampled only while it is at rest, so the two domains can
be declared asynchronous to each other.
