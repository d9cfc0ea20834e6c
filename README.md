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

The figures below come from one run of `.ci/run` in a fresh clone of commit a0f1c44 on this machine (8
cores), which ran `signoff run` on both configurations, and the run of the next commit, 7ccd713, gave the
same value in every row. In the run of 7ccd713 `signoff/spremo_tank_switch.toml` ended `SIGNOFF PASS` and
`signoff/spremo.toml` ended `SIGNOFF OPEN` with 32 of 39 spec items met, every failure on the pending list,
and all four planted faults caught, in 4009 s. In the run of a0f1c44 the filter fault was not caught by
the jitter row it named, and 7ccd713 aims it at the lock time. Every bench of `signoff/spremo.toml`
simulates the tank switch from its extracted layout and every other block from its schematic, so a
*transistors* figure below is schematic blocks around the extracted tank switch. Rows marked *model* come
from the phase-domain model fed by that run's block simulations at the same corner.

### Rows of the specification

| Row | Limit | Source | Typical | Slow | Fast |
|---|---|---|---|---|---|
| Settling run, largest phase error over the last 20 cycles, odd / even (ps) | ≤ 20 | transistors, settling run | 17.0 / 15.0 | 6.1 / 3.1 | 18.1 / 17.0 |
| Settling run against the model, largest difference, odd / even (% of step) | ≤ 20 | transistors and model | 0.8 / 0.6 | 3.2 / 1.8 | 0.6 / 1.2 |
| Ten-cycle run, count error, odd / even (cycles) | 0 | transistors, ten-cycle run | 0 / 0 | 0 / 0 | 0 / 0 |
| Ten-cycle run, correction over the model's, odd / even | 0.5 to 2 | transistors and model | 1.16 / 0.95 | 1.32 / 1.06 | 1.12 / 0.92 |
| Ten-cycle run, power from the 1.2 V supply, odd / even (mW) | ≤ 40 at typical | transistors, ten-cycle run | 20.0 / 16.7 | 18.3 / 15.2 | 21.5 / 18.0 |
| Band overlap, odd mode (% of a step) | ≥ 20 | model, tuning bench | 253 | 215 | 314 |
| Mode start-up rejection, worst case (dB) | ≥ 20 | transistors, bench mode | 53.3 | 53.4 | 52.5 |
| Mode start-up rejection over 10 mismatch samples, worst (dB) | ≥ 20 | transistors, bench mode | 44.0 | | |
| Selected mode's amplitude at the end of start-up (V) | ≥ 0.4 | transistors, bench mode | 0.72 | 0.60 | 0.79 |
| Integrated jitter 10 kHz to 100 MHz, odd / even (ps rms, estimate) | ≤ 1.5 at slow | model | 0.42 / 0.64 | 0.44 / 0.54 | 0.44 / 0.74 |
| Reference spur, odd / even (dBc) | ≤ -42 at slow | model | -78.6 / -76.5 | -82.1 / -78.8 | -76.0 / -76.3 |
| Jitter for 20 mV at 1 MHz on vdd12, odd / even (ps peak) | ≤ 0.5 at slow | model | 0.85 / 1.23 | **1.01 / 1.64** | 0.87 / 1.23 |
| Phase margin, worst over the control window, odd / even (°) | ≥ 55 | model | 63.4 / 64.6 | 63.3 / 62.8 | 60.6 / 64.2 |
| Lock time from enable, odd / even (µs) | ≤ 20 at slow | model | 16.5 / 16.6 | 16.7 / 16.8 | 16.3 / 16.3 |
| Oscillator FoM at 1 MHz, odd / even (dB, stretch) | ≥ 176 at typical | model | 183.6 / 183.0 | 182.3 / 179.9 | 185.4 / 184.8 |
| Logic bench failures / checks / unknown outputs after reset | 0 / ≥ 50 / 0 | Icarus, bench logic | 0 / 498 / 0 | | |
| Divider chain at ss, 1.14 V, -40 °C, modes dividing wrongly | 0 | schematic, bench divchain | | 0 | |
| Tank switch damping, G_on over Gm - GL, worst over both modes and codes 0 to 7 | ≥ 1.5 | extracted layout, bench tank_switch | DAMPTT | DAMPSLOW | DAMPFAST |

