* Square-wave drive of both PD ports at 100 kHz (control variables survive new plots, let vectors don't).
* V1 (upper quad) swings 1.6..2.0 V per side around 1.8 V, V2 (lower pair) 0.8..1.2 V around 1.0 V:
* +-0.4 V differential is > 10 n*VT, so both ports switch hard (ref 000_683f865c993cb302.txt, 9.4).
set v1lo = 1.6
set v1hi = 2.0
set v2lo = 0.8
set v2hi = 1.2
set per = 10u
set tedge = 10n
set pw = 4.99u
* state A at t=0: V1 low and V2 low
alter @v1p[pulse] = [ $v1lo $v1hi 0 $tedge $tedge $pw $per ]
alter @v1n[pulse] = [ $v1hi $v1lo 0 $tedge $tedge $pw $per ]
alter @v2p[pulse] = [ $v2lo $v2hi 0 $tedge $tedge $pw $per ]
alter @v2n[pulse] = [ $v2hi $v2lo 0 $tedge $tedge $pw $per ]
