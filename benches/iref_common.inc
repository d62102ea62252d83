* Common test fixture of the iref benches (ideal sources live here, never in the cell).
* Placeholders @..@ are filled by flow/sim.tcl from spec/ and the run arguments.
.temp @TEMP@
.options rshunt=1e12
.include @DUT@
VDD  vdd 0 @VDD@
* trim bits T0 (LSB) .. T3, set by iref_code.ctl
VT0  t0 0 0
VT1  t1 0 0
VT2  t2 0 0
VT3  t3 0 0
* every output into the voltage of the input it feeds (the VCO's ICTL diode, the PD's IBIAS
* diode): i(VLO) is the current ILO delivers
VLO  ilo 0 @IREF_V_VCO@
VHI  ihi 0 @IREF_V_VCO@
VPD  ipd 0 @IREF_V_PD@
* IVB feeds the VCO buffer's IB pin, an nmos diode W=2 L=8 like the VCO's ICTL input
* (cells/vco_buffer): its input sits near the ICTL diode's voltage, so the sink is at IREF_V_VCO
VVB  ivb 0 @IREF_V_VCO@
XDUT vdd 0 t0 t1 t2 t3 ilo ihi ipd ivb iref
