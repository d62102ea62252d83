* iref against temperature (PTAT by design: I = UT*ln(K)/R): the outputs' currents at the
* untrimmed code from @IREF_TEMP_LO@ to @IREF_TEMP_HI@ C in 11 steps, each an operating point.
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.include iref_common.inc
.control
set num_threads=1
set code = @IREF_CODE_NOM@
@CTL:iref_code.ctl@
let tstep = (@IREF_TEMP_HI@ - (@IREF_TEMP_LO@))/10
let k = 0
while k < 11
  let tc = @IREF_TEMP_LO@ + k*tstep
  option temp = $&tc
  op
  echo "RESULT run=temp code=$code temp=$&tc ilo=$&i(vlo) ihi=$&i(vhi) ipd=$&i(vpd) ivb=$&i(vvb)"
  let k = k + 1
end
quit
.endc
.end
