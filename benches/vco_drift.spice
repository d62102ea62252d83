* vco temperature drift (stretch row vco_drift): f at the fixed control current VCO_I_DRIFT at code 8
* (no trim), at this run's temperature; the flow compares -40, 27 and 125 C.
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.include vco_common.inc
.include vco_kick.inc
.control
set num_threads=1
option reltol=@VCO_RELTOL@
set seed = 0
set spp = @VCO_STEPS_PER_PERIOD@
set tag = "run=drift"
foreach ival @VCO_I_DRIFT@
  @CTL:vco_point.ctl@
end
quit
.endc
.end
