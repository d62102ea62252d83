* vco tuning after trim (spec rows vco_f_low, vco_f_high): f at the two ends of the control range
* the loop delivers, k(code)*I_lo and k(code)*I_hi, with the code the trim procedure of
* flow/block_vco.py picked from this corner's sweep (passed in VCO_POINTS and VCO_CODE).
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.include vco_common.inc
.include vco_kick.inc
.control
set num_threads=1
option reltol=@VCO_RELTOL@
set seed = 0
set spp = @VCO_STEPS_PER_PERIOD@
set tag = "run=tuning code=@VCO_CODE@"
foreach ival @VCO_POINTS@
  @CTL:vco_point.ctl@
end
quit
.endc
.end
