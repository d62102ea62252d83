* vco: what the n-well junctions do to f. The extracted VCO with the junction of each n-well not on
* VDD (@DUT@, flow/pex.tcl adds them: the switch wells on the timing plates S1/S2, the follower
* wells on OUTP/OUTN) beside the same extraction without them (@DUT_NOWELLS@, subckt vco_nowells),
* each on its own supply and control source, both kicked alike, at the control currents
* @VCO_WELL_CURRENTS@ (about 50, 100 and 200 kHz at tt). The period is taken as vco_point.ctl takes
* it (8 whole periods from the 3rd rising zero crossing of V(OUTP)-V(OUTN)).
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.options rshunt=1e12
.include @DUT@
.include @DUT_NOWELLS@
VDD  vdd 0 @VDD@
VIC  vic 0 @VDD@
ICTL vic ictl dc 0
XDUT vdd 0 ictl outp outn vco
VDDN vddn 0 @VDD@
ICTN vic ictln dc 0
XNOW vddn 0 ictln outpn outnn vco_nowells
IKICK 0 outp pulse(0 20n 0 1n 1n 200n 1)
IKICN 0 outpn pulse(0 20n 0 1n 1n 200n 1)
.control
set num_threads=1
option reltol=@VCO_RELTOL@
set spp = @VCO_STEPS_PER_PERIOD@
foreach ival @VCO_WELL_CURRENTS@
  alter ictl dc = $ival
  alter ictn dc = $ival


  let fg = $ival * @VCO_F_PER_A_MIN@
  let tstep = 1/(fg*$spp)
  let tstop = @VCO_PERIODS@/fg
  tran $&tstep $&tstop 0 $&tstep
  meas tran tr0 when v(outp)=v(outn) rise=3
  meas tran tr8 when v(outp)=v(outn) rise=11
  meas tran nr0 when v(outpn)=v(outnn) rise=3
  meas tran nr8 when v(outpn)=v(outnn) rise=11
  meas tran vhi max v(outp) from=tr0 to=tr8
  meas tran vlo min v(outp) from=tr0 to=tr8
  echo "RESULT run=wells i=$ival tr0=$&tr0 tr8=$&tr8 nr0=$&nr0 nr8=$&nr8 vhi=$&vhi vlo=$&vlo"
end
quit
.endc
.end
