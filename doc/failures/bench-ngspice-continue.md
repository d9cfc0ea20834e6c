# A continue inside an if left the whole code sweep

The first version of the damping bench skipped a bank code with `continue` inside an `if` when the core could not start the unselected mode. In ngspice 45 that `continue` ended the whole `foreach` over the codes, so the remaining codes were never swept and the bench printed a worst ratio over fewer codes without any error. The deck now nests `if` and `else` instead, and every sweep prints its own `point:` line, so a missing code can be seen in the log.
