# Mode bench read one window twice

The first version of `benches/mode.sp` chose between its two cases with an ngspice `if` on a string (`if $case = preset`). The control language compares only numbers, so both passes took the second branch and read the window after the mode switch, and the preset case printed the same figures as the switched case. The cases are now counted by number and named by a variable, and each case prints its own amplitude, unselected amplitude and rejection, so a repeated line is easy to see.
