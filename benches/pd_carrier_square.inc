* square carrier on V1: waveform set from the .control section (pd_carrier_square.ctl)
V1P v1p 0 pulse(0 0 0 1n 1n 1u 2u)
V1N v1n 0 pulse(0 0 0 1n 1n 1u 2u)
