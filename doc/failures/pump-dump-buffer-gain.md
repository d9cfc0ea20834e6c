# Dump buffer loop gain limited by the pump sources

With 25 uA tails the dump buffer reached only 12 to 14 dB of loop gain at 1 MHz. Its output node also carries the drains of the 200 uA up sources and down sinks whenever both switches are idle, and their output resistance of roughly 12 kOhm, not the buffer's own, sets the gain. With 100 uA tails the loop still fell to 19.0 dB at 0.80 V at slow, where only the nmos pair works, so the tails are now 125 uA for the pmos pair and 150 uA for the nmos pair, which gives 20.5 to 26 dB over the control window at all three corners.
