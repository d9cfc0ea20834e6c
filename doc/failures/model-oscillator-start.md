# Behavioural oscillator started at zero amplitude

The first build of the Verilog-A oscillator forced its state nodes to the start point only when `analysis("static")` was true. Under OSDI in ngspice 45 that test is false in the operating point that opens a transient, so the state nodes started at 0 V and the oscillator never ran. The start state is now forced when `$abstime` is zero or less, which holds in that operating point and in no transient step.
