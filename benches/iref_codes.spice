* iref current per trim code (gates iref_step_min, iref_step_max, iref_own_current and the hand
* law): the dc operating point at every code of IREF_CODE_LIST (from the netlist's trim pins),
* each output into the voltage of the input it feeds; over the fixed seeds of the Monte Carlo
* (mc=1) or nominal (seed 0). V(S2), printed on the schematic, is the drop across the reference
* resistor, I*R.
*@default MISMATCH=
.lib cornerMOShv.lib @MOS@@MISMATCH@
.lib cornerRES.lib @RES@@MISMATCH@
.lib cornerCAP.lib @CAP@@MISMATCH@
.include iref_common.inc
.control
set num_threads=1
foreach seed @SEEDS@
  if $seed > 0
    setseed $seed
    reset
  end
  foreach code @IREF_CODE_LIST@
    @CTL:iref_code.ctl@
    op
    @CTL:iref_probe_@NETKIND@.ctl@
  end
end
quit
.endc
.end