The supply-ripple rows are not met (bold) and stand in `signoff/pending`. At slow the pump and PFD's net
charge under the ripple gives 0.67 / 1.05 ps of the 1.01 / 1.64 ps, the oscillator's pushing from vdd10
0.17 / 0.32 ps, the dividers 0.17 / 0.20 ps and the oscillator's pushing from vdd12 0.01 / 0.07 ps.
Three attempts and their analysis are in `doc/design_review.rst` (Unmet rows). The OpenROAD flow rows are
not built yet. Random jitter and phase noise are estimates: ngspice has no periodic noise analysis and its
devices are silent in transient, so they come from impulse-sensitivity runs, .noise at the cycle's bias
points and the loop model. The reference is assumed at -140 dBc/Hz at 10 kHz falling to a -155 dBc/Hz
floor. `doc/noise.md` describes the estimate.

In the ten-cycle runs the model's correction is 18 to 22 mV in odd mode and 8 to 16 mV in even mode, with
the step's sign, and no reference or feedback edge slipped. The largest difference of one cycle's phase
error from the model is 1.5 to 4.9 ps in odd mode and 31 to 36 ps in even mode.

### Tank switch layout

![Tank switch layout](doc/plots/spremo_tank_switch_layout.png)

The tank switch is the macro's one drawn cell, 160.0 by 355.6 µm (56,888 µm²), drawn by
`layout/spremo_tank_switch.py` from the kit's PCells. Tank A is on the left and tank B, its mirror image,
on the right. Each tank's capacitors stand in one column between its p bus (outside) and n bus (inside),
both on TopMetal2, with the coils' terminals on the buses. The damping switches and their gate lines run
down the axis, away from the tank nodes, the bank switches sit between each bit's two capacitors, and the
gate drivers and the damping bias sit at the bottom. The KLayout deck finds no error and netgen matches
it to `circuits/spremo_tank_switch.sp`. Magic's extraction puts 51 to 57 fF from each tank node to ground
and 12 fF between the two nodes of a tank, 83 to 94 fF in all on each node, and both configurations
simulate that extraction with its parallel fingers joined (`make extract`). The coil (0.673 nH) and the
coupling capacitance (511 fF) were sized for it, `doc/design_review.rst` (Extraction) lists the rows that
moved.

### Plan targets

These are the plan's targets for the blocks, not rows of the specification. Each comes from the block
benches that the model bench ran in the same sign-off run, with the tank switch extracted.

