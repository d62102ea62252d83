* gilbert_pd large-signal phase sweep: both inputs square waves, V2 delayed by phi (0..180 deg).
* Prints the two switch states' operating point (tail current, load resistances) and the average
* differential output at each phase; flow/measure.py forms the ideal line I*R*(2*phi/pi - 1)
* from the former and holds the latter against it (spec row pd_linearity).
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.include pd_common.inc
.include pd_square_inputs.inc
.control
set num_threads=1
set tag = run=sweep
@CTL:pd_drive.ctl@
@CTL:pd_states.ctl@
foreach ph @PD_PHASES@
  @CTL:pd_phase_point.ctl@
end
quit
.endc
.end
