* Common test fixture of the vco benches (ideal sources live here, never in the cell).
* Placeholders @..@ are filled by flow/sim.tcl from spec/ and the run arguments.
.temp @TEMP@
.options rshunt=1e12
.include @DUT@
VDD  vdd 0 @VDD@
* control current into ICTL from its own supply, so that i(VDD) is the cell's own current and
* the whole VCO's current is i(VDD) plus I_ctl
VIC  vic 0 @VDD@
ICTL vic ictl dc 0
XDUT vdd 0 ictl outp outn vco
