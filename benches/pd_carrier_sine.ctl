* Sine carrier with the square carrier's swing (pd_levels.ctl) and frequency: V1D = a1*sin(2 pi t/per).
@CTL:pd_levels.ctl@
let a1_v = $v1hi - $v1lo
set a1 = "$&a1_v"
let fc = 1/$per
alter @v1d[sin] = [ 0 $a1 $&fc ]
let vos_known = @VOS@
let vm_run = @MOD_VM@
echo "RESULT $tag vos=$&vos_known vm=$&vm_run"
