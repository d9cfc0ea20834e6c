# Phase noise and jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so Spremo's phase noise
and random jitter are estimates. They are built from simulated sensitivities and from small-signal
device noise at points where the circuit is held still, and then passed through the loop model of
`model/loop.py`. Every figure here is an estimate from the model, fed by schematic simulations.

## Running it

The model bench calls `noise_figures(setting, blocks, fitted, pushing)` in `scripts/noise_runs.py` at
the corners whose rows read it (typical for the FoM and slow for the jitter), with the pushing bench's
figures from the same run. You can also run it by hand at one corner:

    python3 scripts/noise_runs.py --corner tt --header HEADER --netlist CELLS --dir FOLDER --vdd 1.2

It runs the block benches that the loop fit needs, unless you give `--blocks FOLDER/blocks.json` from an
earlier run, then the noise decks, each in its own subfolder of FOLDER. Set `SPICE_USERINIT_DIR` to a
folder holding the kit's spiceinit as `.spiceinit`, and `SPREMO_WORKERS=1` to run one simulation at a
time. It writes `noise_odd.csv` and `noise_even.csv` (phase noise by source at the output, in dBc/Hz),
which `scripts/plot_noise.py FOLDER` draws. Run by hand it has no pushing run, so the regulator term
takes the noise deck's own vdd10 step and the run prints `push_from_bench = 0`.

`make tail-noise CORNER=slow` runs the tail-current deck alone in both modes, at its own band codes and
control voltages near the typical lock point, and keeps its runs in `build/tail/`.

## Sources

| Source | Deck | How it reaches the output |
|---|---|---|
| Oscillator core and tank | `vco_isf`, `vco_noise` | L(f) of the free oscillator, high-passed by the loop |
| Varactor bias resistors | `vco_noise` | bias node noise times the node's frequency sensitivity, high-passed |
| Tail current | `vco_tail_noise` | summed noise of both tails times the tail pushing, high-passed |
| Regulator and bias | `ldo_noise`, `vco_push` | vdd10 noise times the pushing bench's pushing, high-passed |
| Pump and PFD | `cp_noise` | output noise current times the on-time, low-passed with gain 2πN/Icp |
| Filter resistors | `cp_noise` | noise on vctrl with the loop open, times Kvco/f, high-passed |
| Dividers | `div_noise` | converter switching-node noise over its slope, low-passed with gain N |
| Reference | none | assumed, low-passed with gain N |

The reference is assumed at -140 dBc/Hz at 10 kHz, falling 20 dB a decade to a -155 dBc/Hz floor.

Jitter is integrated from 10 kHz to 100 MHz. The oscillator's FoM at 1 MHz uses the core and tank, the
bias resistor and the tail-current terms, and the oscillator's own power from vdd10. The model bench also
prints the FoM and the jitter without the tail term (`fom_without_tail_db`, `jitter_without_tail_ps`).

### Oscillator

`vco_isf` runs the oscillator level at the band code and lock voltage of the loop fit, with the divider
and its dummy as load. After 6 ns it kicks tank A alone with 10 fC, 24 times, once every 10.29 periods,
so that the kicks fall at spread phases of the cycle. Each kick's timing step is fitted from the tank
crossings before and after it, with a quadratic drift removed, and gives the phase sensitivity h in
rad/C at that phase. A Fourier series of four harmonics is fitted to these points.

`vco_noise` then holds the four tank nodes at their voltages at eight points of one cycle and runs
.noise at the oscillator frequency. Its output is half the differential noise current into tank A,
plus that of tank B with the sign of the mode pattern, which is the same measure as a kick. The cycle
mean of h² times this density gives L(f) = mean(h² S) / (2 (2πf)²). The tank's own loss, the pair,
the tail, the switches and the bank are all in it. Flicker noise and its upconversion are not.

The four large varactor slices are biased through their own resistors, whose noise moves the slice's
bias node and with it the frequency. The deck reads the node noise with .noise and the node's gain from
two short transients, the second with a current into each of the four nodes that moves it by 10 mV
at DC. The deck sizes that current from the node's DC resistance, found with two operating points.
Each resistor carries a quarter of that gain. The low slices' bias resistors are not included. The same deck steps vdd10 by 10 mV for the pushing, and an .ac gives the
transfer from vdd10 to the bias node, which sets how much of the pushing remains above that node's
corner.

