* vco linearity (spec row vco_linearity): f at the points of VCO_POINTS, uniform in I_ctl between
* the corner's I(50 kHz) and I(200 kHz) as the corner's sweep gives them (flow/bench_args.py), over
* the fixed seeds of the Monte Carlo (mc=1) or nominal (seed 0). The end points also give the
* supply current at 50 and 200 kHz.
*@default MISMATCH=
.lib cornerMOShv.lib @MOS@@MISMATCH@
.lib cornerCAP.lib @CAP@@MISMATCH@
.include vco_common.inc
.include vco_kick.inc
.control
set num_threads=1
option reltol=@VCO_RELTOL@
set spp = @VCO_STEPS_PER_PERIOD@
foreach seed @SEEDS@
  if $seed > 0
    setseed $seed
    reset
  end
  set tag = "run=lin"
  foreach ival @VCO_POINTS@
    @CTL:vco_point.ctl@
  end
end
quit
.endc
.end
