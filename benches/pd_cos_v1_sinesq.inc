* pd_cos_law, DRIVE=sinesq: the square V1D = V1P-V1N; its waveform is set from the .control
* section (pd_cos_v1_sinesq.ctl), the DC value is what the operating points hold (pd_cos_op_*.ctl)
V1D v1d 0 dc 0 pulse(0 0 0 1n 1n 1u 2u)
