* Drive levels of every PD bench, from spec/conditions.csv (control variables survive new plots,
* let vectors don't). V1 (upper quad) and V2 (lower pair) swing +-0.2 V per side about their
* common modes: +-0.4 V differential is > 10 n*VT, so both ports switch hard
* (ref 000_683f865c993cb302.txt, 9.4).
set v1lo = @PD_V1_LO@
set v1hi = @PD_V1_HI@
set v2lo = @PD_V2_LO@
set v2hi = @PD_V2_HI@
set per = @PD_PERIOD@
set tedge = @PD_T_EDGE@
* pulse width so that each half period is per/2 at the 50 % points
let pw_v = @PD_PERIOD@/2 - @PD_T_EDGE@
set pw = "$&pw_v"
* phase points run two periods and average the second (a let vector would not outlive tran)
let tstop_v = 2*@PD_PERIOD@
set tstop = "$&tstop_v"
