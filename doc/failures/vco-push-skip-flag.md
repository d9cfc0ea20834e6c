# Pushing bench lost its skip flag

After the pushing bench was cut to run its plain vdd12 cases only to their operating point, every run in the model bench failed with `Error: RHS "(1 - plain_vdd12)*(1 - abs(names - 1))" invalid`. The flag was created with `let const.plain_vdd12 = 0` while another plot was current, and ngspice does not create a new vector through a plot prefix, so the report loop found no such vector. Hand runs of the deck still printed their figures, and the error line was missed there. The flag is now created with `let plain_vdd12 = 0` right after `setplot const`, and a run at typical gives no error line and the same figures.
