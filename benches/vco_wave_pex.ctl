* (no internal waveforms: the extracted netlist names its nodes otherwise)
