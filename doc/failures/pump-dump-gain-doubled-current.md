# Dump buffer gain lost with twice the pump units

Doubling the pump from 16 to 32 units halved the output resistance of the idle sources and sinks on the dump node, and the dump buffer loop gain at 1 MHz fell from 20.5 to 26 dB to 15.6 to 17.2 dB at slow (cp bench with the AC part only, both switches idle). Both tails of the buffer are now twice as large (250 uA for the pmos pair and 300 uA for the nmos pair) with all its devices doubled, which brings the gain back to 19.6 dB at 0.80 V at slow and above 21 dB elsewhere. The pump draws about 300 uA more from vdd12 for it.
