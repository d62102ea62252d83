* vco: f against control current over the fixed grid of spec/runs.csv (vco_sweep_currents), whose
* ends reach below 50 kHz and above 200 kHz at every corner; then the middle point again with four
* times the time steps (the period's repeatability, held at 0.1 % by the flow).
* flow/block_vco.py takes the trim code and the linearity grid of this corner from it.
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.include vco_common.inc
.include vco_kick.inc
.control
set num_threads=1
option reltol=@VCO_RELTOL@
set seed = 0
set tag = "run=sweep"
set spp = @VCO_STEPS_PER_PERIOD@
foreach ival @VCO_SWEEP_CURRENTS@
  @CTL:vco_point.ctl@
end
set tag = "run=repeat"
set spp = @VCO_STEPS_REPEAT@
foreach ival @VCO_I_REPEAT@
  @CTL:vco_point.ctl@
  @CTL:vco_wave_@NETKIND@.ctl@
end
quit
.endc
.end
