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

Every figure below comes from the schematic (transistors, no extracted layout), from the bench `loop`
of one run of `signoff run signoff/spremo.toml` on this machine, unless it says that it comes from the
model. The lock figures come from two runs of that bench at each corner. The settling run puts the
Verilog-A oscillator and the XSPICE dividers, fitted to their transistor benches at the same corner,
around the transistor PFD, pump, filter, bias and regulator, steps the reference by 200 ps and runs
1 µs. The ten-cycle run simulates the whole PLL on transistors for ten reference cycles from the settling
run's control voltage with the same 200 ps step. The noise, spur, ripple, phase-margin, start-up and
lock-time rows are not built yet and stand in `signoff/pending`.

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Settling run, largest phase error over the last 20 cycles, odd / even (ps) | ≤ 20 | 4.2 / 4.3 | 2.9 / 0.1 | 6.3 / 6.4 |
| Settling run against the model, largest difference, odd / even (% of step) | ≤ 20 | 1.8 / 2.0 | 3.4 / 3.2 | 2.8 / 2.8 |
| Ten-cycle run, count error, odd / even (cycles) | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Ten-cycle run, correction over the model's, odd / even | 0.5 to 2 | 1.09 / 0.76 | 1.07 / 1.04 | 1.21 / 0.85 |
| Ten-cycle run, power from the 1.2 V supply, odd / even (mW) | ≤ 40 at typical | 17.8 / 14.7 | 16.1 / 13.4 | 20.2 / 16.7 |
| Band code at lock, odd / even | 3 or 4 at typical | 3 / 3 | 1 / 2 | 4 / 3 |
| Kvco at the lock point, odd / even (MHz/V) | | 880 / 2077 | 875 / 1965 | 937 / 2052 |
| Pump current, odd / even (µA) | | 147 / 83 | 145 / 82 | 149 / 84 |
| Crossover, odd / even (MHz, model) | 3 at typical | 2.75 / 2.74 | 2.93 / 2.80 | 2.70 / 2.53 |
| Phase margin at the lock point, odd / even (degrees, model) | ≥ 55 | 58.3 / 58.4 | 56.3 / 56.7 | 57.6 / 58.5 |
| Coil Q at 5.76 / 7.68 GHz | coil_q ± 0.5 | 11.1 / 10.9 | 10.1 / 9.9 | 12.1 / 11.8 |
| Odd-mode differential amplitude at code 3 (V) | ≥ 0.5 at slow | 0.73 | 0.60 | 0.82 |
| G_on over Gm - GL in the unwanted mode, odd / even | ≥ 1.5 at fast | 2.89 / 1.60 | 5.43 / 2.18 | 2.70 / 1.72 |
| Gm over GL in the wanted mode, odd / even | ≥ 1.5 at slow | 2.01 / 1.98 | 1.55 / 1.51 | 2.47 / 2.45 |
| Divider sweep, 4.9 to 8.3 GHz, failed points | 0 | 0 | 0 | 0 |
| PFD reset pulse (ps) | ≤ 100 | 84 | 115 | 61 |
| vref (V) | 0.5 ± 2% | 0.500 | 0.498 | 0.501 |
| vdd10 at 8 / 22 mA (V) | 1.00 ± 2% | 1.003 / 0.997 | 1.001 / 0.992 | 1.003 / 0.999 |
| vdd10 ripple for 20 mV at 1 MHz on the supply (mV) | ≤ 0.4 at slow | 0.27 | 0.16 | 0.37 |

The correction ratio compares the change of vctrl over the ten cycles, averaged over whole oscillator
cycles, with the model's prediction from the same filter voltages, phase error and oscillator offset.
In even mode at typical both changes are about 0.15 mV, because the oscillator's offset and the step
nearly cancel, so that ratio is poorly conditioned.

Plots of the tuning curves and of the settling runs at typical are in `doc/plots/`, made by `make plots`
from the same run. The design review and its findings are in `doc/design_review.rst`, the design
failures met on the way in `doc/failures/`, and the requirements of the control logic, which is not
built yet, in `doc/logic.md`.

### Closing the loop one block at a time

The loop was first closed with the behavioural oscillator and dividers (the settling run). The
transistor dividers and then the transistor oscillator were each swapped in alone, with the same 200 ps
step and ten reference cycles, before the whole PLL ran on transistors. These runs are made by
`make swaps` (decks `benches/loop_swap_dividers.sp` and `benches/loop_swap_oscillator.sp`). The
figures below came from the same code on the block figures of a loop bench run at typical, on the
schematic, and are not part of CI.

| Swapped in | Count error, odd / even | Correction over the model's, odd / even |
|---|---|---|
| transistor dividers, behavioural oscillator | 0 / 0 | 1.05 / 1.06 |
| transistor oscillator, behavioural dividers | 0 / 0 | 1.12 / 0.89 |
| everything on transistors (ten-cycle run) | 0 / 0 | 1.09 / 0.76 |

## Using the project

You need the tools of this machine's image (ngspice 45, OpenVAF, the IHP SG13G2 kit under `PDK_ROOT`)
and the sign-off command `signoff`, which the project uses but does not contain. Only a run whose last
line reads `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on items listed in
`signoff/pending`, each with its reason.

Run the typical-corner lock runs and make the plots in `doc/plots/`:

    make lock

Run the tests, then the whole sign-off on every configuration (this is what `.ci/run` calls):

    make check

`.ci/run` installs what it uses and then runs `make check`. In a fresh clone on this machine's 8 cores
it took 1171 s (about 20 minutes), of which the sign-off's bench `loop` took 1164 s for the three
corners side by side. Each corner runs at most three simulations at once, so on 2 cores expect about
three times as long.

`make swaps` repeats the loop with one block at a time on transistors, on the models and netlists of
the last `make lock`. It is not part of CI.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file for each block, the coil model, and the oscillator and PLL levels in `levels/` |
| behavioural/ | the Verilog-A oscillator and the XSPICE dividers of the settling run |
| benches/ | one ngspice deck for each block, and the two lock decks |
| model/ | the loop's phase-domain model |
| scripts/ | gm/ID tables, the block characterisation and lock runs, measurements and plots |
| signoff/ | the sign-off configuration, its locked limits and the list of open items |
| doc/ | the design review, the gm/ID tables guide, failure notes and plots |
| tests/ | unit tests of the measurement code and the model |
