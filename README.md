# Spremo

Spremo is a clock-generator IP for SoCs on IHP SG13G2 CMOS. It is an integer-N charge-pump PLL that
multiplies a 240 MHz reference to 5.76 GHz (odd mode, N = 24) or 7.68 GHz (even mode, N = 32) with one
dual-mode LC oscillator, and delivers the oscillator frequency divided by 4 (1.44 or 1.92 GHz) to the SoC.
It runs from 1.2 V ±5% over -40 to 125 °C, and a regulator inside the macro supplies the oscillator and
the dividers at 1.0 V.

The oscillator is a fourth-order resonator: two centre-tapped coils, each with its own cross-coupled PMOS
core, are coupled by a capacitance Cs that only the odd mode sees. Damping switches behind capacitive
dividers suppress the unwanted mode and carry no current in the wanted one, so one macro serves two
unrelated clock families with both coils at work.

```
 ref 240M ─► PFD ─up/dn─► CP ─► LF ─vctrl─► VCO (2 coils, 2 PMOS cores, tank switch + bank, varactors)
            ▲               ▲ icp_even        │ 5.76 / 7.68 GHz (tank A; tank B drives an equal dummy load)
            │ fb 240M       │                 ▼
            └── TSPC ÷6/8 ◄─ CML→CMOS ◄─ CML ÷2 ◄─ CML ÷2
                  │             └──► out buffers clk_a 1.44 / clk_b 1.92 GHz
                  └► TSPC ÷2 ─► fb_cal 120 MHz to the control logic
 vdd12 ─► bias ─► LDO 1.0 V (vdd10) ─► oscillator, dividers, converter, out buffers, PFD input stage
```

## Results

The figures below come from one run of `.ci/run` in a fresh clone of commit f548e90 on this machine (8
cores, empty HOME, CI=true), which ran `signoff run` on both configurations.
`signoff/spremo_tank_switch.toml` ended `SIGNOFF PASS` with its layout fault caught, and
`signoff/spremo.toml` ended `SIGNOFF OPEN` with 42 of 51 spec items met, every failure on the pending
list, and all three of its planted faults caught. Every bench of `signoff/spremo.toml` simulates the tank
switch from its extracted layout and every other block from its schematic, so a *transistors* figure
below is schematic blocks around the extracted tank switch. Rows marked *model* come from the
phase-domain model fed by that run's block simulations at the same corner. The model bench runs, at each
corner, only the decks that the rows at that corner read, so a model row has figures only at its own
corners. The loop and model benches first run the band search from a cold enable, and fit the loop at
the codes it picks, with the oscillator's cores fed by the bias block.

### Rows of the specification

