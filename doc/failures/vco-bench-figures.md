# Oscillator benches printed intermediate measures

The tuning and amplitude benches printed every .meas result (ta, tb, amp, peak, settle and others) as `name = value` lines, which the characterisation script reads as figures, and two benches printing the same name is an error there. Each intermediate measure is now redirected to /dev/null inside the .control block, so only the named figures are printed.
