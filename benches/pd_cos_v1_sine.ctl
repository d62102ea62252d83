* pd_cos_law, DRIVE=sine: V1D = a1*sin(w*t), the square's amplitude a1 = v1hi-v1lo of pd_levels.ctl.
@CTL:pd_levels.ctl@
let a1_v = $v1hi - $v1lo
set a1 = "$&a1_v"
let fc_v = 1/$per
alter @v1d[sin] = [ 0 $a1 $&fc_v ]
