* gilbert_pd driven as the loop drives it (issue 8): the VCO cell's outputs, through the level
* shift/buffer cells/vco_buffer/vco_buffer.spice, drive the quad (V1P/V1N); the lower pair (V2) takes
* a bench square locked to the VCO. The VCO runs free from the bench control current PD_VCO_ICTL
* (about 100 kHz at tt); a second, unloaded VCO at the same current gives f without the buffer+PD.
* A second PD (XDUTE, own supply) is driven by ideal ramps that reproduce the measured V1 levels and
* 10-90 % edges (pd_vco_timing.ctl), from the same V2 sources: the cross-check of the edge term.
* Sequence per sample: the two switch states' op (VCO outputs split by +-(V1 swing)/2 through the
* 0 V series sources VSP/VSN, so the quad is hard-switched), a first transient that measures the
* settled period T, the reference rising crossing t0 of V(V1P)-V(V1N), levels and edges; then per
* phase point a transient with V2's rising 50 % points at t0 + k*T + phi*T/360, averaging
* V(OUTP)-V(OUTN) over PD_VCO_WINDOW whole V1 periods after PD_VCO_SETTLE periods.
* Phases: 84 and 96 (the offset's grid) and VD_PHASES (the nominal run: spec/runs.csv pd_phases).
*@default MISMATCH=
*@default VD_PHASES=90
.lib cornerMOShv.lib @MOS@@MISMATCH@
.lib cornerRES.lib @RES@@MISMATCH@
.lib cornerCAP.lib @CAP@@MISMATCH@
* the PD as pd_common.inc holds it (its own cell first, then the cells of the blocks it uses)
.temp @TEMP@
.options rshunt=1e12
.include @DUT@
.include @DUT_VCO@
.include @ROOT@/cells/vco_buffer/vco_buffer.spice
VDD  vdd 0 @VDD@
VIB  vib 0 @VDD@
IB   vib ibias @PD_IBIAS@
XDUT vdd 0 ibias v1p v1n v2p v2n outp outn gilbert_pd
* the loaded VCO, its kick (vco_kick.inc's pulse) and the 0 V series sources to the buffer's inputs
VDDV vddv 0 @VDD@
VIC  vic 0 @VDD@
ICTL vic ictl dc @PD_VCO_ICTL@
XVCO vddv 0 ictl vop von vco
IKICK 0 vop pulse(0 20n 0 1n 1n 200n 1)
VSP  vopb vop dc 0
VSN  vonb von dc 0
* the buffer, its bias current into IB from its own supply (the reference will source it)
VDDB vddb 0 @VDD@
VIBB vibb 0 @VDD@
IBB  vibb bbias @VBUF_IBIAS@
XBUF vddb 0 bbias vopb vonb v1p v1n vco_buffer
* the unloaded VCO: same control current, nothing on its outputs
VICU vicu 0 @VDD@
ICTU vicu ictlu dc @PD_VCO_ICTL@
XVCOU vddv 0 ictlu uop uon vco
IKICKU 0 uop pulse(0 20n 0 1n 1n 200n 1)
* V2, the lower pair's square (set from the .control section)
V2P v2p 0 pulse(0 0 0 1n 1n 1u 2u)
V2N v2n 0 pulse(0 0 0 1n 1n 1u 2u)
* the ideal-edge PD: ramps with the measured levels and edges on its quad, V2 shared
VDDE vdde 0 @VDD@
VIBE vibe 0 @VDD@
IBE  vibe ibiase @PD_IBIAS@
V1EP v1ep 0 pulse(0 0 0 1n 1n 1u 2u)
V1EN v1en 0 pulse(0 0 0 1n 1n 1u 2u)
XDUTE vdde 0 ibiase v1ep v1en v2p v2n outep outen gilbert_pd
.control
set num_threads=1
option reltol=@VCO_RELTOL@
@CTL:pd_levels.ctl@
foreach seed @SEEDS@
  if $seed > 0
    setseed $seed
    reset
  end
  set tag = seed=$seed
  @CTL:pd_vco_states.ctl@
  @CTL:pd_vco_timing.ctl@
  foreach ph 84 96 @VD_PHASES@
    @CTL:pd_vco_point.ctl@
  end
end
quit
.endc
.end
