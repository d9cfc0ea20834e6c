# Tuning points at slow read during start-up

The tuning bench started each run with a 40 fC kick and counted twelve cycles from 3.5 ns. At slow the weak points were still starting up over those cycles. In odd mode at code 7 and 0.30 V the differential amplitude rose from 0.26 to 0.45 V while the cycles were counted, and the bench read 5.1773 GHz against 5.1876 GHz in a 10 ns run of the same point. At code 7 and 0.80 V it read 0.05% high, and on the window at code 2 it read up to 0.06% low, with the varactor gate leak about 3% low. These runs were made by hand on the schematic at the slow corner.

Each run now starts from a 480 fC kick in odd mode and 320 fC in even mode, which leaves the tanks below their settled swing and brings them to full swing about 1.5 ns sooner. The bench counts ten cycles from 2.0 ns and reads the amplitude from 3.0 ns, so at typical, where the old runs had settled, every window sees the same settling as before. There the window frequencies moved by 0.017% at most and the leaks by 0.85% at most, and at slow the three points above now lie within 0.01% of the 10 ns runs.
