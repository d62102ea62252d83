* gilbert_pd large-signal phase sweep: both inputs square waves, V2 delayed by phi (0..180 deg).
* Prints the two switch states' operating point (tail current, load resistances) and the average
* differential output at each phase; flow/measure.py forms the ideal line I*R*(2*phi/pi - 1)
* from the former and holds the latter against it (spec row pd_linearity).
* Over the fixed seeds of the Monte Carlo (mc=1: setseed N, reset, the *_mismatch sections) or
* nominal (seed 0, the plain sections); every RESULT line carries its seed.
*@default MISMATCH=
.lib cornerMOShv.lib @MOS@@MISMATCH@
.lib cornerRES.lib @RES@@MISMATCH@
.lib cornerCAP.lib @CAP@@MISMATCH@
.include pd_common.inc
.include pd_square_inputs.inc
.control
set num_threads=1
foreach seed @SEEDS@
  if $seed > 0
    setseed $seed
    reset
  end
  set tag = "run=sweep seed=$seed"
  @CTL:pd_drive.ctl@
  @CTL:pd_states.ctl@
  foreach ph @PD_PHASES@
    @CTL:pd_phase_point.ctl@
  end
end
quit
.endc
.end
