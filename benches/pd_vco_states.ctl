* The two switch states' operating point under the VCO drive (pd_vco_drive.spice): at op the VCO
* sits in its balanced state, so the 0 V series sources VSP/VSN split its outputs by -+(v1hi-v1lo)/2
* (state A: V1P low); V2 starts low. pd_states.ctl then prints state A and state B (V2 flipped) as
* the ideal-square benches do, then the capacitances at X1 in state B (pd_xcaps_*.ctl, for the hand
* estimate of the edge terms); the series sources go back to 0 V for the transients.
let h1 = ($v1hi - $v1lo)/2
let mh1 = -h1
alter vsp dc = $&mh1
alter vsn dc = $&h1
alter @v2p[pulse] = [ $v2lo $v2hi 0 $tedge $tedge $pw $per ]
alter @v2n[pulse] = [ $v2hi $v2lo 0 $tedge $tedge $pw $per ]
@CTL:pd_states.ctl@
@CTL:pd_xcaps_@NETKIND@.ctl@
let v1p_a = v(v1p)
let v1n_a = v(v1n)
echo "RESULT $tag state=op_split v1p=$&v1p_a v1n=$&v1n_a vop=$&v(vop) von=$&v(von)"
alter vsp dc = 0
alter vsn dc = 0
