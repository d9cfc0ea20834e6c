Design review
=============

The plan was reviewed before any circuit was designed, from the specification and the plan alone, by
working concrete cases through it by hand and reporting each fault with its failing case. A second
reading of the plan added the cases S1 to S5. The table keeps each finding, the fix that the plan or the
design carries, and the test or run that covers it. Where a run at the typical corner bears on the first
closed loop, its result is given with the run that made it. Every such figure comes from the schematic
(transistors, no extraction).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - At slow, 1.14 V less 20 mV of ripple leaves too little headroom for an LDO with 140 mV of dropout,
       so vdd10 follows the ripple on every trough.
     - serious
     - vdd10 is 1.00 V ±2% and must regulate at 1.12 V in with 1.02 V out and 22 mA at slow, from a wide
       weak-inversion pass device.
     - LDO transient bench with 20 mV at 1 MHz on the supply (``benches/ldo.sp``). At 22 mA the ripple on vdd10 is 0.27 mV at typical, 0.16 mV at slow and 0.37 mV at fast, and 0.27 mV at slow with vref 2% high, against 0.4 mV (schematic, bench loop of ``signoff run signoff/spremo.toml``). The ripple rows of the model are not built yet and are listed as pending.
   * - R2
     - With 2.4 mA a core, the odd-mode amplitude at slow falls below the amplitude row.
     - serious
     - 5 mA a core in odd mode, 3.5 mA in even mode.
     - Amplitude bench (``benches/vco_amplitude.sp``). The cores now run 4 mA in odd mode and 2.8 mA in even mode, since 5 mA swung a tank node to 0.62 V at fast. At code 3 the odd-mode differential amplitude is 0.73 V at typical, 0.60 V at slow and 0.82 V at fast (schematic, bench loop of ``signoff run signoff/spremo.toml``). At slow, code 7, mid window, it falls to 0.48 V, which is listed as pending (``vco_amplitude_slow``).
   * - R3
     - The PMOS pair needs far more capacitance than planned, so the tank lands at a low code and no code
       locks at slow after extraction.
     - serious
     - 140 fF allowance for the pair from the gm/ID tables at slow, and the target at code 3 or 4 at
       typical.
     - Tuning bench in both modes at codes 0, 3 and 7 (``benches/vco_tune.sp``). Both modes land at code 3 at typical, at codes 1 (odd) and 2 (even) at slow and 4 and 3 at fast (schematic, bench loop of ``signoff run signoff/spremo.toml``). The slow corner's code 1 leaves one code of margin for the extracted layout, which is not drawn yet (``band_centre_slow``).
   * - R4
     - Behind a capacitive divider a damping branch gives too little conductance, so the unselected mode
       can start.
     - serious
     - G_on taken as the real part of the branch admittance in the unwanted mode's pattern, sized so that
       G_on > Gm - GL > 0 with margin at every corner.
     - .ac bench on the tank switch against the core's Gm - GL (``benches/tank_switch_ac.sp``). At typical G_on is 6.3 mS (odd) and 6.4 mS (even) against Gm - GL of 2.2 and 4.0 mS. Gm/GL is 1.55 and 1.51 at slow, and G_on/(Gm - GL) is 2.70 and 1.72 at fast (schematic, bench loop of ``signoff run signoff/spremo.toml``).
   * - R5
     - An NMOS varactor with its gate on a 0 V tank never inverts inside the control window, so Kvco is
       near zero.
     - serious
     - A varactor whose transition lies inside 0.30 to 0.80 V with the tank at 0 V DC.
     - Tuning bench, with the largest terminal voltage and forward junction bias of every device class.
       Kvco is positive in both modes, 710 MHz/V (odd) and 1.70 GHz/V (even) as window means at typical, with the varactor gate on vctrl and its channel coupled to the tank. The largest terminal voltage is 1.05 V at typical and 1.06 V at fast, and the largest forward junction bias 0.085 V (schematic, bench loop of ``signoff run signoff/spremo.toml``). A tank node reaches 0.52 V at fast, code 0, against 0.5 V (``vco_swing_fast``).
   * - R6
     - The bell-shaped Kvco of a MOS varactor with the planned filter leaves 42 to 48° of phase margin.
     - serious
     - Staggered varactor slices keep Kvco within 0.5 to 1.7 times its mean, and the filter holds 55° over
       that range.
     - Model phase-margin sweep over the window, rows phase_margin_odd and phase_margin_even. Not built
       yet, listed as pending.
   * - R7
     - A band calibrated at -40 °C drifts out of the window by 50 °C and ``locked`` stays high off
       frequency.
     - serious
     - Window of 2.5 steps, lock detection by free-running counters, recalibration on loss of lock.
     - Logic bench with a temperature ramp, and the oscillator at a fixed code at -40, 27 and 125 °C. Not
       built yet, listed as pending.
   * - R8
     - Two vdd12 paths inside the loop bandwidth, the pump's up source and the PFD input buffers, were left
       out of the ripple budget.
     - serious
     - Both terms budgeted, reset delay of at most 100 ps, replica gain of at least 20 dB at 1 MHz, first
       inverter of both PFD input buffers on vdd10.
     - Pump and PFD bench with ripple on vdd12, fed to the ripple rows, is not built yet and is listed as
       pending. The reset pulse is 84 ps at typical, 61 ps at fast and 115 ps at slow (``pfd_reset_slow``), and the dump amplifier's loop gain at 1 MHz is at least 20.4 dB over the window at every corner (schematic, bench loop of ``signoff run signoff/spremo.toml``).
   * - R9
     - Search and acquisition drive the oscillator to 8.13 GHz in even mode, past the range the dividers
       were sized for, and a divider that drops edges makes the search run away.
     - serious
     - CML divider specified from 4.9 to 8.3 GHz and TSPC divider to 2.1 GHz at slow.
     - Divider sweep at tank level over 4.9 to 8.3 GHz (``benches/div_sweep.sp``). The first divider, loaded by the second, divides correctly over 200 cycles at 4.9, 5.76, 7.68 and 8.3 GHz at typical, slow and fast (schematic, bench loop of ``signoff run signoff/spremo.toml``).
   * - R10
     - The noise of R1 alone exceeds its 0.1 ps allotment.
     - minor
     - Filter resistors allotted 0.2 ps.
     - Model jitter breakdown by source at slow. Not built yet, listed as pending.
   * - R11
     - The plan allowed 60 minutes of CI and a 2 µs settling run.
     - minor
     - CI planned for 30 minutes, settling run of 1 µs.
     - Wall time of the CI run, recorded in the README: 1171 s in a fresh clone on 8 cores, with a
       settling run of 1 µs.
   * - S1
     - Logic outputs on vdd12 drive the bank and damping switch gates, so 20 mV of ripple moves the on
       resistance of the bank switches and with it the frequency.
     - serious
     - Every bank and damping switch gate is driven by a final inverter on vdd10 inside the tank switch
       cell. The remaining vdd12-to-frequency path still has to enter the ripple row.
     - Tank switch cell (``circuits/spremo_tank_switch.sp``). The ripple row is listed as pending.
   * - S2
     - The bias runs from vdd12 and sets the core tail currents and could set the varactor slice biases,
       but no ripple limit is set on its outputs.
     - serious
     - Simulate bias, LDO and oscillator together with ripple on vdd12, feed the frequency deviation to
       the model, and set a 1 MHz rejection limit on each bias output the oscillator uses.
     - Not built yet, listed as pending (``review_bias_ripple``).
   * - S3
     - A band calibrated at one temperature extreme can leave the control window at the other, because
       the varactor curve shifts with temperature.
     - serious
     - A transistor bench that holds the code from -40 to 125 °C and back from the worst calibrated offset
       in both modes, and a wider span or a compensated slice bias until vctrl stays in the window.
     - Not built yet, listed as pending (``review_temperature_hold``).
   * - S4
     - With automatic recalibration off, a slowly slipping loop lets ``locked`` rise again between slips.
     - serious
     - After a loss of lock, ``locked`` stays low until a new calibration has completed. The logic bench
       gets a sustained 0.1% slip with recalibration off.
     - Logic not built yet, listed as pending (``review_lock_after_slip``).
   * - S5
     - SPI read data shifted on the synchronised falling edge of sclk can reach the master after its
       sampling edge at 20 MHz.
     - serious
     - Shift sdo on the synchronised rising edge, and sweep the sclk phase against the reference in the
       logic bench.
     - Logic not built yet, listed as pending (``review_spi_read_phase``).

