* Square-wave inputs of the PD benches: the waveforms are set from the .control section
* (pd_drive.ctl) so that one deck can sweep the phase; these values are placeholders.
V1P v1p 0 pulse(0 0 0 1n 1n 1u 2u)
V1N v1n 0 pulse(0 0 0 1n 1n 1u 2u)
V2P v2p 0 pulse(0 0 0 1n 1n 1u 2u)
V2N v2n 0 pulse(0 0 0 1n 1n 1u 2u)
