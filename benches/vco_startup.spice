* vco start-up: VDD and the control current ramp together from 0 in VCO_T_RAMP, with no initial
* condition and no kick (the operating point at t=0 is all zero); at both ends of the range the
* loop can deliver, k(code 0)*I_lo and k(code 15)*I_hi. The rising zero crossings and the
* differential output's extremes per half period are written to a data file in the run folder;
* flow/block_vco.py counts the periods from the end of the ramp to full swing.
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.options rshunt=1e12
.include @DUT@
VDD  vdd 0 pwl(0 0 @VCO_T_RAMP@ @VDD@)
ICTL vdd ictl pwl(0 0 @VCO_T_RAMP@ 1)
XDUT vdd 0 ictl outp outn vco
.control
set num_threads=1
option reltol=@VCO_RELTOL@
foreach ival @VCO_I_STARTUP@
  alter @ictl[pwl] = [ 0 0 @VCO_T_RAMP@ $ival ]
  let fg = $ival * @VCO_F_PER_A_MIN@
  let tstep = 1/(fg*@VCO_STEPS_PER_PERIOD@)
  let tstop = @VCO_T_RAMP@ + @VCO_STARTUP_PERIODS_RUN@/fg
  tran $&tstep $&tstop 0 $&tstep
  let vd = v(outp)-v(outn)
  wrdata startup_$ival vd
  echo "RESULT run=startup i=$ival file=startup_$ival t_ramp=@VCO_T_RAMP@"
end
quit
.endc
.end
