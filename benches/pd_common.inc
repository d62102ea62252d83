* Common test fixture of the gilbert_pd benches (ideal sources live here, never in the cell).
* Placeholders @..@ are filled by flow/sim.tcl from spec/corners.csv and the run arguments.
.temp @TEMP@
.options rshunt=1e12
.include @DUT@
VDD  vdd 0 @VDD@
* bias current from its own supply so that i(VDD) is the cell's own current
VIB  vib 0 @VDD@
IB   vib ibias @PD_IBIAS@
XDUT vdd 0 ibias v1p v1n v2p v2n outp outn gilbert_pd
