* The ideal-edge drive of the second PD (XDUTE): linear ramps with V1P's and V1N's measured levels
* and 10-90 % times (a ramp's 10-90 % time is 0.8 of its length) and their 50 % points where the
* VCO-driven V1P and V1N have theirs (pd_vco_timing.ctl), repeating with the window's period T.
let tr_p = (pr90-pr10)/0.8
let tf_p = (pf10-pf90)/0.8
let td_p = pr50 - tr_p/2
let pw_p = pf50 - tf_p/2 - td_p - tr_p
let td_p = td_p - floor(td_p/tper_v)*tper_v
let tf_n = (nf10-nf90)/0.8
let tr_n = (nr90-nr10)/0.8
let td_n = nf50 - tf_n/2
let pw_n = nr50 - tr_n/2 - td_n - tf_n
let td_n = td_n - floor(td_n/tper_v)*tper_v
echo "RESULT $tag run=ramps tr_p=$&tr_p tf_p=$&tf_p td_p=$&td_p pw_p=$&pw_p tr_n=$&tr_n tf_n=$&tf_n td_n=$&td_n pw_n=$&pw_n"
set ramp_p = "$&p_lo $&p_hi $&td_p $&tr_p $&tf_p $&pw_p $&tper_v"
set ramp_n = "$&n_hi $&n_lo $&td_n $&tf_n $&tr_n $&pw_n $&tper_v"
