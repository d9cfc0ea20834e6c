# Phase noise and jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so Spremo's phase noise
and random jitter are estimates. They are built from simulated sensitivities and from small-signal
device noise at points where the circuit is held still, and then passed through the loop model of
`model/loop.py`. Every figure here is an estimate from the model, fed by schematic simulations.

## Running it

The model bench calls `noise_figures(setting, blocks, fitted)` in `scripts/noise_runs.py`. You can also
run it by hand at one corner:

    python3 scripts/noise_runs.py --corner tt --header HEADER --netlist CELLS --dir FOLDER --vdd 1.2

It runs the block benches that the loop fit needs, unless you give `--blocks FOLDER/blocks.json` from an
earlier run, then the noise decks, each in its own subfolder of FOLDER. Set `SPICE_USERINIT_DIR` to a
folder holding the kit's spiceinit as `.spiceinit`, and `SPREMO_WORKERS=1` to run one simulation at a
time. It writes `noise_odd.csv` and `noise_even.csv` (phase noise by source at the output, in dBc/Hz),
which `scripts/plot_noise.py FOLDER` draws.

## Sources

| Source | Deck | How it reaches the output |
|---|---|---|
| Oscillator core and tank | `vco_isf`, `vco_noise` | L(f) of the free oscillator, high-passed by the loop |
| Varactor bias resistors | `vco_noise` | bias node noise times the node's frequency sensitivity, high-passed |
| Regulator and bias | `ldo_noise`, `vco_noise` | vdd10 noise times the pushing, high-passed |
| Pump and PFD | `cp_noise` | output noise current times the on-time, low-passed with gain 2πN/Icp |
| Filter resistors | `cp_noise` | noise on vctrl with the loop open, times Kvco/f, high-passed |
| Dividers | `div_noise` | converter switching-node noise over its slope, low-passed with gain N |
| Reference | none | assumed, low-passed with gain N |

The reference is assumed at -140 dBc/Hz at 10 kHz, falling 20 dB a decade to a -155 dBc/Hz floor.

Jitter is integrated from 10 kHz to 100 MHz. The oscillator's FoM at 1 MHz uses the core, tank and bias
resistor terms and the oscillator's own power from vdd10.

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

The figures below come from one run of `scripts/noise_runs.py` at each corner on this machine, on the
schematic, with the pushing from `vco_noise`'s own 10 mV step (the pushing bench's figures take its
place once it prints them). These runs used the oscillator core whose four large varactor slices were
biased from vdd10 through 19.4 kΩ, and the pump at 147 µA (odd) and 83 µA (even), both since changed,
and a 0.5 µA current into each bias node (about 10 mV). Jitter is in ps rms from 10 kHz to 100 MHz.

| Source | Budget | Typical, odd | Typical, even | Slow, odd | Slow, even |
|---|---|---|---|---|---|
| Oscillator core and tank | 0.3 with the next row | 0.048 | 0.060 | 0.056 | 0.083 |
| Varactor bias resistors | | 0.109 | 0.192 | 0.115 | 0.203 |
| Regulator and bias through the pushing | 0.3 | 2.73 | 4.82 | 2.65 | 4.84 |
| Pump and PFD | 0.2 | 0.300 | 0.297 | 0.454 | 0.428 |
| Filter resistors | 0.2 | 0.163 | 0.290 | 0.186 | 0.321 |
| Reference (assumed) | 0.3 | 0.042 | 0.042 | 0.041 | 0.040 |
| Dividers (converter only) | 0.1 | 0.070 | 0.070 | 0.083 | 0.082 |
| Total | 1.5 | 2.76 | 4.84 | 2.70 | 4.87 |
| Total without the regulator term | | 0.37 | 0.47 | 0.52 | 0.59 |

| Oscillator state and figure | Typical, odd | Typical, even | Slow, odd | Slow, even |
|---|---|---|---|---|
| Band code, vctrl (V) | 3, 0.559 | 3, 0.564 | 1, 0.538 | 2, 0.493 |
| Frequency (GHz), differential amplitude (V) | 5.765, 0.737 | 7.689, 0.714 | 5.766, 0.681 | 7.683, 0.636 |
| Power from vdd10 (mW) | 8.53 | 5.99 | 8.49 | 6.02 |
| L at 1 MHz, core and tank (dBc/Hz) | -117.3 | -113.0 | -115.7 | -110.0 |
| L at 1 MHz, bias resistors (dBc/Hz) | -106.3 | -99.0 | -105.3 | -98.2 |
| FoM at 1 MHz (dB, stretch row 176) | 171.9 | 168.7 | 170.8 | 167.8 |
| Pushing from vdd10, DC and above the bias nodes' corner (MHz/V) | -904, -49 | -2115, -114 | -852, -20 | -1959, -71 |

The regulator term dominates because the varactor bias nodes hang from vdd10 (design review finding
L2). The regulator's output noise is 250 nV/√Hz at 1 MHz at typical. With 15 MHz/V of pushing at every
offset the same noise would give 0.05 ps (odd) and 0.04 ps (even) at typical and slow, and with the
fast pushing alone (49 and 114 MHz/V at typical) 0.17 and 0.30 ps. The varactor bias resistors keep the
FoM 11 to 14 dB below what the core and tank alone would give. The pump term is over its allotment at
both corners, and so is the filter's in even mode.

One run at fast with the present core (main slices fed from vdd10 through 4.9 MΩ, low slices from a
0.8 V tap) and the present pump gave 0.71 ps (odd) and 0.91 ps (even) in all, with the bias resistors
at -130.6 and -123.7 dBc/Hz at 1 MHz, an FoM of 184.9 and 184.1 dB, the regulator term at 0.39 and
0.68 ps and the pump term at 0.59 and 0.57 ps. Its fast pushing (-104 and -234 MHz/V) counts the low
slices' tap as unfiltered, which overstates the regulator term above 9 kHz.

Doubling the kick to 20 fC changed no kick's sensitivity by more than 0.01 rad/pC at typical in odd
mode, so the kicks are small enough to be linear. Every run kept all 24 kicks.

Run times with one simulation at a time, typical / slow: `vco_isf` 190 / 202 s (odd) and 202 / 207 s
(even), `vco_noise` 30 / 30 s and 38 / 37 s, `div_noise` 70 / 48 s, `cp_noise` and `ldo_noise` about
1 s each.

## Limits of the estimate

The devices' flicker noise enters through the pump, the regulator, the bias node and the converter,
but not through the oscillator core, because the ISF is applied to white noise at the oscillator
frequency only. The held points take the tanks' voltages but leave the varactor bias nodes at their
DC values.
