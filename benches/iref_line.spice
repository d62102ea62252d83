* iref line sensitivity (stretch row ref_line_sensitivity): the outputs' currents as VDD sweeps
* from @IREF_LINE_V_LO@ to @IREF_LINE_V_HI@ V at the untrimmed code: operating points at the ends and the
* middle, then a dc sweep over the same span.
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.include iref_common.inc
.control
set num_threads=1
set code = @IREF_CODE_NOM@
@CTL:iref_code.ctl@
foreach v @IREF_LINE_V_LO@ @VDD@ @IREF_LINE_V_HI@
  alter vdd dc = $v
  op
  echo "RESULT run=line code=$code vdd=$v ilo=$&i(vlo) ihi=$&i(vhi) ipd=$&i(vpd) ivb=$&i(vvb) i_vdd=$&i(vdd)"
end
* the same span as one dc sweep in 50 mV steps: a second analysis for the slope (flow/block_iref.py
* fits it; the tests hold the end-point figure against the fit)
dc vdd @IREF_LINE_V_LO@ @IREF_LINE_V_HI@ 0.05
let npts = length(v(vdd))
let k = 0
while k < npts
  let vv = v(vdd)[k]
  let ii = i(vlo)[k]
  echo "RESULT run=linesweep code=$code vdd=$&vv ilo=$&ii"
  let k = k + 1
end
quit
.endc
.end
