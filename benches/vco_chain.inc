* Test fixture of the VCO on the real trim chain (ideal sources live here, never in the cells):
* the reference cell (@DUT_IREF@) feeds the VCO (@DUT@) its control current from ILO or IHI.
* Placeholders @..@ are filled by flow/sim.tcl from spec/ and the run arguments.
.temp @TEMP@
.options rshunt=1e12
.include @DUT@
.include @DUT_IREF@
* one supply for both cells, as on the chip; the VCO's own current is i(VDDV)
VDD  vdd 0 @VDD@
VDDV vddv 0 @VDD@
VT0  t0 0 0
VT1  t1 0 0
VT2  t2 0 0
VT3  t3 0 0
XREF vdd 0 t0 t1 t2 t3 ilo ihi ipd ivb iref
VSPD ipd 0 @IREF_V_PD@
* IVB (the VCO buffer's bias) into a sink at the buffer's IB diode voltage, near the ICTL pin's
VSVB ivb 0 @IREF_V_VCO@
* each range end goes to the VCO's ICTL or to a sink at the ICTL pin's voltage, through bench
* resistors the control script sets to 1 ohm (connected) or 1e12 (open): vco_chain_end.ctl
VSLO slo 0 @IREF_V_VCO@
VSHI shi 0 @IREF_V_VCO@
RLOS ilo slo 1
RLOV ilo ictl 1e12
RHIS ihi shi 1
RHIV ihi ictl 1e12
* the control current the VCO takes
VIC  ictl ictlv 0
XDUT vddv 0 ictlv outp outn vco
