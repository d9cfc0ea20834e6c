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

RESULTS_TABLE

## Using the project

You need the tools of this machine's image (ngspice 45, OpenVAF, the IHP SG13G2 kit under `PDK_ROOT`)
and the sign-off command `signoff`, which the project uses but does not contain. Only a run whose last
line reads `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on items listed in
`signoff/pending`, each with its reason.

Run the typical-corner lock runs and make the plots in `doc/plots/`:

    make lock

Run the tests, then the whole sign-off on every configuration (this is what `.ci/run` calls):

    make check

RUN_TIMES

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
