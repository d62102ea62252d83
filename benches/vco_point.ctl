* One frequency point at the control current $ival (pasted by flow/sim.tcl into a loop that sets
* ival, seed, tag and spp, the time steps per period of the slowest expected f).
* The run lasts @VCO_PERIODS@ periods of the lowest f per ampere the corners give
* (@VCO_F_PER_A_MIN@ Hz/A, spec/conditions.csv), so at least 11 periods come out anywhere; the
* period is taken over 8 whole periods from the 3rd rising zero crossing of V(OUTP)-V(OUTN), after
* the start.
alter ictl dc = $ival
let fg = $ival * @VCO_F_PER_A_MIN@
let tstep = 1/(fg*$spp)
let tstop = @VCO_PERIODS@/fg
tran $&tstep $&tstop 0 $&tstep
meas tran tr0 when v(outp)=v(outn) rise=3
meas tran tr8 when v(outp)=v(outn) rise=11
meas tran tf0 when v(outp)=v(outn) fall=3
meas tran isup avg i(vdd) from=tr0 to=tr8
meas tran vhi max v(outp) from=tr0 to=tr8
meas tran vlo min v(outp) from=tr0 to=tr8
echo "RESULT $tag seed=$seed spp=$spp i=$ival tr0=$&tr0 tr8=$&tr8 tf0=$&tf0 i_vdd=$&isup vhi=$&vhi vlo=$&vlo"
