# Divide-by-6/8 without an operating point

A first sizing against the runt, with 4 um middle pull-downs in the first-bit stage and its output stack cut to 1.2 um, stopped the divider chain bench at fast in even mode with "Transient op failed, timestep too small", after gmin and source stepping. The dynamic nodes of the TSPC counter have no unique DC state, and that sizing left the solver without one. The cell now keeps the 1.5 um output stack with 3 um middle pull-downs, which finds its operating point in both modes at all three corners.