| Figure | Plan | Typical | Slow | Fast |
|---|---|---|---|---|
| PFD and pump charge slope at ±5 ps over the pump current, odd / even | 0.8 to 1.2 | 1.17 / 1.19 | 1.13 / 1.15 | **1.22 / 1.24** |
| PFD reset pulse (ps) | ≤ 100 | **135** | **183** | 98 |
| Pump current, odd / even (µA) | Icp·Kvco/N equal in both modes | 294 / 165 | 290 / 163 | 298 / 167 |
| Pump up/down mismatch over the window (%) | ≤ 3 | 0.10 | 0.37 | 0.13 |
| Pump replica loop gain at 1 MHz, worst over the window (dB) | ≥ 20 | 24.0 | **16.0** | 26.0 |
| Filter R1, C1, C2, R3 (kΩ, pF, pF, Ω) | | 1.88, 200, 2.51, 102 | 2.10, 220, 2.76, 110 | 1.68, 180, 2.26, 94 |
| Oscillator load on vctrl at 0.55 V (pF) | | 5.47 | 5.83 | 5.20 |
| Band code at the target, odd / even | 3 or 4 at typical, 1 to 6 | 4 / 4 | 1 / 4 | 6 / 5 |
| Kvco window mean, odd / even (MHz/V) | | 511 / 1301 | 506 / 1256 | 538 / 1272 |
| Kvco over its window mean, least and most | 0.5 to 1.7 | 0.55 to 1.23 | 0.55 to 1.25 | 0.56 to 1.21 |
| Oscillator pushing from vdd10 above the bias filter, odd / even (MHz/V) | ≤ 15 | **-49 / -154** | **-21 / -98** | **-72 / -181** |
| Highest frequency at vctrl 1.0 V, even mode, code 0 (GHz) | below the dividers' range | 9.01 | 9.03 | 8.93 |
| Divider sweep to 9.6 GHz at 0.3 V a side, failed points | 0 | 0 | 0 | 0 |
| Largest tank node swing in the window (V) | ≤ 0.5 at fast | 0.46 | 0.41 | **0.51** |
| Odd-mode differential amplitude at code 3, mid window (V) | ≥ 0.5 at slow | 0.76 | 0.61 | 0.87 |
| Odd-mode differential amplitude at code 7, vctrl 0.30 V, the lowest (V) | ≥ 0.5 at slow | 0.70 | 0.51 | 0.81 |
| Gm over GL in the wanted mode, odd / even | ≥ 1.5 at slow | 1.91 / 1.92 | **1.47 / 1.47** | 2.37 / 2.38 |
| G_on over Gm - GL in the unwanted mode at its nominal frequency and code 3, odd / even | ≥ 1.5 at fast | 2.70 / 1.81 | 5.66 / 2.55 | 2.45 / 1.87 |
| Coil Q at 5.76 / 7.68 GHz | coil_q ± 0.5 | 11.2 / 10.9 | 10.2 / 10.0 | 12.2 / 11.9 |
| vref (V) | 0.5 ± 2% | 0.500 | 0.498 | 0.501 |
| vdd10 at 8 / 22 mA (V) | 1.00 ± 2% | 1.003 / 0.997 | 1.001 / 0.993 | 1.003 / 0.999 |
| Divider chain delay against vdd10, tank to fb (ps/V) | 300 | -1184 | -1495 | -871 |

The divider chain's own sensitivity is far above the plan's 300 ps/V, but the prescalers are shared by
the feedback and the output clocks, so inside the loop bandwidth most of it cancels: the model takes the
output's deviation as the output path's change less the closed-loop transfer times the feedback path's.

Plots of the tuning curves, the settling runs and the phase noise by source at typical are in
`doc/plots/`, made by `make plots` from the runs of a sign-off (the committed ones from the typical runs of
the fresh-clone run described above), and the layout picture by `make layout-plot`. The design review, with the findings of
the plan's review and of the first closed loop, is in `doc/design_review.rst`, the design failures met on
the way in `doc/failures/`, the control logic's guide in `doc/logic.md` and the noise estimate in
`doc/noise.md`.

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
| `make loop CORNER=tt` | the loop bench at one corner |
| `make lock` | the loop and model benches at typical, then the plots |
| `make plots` | the plots in `doc/plots/` from the last typical runs |
| `make swaps` | the loop with one block at a time on transistors (not in CI) |

### CI time

CI is planned for 30 minutes and must never pass 60, and it does not meet the plan. The fresh-clone run of
7ccd713 on 8 cores took 4009 s. The unit tests, lint and the layout with its extraction took about 3
minutes, and the tank switch's sign-off about a minute. The benches of `signoff/spremo.toml` ran side by side for
3095 s: the loop bench took 2374 to 2524 s at each corner, since each ten-cycle run now has three short
runs before it, and the model bench 3071 to 3089 s. The four planted faults ran after them for 798 s,
most of it the model bench at slow for the filter fault. The loop and model benches have 120 minutes each,
because the model bench passed half of the 90 minutes they had before. Expect about 70 minutes on 8 cores
and about three times as long on 2. This stands in `signoff/pending` as `ci_time`.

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