| Row | Limit | Source | Typical | Slow | Fast |
|---|---|---|---|---|---|
| Settling run, largest phase error over the last 20 cycles, odd / even (ps) | ≤ 20 | transistors, settling run | 10.5 / 9.4 | 1.3 / 2.0 | 12.4 / 10.4 |
| Settling run against the model, largest difference, odd / even (% of step) | ≤ 20 | transistors and model | 1.1 / 1.1 | 1.1 / 1.7 | 1.1 / 1.9 |
| Ten-cycle run, count error, odd / even (cycles) | 0 | transistors, ten-cycle run | 0 / 0 | 0 / 0 | 0 / 0 |
| Ten-cycle run, correction over the model's, odd / even | 0.5 to 2 | transistors and model | 1.13 / 1.13 | 1.20 / 1.17 | 1.10 / 1.08 |
| Ten-cycle run, power from the 1.2 V supply, odd / even (mW) | ≤ 40 at typical | transistors, ten-cycle run | 22.6 / 18.5 |  |  |
| Loop bandwidth, crossover at the lock point of the code searched from cold, odd / even (MHz) | 2.7 to 3.3 at typical | model | 2.89 / 3.21 |  |  |
| Band overlap, odd mode (% of a step) | ≥ 20 | model, tuning bench | 227 | 185 | 282 |
| Band code searched from cold against the code searched with the bias settled, odd / even (codes apart) | 0 | transistors, bench search | 0 / 0 | 0 / 0 | 0 / 0 |
| Mode start-up rejection, worst case (dB) | ≥ 20 | transistors, bench mode | 53.1 | 54.2 | 53.1 |
| Mode start-up rejection over 10 mismatch samples, worst (dB) | ≥ 20 | transistors, bench mode | 43.9 |  |  |
| Selected mode's amplitude at the end of start-up (V) | ≥ 0.4 | transistors, bench mode | 0.79 | 0.73 | 0.84 |
| Integrated jitter 10 kHz to 100 MHz, odd / even (ps rms, estimate) | ≤ 1.5 at slow | model |  | 0.41 / 0.41 |  |
| Reference spur, odd / even (dBc) | ≤ -42 at slow | model |  | -83.6 / -79.0 |  |
| Jitter for 20 mV at 1 MHz on vdd12, odd / even (ps peak) | ≤ 0.5 at slow | model |  | **0.75 / 1.15** |  |
| Phase margin, worst over the control window, odd / even (°) | ≥ 55 | model | 61.7 / 61.0 | 59.3 / 58.5 | 63.0 / 63.6 |
| Lock time from enable, odd / even (µs) | ≤ 20 at slow | model |  | 17.0 / 16.7 |  |
| Oscillator FoM at 1 MHz, odd / even (dB, stretch) | ≥ 176 at typical | model | 182.6 / 182.3 |  |  |
| Logic bench failures / checks / unknown outputs after reset | 0 / ≥ 50 / 0 | Icarus, bench logic | 0 / 503 / 0 |  |  |
| Divider chain at ss, 1.14 V, -40 °C, modes dividing wrongly | 0 | schematic, bench divchain |  | 0 |  |
| Tank switch damping, G_on over Gm - GL, worst over both modes and codes 0 to 7 | ≥ 1.5 | extracted layout, bench tank_switch | 3.46 | 4.67 | 1.72 |
| The same at ss, 1.14 V, -40 °C | ≥ 1.5 | extracted layout, bench damping |  | 3.40 |  |
| Mode start-up at ss, 1.14 V, -40 °C, rejection (dB) / amplitude (V) | ≥ 20 / ≥ 0.4 | transistors, bench mode |  | 54.3 / 0.548 |  |
| Even mode 15 ns after a switch from odd mode at code 7 (V) | ≥ 0.4 at slow | transistors, bench mode_code7 |  | 0.580 |  |
| Largest tank node swing from ground, odd mode, code 0 (V) | ≤ 0.5 at fast | transistors, bench swing |  |  | **0.539**, and **0.503** at ff, 1.14 V, 125 °C |
| Largest voltage across an oscillator device, odd mode, code 0 (V) | ≤ 1.32 | transistors, bench swing |  |  | 1.30, and 1.03 at ff, 1.14 V, 125 °C |

The supply-ripple rows and the tank swing rows are not met (bold) and stand in `signoff/pending`.
At slow the pump and PFD's net charge under the ripple gives 0.68 / 1.06 ps of the 0.75 / 1.15 ps, the dividers
0.047 / 0.060 ps, the oscillator's pushing from vdd10 0.014 / 0.011 ps and its pushing from vdd12 0.011 / 0.021 ps.
Nine attempts and the analysis that shows the rows out of reach with this pump are in
`doc/design_review.rst` (Unmet rows): the nmos switches of the pump need a quiet gate drive at the level
of vdd12 or above, which no supply of the macro gives. The OpenROAD flow rows are not built yet. Random
jitter and phase noise are estimates: ngspice has no periodic noise analysis and its devices are silent in
transient, so they come from impulse-sensitivity runs, .noise at the cycle's bias points and the loop
model, which includes the bias's tail-current noise through the tail pushing (it takes the odd FoM at
typical from 184.4 to 182.6 dB). The reference is assumed at
-140 dBc/Hz at 10 kHz falling to a -155 dBc/Hz floor. `doc/noise.md` describes the estimate.

The band search picks codes 4 / 4 at typical, 1 / 4 at slow and 6 / 5 at fast (odd / even), the same
after an enable from cold as with the bias settled, and every count window reads the same count both
ways. The loop locks there at 0.588 / 0.497 V with 504 / 1328 MHz/V at typical.

The settling run lasts 0.65 µs, the length at which the model, with the oscillator gain at 0.9 of its fit,
keeps its last 20 cycles and the run's static offset at least 4 ps inside the row at every corner. The
loop bench prints that margin for each run: 7.2 / 9.4, 17.8 / 18.2 and 6.2 / 7.3 ps (odd / even at typical,
slow and fast).

