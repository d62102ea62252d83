* iref start-up (gate iref_settle_time): VDD ramps from 0 to @VDD@ V in @IREF_T_RAMP_FAST@ s and in
* @IREF_T_RAMP_SLOW@ s, with every trim bit that is high following VDD (a bit is VDD times 0 or 1),
* at code 0 (no bit high) and code 15 (every bit high); no initial condition but 0 V everywhere
* (uic). Each run's ILO current (and VDD) is written to a file startup<n> for flow/block_iref.py, which finds the time after the
* ramp's end from which it stays within @IREF_SETTLE_PCT@ % of the operating point.
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.options rshunt=1e12
.include @DUT@
VDD  vdd 0 pwl(0 0 @IREF_T_RAMP_FAST@ @VDD@)
ET0  t0 0 vdd 0 0
ET1  t1 0 vdd 0 0
ET2  t2 0 vdd 0 0
ET3  t3 0 vdd 0 0
* the outputs' input voltages scaled with VDD (the diodes they feed, IVB's the VCO buffer's IB
* diode, carry nothing while VDD is low: a fixed source would drive the pmos drains forward at
* VDD = 0); i(VLO) is ILO's current
ELO  elo 0 vdd 0 {@IREF_V_VCO@/@VDD@}
VLO  ilo elo 0
EHI  ihi 0 vdd 0 {@IREF_V_VCO@/@VDD@}
EPD  ipd 0 vdd 0 {@IREF_V_PD@/@VDD@}
EVB  ivb 0 vdd 0 {@IREF_V_VCO@/@VDD@}
XDUT vdd 0 t0 t1 t2 t3 ilo ihi ipd ivb iref
.control
set num_threads=1
set wr_singlescale
set k = 0
foreach tr @IREF_T_RAMP_FAST@ @IREF_T_RAMP_SLOW@
  alter @vdd[pwl] = [ 0 0 $tr @VDD@ ]
  foreach code 0 15
    let g = floor($code/8)
    alter @et0[gain] = $&g
    alter @et1[gain] = $&g
    alter @et2[gain] = $&g
    alter @et3[gain] = $&g
    let tstop = $tr + @IREF_T_AFTER@
    let tmax = tstop/@IREF_STARTUP_POINTS@
    tran $&tmax $&tstop 0 $&tmax uic
    let kk = $k + 1
    set k = "$&kk"
    set file = startup$k
    wrdata $file i(vlo) v(vdd)
    echo "RESULT run=startup code=$code t_ramp=$tr t_stop=$&tstop file=$file"
  end
end
quit
.endc
.end
