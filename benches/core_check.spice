* core: the first check of the core laid out whole (cells/core/core.spice, or its extraction with
* the n-well junctions) at the untrimmed code @IREF_CODE_NOM@: the VCO on the reference's own range
* ends inside the core, f and the core's supply current with ICTL fed from ILO, then from IHI (the
* other end into a sink at the ICTL pin's voltage, as in benches/vco_chain.inc). The part is powered
* as a tester powers it: VDD and every high trim bit ramp from 0 in @IREF_T_RAMP_FAST@ s from 0 V
* everywhere (uic; the reference's start-up and the VCO's own asymmetry start them, no kick), the
* lower pair held static at its drive levels (V2P high). An op with VDD at its dc value first gives
* the control current, which sets the run: the reference's settling allowance
* (@CORE_T_SETTLE@ s) after the ramp, then @VCO_PERIODS@ periods of the lowest f per ampere;
* the period is taken over 8 whole periods of V(VCOP)-V(VCON) from the 3rd rising crossing after
* the settling allowance, the currents averaged over the same periods.
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.options rshunt=1e12
.include @DUT@
.param code = @IREF_CODE_NOM@
VDD  vdd 0 dc @VDD@ pwl(0 0 @IREF_T_RAMP_FAST@ @VDD@)
ET0  t0 0 vdd 0 {code - 2*floor(code/2)}
ET1  t1 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
ET2  t2 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
ET3  t3 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
* the lower pair at its drive levels, scaled with VDD while it ramps
EV2P v2p 0 vdd 0 {@PD_V2_HI@/@VDD@}
EV2N v2n 0 vdd 0 {@PD_V2_LO@/@VDD@}
* each range end to the core's ICTL or to a sink at the ICTL pin's voltage (vco_chain_end.ctl sets
* the bench resistors to 1 ohm or 1e12); the sinks follow VDD up
ESLO slo 0 vdd 0 {@IREF_V_VCO@/@VDD@}
ESHI shi 0 vdd 0 {@IREF_V_VCO@/@VDD@}
VMLO slo slom 0
VMHI shi shim 0
RLOS ilo slom 1
RLOV ilo ictl 1e12
RHIS ihi shim 1
RHIV ihi ictl 1e12
VIC  ictl ictlc 0
XCORE vdd 0 t0 t1 t2 t3 v2p v2n outp outn ictlc ilo ihi vcop vcon core
.control
set num_threads=1
option reltol=@VCO_RELTOL@
foreach end 1 2
  @CTL:vco_chain_end.ctl@
  op
  let ival = i(vic)
  set ivop = "$&ival"
  let fg = ival * @VCO_F_PER_A_MIN@
  let tstep = 1/(fg*@VCO_STEPS_PER_PERIOD@)
  let tstop = @IREF_T_RAMP_FAST@ + @CORE_T_SETTLE@ + @VCO_PERIODS@/fg
  tran $&tstep $&tstop 0 $&tstep uic
  * a let of the op's plot is gone with the transient's: the window's start is set after it
  let t0 = @IREF_T_RAMP_FAST@ + @CORE_T_SETTLE@
  meas tran tr0 when v(vcop)=v(vcon) rise=3 from=$&t0
  meas tran tr8 when v(vcop)=v(vcon) rise=11 from=$&t0
  meas tran isup avg i(vdd) from=tr0 to=tr8
  meas tran ictl avg i(vic) from=tr0 to=tr8
  meas tran islo avg i(vmlo) from=tr0 to=tr8
  meas tran ishi avg i(vmhi) from=tr0 to=tr8
  meas tran vhi max v(vcop) from=tr0 to=tr8
  meas tran vlo min v(vcop) from=tr0 to=tr8
  meas tran vop avg v(outp) from=tr0 to=tr8
  meas tran von avg v(outn) from=tr0 to=tr8
  echo "RESULT run=core end=$end code=@IREF_CODE_NOM@ i_op=$ivop t0=$&t0 tr0=$&tr0 tr8=$&tr8 i_vdd=$&isup i=$&ictl i_slo=$&islo i_shi=$&ishi vhi=$&vhi vlo=$&vlo vop=$&vop von=$&von"
end
quit
.endc
.end
