* sine carrier on V1: waveform set from the .control section (pd_carrier_sine.ctl)
V1P v1p 0 sin(0 0 1k)
V1N v1n 0 sin(0 0 1k)