Note that .noise must run with the sparse solver (`.option sparse`), because KLU gives wrong results.

### Tail current

Noise on the tail current moves the swing and the pair's operating point, and with them the frequency,
at the noise's own offset. The bias block's noise reaches the mirror gate through the reference diode
and the tail filter, and since it is common to both cores the two tails are taken together.

`vco_tail_noise` runs the oscillator level with the bias block feeding the reference diodes and the
dividers, at the band code and lock voltage of the loop fit. It runs the oscillator free twice, with
100 µA taken from each tail and then added to it, and counts 12 cycles from 4 ns at 50 steps a cycle.
The frequency change over the 400 µA step of the summed tail current gives the tail pushing K in Hz/A.
The deck then holds both tails at their mean voltage in these runs and the four tank nodes at vdd10,
which turns the pairs off, so that each tail's whole current flows into its hold. .noise gives the
density S of the sum of the two hold currents from 10 kHz to 100 MHz, and the free-running term is
L(f) = K² S / (2 f²), high-passed by the loop like the core.

The deck also splits S by device. The reference diodes, the filter resistors, the mirrors (with their
flicker noise apart), the tail switches and the pairs are taken by name, and the rest, nearly all of it
the bias block, is counted as the bias. The pairs' share, about 0.2 pA/√Hz, shows that they are off.

### Pump, filter, regulator and dividers

`cp_noise` holds the pump output at the lock voltage with both sides on, as in the reset overlap at
lock, and again with both off. The on density is weighted by the PFD reset width times the reference
frequency. The same deck runs .noise on vctrl with the filter's input left open and the varactor gate
capacitance on vctrl.

`ldo_noise` runs .noise on vdd10 with the bias block and a 15 mA load. The bias sinks of the oscillator
cores are not included.

`div_noise` drives both CML stages from a tank-level sine, finds the converter's input common mode and
the slope of its amplifier node where it passes its balanced level, and runs .noise on a second
converter held at balance. Noise below 120 MHz moves the edges as it is, and the rest folds into a
white floor. The CML stages and the TSPC divider are not included.

## Results

The figures below come from the model bench of the sign-off run of 85c7691 (schematic blocks around the
extracted tank switch), at the band code that the search picks and the lock voltage of the tuning fit.
Jitter is in ps rms from 10 kHz to 100 MHz, and the total is the root sum of squares. The model bench makes
the noise estimate only at typical (for the FoM) and at slow (for the jitter rows).

| Source | Budget | Typical, odd | Typical, even | Slow, odd | Slow, even |
|---|---|---|---|---|---|
| Oscillator core and tank | 0.3 with the next row | 0.037 | 0.050 | 0.046 | 0.070 |
| Varactor bias resistors |  | 0.006 | 0.011 | 0.007 | 0.012 |
| Regulator and bias through the pushing | 0.3 | 0.015 | 0.095 | 0.066 | 0.060 |
| Pump and PFD | 0.2 | 0.316 | 0.307 | 0.398 | 0.385 |
| Filter resistors | 0.2 | 0.075 | 0.135 | 0.086 | 0.160 |
| Reference (assumed) | 0.3 | 0.039 | 0.039 | 0.040 | 0.041 |
| Dividers (converter only) | 0.1 | 0.067 | 0.067 | 0.082 | 0.083 |
| Total | 1.5 | 0.337 | 0.361 | 0.425 | 0.437 |

| Oscillator state and figure | Typical, odd | Typical, even | Slow, odd | Slow, even |
|---|---|---|---|---|
| Band code | 3 | 4 | 1 | 4 |
| Differential amplitude (V) | 0.811 | 0.723 | 0.724 | 0.587 |
| Power from vdd10 (mW) | 10.14 | 7.26 | 10.13 | 7.19 |
| L at 1 MHz, free-running core and tank (dBc/Hz) | -119.7 | -114.4 | -117.6 | -111.3 |
| L at 1 MHz, free-running bias resistors (dBc/Hz) | -132.7 | -125.1 | -132.2 | -123.9 |
| L at 1 MHz at the output in the loop, total (dBc/Hz) | -107.8 | -104.4 | -106.1 | -103.7 |
| FoM at 1 MHz (dB, stretch row 176) | 184.7 | 183.1 | 182.6 | 180.2 |
| Pushing from vdd10, DC and above the filtered nodes' corner (MHz/V) | -470, 1.8 | -1238, -32 | -429, 17 | -1157, 22 |

