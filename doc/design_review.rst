Design review
=============

The plan was reviewed before any circuit was designed, from the specification and the plan alone, by
working concrete cases through it by hand and reporting each fault with its failing case (R1 to R11). A
second reading of the plan added the cases S1 to S5, a reading of the first closed loop's netlists,
benches and waveforms added L1 to L10, and a reading of the loop with the extracted tank switch added E1
to E10 and H1 to H6 (see Extracted loop). The table keeps each finding, the fix that the plan or the design
carries, and the test or run that covers it, with its result.

Unless a row says otherwise, a result comes from the fresh-clone run of ``signoff run
signoff/spremo.toml`` by ``.ci/run`` on 8 cores described in the README, on the schematic (transistors, no
extraction). "Model" marks a figure of the phase-domain model fed by that run's block simulations. A
"hand run" is a deck run alone at one corner with the same models and netlists.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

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
     - LDO transient bench (``benches/ldo.sp``): vdd10 carries 0.29 mV at typical, 0.27 mV at slow and
       0.38 mV at fast for 20 mV at 1 MHz, against 0.4 mV, and since the amplifier's cascode and the
       feedforward into the mirror 0.090, 0.085 and 0.102 mV (worst of three vref cases, block benches on
       974283f). The supply-ripple rows are not met for other reasons (L2, R8, S2, E3).
   * - R2
     - With 2.4 mA a core, the odd-mode amplitude at slow falls below the amplitude row.
     - serious
     - 5 mA a core in odd mode, 3.5 mA in even mode.
     - The cores run 4 and 2.8 mA, since 5 mA swung a tank node past 0.5 V at fast. Amplitude bench at code
       3: 0.73, 0.60 and 0.82 V differential at typical, slow and fast. Mode bench: 0.58 V at slow, against
       0.4 V. At slow, code 7, vctrl 0.30 V the swing is 0.499 V (hand run, ``vco_amplitude_slow``).
   * - R3
     - The PMOS pair needs far more capacitance than planned, so the tank lands at a low code and no code
       locks at slow after extraction.
     - serious
     - 140 fF allowance for the pair, and the target at code 3 or 4 at typical.
     - Tuning bench with the extracted tank switch: codes 4 (odd) and 4 (even) at typical, 1 and 4 at slow,
       6 and 5 at fast, inside 1 to 6 (on the schematic they were 3 and 4, 2 and 3, 5 and 4). The
       extraction took a new coil and coupling capacitance to get there (see Extraction).
   * - R4
     - Behind a capacitive divider a damping branch gives too little conductance, so the unselected mode
       can start.
     - serious
     - G_on taken as the real part of the branch admittance in the unwanted mode's pattern, sized so that
       G_on > Gm - GL > 0 with margin at every corner.
     - Damping row on the extracted cell (``signoff/spremo_tank_switch.toml``, worst over both modes and
       codes 0 to 7 at each mode's own frequency): 1.63, 2.00 and 1.79 at typical, slow and fast, against
       1.5, after the even-mode damping switches were widened (see Extraction). Mode bench: rejection at
       least 52.5 dB over the corners and 44.0 dB over ten mismatch samples. Gm/GL in the wanted mode is
       1.47 at slow, under the plan's 1.5 (``vco_start_margin_slow``). The planted fault
       ``layout_damping_branch`` taps one damping capacitor from the wrong bus, and LVS finds it. The
       planted fault ``circuit_switch_ports`` exchanges B+ and B- at the switch in the oscillator level,
       and the mode row catches it (-52.3 dB at typical, hand run).
   * - R5
     - An NMOS varactor with its gate on a 0 V tank never inverts inside the control window, so Kvco is
       near zero.
     - serious
     - A varactor whose transition lies inside 0.30 to 0.80 V with the tank at 0 V DC.
     - Tuning bench: window-mean Kvco 617 and 1503 MHz/V at typical. Largest terminal voltage 1.11 V, largest
       forward junction bias 0.095 V, both at fast.
   * - R6
     - The bell-shaped Kvco of a MOS varactor with the planned filter leaves 42 to 48° of phase margin.
     - serious
     - Staggered varactor slices keep Kvco within 0.5 to 1.7 times its mean, and the filter holds 55° over
       that range.
     - Tuning bench: Kvco over its window mean from 0.55 to 1.27 at every corner in both modes. Model: worst
       margin over the window 60.4° (slow, even) or more.
   * - R7
     - A band calibrated at -40 °C drifts out of the window by 50 °C and ``locked`` stays high off
       frequency.
     - serious
     - Window of 2.5 steps, lock detection by free-running counters, recalibration on loss of lock.
     - Logic bench: the temperature ramps from -40 to 125 °C recalibrate or drop ``locked``, never locked off
       frequency (0 failures of 498 checks). On transistors the hold fails in odd mode (S3).
   * - R8
     - Two vdd12 paths inside the loop bandwidth, the pump's up source and the PFD input buffers, were left
       out of the ripple budget.
     - serious
     - Both terms budgeted, reset delay of at most 100 ps, replica loop gain of at least 20 dB at 1 MHz,
       first inverter of both PFD input buffers on vdd10.
     - Pump ripple deck (``benches/cp_ripple.sp``, tenth reference cycle) in the model: the net charge
       moves 0.18 and 0.17 fC a cycle at slow, 0.66 and 1.04 ps of the ripple row's 1.00 and 1.49 ps
       (model). The reset pulse is 183 ps at slow and the replica gain 16.0 dB at slow, 0.80 V. Not met,
       listed (see Unmet rows).
   * - R9
     - Search and acquisition drive the oscillator past the range the dividers were sized for, and a
       divider that drops edges makes the search run away.
     - serious
     - Dividers checked to the highest frequency any code reaches.
     - See L5.
   * - R10
     - The noise of R1 alone exceeds its 0.1 ps allotment.
     - minor
     - Filter resistors allotted 0.2 ps.
     - Model jitter breakdown: filter resistors 0.11 and 0.19 ps at slow (odd and even).
   * - R11
     - The plan allowed 60 minutes of CI and a 2 µs settling run.
     - minor
     - CI planned for 30 minutes, settling run cut to what its figure needs.
     - See L6.
   * - S1
     - Logic outputs on vdd12 drive the bank and damping switch gates, so ripple moves the bank switches'
       on resistance and the frequency.
     - serious
     - Every bank and damping switch gate is driven by a final inverter on vdd10.
     - Tank switch cell. The damping-switch drive on vdd10 turned out to carry most of the pushing from vdd10
       (doc/failures/vco-vdd10-fast-pushing.md), see L2.
   * - S2
     - The bias sets the core tail currents from vdd12 with no ripple limit on its outputs.
     - serious
     - Simulate bias, LDO and oscillator together with ripple on vdd12 and feed the frequency deviation to
       the model.
     - Pushing bench (``benches/vco_push.sp``) with the real bias and LDO: the core sinks moved 20 to
       31%/V of vdd12, because the bias's constant-gm core had no cascodes, which gave 8.0/14.3 MHz/V at
       slow and 1.19 and 1.58 ps of the ripple row. With self-biased cascodes on that core and a 16 kΩ,
       25 pF filter on each core's tail gate, the sinks move 1.9 to 4.4%/V and the oscillator 1.5/1.6 MHz/V
       at slow (hand runs), 0.03 and 0.06 ps of the ripple row at slow (model). The pushing bench steps
       the supplies at DC, so it does not credit the tail filter at 1 MHz.
   * - S3
     - A band calibrated at one temperature extreme can leave the window at the other.
     - serious
     - A transistor bench that holds the code from -40 to 125 °C and back from the worst calibrated offset.
     - Temperature bench (``benches/vco_temperature.sp``, hand runs): even mode stays inside (0.37 to
       0.78 V), odd mode needs 0.82 to 0.86 V at every corner. Not met, listed
       (``review_temperature_hold``).
   * - S4
     - With recalibration off, a slowly slipping loop lets ``locked`` rise again between slips.
     - serious
     - ``locked`` stays low after a loss of lock until a new calibration completes.
     - Logic bench, case ``slip_recal_off``: passes on the logic, and the planted fault
       ``logic_lock_after_slip`` makes it fail with 4 failures.
   * - S5
     - SPI read data shifted on the synchronised falling edge of sclk can miss the master's sampling edge.
     - serious
     - Shift sdo on the synchronised rising edge, and sweep the sclk phase.
     - Logic bench, case ``spi_phase``: 85 checks over the swept phase, every register read back, passes.
   * - L1
     - The PFD's reset ended on neither edge, so near lock the charge slope was 1.9 to 2.3 times the pump
       current and the margin over the window fell to 45 to 52°.
     - serious
     - Both pulses now end on the reset: wider pulse-gate pull-downs, first drivers and pass gates. The pump
       was doubled to 294/165 µA and the filter re-sized for the measured Kvco and the oscillator's 5.5 pF
       on vctrl (R1 1.9 kΩ, C1 200 pF, C2 2.5 pF, R3 100 Ω).
     - PFD bench: charge slope at ±5 ps over the pump current 1.13 to 1.24 over the corners and modes, against
       0.8 to 1.2: 1.22 and 1.24 at fast are just over (``pfd_gain_near_lock``). Model: worst margin over
       the window 60.4° or more at every corner. The reset pulse grew to 135 and 183 ps at typical and slow
       (``pfd_reset_slow``).
   * - L2
     - Every varactor channel was biased from vdd10, so vdd10 tuned the oscillator as strongly as vctrl and
       the bias resistors dominated the phase noise.
     - serious
     - Each slice is biased through megohm rppd into 7.5 to 15 pF (poles near 2 and 9 kHz), with a 100 kΩ
       segment at the channel node.
     - Model: bias resistors -130.6 dBc/Hz at 1 MHz in odd mode at typical against -117.7 dBc/Hz from the
       core and tank, FoM 185.0 and 182.4 dB at typical. Pushing bench: above the filter's corner vdd10
       still pushes -2/-45 MHz/V at typical, 68/118 at slow and -35/-87 at fast, against 15 MHz/V, through
       the damping-switch gate drive and the tail; five attempts are recorded in the failure note. Listed
       (``review_bias_ripple``).
   * - L3
     - In the loop the oscillator ran 38 to 44 MHz below its tuning fit, because vctrl sits behind R3 and
       the bias nodes settled long after the kick.
     - serious
     - 2 pF of vctrl decoupling in each core, and the tuning bench drives the filter's input so that vctrl
       has its real network. The megohm bias nodes start at their settled value.
     - Tuning bench corrections under 0.24%. Open-loop pre-runs of the ten-cycle run: the oscillator sits
       between -7.6 and +2.8 MHz (0.1%) from the tuning fit, against 0.2%.
   * - L4
     - The ten-cycle run started before the oscillator had settled, fitted its model offset from the judged
       cycles, and checked only the divide ratio.
     - serious
     - An open-loop pre-run at the oscillator's own lock voltage gives the start and any offset, the step
       is at least 1 mV of model correction, each cycle is compared with the model, and reference and
       feedback edges are counted for slips.
     - Ten-cycle runs at every corner (hand runs on the sign-off run's block figures): count error 0, no
       slip, model correction 8 to 17 mV with the step's sign, correction ratio 0.92 to 1.29. The largest
       per-cycle difference from the model is 1.8 to 3.7 ps in odd mode and 28 to 35 ps in even mode. With
       the extracted tank switch the divider chain's first feedback edges moved between the pre-run and
       the lock run, so two short runs that start exactly as the lock run now give its first two feedback
       edges, and the reference meets both (CI run, see Extraction): correction 8 to 22 mV, ratio 0.92 to
       1.32.
   * - L5
     - At slow the first CML divider failed above 8.30 GHz at the real tank swing, while code 2 reached
       8.45 GHz near the pump's upper compliance.
     - serious
     - The first divider's hold pairs are halved, so it divides to 9.6 GHz.
     - Divider sweep at 0.3 V a side, below every corner's swing, to 9.6 GHz: no failed point at any corner.
       The highest frequency at vctrl 1.0 V is 9.24 GHz (slow, even, code 0). Loop start from the rail,
       hand run of the ten-cycle deck at slow in even mode at code 3 (the slow target code) with every
       filter node started at 1.0 V and the reference running for 150 ns: the transistor oscillator ran
       at 8.31 GHz, all 37 feedback periods held exactly 32 cycles, the detector saw 38 feedback edges
       against 36 reference edges, and vctrl fell to 0.74 V and the C1 node from 1.000 to 0.981 V. The
       run was not continued to lock.
   * - L6
     - CI failed: the loop bench passed its limit at every corner, because each 1 µs settling run took 19
       to 27 minutes.
     - serious
     - The loop bench runs only the block benches its fits need, each cut to the figures the fits read,
       and starts its four lock runs at once. The settling run lasts 0.6 µs, because the filter zero's
       tail leaves 19.7 ps at 0.5 µs in odd mode (model), and its oscillator integrates its phase (L8).
       Every block deck was cut to between a half and a third of its CPU time where its figures allowed,
       and the model bench runs its first pool eight wide below the loop bench's priority.
     - Fresh-clone runs on 8 cores: 3302 s before the cuts, 3444 s on 2e405e9 (with the third fault, the
       model bench alone for 891 s at its end), and 2893 s on 390bc37, which schedules the model bench's runs
       eight wide below the loop bench's priority (faults 489 s). With the extracted tank switch and the
       ten-cycle runs' short pre-runs, the run of 7ccd713 took 4009 s (benches 3095 s, faults 798 s).
       Not met against the 30-minute aim, listed (``ci_time``).
   * - L7
     - A failed ngspice measure still gave figures, no check held the lock voltage to the window, and most
       one-line slips in the characterisation code passed the tests.
     - serious
     - A failed measure fails the run unless its bench allows it, a lock voltage outside the window fails
       the fit, and known-answer tests cover the fits and lock-run code.
     - Unit tests (``make test``): 218 pass. Twenty-five one-line slips tried on a copy of the code (swapped
       signs, factors of 2, a wrong supply) each made a test fail.
   * - L8
     - The behavioural divider fired on the first time step after a crossing, quantising the settling
       phase error.
     - minor
     - A steep current into an RC node forces a time point at the counting crossing.
     - Settling run at typical with 50 and 100 steps a cycle: 31.16 and 30.90 ps (0.27 ps apart, hand run of
       a 0.2 µs run). The behavioural oscillator now integrates its phase, so that its frequency no longer
       depends on the step (the former harmonic oscillator ran 0.13% slow at 50 steps, which the start run
       scaled out). Hand runs of the 0.6 µs odd-mode settling run at typical on the deck and fits of the
       CI run on cf6365c: 13.01 ps with the former oscillator at 50 steps, 12.93 ps with the new one at 40
       steps and 13.87 ps at 20 steps (largest difference of a cycle's error from the former run 0.73 and
       1.10 ps). The settling run keeps 40 steps a cycle, at 78% of the former CPU time.
   * - L9
     - No wire load on vctrl, cpout, up and down, or the second divider's outputs.
     - minor
     - Estimated wire loads in the PLL level: 8 fF on up, upb, dn, dnb, d2p and d2n, 10 fF on cpout and 50 fF
       on vctrl, and the same in the lock decks.
     - Netlist reading of ``circuits/levels/pll.sp``.
   * - L10
     - At ss, 1.14 V, -40 °C the CML-to-CMOS converter never reached full swing and the whole PLL found no
       operating point.
     - serious
     - The converter is now an NMOS pair with a mirror load from a 0.4 mA tail, DC-coupled to the second
       divider, and the chain's runs start from initial conditions.
     - Row ``divider_chain_slow_cold`` of the project's configuration: both modes divide correctly at ss,
       1.14 V, -40 °C. The loop bench was not run at slow and cold in this work.

Extraction
----------

The tank switch is drawn by ``layout/spremo_tank_switch.py`` (``make layout``) from the kit's PCells and
signed off alone by ``signoff/spremo_tank_switch.toml``: zero DRC errors in the kit's KLayout deck, an LVS
match in netgen, and the damping row on the extracted cell. Each tank's capacitors stand in one column
between its two TopMetal2 buses, the damping switches and their gate lines run down the cell's axis, the
bank switches sit between each bit's two capacitors, and the gate drivers and the damping bias sit below.
The gate rail's reservoir, filter and bypass and the dampbias reservoir are placed under the drivers, and
the damping gates' hold capacitors to their left.
Tank A and tank B are mirror images. Both configurations simulate Magic's capacitance extraction of it, with
the parallel fingers joined into one device (``make extract``), and the tank's estimated wire loads are
gone from the oscillator level.

The extraction puts 51 to 57 fF from each tank node to ground and 12 fF between the two nodes of a tank,
83 to 93 fF in all on each node (``build/extracted/spremo_tank_switch.merged.spice``). The plan had allowed
22 fF. The design was changed for it as follows, each step recorded in ``doc/failures/``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Cause
     - Run and figure
   * - The two damping switches that are on in odd mode widened from 100 to 130 um.
     - The damping row on the whole band missed at typical on the schematic: 1.42 at codes 0 to 2, where
       the unselected even mode sits near 8.2 GHz and the coil loses least.
     - Hand runs of the damping bench on the schematic: 1.80, 2.14 and 2.01 at typical, slow and fast.
   * - The n bus of each tank moved inside its capacitor column.
     - The first layout's stubs crossed the inner bus, which put 41 fF between the two nodes of a tank.
     - Extraction: 12 fF between the nodes.
   * - The coil went from 0.8 to 0.673 nH and the coupling capacitance from 418 to 511 fF.
     - With the first layout both modes fell below their bands at slow: the small-signal resonance at
       code 0 and vctrl 0.55 V was 5.53 and 7.46 GHz against 5.84 and 8.32 GHz on the schematic.
     - Hand runs of the damping deck with tank B in the selected pattern: 5.81 and 8.32 GHz at slow.
   * - The core tails went from 56 and 80 units (2.8 and 4 mA) to 67 and 96 units (3.35 and 4.8 mA).
     - The smaller coil's lower parallel resistance cut the odd mode's swing after a mode switch to
       0.349 V at slow, against 0.4 V.
     - Mode bench at slow (``signoff sim``): 0.597 V.
   * - The ten-cycle run's reference starts on the lock run's own first two feedback edges.
     - With the new tank the divider chain's first feedback edges differed between the open-loop pre-run
       and the lock run, and the loop slipped in odd mode at typical and slow.
     - Hand run at typical, odd mode: reference and feedback within 3 ps over the lead cycles.

The band codes after extraction are 4 and 4 at typical, 1 and 4 at slow and 6 and 5 at fast (odd and even,
tuning bench of the fresh-clone CI run of a0f1c44), inside the plan's 1 to 6 and at its ends in odd mode.
The even mode's bank spans 1.22 GHz over its eight codes at slow, against 1.48 GHz on the schematic,
because the extracted capacitance tunes nothing.

The rows moved as follows between the fresh-clone CI run of 390bc37 (schematic tank switch, 0.8 nH coil,
4 and 2.8 mA tails) and that of a0f1c44 (extracted tank switch and the changes above). Both runs are
transistors or model as each row states. Every row that was met is still met.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Row (typical / slow / fast unless stated)
     - Schematic
     - Extracted
     - Change
   * - Settling phase error, odd mode (ps)
     - 12.7 / 2.8 / 14.5
     - 17.0 / 6.1 / 18.1
     - up 3.4 to 4.4 ps, fast is 1.9 ps under 20
   * - Settling phase error, even mode (ps)
     - 11.0 / 3.7 / 12.7
     - 15.0 / 3.1 / 17.0
     - up 4.0 to 4.3 ps at typical and fast
   * - Ten-cycle correction ratio, odd / even at slow
     - 1.02 / 1.06
     - 1.32 / 1.06
     - odd up 0.30
   * - Power at typical, odd / even (mW)
     - 18.0 / 15.4
     - 20.0 / 16.7
     - up 2.0 and 1.3 mW, the larger tails
   * - Band overlap, odd mode (%)
     - 232 / 194 / 289
     - 253 / 215 / 314
     - up 21 to 25
   * - Mode start-up rejection (dB)
     - 64.1 / 62.7 / 65.0
     - 53.3 / 53.4 / 52.5
     - down 9 to 12 dB
   * - Mode rejection over mismatch, worst (dB)
     - 45.4
     - 44.0
     - down 1.4 dB
   * - Amplitude at the end of start-up (V)
     - 0.70 / 0.59 / 0.75
     - 0.72 / 0.60 / 0.79
     - up 0.01 to 0.03 V
   * - Jitter at slow, odd / even (ps, estimate)
     - 0.50 / 0.66
     - 0.44 / 0.54
     - down 0.06 and 0.12 ps
   * - Supply ripple at slow, odd / even (ps)
     - 1.00 / 1.49
     - 1.01 / 1.64
     - up 0.01 and 0.15 ps, not met either way
   * - Phase margin, odd (°)
     - 63.1 / 61.8 / 62.7
     - 63.4 / 63.3 / 60.6
     - fast down 2.1°
   * - Phase margin, even (°)
     - 63.6 / 60.3 / 64.6
     - 64.6 / 62.8 / 64.2
     - within 2.5°
   * - Lock time at slow, odd / even (µs)
     - 16.8 / 16.7
     - 16.7 / 16.8
     - within 0.1 µs
   * - FoM at typical, odd / even (dB, stretch)
     - 185.0 / 182.4
     - 183.6 / 183.0
     - within 1.4 dB

The settling error grew because Kvco fell with the smaller coil and the larger fixed capacitance (window
mean 511 MHz/V in odd mode at typical, against 622 MHz/V), so the loop pulls in more slowly. The mode
rejection fell with the damping margin, whose Gm - GL grew with the tails. The reference spur, the logic
rows and the divider chain at slow and cold did not move by more than 1.5 dB or at all.

Extracted loop
--------------

A reading of the loop with the extracted tank switch (netlists, benches, code and plots), a timed
fresh-clone CI run and simulations outside the project's benches added the cases E1 to E10 and H1 to H6.
Unless a row says otherwise, a figure comes from the fresh-clone CI run of e93a32c (schematic blocks
around the extracted tank switch, or the model fed by that run's block benches). Rows that name a later
run quote it: the sign-off run of 85c7691 and the fresh-clone CI run of dea9bcb, on the circuits with
the single-mirror tail and the filtered damping drive, and for E3, H3, H5 and H6 the hand runs of the
project's benches on 72fa7f8 and its neighbours and the fresh-clone CI run of e796b8f, as each row names.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - E1
     - The pump was not rescaled when Kvco fell with the coil, so the model's crossover at lock was
       2.41 / 2.58 MHz at typical against 3 MHz, and the settling figure was mostly the R1 C1 tail of a
       run lengthened until it passed.
     - serious
     - The pump's repeated unit is 1.22 times wider (8.9 um sources, 3.56 um sinks, 0.445 and 0.27 um
       switch fingers, the replica's units with them), 356 / 200 uA with the 18 + 14 split kept. The
       settling run's length is set from the model at 0.9 of the oscillator gain with 4 ps of margin:
       0.6 us, and 0.65 us since the single-mirror oscillator tail
       (``doc/failures/loop-settling-length-after-pump.md``).
     - Rows ``loop_bandwidth_odd`` and ``loop_bandwidth_even``: 2.97 / 3.06 MHz at typical (model,
       fresh-clone run of dea9bcb). Worst phase margin over the window 63.4 / 63.4, 61.7 / 60.9 and
       63.4 / 64.4° at typical, slow and fast. The loop bench prints each settling run's margin
       (``settle_margin_ps``): 8.4 / 9.4, 18.0 / 17.0 and 5.5 / 7.7 ps at typical, slow and fast (odd /
       even), with settling figures of 10.3 / 9.3, 0.9 / 3.8 and 12.9 / 11.0 ps. Pump bench
       at slow after the change: mismatch 0.42%, dump loop gain 19.7 dB and replica loop gain 15.3 dB at
       0.80 V (both under 20 dB, listed), static offset +6.7 / +7.5 ps, hold-release kick 10.5 mV
       (``make blocks`` and hand runs of ``benches/cp_hold.sp``).
   * - E2
     - CI took 4009 s with the loop and model benches at 120 minutes, the model bench ran every deck at
       every corner, five block benches fed no row, the ten-cycle run simulated its start three times, and
       the filter fault was caught by 6.5% on the slow lock time.
     - serious
     - The model bench runs at each corner only the decks that the locked rows at that corner read. The
       bias, coil, tank-switch .ac, divider-sweep and output-buffer benches left CI for ``make blocks``.
       The ten-cycle run starts once (``doc/failures/loop-tencycle-three-starts.md``). The settling run's
       oscillator gives its divided phase, so the step follows the reference cycle with a fine window at
       each feedback edge. The filter fault fails the odd-mode loop bandwidth at typical (about 1.1 MHz
       against 2.7 MHz in the model). The loop and model benches have 40 minutes again.
     - Wall times of every bench at every corner in the README (CI time), from the fresh-clone run of
       e93a32c: 2303 s in all, loop bench 1135 to 1160 s, model bench 1428 to 1579 s (over half of its
       40 minutes, since it runs below the loop bench's priority), faults 601 s, with the filter fault
       caught at 1.15 MHz. Not met against the 30-minute aim, listed (``ci_time``).
   * - E3
     - The supply-ripple rows are missed and their three recorded attempts are not all real attempts.
     - serious
     - Four more attempts, each run at slow (see Unmet rows): a quiet rail for the PFD's
       output drivers from a regulator of its own, with two variants, and the main regulator's
       rejection at 1 MHz. The quiet rail shrinks the pump's charge only by starving the nmos switches,
       so it is not kept. The pump charge was split at half and twice the pump current.
     - Fresh-clone CI run of e796b8f: 0.75 / 1.16 ps at slow (model), still missed and listed, with the
       analysis in Unmet rows.
   * - E4
     - vdd10 tunes the oscillator through the damping switches' gate drive and bias.
     - serious
     - The mode drivers run on a gate rail filtered from vdd12 (2 MΩ and 50 pF of thick-oxide
       capacitance, a 1.6 kHz pole), which a bypass holds at vdd12 while the oscillator is off, and each
       damping gate has a 2 pF hold. The damping bias's ladder tap is filtered behind its own 340 kΩ and
       10 pF (47 kHz). The cores' tail is a single mirror at L = 1 µm, 3.5 and 5 mA
       (``doc/failures/vco-vdd10-fast-pushing.md``). The pushing bench holds the gate rail and the bias
       as it holds the varactor channels.
     - Pushing from vdd10 above the filters, odd / even: 1.8 / -32, 17 / 22 and -11 / -48 MHz/V at
       typical, slow and fast, against 3 / -23 and 60 / 165 MHz/V before (extracted tank switch; slow
       from the sign-off run of 85c7691, typical and fast from the same deck by hand). Slow and typical
       still exceed 15 MHz/V, listed (``review_bias_ripple``). The regulator term of the jitter at slow
       fell from 0.21 / 0.41 to 0.066 / 0.060 ps and the vdd10 pushing term of the ripple rows from
       0.14 / 0.26 to 0.041 / 0.035 ps (model). Mode switch times are in Mode switch time below.
   * - E5
     - At ss, 1.14 V, -40 °C the oscillator does not leave even mode, and Gm/GL is 1.47 at slow.
     - serious
     - The on damping switches' gates sit on the filtered vdd12 rail, about 0.69 V above their channels at
       ss, 1.14 V, -40 °C, after the rail's droop at a mode change (about 32 mV). The tails went to 3.5
       and 5 mA (70 and 100 units) for Gm/GL at slow.
     - Row ``damping_slow_cold``: 3.41 on the extracted tank switch, against 0.34 with the former drive
       on the schematic (hand run). Gm/GL at slow 1.53 / 1.51 (``make blocks``). The damping row of the
       tank switch is 3.45, 4.67 and 1.72 at typical, slow and fast.
   * - E6
     - Three one-line slips survived the unit tests: ``cycle_mean`` one cycle short, the charge
       correction's sign when feedback leads, and the folded divider noise halved.
     - serious
     - Known-answer tests on a ramp, on a one-sided charge curve in both directions and on the divider
       noise with no absolute tolerance. Eleven comparisons of small values lost a tolerance that could
       never fail (``doc/failures/tests-surviving-mutations.md``).
     - Fifteen one-line changes to those functions, the three slips among them, each applied alone, each
       made a unit test fail.
   * - E7
     - The noise estimate never received the pushing bench's figures, so the regulator term used the
       noise deck's own step.
     - moderate
     - The model bench passes the pushing run to the noise estimate, and a pushing run that lacks a
       figure fails.
     - Unit test ``test_model_bench_passes_the_pushing_run_to_the_noise_estimate``. With the bench's
       pushing the regulator term at slow is 0.21 / 0.41 ps (odd / even) and the jitter 0.48 / 0.60 ps,
       against 0.44 / 0.54 ps before.
   * - E8
     - The logic bench's oscillator tables came from an older oscillator, whose band codes at fast were
       4 / 3 against 6 / 5.
     - moderate
     - ``make tuning-tables`` runs the tuning bench at each corner and at the far temperature, writes the
       tables and compares their band codes with the bench's. On the new tables one search failed
       mid-bank on a count of quantisation, so the sequencer now allows a count in each of its last two
       windows (``doc/failures/logic-cal-fail-mid-bank.md``).
     - ``make tuning-tables`` on the circuits of 49a2e82: codes 4 / 4, 1 / 4 and 6 / 5 in both the tables
       and the bench (``tests/cases/README.md``). Logic bench: 0 failures of 498 checks, and the planted
       logic fault gives 4 failures.
   * - E9
     - The ten-cycle run printed no figure for its lead cycles or its intended step, and in even mode
       each cycle differed from the model by 31 to 36 ps.
     - moderate
     - The run prints ``lead_phase_ps`` and ``intended_step_ps``. The even-mode difference came from the
       model's oscillator offset, taken from a run with the pump disabled: the pump's enable moves the
       even-mode oscillator by about 7 MHz. The one-start run times the oscillator with the pump on
       (``doc/failures/loop-tencycle-even-model-offset.md``).
     - Ten-cycle runs: lead cycles within 4.4 ps of lock, intended step 200 ps and measured 196.7 to
       198.6 ps, largest difference of a cycle from the model 1.6 to 9.6 ps at every corner (1.6 / 9.2 ps in
       even mode at typical / slow), correction over the model's 1.08 to 1.28.
   * - E10
     - A placeholder in the README, a noise guide from an older run, and stale comments and pending lines.
     - moderate
     - The README, ``doc/noise.md`` and the pending list quoted the fresh-clone CI run of e93a32c; the
       filter, pump and pair comments give the figures of that design.
     - Reading of the README, ``doc/`` and ``signoff/pending`` against that run.
   * - H1
     - At ss, 1.14 V, -40 °C an even-to-odd switch leaves the even mode running (-15.2 dB).
     - serious
     - As E5.
     - Rows ``mode_start_slow_cold`` and ``mode_amplitude_slow_cold``: 54.4 dB and 0.548 V worst over
       both presets and both switches, the even-to-odd switch at 54.9 dB and 0.687 V. The ten mismatch
       samples there run by ``make mode-cold-samples`` (Crossings below).
   * - H2
     - Even mode at code 7 ends at 0.447 V at slow, and the mode bench runs code 3 only.
     - moderate
     - A small bench (``benches/mode_code7.sp``) switches from odd into even mode at code 7.
     - Row ``mode_amplitude_code7_slow``: 0.581 V at slow, 57.4 dB over the odd mode.
   * - H3
     - From vctrl at the pump's top the loop pulls out about 0.06 mV/ns, slower than the pump allows, and
       the operating point with the pump on failed there.
     - moderate
     - ``make rail-pullout`` starts the whole PLL on transistors at slow, even mode, code 0, with vctrl,
       the pump output and the C1 node at 1.13 V. The chain divides by 32 and the feedback runs 1.165
       times the reference, so nothing is falsely captured. The mean pump current is 0.39 Icp, because
       the detector loses a feedback edge that comes less than about 0.57 ns after the reference edge
       that ended its down state (down duty 0.42) and the sinks give 178 µA at the top. A detector that
       starts in its up state moves the C1 node only 0.017 mV/ns for four cycles, because the sources
       have no headroom there, which is the likeliest source of the 0.06 mV/ns. The operating point
       converged in every start. ``make rail-recovery`` gives the model the pump's compliance, the
       detector's blind time and the tuning above the window
       (``doc/failures/model-rail-start.md``).
     - ``make rail-pullout`` on 313a79d: C1 node -0.221 mV/ns against Icp/C1 = 0.875 mV/ns over two
       beats (-0.147 mV/ns from the up state). ``make rail-recovery`` on 336e468: the model's mean pump
       current is within 4% of the three transistor runs', and it recovers from the top at code 4 in
       2.58 to 2.70 µs over four start phases, longer than the 2.0 µs settling slot of the lock-time
       budget, which starts from the hold voltage.
   * - H4
     - A tank node swings about 0.535 V at ff, 1.14 V, 125 °C.
     - moderate
     - A small bench (``benches/vco_swing.sp``) runs odd mode at code 0 and prints the tank node's peak and
       the largest voltage across any pair, varactor, bank or damping device. The tails were sized for
       Gm/GL at slow, which the swing at fast trades against.
     - Rows ``vco_node_swing_fast`` and ``vco_node_swing_hot``: 0.540 and 0.504 V, missed and listed.
       Rows ``vco_device_voltage_fast`` and ``vco_device_voltage_hot``: 1.30 and 1.03 V against 1.32 V.
       Over the tuning bench's whole sweep the largest device voltage is 1.18, 1.07 and 1.28 V at
       typical, slow and fast and 1.10 V at ss, -40 °C (``make tuning-tables``).
   * - H5
     - The model leaves out the bias's tail-current noise through the tail pushing.
     - moderate
     - ``benches/vco_tail_noise.sp`` gives the tails' summed current noise with the real bias and the
       tail pushing at the lock point, and the model adds the term ``tail`` to the spectra, the jitter
       and the FoM. The bias block dominates up to a few MHz. A 100 kΩ tail filter (24 kHz), bypassed
       while the core is off and for about 1 µs after the enable or a switch of the odd units, lowered
       the term by 13 dB but slowed the oscillator's transistor decks by about a third, so the loop
       bench at slow ran past its 40 minutes in CI, and it was not kept
       (``doc/failures/vco-tail-filter-settling.md``). The pushing changes sign across the window (to
       -28 MHz/mA at 0.8 V in even mode at typical), so the model judges it at the lock point only.
     - Model bench on 29c8796, today's 16 kΩ filter: -120.9 / -126.7 dBc/Hz at 1 MHz free running at
       typical (odd / even), odd FoM with every term 182.3 dB against 184.7 dB without the tail term.
       With the 24 kHz filter (249d263) -134.0 / -141.0 dBc/Hz and 184.5 dB. Jitter at slow 0.43 /
       0.44 ps with and without the term. Listed (``review_tail_noise``).
   * - H6
     - At ff, 1.14 V, 125 °C the model agrees with the transistors within 14.2 / 13.0% of the step only.
     - moderate
     - The pump benches bias the pump at 25 µA, while the bias block gives 34.4 µA at that crossing, so
       the transistors' pump ran 1.37 times the model's. The fit now scales the pump by the bias
       bench's current over 25 µA (``doc/failures/loop-model-pump-bias.md``). The varactor and divider
       benches still bias their blocks at 50 µA, against 69 µA from the bias block there, which
       the ten-cycle run at the crossing shows (largest difference from the model 25.9 ps in odd mode).
     - The loop bench's settling runs on 2f448c9 (``make loop-crossing`` runs the whole bench): 1.5 /
       3.2% at ff, 1.14 V, 125 °C, 0.42 / 0.56% at typical and 1.0 / 1.5% at slow. The oscillator's
       bias at the crossing is listed (``corner_crossings``).
   * - B1
     - The band search counted the oscillator while its bias charged after enable.
     - serious
     - vctrl_hold rises at power-up, and bypasses charge the slow bias nodes.
     - Rows ``search_code_odd`` and ``search_code_even``: 0 / 0 at every corner.
   * - B2
     - The odd crossover was 2.52 MHz, from a tuning bench with an ideal reference.
     - serious
     - The tuning bench uses the bias block, and R1 is 1.18 times larger.
     - Row ``loop_bandwidth_odd``: 2.89 MHz.

Unmet rows
----------

Supply ripple (rows ``supply_ripple_odd`` and ``supply_ripple_even``, at most 0.5 ps peak for 20 mV at
1 MHz on vdd12, judged at slow). The model adds four terms, each from its own bench at the corner: the
pump and PFD's net charge per cycle (``benches/cp_ripple.sp``), the oscillator's pushing from vdd12 and
from the regulator's output ripple (``benches/vco_push.sp`` and ``benches/ldo.sp``), and the divider
delays (``benches/div_chain.sp``).

.. list-table::
   :header-rows: 1
   :widths: 6 50 22 22

   * - Attempt
     - Change
     - Run
     - Odd / even at slow (ps)
   * - 1
     - The design as first built: pump and PFD on vdd12, constant-gm bias without cascodes.
     - Fresh-clone run of cf6365c, model bench (model; the run was stopped before its loop bench ended)
     - 2.17 / 3.08 (pump 0.68 / 1.13, vdd12 pushing 1.19 / 1.58)
   * - 2
     - Pump and PFD resized against the ripple: pump sources, diode and tails 1.5 times wider, sinks
       1.5 times wider, output, dump and replica switches twice as wide, the pump diode's decoupling
       4 pF, the PFD's reset path and then the whole PFD on vdd10. The best trial (PMOS sources, diode
       and tails 1.5 times wider) moved the worse end of the window from 0.202 to 0.189 fC of net charge,
       against about 0.045 fC needed, and the others left it between 0.195 and 0.596 fC, so none was kept
       (the failure note on the pump's supply-ripple paths gives each trial).
     - Hand runs of the pump ripple deck at slow, odd mode (third reference cycle)
     - not run through the model (pump charge 0.189 fC at best against 0.202 fC)
   * - 3
     - Self-biased cascodes on the bias's constant-gm core and a 16 kΩ, 25 pF filter on each
       oscillator core's tail gate, so that the oscillator's sink currents no longer follow vdd12.
     - Fresh-clone CI run of 2e405e9 (model)
     - 1.00 / 1.49 (pump 0.66 / 1.04, vdd10 pushing 0.16 / 0.20, dividers 0.15 / 0.19, vdd12
       pushing 0.03 / 0.06)
   * - 4
     - The pump's unit widened 1.22 times for the 3 MHz crossover (E1). The net charge under the ripple
       grew from 0.18 / 0.17 to 0.25 / 0.22 fC, more than the pump current, so the pump term did not fall
       (0.67 / 1.05 ps before). The wider loop takes more of the vdd10 pushing and divider terms. The
       extracted tank switch had moved the rows to 1.01 / 1.64 ps before this change.
     - Sign-off run of e93a32c (model)
     - 0.98 / 1.57 (pump 0.69 / 1.07, vdd10 pushing 0.14 / 0.26, dividers 0.14 / 0.19, vdd12
       pushing 0.006 / 0.06)
   * - 5
     - The damping switches' gates on a rail filtered from vdd12 and their bias filtered (E4), with the
       cores' tail a single mirror. The vdd10 pushing term fell, and the pump term did not move.
     - Sign-off run of 85c7691 (model)
     - 0.89 / 1.30 (pump 0.69 / 1.07, vdd10 pushing 0.041 / 0.035, dividers 0.15 / 0.19, vdd12
       pushing 0.010 / 0.006)
   * - 6
     - The PFD's four output drivers and the pump's nmos replica switch gate on a quiet 1.0 V rail from a
       small regulator of their own (``spremo_ldo_pfd``), the replica loop's tail doubled and its
       capacitor halved behind a zero. The pump charge fell to 0.157 / 0.067 fC, but the nmos switches
       lose their drive at 1.0 V and the PFD and pump's slope at ±5 ps rose to 1.27, 1.54 and 1.74 times
       the pump current at slow, typical and fast. Not kept
       (``doc/failures/pump-quiet-rail-drive.md``).
     - Model bench at slow by hand on 86e37da with the regulator of 23c7b58 (model), pump bench at
       typical and fast on the same circuits
     - 0.56 / 0.51 (pump 0.38 / 0.29, dividers 0.14 / 0.18, vdd10 pushing 0.036 / 0.031, vdd12
       pushing 0.009 / 0.005)
   * - 7
     - As 6, with the drivers' first stages and pass gates on the quiet rail as well. Not kept.
     - Pump ripple deck at slow by hand (0.37, 0.55 and 0.73 V in odd mode, 0.73 V in even mode)
     - pump charge 0.35 fC odd, about 0.96 ps of pump term alone at attempt 5's gain and transfer
   * - 8
     - Only the pmos switches' drivers on the quiet rail, so that the nmos switches keep vdd12 on their
       gates. The slope at ±5 ps came back to 1.15 / 1.16 at typical, but the charge grew. Not kept.
     - Pump ripple deck at slow by hand, both modes, and the pump bench at typical
     - pump charge 0.53 / 0.33 fC, about 1.45 / 1.58 ps of pump term alone at attempt 5's gain and
       transfer
   * - 9
     - The main regulator's amplifier cascoded and its supply feedforward moved from the feedback node
       to the mirror, which lowers vdd10's ripple at slow from 0.26 to 0.085 mV
       (``doc/failures/supply-ldo-ripple-corners.md``), with the replica loop's change of attempt 6 (dump
       loop 21.8 dB, replica loop 17.1 dB at 0.80 V at slow). Kept.
     - Fresh-clone CI run of e796b8f (model)
     - 0.75 / 1.16 (pump 0.68 / 1.07, dividers 0.048 / 0.061, vdd10 pushing 0.013 / 0.011, vdd12
       pushing 0.007 / 0.021)

The pump ripple deck was run at slow with the whole pump's current at half and at twice its design value
(the bias diode twice and half as wide), giving the net charge per cycle for 20 mV (fC):

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Pump current
     - Odd mode at 0.37 / 0.55 / 0.73 V
     - Even mode at 0.37 / 0.55 / 0.73 V
   * - Half
     - -0.191 / -0.103 / +0.128
     - -0.142 / -0.061 / +0.131
   * - As built
     - -0.211 / -0.048 / +0.251
     - -0.158 / -0.027 / +0.223
   * - Twice
     - +0.085 / +0.178 / +0.673
     - +0.028 / +0.113 / +0.497

At the top of the window the charge is nearly proportional to the pump current up to the design value
(0.128 and 0.251 fC in odd mode, a fixed part of about 0.005 fC) and grows faster above it, where the
nmos switches saturate further. At the bottom a fixed part of about -0.17 / -0.13 fC from the PFD's
timing dominates. A larger pump current therefore shortens the timing error only at the bottom of the
window, and at the top the charge per unit of current is what has to fall.

The pump term is the net charge over the PFD and pump's slope, times the closed-loop transfer at 1 MHz.
With attempt 9's other terms the pump term must stay under about 0.42 / 0.40 ps, so the charge must fall
below about 0.15 fC in odd mode and 0.08 fC in even mode, at every control voltage and with the slope kept within the
plan's 0.8 to 1.2 times the pump current. The charge is the sum of terms of 0.1 to 0.5 fC with opposite
signs: the drivers' supply, the nmos switches' gate level, which at the top of the window reaches the
sinks' drains through the saturated switches, and the PFD's own pulse timing on vdd12. Attempts 6 to 8
took each group off vdd12 in turn. Only attempt 6 brought the sum under those figures, and it did so
because its 1.0 V gate drive turns the nmos switches into cascodes whose gates hold the sinks' drains,
which is also what breaks the slope. The nmos switches need at least vdd12 on their gates to stay in
triode in the middle of the window at typical and fast, and a quiet rail there would have to come from a
supply above vdd12, which the macro does not have. Without one the rows stay out of reach with this
pump. The best figure of the design as kept is that of attempt 9, 0.75 / 1.16 ps at slow, and the rows
stand in ``signoff/pending`` with it. Attempt 6, at 0.56 / 0.51 ps with the older regulator and an estimated
0.44 / 0.37 ps with today's (its divider and vdd10 terms scaled by the ripple), shows what a quiet nmos drive at full level would be worth.

Crossings
---------

The oscillator's crossings are rows of the sign-off configuration, each as one nominal run: the damping
ratio (``damping_slow_cold``) and the mode bench (``mode_start_slow_cold``, ``mode_amplitude_slow_cold``)
at ss, 1.14 V, -40 °C, and the tank swing and device voltages (``vco_node_swing_hot``,
``vco_device_voltage_hot``) at ff, 1.14 V, 125 °C. The divider chain's row at ss, 1.14 V, -40 °C was already
one. ``make mode-cold-samples`` runs the mode bench's ten mismatch samples at ss, 1.14 V, -40 °C, which CI
does not. Its run on the circuits of 85c7691 gave 44.1 to 57.6 dB of rejection and 0.472 to 0.604 V of
amplitude over the ten samples (worst over both presets and both switches), against 54.4 dB and 0.548 V
for the nominal run, against -30.3 to -7.5 dB with the former drive (finding H1).

``make loop-crossing`` runs the loop bench at ff, 1.14 V, 125 °C (H6), and ``make rail-pullout`` and
``make rail-recovery`` run the loop from vctrl at the pump's top at slow (H3). The regulator's bench was
run at both crossings: vdd10 carries 0.073 to 0.078 mV at ss, 1.14 V, -40 °C and 0.32 to 0.36 mV at ff,
1.14 V, 125 °C for 20 mV at 1 MHz (on 5170171), where the bias block's vref carries 1.2% of the ripple.
The oscillator's benches other than the tuning and search benches feed each core's reference 50 µA, while the bias block gives it about 56 µA at
typical, 59 µA at slow and 69 µA at ff, 1.14 V, 125 °C, and the other block benches have not been run at the crossings. These stand in ``signoff/pending`` under
``corner_crossings``.

Mode switch time
----------------

The mode bench prints, for each case, the time from the switch (or from the preset) until the selected
mode first reaches 90% of its amplitude at the end of the run. The table gives the two switches,
odd-to-even / even-to-odd in ns, for the design before the damping drive changed (88d8983, tank switch
extracted at that commit, the mode bench of today run on it) and for today's (sign-off run of 85c7691, and
the same bench by hand at the hot crossing).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - 88d8983, odd-to-even / even-to-odd (ns)
     - 85c7691, odd-to-even / even-to-odd (ns)
   * - tt
     - 3.06 / 9.26
     - 4.56 / 6.80
   * - slow
     - 4.31 / 13.42
     - 6.39 / 11.50
   * - fast
     - 2.62 / 8.13
     - 3.20 / 4.64
   * - ss, 1.14 V, -40 °C
     - 4.24 / no switch (-15.2 dB at the end)
     - 5.45 / 9.17
   * - ff, 1.14 V, 125 °C
     - 2.75 / 6.50
     - 4.59 / 5.80

The slower of the two switches, into odd mode, is faster at every corner, because the stronger damping
removes the even mode sooner. The switch into even mode takes 0.6 to 2.1 ns longer, because the damping
gates' holds and the rail's droop slow the odd-mode damping's turn-on. Every case ends well inside the
bench's 15 ns.
