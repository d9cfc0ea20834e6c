# The build read back its own merged netlist

Once the tank switch configuration named the merged netlist in its `extracted` key, `signoff extract` on that configuration returned that same file instead of a new Magic extraction. The build then merged its own previous output, so a changed layout kept the old netlist. It was seen after the tank buses moved, when the extraction's first lines read "extracted by the project". The key now comes from the variable `extraction`, and the build runs `signoff extract -D extraction=` into `build/extracted/magic/`, which gives Magic's netlist of the current layout.
