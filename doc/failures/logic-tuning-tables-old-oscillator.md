# Logic bench on the tables of an older oscillator

The logic bench's tuning tables were made once from tuning-bench logs and were not made again when the oscillator changed. They still held the oscillator from before its varactor bias moved behind megohm filters, with target codes 4 / 3 at fast where today's tuning bench gives 6 / 5, and odd-mode steps of 3.2 to 3.8 counts where today's are 2.6 to 3.0. The band search and the calibration failures were therefore tested on a bank that no longer exists, and the search fault at fast (doc/failures/logic-cal-fail-mid-bank.md) stayed hidden. The old slow table also disagreed with itself in even mode, whose fine sweep was taken at code 2 while code 3 was nearest the target at 0.55 V.

`make tuning-tables` now runs the tuning bench at every corner and the temperature ends, writes the tables, and compares each table's nearest code with the bench's target code. Its bench logs are remade whenever a circuit, the tuning bench or its runner changes. A unit test checks that each committed table's fine sweep lies at its nearest code.
