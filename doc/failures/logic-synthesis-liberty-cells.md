# Synthesis check saw undriven outputs

After dfflibmap and abc mapped the logic to the kit's cells, Yosys `check -assert` failed with fourteen outputs "used but has no driver". The cells from the liberty file were unknown modules to Yosys, so their output pins did not count as drivers. The synthesis command now reads the same liberty file with `read_liberty -lib` before the design, and the check passes.