The ten-cycle run starts once. Its pump is on from the operating point, the reference meets the first
three feedback edges, the oscillator is timed over 12 whole cycles before the third, and three lead cycles
run at N times that period before the reference steps 200 ps ahead. The reference therefore runs up to
373 ppm from 240 MHz (`reference_offset_ppm`). The lead cycles' largest phase error is 2.6 ps,
the correction is 14 to 32 mV with the step's sign, no edge slipped, and the largest difference of
one cycle's phase error from the model is 1.4 to 5.5 ps.

### Oscillator

Each core's tail is a single PMOS mirror at L = 1 µm that gives 3.5 mA in even mode and 5 mA in odd
mode, so Gm over GL in the wanted mode is 1.53 / 1.52 at slow (odd / even, `make blocks` on the circuits
of 85c7691, the same oscillator, schematic blocks around the extracted tank switch). The mirror's gate is filtered by 16 kΩ
into a 25 pF hold and the mirrors' own gates (a pole near 136 kHz). The bias block's noise, which
dominates the tail current up to a few MHz, reaches the output through the tail pushing, and the model
carries it as the tail term (`doc/noise.md`). The damping switches that are
on get about 0.7 V of gate drive at ss, 1.14 V and -40 °C, because their drivers run on a rail filtered
from vdd12 (2 MΩ and 50 pF, a 1.6 kHz pole), and the damping bias at 0.45 V sits behind its own 47 kHz
filter, which a switch shorts while the oscillator is off. Both nodes retune the tanks (about -200 MHz/V for the rail in even mode, in hand runs on the
schematic tank switch), so neither vdd12 ripple
nor the regulator's output ripple reaches them at the loop's frequencies. A PMOS bypass holds the rail at
vdd12 while the oscillator is disabled, so the rail is charged when `vco_en` rises and needs no settling
time after power-up. The oscillator now leaves even mode at ss, 1.14 V and -40 °C, where the former drive
left it running, and `make mode-cold-samples` runs that crossing's ten mismatch samples.

The varactor channels and the damping bias sit behind filters of microseconds, while the band search
counts 4 to 13 µs after enable. While `vctrl_hold` is high, from the rise of `bias_en` to the end of the
search, each core bypasses its channels' long resistors, and while the oscillator is off the tank switch
bypasses the damping bias filter, so the search counts the oscillator at the bias it will lock with. The
search bench (`make sim BENCH=search CORNER=tt`) runs the start on transistors and then each of the
logic's count windows from the state the start leaves, and its rows hold the code to the one picked with
the bias settled.

In the fresh-clone run above, a tank node swings 0.539 V from ground at fast and 0.503 V at ff, 1.14 V,
125 °C (odd mode, code 0, extracted tank switch), over the plan's 0.5 V, because the tail currents that
give Gm over GL of 1.5 at slow give that swing at fast. The largest voltage across any oscillator device
there is 1.30 V, against the 1.32 V that no lv device may see. At ff, 1.26 V, 125 °C the oscillator fails
both limits: a tank node swings more than 0.5 V below ground and a pmos sees more than 1.32 V from source to
drain (odd mode, code 0, vctrl 0.30 V, cores fed by the bias block). The swing bench does not run that
crossing. Both swing rows stand in `signoff/pending`. The pushing from vdd10 above the filtered
nodes' corner is 18.5 / 21.8 MHz/V at slow and 3.2 / -32.1 MHz/V at typical (the model bench's pushing
deck in that run, at the searched codes), against 15 MHz/V.

### Tank switch layout

![Tank switch layout](doc/plots/spremo_tank_switch_layout.png)

