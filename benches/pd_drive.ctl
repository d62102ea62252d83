* Square-wave drive of both PD ports; state A at t=0: V1 low and V2 low.
@CTL:pd_levels.ctl@
alter @v1p[pulse] = [ $v1lo $v1hi 0 $tedge $tedge $pw $per ]
alter @v1n[pulse] = [ $v1hi $v1lo 0 $tedge $tedge $pw $per ]
alter @v2p[pulse] = [ $v2lo $v2hi 0 $tedge $tedge $pw $per ]
alter @v2n[pulse] = [ $v2hi $v2lo 0 $tedge $tedge $pw $per ]
