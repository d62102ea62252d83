* vco tuning after trim on the real chain (spec rows vco_f_low, vco_f_high): the reference cell
* feeds the VCO its control range, I_lo from ILO and I_hi from IHI. Two passes, each over the fixed
* seeds of the Monte Carlo (mc=1, the same samples in both) or nominal (seed 0):
*   VCO_PASS=0  (untrimmed) the tester's measurement before trim: the range ends at every code (the
*                   reference alone) and f at both ends at the untrimmed code
*   VCO_PASS=1  (trim)  f at both ends with the code the trim procedure of flow/block_vco.py picked
*                   for each sample from the first pass (VCO_TRIM_CODES, one per seed in order)
*@default MISMATCH=
*@default VCO_TRIM_CODES=none
.lib cornerMOShv.lib @MOS@@MISMATCH@
.lib cornerRES.lib @RES@@MISMATCH@
.lib cornerCAP.lib @CAP@@MISMATCH@
.include vco_chain.inc
.include vco_kick.inc
.control
set num_threads=1
option reltol=@VCO_RELTOL@
set spp = @VCO_STEPS_PER_PERIOD@
set codes = ( @VCO_TRIM_CODES@ )
set n = 0
foreach seed @SEEDS@
  if $seed > 0
    setseed $seed
    reset
  end
  let nn = $n + 1
  set n = "$&nn"
  if @VCO_PASS@ eq 0
    @CTL:vco_chain_codes.ctl@
    set code = @IREF_CODE_NOM@
  else
    set code = $codes[$n]
  end
  set tag = "run=tuning pass=@VCO_PASS@"
  foreach end 1 2
    @CTL:vco_chain_point.ctl@
  end
end
quit
.endc
.end