The tank switch is the macro's one drawn cell, 160.0 by 495.6 µm (79,293 µm²), drawn by
`layout/spremo_tank_switch.py` from the kit's PCells. Tank A is on the left and tank B, its mirror image,
on the right. Each tank's capacitors stand in one column between its p bus (outside) and n bus (inside),
both on TopMetal2, with the coils' terminals on the buses. The damping switches and their gate lines run
down the axis, away from the tank nodes, the bank switches sit between each bit's two capacitors, and the
gate drivers and the damping bias sit at the bottom, with the dampbias filter's start-up bypass (an NMOS
that shorts the filter while `en` is low) between the drivers and the filter's two ends. Below them are
the gate rail's ten thick-oxide reservoir capacitors, with the two halves of the dampbias reservoir over
them, and the gate rail's bent filter resistor and bypass on their right. The inverter of `en` that drives
the dampbias bypass sits beside the gate rail's bypass, in its well on vdd12, and its output runs up to
the bypass on Metal3 over the reservoir's right-hand end. The two damping gates' thick-oxide hold
capacitors sit left of the drivers. The KLayout deck finds no error and netgen matches
it to `circuits/spremo_tank_switch.sp`. Magic's extraction puts 51 to 57 fF from each tank node to ground
and 12 fF between the two nodes of a tank, 83 to 93 fF in all on each node, and both configurations
simulate that extraction with its parallel fingers joined (`make extract`). The coil (0.673 nH) and the
coupling capacitance (511 fF) were sized for it, `doc/design_review.rst` (Extraction) lists the rows that
moved.

### Plan targets

These are the plan's targets for the blocks, not rows of the specification. Each comes from every block
bench run whole at that corner on the circuits of 974283f, as `make blocks` runs them (schematic blocks
around the extracted tank switch), except the pushing, which comes from the model bench's pushing deck in
the fresh-clone CI run of f548e90 at typical and slow and from the same deck on 85c7691 at fast, and the
filter, the band codes and Kvco, which come from the fresh-clone CI run of f548e90. The other
oscillator rows come from a core before the varactor bias bypass and its 30 kohm isolating resistors, and
with a 24 kHz tail filter, which was not kept. Its DC tail current is within 0.6% of today's core, and its
rows agree with those of `make blocks` on 85c7691 within 1%. `make blocks` was not run on today's core.
A missed target is in bold and stands in `signoff/pending`.

| Figure | Plan | Typical | Slow | Fast |
|---|---|---|---|---|
| PFD and pump charge slope at ±5 ps over the pump current, odd / even | 0.8 to 1.2 | 1.19 / **1.21** | 1.14 / 1.16 | **1.26 / 1.28** |
| PFD reset pulse (ps) | ≤ 100 | **136** | **184** | 99 |
| PFD and pump static offset, odd / even (ps) |  | -2.2 / -1.4 | 6.6 / 7.4 | -4.5 / -3.2 |
| Pump current at 0.55 V, odd / even (µA) | Icp·Kvco/N equal in both modes | 354 / 198 | 352 / 197 | 357 / 200 |
| Pump up/down mismatch over the window, worst (%) | ≤ 3 | 0.11 | 0.40 | 0.16 |
| Pump replica loop gain at 1 MHz, worst over the window (dB) | ≥ 20 | 28.6 | **17.1** | 31.0 |
| Pump dump loop gain at 1 MHz, worst over the window (dB) | ≥ 20 | 26.3 | 21.8 | 28.1 |
| Filter R1, C1, C2, R3 (kΩ, pF, pF, Ω) |  | 2.22, 200, 2.51, 102 | 2.48, 220, 2.76, 110 | 1.98, 180, 2.26, 94 |
| Oscillator load on vctrl at 0.55 V (pF) |  | 5.47 | 5.83 | 5.20 |
| Band code that the search picks from cold, odd / even | 3 or 4 at typical, 1 to 6 | 4 / 4 | 1 / 4 | 6 / 5 |
| Kvco window mean at that code, odd / even (MHz/V) |  | 470 / 1207 | 451 / 1148 | 494 / 1186 |
| Kvco over its window mean, least and most | 0.5 to 1.7 | 0.60 to 1.18 | 0.66 to 1.16 | 0.63 to 1.16 |
| Oscillator pushing from vdd10 above the filtered nodes' corner, odd / even (MHz/V) | ≤ 15 | 3.2 / **-32.1** | **18.5 / 21.8** | -11 / **-48** |
| Highest frequency at vctrl 1.0 V, even mode, code 0 (GHz) | below the dividers' range | 8.97 | 9.00 | 8.88 |
| Divider sweep to 9.6 GHz at 0.3 V a side, failed points | 0 | 0 of 12 | 0 of 12 | 0 of 12 |
| Largest tank node swing in the window (V) | ≤ 0.5 at fast | 0.46 | 0.41 | **0.51** |
| Odd-mode differential amplitude at code 3, mid window (V) | ≥ 0.5 at slow | 0.81 | 0.66 | 0.92 |
| Odd-mode differential amplitude at code 7, vctrl 0.30 V, the lowest (V) | ≥ 0.5 at slow | 0.72 | 0.55 | 0.84 |
| Gm over GL in the wanted mode, odd / even | ≥ 1.5 at slow | 1.96 / 1.96 | 1.53 / 1.52 | 2.41 / 2.42 |
| G_on over Gm - GL in the unwanted mode at its nominal frequency and code 3, odd / even | ≥ 1.5 at fast | 7.18 / 5.05 | 13.3 / 6.53 | 3.78 / 3.09 |
| Coil Q at 5.76 / 7.68 GHz | coil_q ± 0.5 | 11.2 / 10.9 | 10.2 / 10.0 | 12.2 / 11.9 |
| vref (V) | 0.5 ± 2% | 0.500 | 0.498 | 0.501 |
| vdd10 at 8 / 22 mA (V) | 1.00 ± 2% | 1.002 / 1.000 | 0.999 / 0.997 | 1.003 / 1.002 |
| vdd10 ripple for 20 mV at 1 MHz on vdd12, worst of three vref cases (mV) | ≤ 0.4 at slow | 0.090 | 0.085 | 0.102 |
| Divider chain delay against vdd10, tank to fb, odd / even (ps/V) | 300 | -1184 / -1213 | -1495 / -1429 | -871 / -873 |

