Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had only the specification and the
plan, worked concrete cases through it by hand, and reported each fault with its failing case. A second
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
     - LDO transient bench with 20 mV at 1 MHz on the supply (``benches/ldo.sp``). RESULT_R1
   * - R2
     - With 2.4 mA a core, the odd-mode amplitude at slow falls below the amplitude row.
     - serious
     - 5 mA a core in odd mode, 3.5 mA in even mode.
     - Amplitude bench (``benches/vco_amplitude.sp``). RESULT_R2
   * - R3
     - The PMOS pair needs far more capacitance than planned, so the tank lands at a low code and no code
       locks at slow after extraction.
     - serious
     - 140 fF allowance for the pair from the gm/ID tables at slow, and the target at code 3 or 4 at
       typical.
     - Tuning bench in both modes at codes 0, 3 and 7 (``benches/vco_tune.sp``). RESULT_R3
   * - R4
     - Behind a capacitive divider a damping branch gives too little conductance, so the unselected mode
       can start.
     - serious
     - G_on taken as the real part of the branch admittance in the unwanted mode's pattern, sized so that
       G_on > Gm - GL > 0 with margin at every corner.
     - .ac bench on the tank switch against the core's Gm - GL (``benches/tank_switch_ac.sp``). RESULT_R4
   * - R5
     - An NMOS varactor with its gate on a 0 V tank never inverts inside the control window, so Kvco is
       near zero.
     - serious
     - A varactor whose transition lies inside 0.30 to 0.80 V with the tank at 0 V DC.
     - Tuning bench, with the largest terminal voltage and forward junction bias of every device class.
       RESULT_R5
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
     - Pump and PFD bench with ripple on vdd12, fed to the ripple rows. Not built yet, listed as pending.
       RESULT_R8
   * - R9
     - Search and acquisition drive the oscillator to 8.13 GHz in even mode, past the range the dividers
       were sized for, and a divider that drops edges makes the search run away.
     - serious
     - CML divider specified from 4.9 to 8.3 GHz and TSPC divider to 2.1 GHz at slow.
     - Divider sweep at tank level over 4.9 to 8.3 GHz (``benches/div_sweep.sp``). RESULT_R9
   * - R10
     - The noise of R1 alone exceeds its 0.1 ps allotment.
     - minor
     - Filter resistors allotted 0.2 ps.
     - Model jitter breakdown by source at slow. Not built yet, listed as pending.
   * - R11
     - The plan allowed 60 minutes of CI and a 2 µs settling run.
     - minor
     - CI planned for 30 minutes, settling run of 1 µs.
     - Wall time of the CI run, recorded in the README.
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
