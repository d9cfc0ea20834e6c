# Extracted tank switch pulled both modes below their bands

With the first drawn tank switch in place of the schematic, the small-signal resonance of the selected mode at slow, vctrl 0.55 V and code 0 (the damping deck with tank B in the selected mode's pattern, hand runs) fell from 5.84 to 5.53 GHz in odd mode and from 8.32 to 7.46 GHz in even mode. The odd mode could then no longer reach 5.76 GHz at slow anywhere in the control window. The extraction put about 57 fF from each tank node to ground and 41 fF between the two nodes of a tank, the latter from the stubs that crossed the inner bus. The plan had allowed 22 fF.

The n bus of each tank now runs on the inner side of its capacitor column, so that no stub crosses a bus. That cut the coupling between the nodes of a tank to 12 fF and left 51 to 57 fF to ground, and the same resonances came to 5.60 and 7.64 GHz. The rest is wiring that a drawn cell of this size carries, so the tank was sized again for it. The coil went from 0.8 to 0.673 nH, which restores the even mode, and the coupling capacitance from 418 to 511 fF, which brings the odd mode back down by the same ratio. The resonances are then 5.81 and 8.32 GHz at code 0, against 5.84 and 8.32 GHz on the first schematic. Because the extra capacitance tunes nothing, the bank's span in even mode at slow shrank from 1.48 to 1.22 GHz over the eight codes.
