* Square carrier: V1D swings between -a1 and +a1 (a1 = v1hi-v1lo: each side +-a1/2 about the common
* mode), starting low.
@CTL:pd_levels.ctl@
let a1_v = $v1hi - $v1lo
set a1 = "$&a1_v"
let ma1 = -a1_v
alter @v1d[pulse] = [ $&ma1 $a1 0 $tedge $tedge $pw $per ]
let vos_known = @VOS@
let vm_run = @MOD_VM@
echo "RESULT $tag vos=$&vos_known vm=$&vm_run"
