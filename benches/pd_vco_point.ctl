* One phase point of the VCO-driven bench (pd_vco_drive.spice): V2's rising 50 % points at
* t0 + k*T + phi*T/360 ($ph degrees after V1D's rising crossings, T and t0 from the first transient),
* the ideal-edge PD's ramps in place, then the average of V(OUTP)-V(OUTN) (and of the ideal-edge
* PD's output) over the window: V1D's rising crossings number PD_VCO_SETTLE to +PD_VCO_WINDOW of
* THIS run (whole periods). Printed with the raw crossing times, so that the measuring code takes
* the phase that really came out (a V2 edge moves V1's crossings by a few ns through the quad's
* state-dependent gate capacitance): at the window's first period (ta, tfa: V1D's rising and the
* next falling crossing) and at its last (tl, tfl), V2D's crossing of the same sense found from a
* quarter period before each (t2a, t2fa, t2l, t2fl); tea, tef = the ideal-edge V1D's crossings
* near ta and tfa; toa, tof = the VCO's own output crossings (V(vop)-V(von)): the buffer's delay.
let td2 = $t0 + $ph/360*$tper - $tedge/2
let td2 = td2 - floor(td2/$tper)*$tper
let pw2 = $tper/2 - $tedge
alter @v2p[pulse] = [ $v2lo $v2hi $&td2 $tedge $tedge $&pw2 $tper ]
alter @v2n[pulse] = [ $v2hi $v2lo $&td2 $tedge $tedge $&pw2 $tper ]
alter @v1ep[pulse] = [ $ramp_p ]
alter @v1en[pulse] = [ $ramp_n ]
tran $tmax $tstop 0 $tmax
let vd = v(outp)-v(outn)
let ve = v(outep)-v(outen)
let v1d = v(v1p)-v(v1n)
let v1e = v(v1ep)-v(v1en)
let v2d = v(v2p)-v(v2n)
let vd0 = v(vop)-v(von)
meas tran ta when v1d=0 rise=$n0
meas tran tb when v1d=0 rise=$nw
meas tran tl when v1d=0 rise=$nl
meas tran vav avg vd from=$&ta to=$&tb
meas tran vave avg ve from=$&ta to=$&tb
let qa = ta - $tper/4
let ql = tl - $tper/4
meas tran tfa when v1d=0 fall=1 from=$&ta
meas tran tfl when v1d=0 fall=1 from=$&tl
let qfa = tfa - $tper/4
let qfl = tfl - $tper/4
meas tran t2a when v2d=0 rise=1 from=$&qa
meas tran t2l when v2d=0 rise=1 from=$&ql
meas tran t2fa when v2d=0 fall=1 from=$&qfa
meas tran t2fl when v2d=0 fall=1 from=$&qfl
meas tran tea when v1e=0 rise=1 from=$&qa
meas tran tef when v1e=0 fall=1 from=$&qfa
meas tran toa when vd0=0 rise=1 from=$&qa
meas tran tof when vd0=0 fall=1 from=$&qfa
@CTL:pd_vco_nodes_@NETKIND@.ctl@
echo "RESULT $tag phase=$ph vav=$&vav vav_edges=$&vave ta=$&ta tb=$&tb tl=$&tl t2a=$&t2a t2l=$&t2l tfa=$&tfa tfl=$&tfl t2fa=$&t2fa t2fl=$&t2fl tea=$&tea tef=$&tef toa=$&toa tof=$&tof"
