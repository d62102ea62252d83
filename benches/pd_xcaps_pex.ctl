* (no device capacitances printed: the extracted netlist names its devices otherwise)
