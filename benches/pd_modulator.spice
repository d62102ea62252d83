* gilbert_pd as a balanced modulator (spec row mod_feedthrough): carrier on V1 (upper quad),
* small sine on V2 (lower pair), 50 mV peak differential (< 2*n*VT, so the lower pair stays
* near its linear range, ref 000_683f865c993cb302.txt 9.3). Carrier @CARRIER@ (square: hard switched
* +-0.4 V differential; sine: same amplitude, finite slope). VOS adds a known DC offset to V2 for
* the hand-analysis cross-check; SEEDS selects mismatch samples (none: nominal devices).
*@default CARRIER=square
*@default VOS=0
*@default MISMATCH=
.lib cornerMOShv.lib @MOS@@MISMATCH@
.lib cornerRES.lib @RES@@MISMATCH@
.lib cornerCAP.lib @CAP@@MISMATCH@
.include pd_common.inc
.include pd_carrier_@CARRIER@.inc
V2P v2p 0 sin({1.0+@VOS@/2} 25m 12.5k)
V2N v2n 0 sin({1.0-@VOS@/2} -25m 12.5k)
.control
set num_threads=1
foreach seed @SEEDS@
  if $seed > 0
    setseed $seed
    reset
  end
  set tag = seed=$seed
  @CTL:pd_carrier_@CARRIER@.ctl@
  @CTL:pd_modulator.ctl@
end
quit
.endc
.end
