* gilbert_pd static phase offset at quadrature over a fixed-seed mismatch Monte Carlo
* (spec row pd_offset). Each sample: setseed N, reset (new mismatch draw), the two switch
* states' operating point, then the average output at phases around 90 deg; flow/measure.py
* takes the zero crossing of the average output, minus 90 deg. Seed 0: nominal devices.
* NETKIND=sch (schematic and fault netlists) prints the capacitances at X1 for the hand estimate of the edge term (schematic runs).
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
  set tag = seed=$seed
  @CTL:pd_drive.ctl@
  @CTL:pd_states.ctl@
  @CTL:pd_xcaps_@NETKIND@.ctl@
  foreach ph 84 90 96
    @CTL:pd_phase_point.ctl@
  end
end
quit
.endc
.end
