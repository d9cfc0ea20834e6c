# Pump mismatch from switches shared by both settings

The first pump drove all 16 up units through one switch and all 16 down units through another, while the replica branch had its own switch scaled for 200 uA. In the 112.5 uA setting the shared switches carried 9/16 of the current, so their drop no longer matched the replica, and the up/down mismatch reached 2.8% at vctrl 0.80 V at typical. The switches are now split into a 9-unit and a 7-unit group with one finger per unit, and the replica has two fingers of the same size, which brings the mismatch below 0.4% at all three corners in both settings.