The divider chain's own sensitivity is far above the plan's 300 ps/V, but the prescalers are shared by
the feedback and the output clocks, so inside the loop bandwidth most of it cancels: the model takes the
output's deviation as the output path's change less the closed-loop transfer times the feedback path's.

Plots of the tuning curves, the settling runs and the phase noise by source at typical are in
`doc/plots/`, made by `make plots` from the runs of a sign-off (the committed ones from the typical runs of
the fresh-clone run described above), and the layout picture by `make layout-plot`. The design review,
with the findings of the plan's review, of the first closed loop and of the extracted loop, is in
`doc/design_review.rst`, the design failures met on
the way in `doc/failures/`, the control logic's guide in `doc/logic.md` and the noise estimate in
`doc/noise.md`.

## Getting started

On a fresh machine of this image, from the root of a clone, the first command installs what the project
imports, runs the loop and model benches at typical and draws the plots into `doc/plots/` (1258 s on 8
cores in a fresh clone of 991c518 with an empty HOME), and the second runs what CI runs, the unit tests,
the logic's lint and synthesis and both sign-offs (1423 s, see CI time):

    bash .ci/install && make lock
    bash .ci/run

## Using the project

You need the tools of this machine's image (ngspice 45, OpenVAF, Icarus Verilog, Verilator, Yosys,
Magic, netgen, KLayout, the IHP SG13G2 kit under `PDK_ROOT`), Python with NumPy, SciPy, Matplotlib, pytest
and cocotb, a Python with KLayout's module and gdstk for the layout (`PYTHON_EXE`, or set
`LAYOUT_PYTHON`), and the sign-off command `signoff`, which the project uses but does not contain. Two
configurations are signed off: `signoff/spremo_tank_switch.toml` (kind analog, the drawn tank switch
alone) and `signoff/spremo.toml` (kind models, the whole PLL). Only a run whose last line reads
`SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on items listed in
`signoff/pending`, each with its reason.

| Command | What it runs |
|---|---|
| `make check` | unit tests, logic lint and synthesis, and both sign-offs (what `.ci/run` calls) |
| `make layout` | the tank switch's GDS in `build/gds/`, drawn from the kit's PCells |
| `make extract` | Magic's extraction of the tank switch with its parallel fingers joined, in `build/extracted/` |
| `make layout-plot` | the layout picture in `doc/plots/` from the GDS |
| `make test` | unit tests of the measurement code, the fits and the model (needs ngspice) |
| `make lint` | Verilator lint and Yosys synthesis of the control logic |
| `make logic` | the logic bench alone |
| `make bench BENCH=cp CORNER=slow` | one block bench alone at one corner, with CI's models and netlists |
| `make blocks CORNER=slow` | every block bench whole at one corner, for the plan targets (not in CI), log in `build/blocks/` |
| `make tuning-tables` | the logic bench's oscillator tables from the tuning bench at each corner, with their band codes checked against it (not in CI) |
| `make sim BENCH=mode CORNER=fast` | one bench of the sign-off configuration at one corner |
| `make sim BENCH=search CORNER=tt` | the band search after a cold enable and with the bias settled, at one corner |
| `make mode-cold-samples` | the mode bench and its ten mismatch samples at ss, 1.14 V, -40 °C (not in CI), logs in `build/mode_cold/` |
| `make loop CORNER=tt` | the loop bench at one corner |
| `make lock` | the loop and model benches at typical, then the plots |
| `make plots` | the plots in `doc/plots/` from the last typical runs |
| `make swaps` | the loop with one block at a time on transistors (not in CI) |
| `make loop-crossing` | the loop bench at ff, 1.14 V, 125 °C (not in CI), in `build/loop_crossing/` |
| `make rail-pullout` | the whole PLL on transistors at code 0 from vctrl at the pump's top, at slow by default, from both detector states (not in CI), log in `build/rail/` |
| `make rail-recovery` | the model against those runs and a run at the target code, and its recovery to lock from the pump's top (not in CI), log in `build/rail/` |
| `make tail-noise CORNER=tt` | the oscillator tails' current noise and pushing with the real bias, at one corner (not in CI), in `build/tail/` |

### CI time

CI is planned for 30 minutes and must never pass 60. The fresh-clone run of f548e90 on 8 cores, with
nothing else running beside it, took 1423 s (23.7 minutes). The unit tests took 37 s, the build, lint and
the tank switch's sign-off 25 s together, and `signoff run signoff/spremo.toml` 1356 s: 977 s for its
benches, which run side by side, and 378 s for the three planted faults after them. The loop and model
benches have 40 minutes each, the search, mode, divider-chain and logic benches 20, and the damping,
mode_code7 and swing benches 10. Every bench finished within half of its limit.

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| loop (search, fits, both settling runs, both ten-cycle runs) | 652 s | 648 s | 689 s |
| model (search and the decks that the corner's rows read) | 967 s | 973 s | 908 s |
| search (start runs and both modes' searches, cold and settled) | 39 s | 41 s | 43 s |
| mode, nominal | 67 s | 57 s | 75 s |
| mode, ten mismatch samples at typical | 60 to 112 s | | |
| mode at ss, 1.14 V, -40 °C | | 49 s | |
| divchain at ss, 1.14 V, -40 °C | | 32 s | |
| damping at ss, 1.14 V, -40 °C | | 13 s | |
| mode_code7 | | 25 s | |
| swing, and at ff, 1.14 V, 125 °C | | | 9 s, 9 s |
| logic (no corner) | 87 s | | |
| filter fault, model at typical | 374 s | | |
| switch-port fault, mode at three corners | 47 to 48 s | | |
| logic fault | 75 s | | |

The search bench's times are those of its run folder, since it prints none. At typical the even-mode
ten-cycle run found no operating point at its first start voltage and converged at the second
(`doc/failures/loop-tencycle-operating-point-retries.md`). The fresh-clone run of e796b8f, the design before
the cold-start search, took 2462 s on 8 cores, with the loop bench at 1303 to 1492 s and the model bench at
1587 to 1778 s. How much of that difference is the machine was not measured, and run times differ about
twofold between machines of one kind, so on a machine half as fast this run would take about 48 minutes.
Expect about three times as long on 2 cores.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file for each block, the coil model, and the oscillator and PLL levels in `levels/` |
| behavioural/ | the Verilog-A oscillator and the XSPICE dividers of the settling run |
| benches/ | one ngspice deck for each block, the lock decks, and the mode, pushing, noise and supply decks |
| model/ | the phase-domain model: loop, noise, supply and lock sequence |
| rtl/ | the control logic in SystemVerilog |
| scripts/ | gm/ID tables, the block, lock and model runs, measurements and plots |
| layout/ | the gdstk script that draws the tank switch |
| signoff/ | the two sign-off configurations, their locked limits and the list of open items |
| doc/ | the design review, the logic and noise guides, the gm/ID tables guide, failure notes and plots |
| tests/ | unit tests, the logic bench (`tests/logic/`), generated test cases and the planted faults |
