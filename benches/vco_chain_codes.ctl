* The reference alone (both ends into their sinks): its range ends at every code of IREF_CODE_LIST.
set end = 0
@CTL:vco_chain_end.ctl@
foreach code @IREF_CODE_LIST@
  @CTL:iref_code.ctl@
  op
  echo "RESULT run=codes seed=$seed code=$code ilo=$&i(vslo) ihi=$&i(vshi)"
end
