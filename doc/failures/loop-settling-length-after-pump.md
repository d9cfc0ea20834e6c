# Settling run sized with the former pump

The settling run's length is the shortest that keeps the model's last 20 cycles, with the oscillator gain
at 0.9 of its fit, and the run's own static offset 4 ps inside the 20 ps row at every corner. It was first
set to 0.7 us from the model of the loop with the 294 uA pump, where 0.675 us left less than 4 ps at
typical in odd mode. The pump was then widened to 356 uA for the 3 MHz crossover, which shrinks the
R1 C1 tail's amplitude, and the sign-off run of 6d4a779 printed margins of 8.9 to 18.7 ps at 0.7 us.

The length was sized again from the same model, fed by that run's loop fits and static offsets:

| Length (us) | Least margin over the corners and modes (ps) | Where |
|---|---|---|
| 0.50 | -1.1 | fast, even |
| 0.55 | 2.4 | fast, odd |
| 0.60 | 5.1 | fast, odd |
| 0.70 | 8.9 | fast, odd |

The run now lasts 0.6 us. The model with the former pump's fits and both pump currents scaled by 1.22 had
put fast at 3.9 ps at 0.6 us. The measured fits of the wider pump give more, because its charge slope and
static offsets are not a plain scaling of the former ones. The loop bench prints the margin of every run
as `settle_margin_ps`.

## After the single-mirror tail

The single-mirror oscillator tail and the filtered damping drive moved the oscillator's fit, and the sign-off run of 85c7691 printed a margin of 2.7 ps at fast in odd mode at 0.6 us, under the 4 ps that sets the length. The same model, fed by that run's loop fits and static offsets, gives these least margins (odd / even at fast, where the margin is least).

| Length (us) | Fast, odd / even (ps) |
|---|---|
| 0.60 | 3.0 / 5.6 |
| 0.65 | 5.6 / 7.8 |
| 0.70 | 7.6 / 9.5 |

The run now lasts 0.65 us. Typical keeps 8.4 / 9.5 ps there and slow 18.0 / 16.9 ps.
