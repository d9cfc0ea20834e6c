# Tuning points read during the start-up offset

With the loop filter's output network on vctrl instead of an ideal source, the varactors move charge onto vctrl while the swing builds. At typical, odd mode, code 3 and 0.55 V, vctrl stood 8 to 11 mV above the filter input between 3 and 5 ns and decayed through R3 in about 8 ns, while the channel nodes sat about 1 mV low and recover only over tens of microseconds. Read as they were, the window points lay up to 0.11% (odd) and 0.22% (even) above the settled curve at typical. Running each point for 40 ns would have made the bench about six times longer, so the tuning bench measures the average vctrl and channel voltage over the counted cycles and moves each point back to its set voltage along the gain of its neighbours. At that point the moved value was within 0.02% of a 40 ns run with vctrl settled.
