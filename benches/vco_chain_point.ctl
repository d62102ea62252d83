* One frequency point of the chain at the code $code with the range end $end (1 lo, 2 hi) driving the VCO.
* The operating point gives the control current, which sets the run length as in vco_point.ctl
* (@VCO_PERIODS@ periods of the lowest f per ampere, @VCO_F_PER_A_MIN@ Hz/A); the period is taken
* over 8 whole periods from the 3rd rising zero crossing of V(OUTP)-V(OUTN).
@CTL:iref_code.ctl@
@CTL:vco_chain_end.ctl@
op
@CTL:vco_chain_op_@NETKIND@.ctl@
let ival = i(vic)
let fg = ival * @VCO_F_PER_A_MIN@
let tstep = 1/(fg*$spp)
let tstop = @VCO_PERIODS@/fg
tran $&tstep $&tstop 0 $&tstep
meas tran tr0 when v(outp)=v(outn) rise=3
meas tran tr8 when v(outp)=v(outn) rise=11
meas tran tf0 when v(outp)=v(outn) fall=3
meas tran isup avg i(vddv) from=tr0 to=tr8
meas tran ictl avg i(vic) from=tr0 to=tr8
meas tran vhi max v(outp) from=tr0 to=tr8
meas tran vlo min v(outp) from=tr0 to=tr8
echo "RESULT $tag seed=$seed code=$code end=$end spp=$spp i=$&ictl tr0=$&tr0 tr8=$&tr8 tf0=$&tf0 i_vdd=$&isup vhi=$&vhi vlo=$&vlo"
