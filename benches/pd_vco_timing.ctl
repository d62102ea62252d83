* First transient of a sample (pd_vco_drive.spice): V2 held (state B), both VCOs free-running from
* their kick at t=0, run for VCO_PERIODS periods of the lowest f per ampere (as vco_point.ctl), max
* step 1/PD_VCO_STEPS_PER_PERIOD of that period (spec/runs.csv). Measured on V1D = V(V1P)-V(V1N) at the quad:
*  t0 = its rising crossing number PD_VCO_SETTLE (the reference of every phase point), T = the mean
*  period over the next PD_VCO_WINDOW periods (the averaging window); the period over the first
*  and over the eighth period from t0 (the drift); f of the loaded VCO and of the unloaded one over
*  the same eight periods (rising crossings of their own output differences); V1P's and V1N's
*  levels over the window and their 10/50/90 % times at the edges next to t0 (V1P rises, V1N falls)
*  and next to the falling crossing after t0; the loaded and unloaded VCO outputs' rising 10-90 %
*  times; the buffer's supply current and its pin current. Control variables carry t0, T, the run
*  length of a phase point and the ideal-edge ramps (pd_vco_ramp.ctl) into the phase points.
alter ictu dc = @PD_VCO_ICTL@
alter @v2p[pulse] = [ $v2hi $v2hi 0 $tedge $tedge $pw $per ]
alter @v2n[pulse] = [ $v2lo $v2lo 0 $tedge $tedge $pw $per ]
alter @v1ep[pulse] = [ $v1lo $v1lo 0 $tedge $tedge $pw $per ]
alter @v1en[pulse] = [ $v1hi $v1hi 0 $tedge $tedge $pw $per ]
let fmin_v = @VCO_F_PER_A_MIN@*@PD_VCO_ICTL@
let tmax_v = 1/(fmin_v*@PD_VCO_STEPS_PER_PERIOD@)
set tmax = "$&tmax_v"
let trun_v = @VCO_PERIODS@/fmin_v
tran $tmax $&trun_v 0 $tmax
let v1d = v(v1p)-v(v1n)
let ud = v(uop)-v(uon)
let vd0 = v(vop)-v(von)
let n0 = @PD_VCO_SETTLE@
let nw = @PD_VCO_SETTLE@ + @PD_VCO_WINDOW@
let n1 = @PD_VCO_SETTLE@ + 1
let n7 = @PD_VCO_SETTLE@ + 7
let n8 = @PD_VCO_SETTLE@ + 8
set n0 = "$&n0"
set nw = "$&nw"
set n1 = "$&n1"
set n7 = "$&n7"
set n8 = "$&n8"
let nl = nw - 1
set nl = "$&nl"
meas tran ta when v1d=0 rise=$n0
meas tran tw when v1d=0 rise=$nw
meas tran t1 when v1d=0 rise=$n1
meas tran t7 when v1d=0 rise=$n7
meas tran t8 when v1d=0 rise=$n8
meas tran ua when ud=0 rise=$n0
meas tran u8 when ud=0 rise=$n8
meas tran oa when vd0=0 rise=$n0
meas tran o8 when vd0=0 rise=$n8
let tper_v = (tw-ta)/@PD_VCO_WINDOW@
let p_first = t1-ta
let p_eighth = t8-t7
let f_loaded = 8/(t8-ta)
let f_unloaded = 8/(u8-ua)
let f_vco_out = 8/(o8-oa)
meas tran tf when v1d=0 fall=1 from=$&ta
meas tran ibuf avg i(vddb) from=$&ta to=$&tw
meas tran ipin avg i(vibb) from=$&ta to=$&tw
meas tran ivco avg i(vddv) from=$&ta to=$&tw
meas tran p_hi max v(v1p) from=$&ta to=$&tw
meas tran p_lo min v(v1p) from=$&ta to=$&tw
meas tran n_hi max v(v1n) from=$&ta to=$&tw
meas tran n_lo min v(v1n) from=$&ta to=$&tw
let q_a = ta - tper_v/4
let q_f = tf - tper_v/4
let p10 = p_lo + 0.1*(p_hi-p_lo)
let p50 = p_lo + 0.5*(p_hi-p_lo)
let p90 = p_lo + 0.9*(p_hi-p_lo)
let n10 = n_lo + 0.1*(n_hi-n_lo)
let n50 = n_lo + 0.5*(n_hi-n_lo)
let n90 = n_lo + 0.9*(n_hi-n_lo)
meas tran pr10 when v(v1p)=$&p10 rise=1 from=$&q_a
meas tran pr50 when v(v1p)=$&p50 rise=1 from=$&q_a
meas tran pr90 when v(v1p)=$&p90 rise=1 from=$&q_a
meas tran pf90 when v(v1p)=$&p90 fall=1 from=$&q_f
meas tran pf50 when v(v1p)=$&p50 fall=1 from=$&q_f
meas tran pf10 when v(v1p)=$&p10 fall=1 from=$&q_f
meas tran nf90 when v(v1n)=$&n90 fall=1 from=$&q_a
meas tran nf50 when v(v1n)=$&n50 fall=1 from=$&q_a
meas tran nf10 when v(v1n)=$&n10 fall=1 from=$&q_a
meas tran nr10 when v(v1n)=$&n10 rise=1 from=$&q_f
meas tran nr50 when v(v1n)=$&n50 rise=1 from=$&q_f
meas tran nr90 when v(v1n)=$&n90 rise=1 from=$&q_f
* the VCO outputs' own rising edges, loaded (vop) and unloaded (uop), over their window's swing
meas tran o_hi max v(vop) from=$&ta to=$&tw
meas tran o_lo min v(vop) from=$&ta to=$&tw
let o10 = o_lo + 0.1*(o_hi-o_lo)
let o90 = o_lo + 0.9*(o_hi-o_lo)
meas tran or10 when v(vop)=$&o10 rise=1 from=$&q_f
meas tran or90 when v(vop)=$&o90 rise=1 from=$&q_f
let uq = ua - tper_v/4
meas tran w_hi max v(uop) from=$&ua to=$&u8
meas tran w_lo min v(uop) from=$&ua to=$&u8
let w10 = w_lo + 0.1*(w_hi-w_lo)
let w90 = w_lo + 0.9*(w_hi-w_lo)
meas tran wr10 when v(uop)=$&w10 rise=1 from=$&uq
meas tran wr90 when v(uop)=$&w90 rise=1 from=$&uq
echo "RESULT $tag run=timing t0=$&ta t0_vco=$&oa tper=$&tper_v tf=$&tf p_first=$&p_first p_eighth=$&p_eighth f_loaded=$&f_loaded f_unloaded=$&f_unloaded f_vco_out=$&f_vco_out i_buf=$&ibuf i_pin=$&ipin i_vco=$&ivco"
echo "RESULT $tag run=levels p_lo=$&p_lo p_hi=$&p_hi n_lo=$&n_lo n_hi=$&n_hi pr10=$&pr10 pr50=$&pr50 pr90=$&pr90 pf90=$&pf90 pf50=$&pf50 pf10=$&pf10 nf90=$&nf90 nf50=$&nf50 nf10=$&nf10 nr10=$&nr10 nr50=$&nr50 nr90=$&nr90 o_lo=$&o_lo o_hi=$&o_hi or10=$&or10 or90=$&or90 w_lo=$&w_lo w_hi=$&w_hi wr10=$&wr10 wr90=$&wr90"
* carried into the phase points
set t0 = "$&ta"
set tper = "$&tper_v"
let tstop_v = tw + tper_v/4
set tstop = "$&tstop_v"
@CTL:pd_vco_ramp.ctl@
* the unloaded VCO has done its part: stopped, its edges no longer cut the phase points' time steps
alter ictu dc = 0
