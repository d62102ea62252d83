* (no internal node headroom printed: the extracted netlist names its nodes otherwise)
