# The build target did not draw the layout

The first fresh-clone CI run after the layout was added failed at once, because `build/gds/spremo_tank_switch.gds` was never made. The layout variables were defined below the `build:` rule, and make expands a rule's prerequisites when it reads the rule, so `build` depended on an empty name. In the working tree the layout had been drawn by hand, which hid it. The layout and extraction variables now stand above the `build:` rule.
