* Drive levels of every PD bench, in one place (control variables survive new plots, let vectors
* don't). V1 (upper quad) swings 1.6..2.0 V per side around 1.8 V, V2 (lower pair) 0.8..1.2 V
* around 1.0 V: +-0.4 V differential is > 10 n*VT, so both ports switch hard
* (ref 000_683f865c993cb302.txt, 9.4). Period 100 kHz, 10 ns edges.
set v1lo = 1.6
set v1hi = 2.0
set v2lo = 0.8
set v2hi = 1.2
set per = 10u
set tedge = 10n
set pw = 4.99u
* phase points run two periods and average the second (a let vector would not outlive tran)
set tstop = 20u
