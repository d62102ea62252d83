* pd_cos_law, DRIVE=sinesq: V1D = a1*sign(sin(w*t)), a1 = v1hi-v1lo of pd_levels.ctl (each side
* +-a1/2 about the common mode): -a1 at t=0, rising at once, +a1 for the first half period.
@CTL:pd_levels.ctl@
let a1_v = $v1hi - $v1lo
set a1 = "$&a1_v"
let ma1 = -a1_v
alter @v1d[pulse] = [ $&ma1 $a1 0 $tedge $tedge $pw $per ]