Runs at typical
---------------

These runs bear on the first closed loop. They were made at the typical corner on the schematic by
the bench ``loop`` of ``signoff run signoff/spremo.toml``, which also made them at slow and fast
(see the README).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Result at typical
   * - Coil .ac (``benches/coil_ac.sp``)
     - Q is 11.12 at 5.76 GHz (odd mode) and 10.86 at 7.68 GHz (even mode), against 11 ± 0.5.
   * - Tuning bench, odd mode, codes 0, 3 and 7 at vctrl 0.30, 0.55 and 0.80 V
     - 5.80, 6.02 and 6.20 GHz at code 0; 5.56, 5.75 and 5.91 GHz at code 3; 5.27, 5.43 and 5.57 GHz at
       code 7.
   * - Tuning bench, even mode, the same codes and voltages
     - 7.81, 8.31 and 8.83 GHz at code 0; 7.25, 7.65 and 8.10 GHz at code 3; 6.65, 6.96 and 7.33 GHz at
       code 7.
   * - Largest terminal voltage over the tuning runs (R3, R5)
     - 0.99 V on the pair, 1.05 V on the varactors, 1.02 V on the bank switches and 0.92 V on the damping
       switches, all under 1.32 V. The largest forward junction bias is 85 mV, on a bank switch node.
   * - Tank switch .ac against the core's Gm - GL (R4)
     - G_on is 6.31 mS (odd) and 6.40 mS (even) against Gm - GL of 2.18 and 3.99 mS.
   * - Divider sweep from 4.9 to 8.3 GHz (R9)
     - No failed point, largest ratio error 8e-5 over 200 input cycles.
   * - Odd-mode amplitude (R2)
     - 0.73 V differential peak at code 3, mid window, and 0.60 V at slow.

Even mode at code 0 reaches 8.83 GHz at vctrl 0.80 V, above the 8.3 GHz to which the dividers are
checked. The band search holds vctrl at 0.55 V, where code 0 gives 8.31 GHz, but acquisition can pass
higher, so this case is listed as pending (``divider_range_even``).
