# Cost of the settling run

The settling run was the longest path of the loop bench. Its XSPICE divider counted every crossing of the behavioural oscillator and fired on the first time point after the counted one, so the run held its step at a fortieth of an oscillator cycle throughout: 4.3 ps in odd mode and 3.3 ps in even mode, 960 and 1280 steps a reference cycle. On this machine, loaded by other simulations, a 0.6 µs run took 484 to 837 s of wall time a mode.

The oscillator now also gives its phase divided by the ratio, as a unit sine on a fourth output whose rising zero crossings fall on the counted oscillator crossings. A slicer on it carries the chain delay, and the same 40 ps driver as before gives the feedback edge. The oscillator bounds the time step ahead of each rising crossing, halving the time left down to 0.1 ps, so the slicer fires within 0.1 ps of it. The former divider, with its steep current into a small RC node, fired 1.0 to 1.55 ps late in a 40 ns closed-loop run at typical in odd mode, which spreads each feedback edge by about 0.5 ps. Away from the feedback edges the step follows the reference cycle at 200 steps a cycle.

With the coarse step everywhere the run came out wrong. At 100 and 200 steps a reference cycle the settling figure came out 0.3 to 1.0 ps larger than today's at every corner, with the settled errors further on the side of an early feedback edge, for example 7.02 ps against 6.15 ps at slow in odd mode. The step-halving check did not show it: from 100 to 200 steps the figure moved by 0.41 ps at most, and from 200 to 400 steps by 0.16 ps at typical in odd mode. Tightening the step control's truncation tolerance (trtol=1) changed nothing. The same deck at 960 steps a reference cycle gave 6.29 ps, so the error comes from a step coarser than about 4 ps while the phase detector and the pump switch. The oscillator now also holds the step at 40 an oscillator cycle from 300 ps before each feedback edge to 700 ps after it, which gave 6.33 ps.

## Validation

The runs below are settling runs (scripts/lockruns.py, settling_run) of schematic blocks around the behavioural oscillator, on the fits of one loop bench's block benches at each corner, today's deck against the new one on the same fits. The new run lasts 0.7 µs (see below), and its first 0.6 µs is compared with today's 0.6 µs run, cycle by cycle. The halved run halves both the coarse and the fine step.

| Corner, mode | Today, last 20 cycles (ps) | New, same cycles (ps) | Largest difference of one cycle (ps) | New at 0.7 µs (ps) | Halved step at 0.7 µs (ps) | Largest difference of one cycle, halved (ps) |
|---|---|---|---|---|---|---|
| Typical, odd | 17.01 | 17.06 | 0.47 | 12.96 | 12.90 | 0.23 |
| Typical, even | 14.97 | 14.93 | 0.32 | 11.60 | 11.47 | 0.13 |
| Slow, odd | 6.15 | 6.22 | 0.37 | 4.06 | 3.98 | 0.16 |
| Slow, even | 3.08 | 3.11 | 0.32 | 1.06 | 1.05 | 0.15 |
| Fast, odd | 18.09 | 18.13 | 0.41 | 13.39 | 13.31 | 0.17 |
| Fast, even | 16.99 | 17.01 | 0.29 | 11.85 | 11.81 | 0.15 |

The new figure lies within 0.07 ps of today's at every corner, and halving both steps moved it by 0.13 ps at most. The largest difference of one cycle is mostly the spread of today's divider. The new run's largest difference from the model (model_error_pct) is 0.54 to 3.20% of the step against today's 0.62 to 3.19%, within 0.12 points of it at every corner.

| Corner, mode | Today, 0.6 µs, wall / CPU (s) | New, 0.7 µs, wall / CPU (s) | Halved, 0.7 µs, wall / CPU (s) |
|---|---|---|---|
| Typical, odd | 642 / 574 | 312 / 312 | 578 / 571 |
| Typical, even | 765 / 692 | 345 / 345 | 663 / 653 |
| Slow, odd | 484 / 482 | 362 / 361 | 546 / 540 |
| Slow, even | 747 / 747 | 422 / 420 | 712 / 705 |
| Fast, odd | 652 / 650 | 379 / 374 | 640 / 636 |
| Fast, even | 837 / 835 | 430 / 424 | 721 / 719 |

Each time is the run alone, without its short start run (7 to 24 s), on a machine that other simulations also loaded. Per microsecond the new run costs 0.4 to 0.65 of today's. It takes about 440 time points a reference cycle in odd mode and 520 in even mode, against 1030 and 1350 in today's, and about 230 and 310 of them lie in the fine window, so a narrower window would save more once a run validates it.

## Length

The filter zero (R1 C1, 300 to 460 ns over the corners) leaves a tail whose closed-loop time constant is 160 to 390 ns. The run's length comes from the model: with the oscillator gain scaled by 0.9 about the lock voltage, the model's largest phase error over the last 20 cycles, plus the run's static offset, must stay at least 4 ps under the 20 ps row. The static offset is taken as the mean difference between the run and the model over its last 20 cycles. The mean error itself is not used, because the model already holds the offset of the measured charge curve and the leak (-5.6 to +5.2 ps over the corners after 10 µs) and at the run's end the mean error is mostly the tail that the model figure already counts (-15.3 ps in today's 0.6 µs run at typical in odd mode).

The table gives the least margin over both modes at each corner, from the model with the offsets of the 0.7 µs runs. The pump column scales both pump currents and the measured charge curve by 1.22.

| Length (µs) | Pump | Typical (ps) | Slow (ps) | Fast (ps) |
|---|---|---|---|---|
| 0.6 | today | -0.48 (odd) | 11.71 (odd) | -1.25 (odd) |
| 0.6 | 1.22 times | 4.26 (odd) | 14.75 (odd) | 3.86 (odd) |
| 0.625 | today | 0.93 (odd) | 12.49 (odd) | 0.57 (odd) |
| 0.625 | 1.22 times | 5.20 (odd) | 15.31 (odd) | 5.00 (odd) |
| 0.65 | today | 2.23 (odd) | 13.22 (odd) | 2.22 (odd) |
| 0.65 | 1.22 times | 6.07 (odd) | 15.84 (odd) | 6.00 (odd) |
| 0.675 | today | 3.42 (odd) | 13.90 (odd) | 3.68 (odd) |
| 0.675 | 1.22 times | 6.86 (odd) | 16.33 (odd) | 6.89 (odd) |
| 0.7 | today | 4.51 (odd) | 14.54 (odd) | 4.96 (odd) |
| 0.7 | 1.22 times | 7.59 (odd) | 16.79 (odd) | 7.68 (odd) |
| 0.75 | today | 6.40 (odd) | 15.70 (odd) | 7.06 (odd) |
| 0.75 | 1.22 times | 8.88 (odd) | 17.62 (odd) | 9.00 (odd) |

With today's pump the run needs 0.7 µs, where typical keeps 4.5 ps in odd mode, and 0.675 µs leaves 3.4 ps. SETTLE_S is therefore 0.7 µs, up from 0.6 µs. With the pump 1.22 times larger the model needs 0.625 µs, and at 0.6 µs fast would keep only 3.86 ps in odd mode, so the run stays above 0.6 µs after that change too. Those margins use the offsets measured with today's pump, which the larger pump may move. For each mode the loop bench prints the model figure as settle_model_slow_gain_ps, the offset as settle_offset_ps and the margin as settle_margin_ps.

The pump was then widened, and the length was sized again from the loop fits of the wider pump rather
than from this scaled model: 0.6 µs keeps 5.1 ps at fast in odd mode on those fits (see the note on the
settling run sized with the former pump).
