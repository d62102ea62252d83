* gilbert_pd cos law of ref 000_683f865c993cb302.txt 9.5, cases 2 and 3 (eqs. 9-40, 9-41): a
* small sine V2D = PD_VI_SMALL*sin(w*t - phi) on the lower pair (V peak differential, V2 delayed
* by phi) against V1D on the quad at the same frequency (1/PD_PERIOD):
*   DRIVE=sinesq  V1D = a1*sign(sin(w*t)), +-a1 the levels of pd_levels.ctl (pd_cos_v1_sinesq.*)
*   DRIVE=sine    V1D = a1*sin(w*t), the square's amplitude (pd_cos_v1_sine.*)
* Prints the operating points the hand amplitude takes (flow/block_gilbert_pd.py hand_cos_amplitude:
* the lower pair's gm at balance, the quad's gm/Id at its crossing, the mean load from the load
* drop) and the average of V(OUTP)-V(OUTN) over the second of two periods at each phase of
* PD_PHASES; flow/block_gilbert_pd.py cos_law fits A*cos(phi) + B and holds A against the hand.
* Both ports are driven differentially about fixed common modes (one source each, split by two
* VCVS), as the modulator bench does.
*@default DRIVE=sinesq
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.include pd_common.inc
VCM1 cm1 0 {(@PD_V1_LO@+@PD_V1_HI@)/2}
.include pd_cos_v1_@DRIVE@.inc
E1P v1p cm1 v1d 0 0.5
E1N v1n cm1 v1d 0 -0.5
VCM2 cm2 0 {(@PD_V2_LO@+@PD_V2_HI@)/2}
V2D v2d 0 dc 0 sin(0 @PD_VI_SMALL@ 1k)
E2P v2p cm2 v2d 0 0.5
E2N v2n cm2 v2d 0 -0.5
.control
set num_threads=1
set tag = drive=@DRIVE@
@CTL:pd_cos_v1_@DRIVE@.ctl@
@CTL:pd_cos_op_@NETKIND@.ctl@
* V2D = vi*sin(w*t - phi): the sine's own phase -phi (no delay, so no start-up step at t=0).
* set, not let: a let vector would not outlive the first tran
let fc_v = 1/$per
set fc = "$&fc_v"
set vi = @PD_VI_SMALL@
foreach ph @PD_PHASES@
  let mph = -$ph
  alter @v2d[sin] = [ 0 $vi $fc 0 0 $&mph ]
  tran 5n $tstop 0 20n
  let vd = v(outp)-v(outn)
  meas tran vav avg vd from=$per to=$tstop
  echo "RESULT $tag phase=$ph vav=$&vav"
end
quit
.endc
.end
