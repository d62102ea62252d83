* sine carrier V1D = V1P-V1N: waveform set from the .control section (pd_carrier_sine.ctl);
* the DC value is what the DC transfers hold (pd_modulator_dc.ctl)
V1D v1d 0 dc 0 sin(0 0 1k)
