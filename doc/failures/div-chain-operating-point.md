# Divider chain bench without an operating point at slowcold

At slowcold the divider chain bench stopped at the start of its even-mode run with "Transient op failed, timestep too small" after gmin and source stepping. The converter's keeper latch and the TSPC counters have no unique DC state, and the solver ended on the latch's metastable point (both phases at 0.48 V). A .nodeset on the two latch phases made the odd-mode operating point fail as well. The bench now starts each transient with `uic` from zero with the supplies on, and measures only after 10 ns, by which time the chain runs in its steady state.
