* iref line sensitivity (stretch row ref_line_sensitivity): the outputs' currents as VDD sweeps
* from @IREF_LINE_V_LO@ to @IREF_LINE_V_HI@ V at the untrimmed code, and at the sweep's ends.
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
  echo "RESULT run=line code=$code vdd=$v ilo=$&i(vlo) ihi=$&i(vhi) ipd=$&i(vpd) i_vdd=$&i(vdd)"
end
quit
.endc
.end