The pump term is over its allotment at both corners, but the total stays within the row. The regulator
term takes the pushing bench's pushing with the varactor channels, the damping gate rail and the damping
bias held, since all three sit behind poles far below 1 MHz (design review finding E4). At typical in even
mode it is the largest left, through the cores and the bank drivers on vdd10. The tables above predate
the tail-current term, which the next table gives.

Today's core filters the tail gate with 16 kΩ, a pole near 136 kHz. On it the free-running tail term at
1 MHz is -120.9 / -126.7 dBc/Hz at typical and -120.4 / -139.4 dBc/Hz at slow (odd / even), from tail
noise of 820 / 553 and 634 / 450 pA/√Hz, and the odd FoM with every term is 182.3 dB at typical against
184.7 dB without the tail term (model bench runs of 29c8796). A core with the filter at 24 kHz and a
bypass after each switch lowered the term by 13 dB, but it slowed the oscillator's transistor decks by
about a third and was not kept (`doc/failures/vco-tail-filter-settling.md`). The table below comes from
model bench runs of that core (249d263) at typical and slow (schematic blocks around the extracted tank
switch). Noise densities are those of the two tails' summed current.

| Tail current | Typical, odd | Typical, even | Slow, odd | Slow, even |
|---|---|---|---|---|
| Tail pushing (MHz/mA of the summed current) | 1.61 | -1.03 | 2.15 | 0.44 |
| DC current of both tails (mA) | 11.15 | 7.84 | 11.79 | 8.37 |
| Noise at 100 kHz, 1 MHz and 10 MHz (pA/√Hz) | 2735, 177, 47 | 1846, 122, 40 | 2155, 144, 50 | 1529, 106, 43 |
| Bias block's part at 1 MHz (pA/√Hz) | 144 | 97 | 110 | 78 |
| Filter resistors' part at 1 MHz (pA/√Hz) | 84 | 56 | 71 | 50 |
| Mirrors' part at 1 MHz, of it flicker (pA/√Hz) | 56, 32 | 48, 27 | 58, 33 | 51, 28 |
| L at 1 MHz, free-running tail term (dBc/Hz) | -134.0 | -141.0 | -133.2 | -149.5 |
| Jitter from the tail term (ps) | 0.007 | 0.002 | 0.009 | 0.001 |
| FoM at 1 MHz with and without the tail term (dB) | 184.5, 184.6 | 183.1, 183.1 | 182.5, 182.6 | 180.2, 180.2 |

The bias block gives most of the tail noise up to a few MHz, through that core's 24 kHz pole, and
the mirrors' channel noise takes over above about 5 MHz. The reference diodes give 17 pA/√Hz at 1 MHz
at typical in odd mode and the tail switches 4 pA/√Hz. The phase noise by source at typical, with the
tail term, is plotted in `doc/plots/phase_noise_tt.png`.

Note that the tail pushing changes sign across the control window, and that both lock voltages lie near
its null. In hand runs of `vco_tail_noise` at typical on the same circuits it was 6.2, -0.7 and
-6.7 MHz/mA at 0.3, 0.55 and 0.8 V in odd mode (code 3), and 14.2, -3.9 and -27.8 MHz/mA in even mode
(code 4). At 0.8 V in even mode the free-running tail term is then about -112 dBc/Hz at 1 MHz, near the
core's own, and with today's 136 kHz filter it is about -99 dBc/Hz.

Doubling the kick to 20 fC changed no kick's sensitivity by more than 0.01 rad/pC at typical in odd
mode, so the kicks are small enough to be linear. Every run kept all 24 kicks.

`vco_isf` runs at 80 steps a cycle: against 200 steps it moved the effective sensitivity by 0.8% at
most and the hold voltages by 1.1 mV (hand runs at typical and slow).

## Limits of the estimate

The devices' flicker noise enters through the pump, the regulator, the bias node, the tail current and
the converter, but not through the oscillator core, because the ISF is applied to white noise at the
oscillator frequency only. The held points take the tanks' voltages but leave the varactor bias nodes at their
DC values.

The tail term takes the tails' noise with each tail held at its mean voltage in oscillation, so the
tail node's own swing at twice the oscillator frequency does not modulate it. Its pushing comes from
two runs of a few nanoseconds, and is taken as flat from 10 kHz to 100 MHz.
