* Sine carrier with the square carrier's swing (pd_levels.ctl) and frequency. It has no static
* state to hold, so no DC transfer is taken with it; its lines are compared with the square's.
@CTL:pd_levels.ctl@
let v1cm = ($v1lo + $v1hi)/2
let v1amp = ($v1hi - $v1lo)/2
let fc = 1/$per
alter @v1p[sin] = [ $&v1cm $&v1amp $&fc ]
alter @v1n[sin] = [ $&v1cm -$&v1amp $&fc ]
let vos_known = @VOS@
echo "RESULT $tag vos=$&vos_known"
