# Frequency check counted the detection time

The loss-of-lock case steps the oscillator down by 3% and first checked the largest frequency error seen while `locked` was high over the whole case. It reported 2.9%, because `locked` stays high for about 2 µs after the step until the counters have moved by two, which is the detector working as intended. The case now checks that error only after the new lock, and the temperature ramps, whose drift is gradual, bound the error while `locked` is high.
