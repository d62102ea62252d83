* gilbert_pd as a balanced modulator (spec row mod_feedthrough): carrier on V1 (upper quad),
* small sine on V2 (lower pair), MOD_VM peak differential (< 2*n*VT, so the lower pair stays
* near its linear range, ref 000_683f865c993cb302.txt 9.3). Carrier @CARRIER@ (square: hard switched
* +-0.4 V differential; sine: same amplitude, finite slope). VOS adds a known DC offset to V2 for
* the hand-analysis cross-check; SEEDS selects mismatch samples (seed 0: nominal devices).
* Both ports are driven differentially: one source each (V1D = V1P-V1N, V2D = V2P-V2N), split
* symmetrically about a fixed common mode by two VCVS, so that the DC transfers the hand analysis
* takes (pd_modulator_dc.ctl) sweep the difference alone, as the transient drives it.
*@default CARRIER=square
*@default VOS=0
*@default MISMATCH=
.lib cornerMOShv.lib @MOS@@MISMATCH@
.lib cornerRES.lib @RES@@MISMATCH@
.lib cornerCAP.lib @CAP@@MISMATCH@
.include pd_common.inc
VCM1 cm1 0 {(@PD_V1_LO@+@PD_V1_HI@)/2}
.include pd_carrier_@CARRIER@.inc
E1P v1p cm1 v1d 0 0.5
E1N v1n cm1 v1d 0 -0.5
VCM2 cm2 0 {(@PD_V2_LO@+@PD_V2_HI@)/2}
V2D v2d 0 dc 0 sin(@VOS@ @MOD_VM@ @MOD_FM@)
E2P v2p cm2 v2d 0 0.5
E2N v2n cm2 v2d 0 -0.5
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
  @CTL:pd_modulator_dc.ctl@
end
quit
.endc
.end
