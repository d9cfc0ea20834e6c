# Pushing from vdd10 after the varactor bias filter

With every varactor channel behind a pole of 2 to 9 kHz, a 50 mV step on vdd10 applied after the operating point still moved the oscillator at typical by about -85 MHz/V in odd mode and -165 MHz/V in even mode, against 15 MHz/V. The vdd10 current rose by about 4.5% for the same step, and the tail node sat at 0.65 V, which left 0.16 V across the tail cascode and 0.19 V across the mirror. This suggested that the tail lacked headroom, but the tail turned out to be the main path only at slow in even mode. At typical and fast the damping switch drive in spremo_tank_switch carries most of it.

All figures below come from schematic simulations with the kit models. Each one compares two transient runs at the lock point (code 4, vctrl 0.62 V in odd mode and 0.55 V in even mode, both through spremo_lf, the divider and the dummy as load), one of them with vdd10 stepped up by 50 mV at 1 ns. The short window averages 12 cycles from 3.5 ns. The long window averages 30 cycles from 8 ns, after the amplitude has settled, and is used unless a figure is marked short.

## Where the pushing enters

Stepping the vdd10 of one group at a time in a copy of the oscillator netlist, with every other group held at 1.0 V, gives these shares at typical with the cascode tail (short window, except for the cores).

| vdd10 stepped on | Odd mode (MHz/V) | Even mode (MHz/V) |
|---|---|---|
| Both cores | -9 | +21 |
| Tank switch | -86 | -191 |
| Divider and dummy | +8 | +2 |
| Damping switch gate drivers only | -91 | -198 |
| Bank gate drivers only | -3 | -5 |
| Bank off-state bias only | +6 | +7 |
| Damping bias ladder only | +1 | +2 |

The damping switches that are on carry no differential current in the wanted mode, so their channel follows the tank and loads it through the gate capacitance. With only 0.55 V of gate drive, that capacitance likely changes with the drive, which comes straight from vdd10.

The share of the cores alone depends on the tail (odd / even, MHz/V).

| Tail | slow | typical | fast |
|---|---|---|---|
| Mirror and cascode at L = 0.5 and 0.2 um | +9 / +144 | -9 / +21 | -22 / -16 |
| Single mirror at L = 1 um, 32 um a unit | +5 / +19 | -2 / -3 | -11 / -23 |

## Attempts at typical

| Change | Odd mode (MHz/V) | Even mode (MHz/V) |
|---|---|---|
| None (cascode tail) | -83 | -163 |
| Tail cascodes at 0.5 um instead of 0.2 um, short window | -77 | not run |
| Single tail mirror without cascodes, L = 1 um | -67 | -181 |
| 5 pF from the tail node to vdd10 | -72 | -156 |
| Damping bias filtered 100 times harder, short window | under 1% change | not run |
| Damping bias decoupled to vdd10 instead of ground, short window | -84 | -161 |
| Damping switch gates fed through 1 Mohm with 9.6 pF to ground | -21 | +4 |
| Same gate filter with the single tail mirror | -23 | -32 |

The decoupling capacitor from the tail node to vdd10 does not help, probably because the pair holds the tail node at its own gate-source voltage above the tank. The damping bias decoupled to vdd10 does not help either, probably because the switch nodes reach that bias through the 38 um resistors and do not follow within the window. The gate filter was tried only in a copy of spremo_tank_switch.

## Corners

The figures are odd / even in MHz/V.

| Tail and damping gate drive | slow | typical | fast |
|---|---|---|---|
| Cascode tail, gates on vdd10 | -61 / -11 | -83 / -163 | -107 / -197 |
| Single mirror, gates on vdd10 | -56 / -133 | -67 / -181 | -82 / -185 |
| Cascode tail, gate filter | +19 / +155 | -21 / +4 | -51 / -36 |
| Single mirror, gate filter | -1 / +16 | -23 / -32 | -39 / -47 |

The small figure of the cascode tail at slow in even mode is a cancellation between the core (+144) and the damping switch drive. The gate filter removes the second term, so only the single mirror keeps every corner within 50 MHz/V once the switch drive is filtered.

## Pushing bench

The pushing bench, which steps each supply from its own operating point with the varactor channels held, reads differently at typical (MHz/V, odd / even).

| Tail | vdd10 with channels held | vdd12 | vdd12 with channels held |
|---|---|---|---|
| Cascode tail | -6.4 / -51 | -0.8 / -11 | +5.6 / +1.4 |
| Single mirror | -15 / -78 | -3.4 / -19 | +2.6 / -7.8 |

The single mirror follows the bias sink current exactly, and that current moves by 29%/V of vdd12, while the cascode tail, being in triode, probably follows it only in part.

## Status

The cascode tail is kept. The single mirror at L = 1 um is the tail to use once the damping switch drive stops following vdd10, because it removes the core share at slow in even mode. Its current rises by about 0.8% for 50 mV on vdd10 at tt, slow and fast when the tail node is held at 0.65 V. With it, the core currents stayed within 3% of 4 and 2.8 mA, the odd-mode amplitude at slow was 0.63 V, the tank node peak at fast was 0.48 V (code 3), and the start and damping margins moved by under 3%. On its own it makes the slow even-mode figure and the pushing bench worse, so it was not kept. This case is still open. The damping switch drive of spremo_tank_switch must stop following vdd10 above the varactor filter corner before typical and fast can approach 15 MHz/V, and even with the gate filter and the single mirror the fast corner stays near -40 to -50 MHz/V.

## With the filtered damping drive

Once the damping switches' gates and bias were filtered (the gate rail from vdd12 behind a 1.6 kHz pole, the bias behind 47 kHz), the pushing bench held both nodes as it holds the varactor channels, and the core's share was left alone. These hand runs of the pushing bench use the schematic tank switch (odd / even, MHz/V, with every filtered node held).

| Tail | slow | typical | fast |
|---|---|---|---|
| Cascode tail, 67 / 96 units | +118 / +369 | +46 / +87 | +33 / +10 |
| Single mirror at L = 1 um, 67 / 96 units | +51 / +104 | +40 / +27 | +32 / -16 |
| Single mirror at L = 2 um, 67 / 96 units | +43 / +89 | +36 / +22 | not run |
| Single mirror at L = 1 um, 70 / 100 units | +37 / +75 | +18 / +3 | +5 / -34 |

The cascode tail's share at slow in even mode, which the old drive had partly cancelled, now stands alone. The single mirror at L = 1 um is used, with 70 and 100 units for 3.5 and 5 mA so that Gm over GL reaches 1.5 at slow. At slow in even mode the bank drivers on vdd10 give about +31 MHz/V of the rest and the tail about +73 (runs with one group at a time on a quiet supply), and the dividers nothing measurable. A longer mirror buys little, so most of the tail's share is not the mirror's output resistance. The pushing bench steps each supply at DC, so it counts the bias sink's response through the reference diode, which the tail gate's filter (about 150 kHz) takes down about six times at 1 MHz. Slow and typical still exceed 15 MHz/V, and the figures of the sign-off run stand in `signoff/pending` (`review_bias_ripple`).
