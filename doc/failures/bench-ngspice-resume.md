# ngspice resume solved the operating point again

The one-start ten-cycle deck pauses its transient with `stop`, alters pulse sources and goes on with `resume`. On small test decks in ngspice 45 batch mode, three of its first forms went wrong.

A `stop when` that was met on the initial time point made the next `resume` start the transient again, with a second operating point and a second "Initial Transient Solution" in the log. For the whole PLL that costs a full operating point. The first stop now also needs time above 10 ps.

A condition that still held when the run resumed stopped it again at the next time point. Every stop is now removed with `delete all` before the next is set, and after a rising feedback edge the script waits for the falling edge before it waits for the next rising one.

After a failed operating point, each `resume` acted as a new `run` and tried the operating point again, and an `if` on the missing time vector counted as false. The script now quits in the else branch of `if length(time) > 1` right after its first run, so the retry with a nudged start voltage follows at once.

An `alter` of a pulse source during the pause took effect on resume, and its new edges were hit as breakpoints. On the test deck the reference crossed mid-swing 20 ps after the altered delay, half its 40 ps rise, as an unaltered source does.

A pause does not move the solution by more than its own tolerance: on a ring oscillator of 69 ps period, stopped at 5 ns and resumed after an `alter`, the 250th rising edge came 0.04 ps later than in the same run without the pause.
