# Reference port cannot be called ref

The port list names the reference input `ref`, which is a keyword in SystemVerilog (a task argument direction), so no parser accepts it as a port name without escaping. The port of spremo_ctrl is `ref_clk`. An instance in a netlist that still calls the pin ref must connect it to ref_clk.
