* core current (spec row core_current): the reference, the phase detector, the VCO and the VCO's
* buffer (cells/vco_buffer) drawn from VDD together, each cell on its own supply source so that the
* budget splits per block. The reference feeds the PD's IBIAS from IPD, the VCO's ICTL from IHI (the
* top of the control range) and the buffer's IB from IVB; ILO goes to a sink at the ICTL pin's
* voltage. The buffer's inputs sit on the VCO's outputs (its load on the VCO is in the VCO's f);
* its outputs drive nothing: the PD's quad stays on its bench sources. Trim code @CORE_CODE@ (every
* bit high: the most current any trim gives) and the untrimmed code @IREF_CODE_NOM@. The PD's inputs
* sit at their drive levels (its current is its tail's, whatever the phase). Supply currents are
* averaged over the last @CORE_T_AVG@ s of a @CORE_T_RUN@ s run. Over the fixed seeds of the
* Monte Carlo (mc=1) or nominal (seed 0). An op before each transient prints the gm and current of the
* PD's tail mirror and the VCO's mirror (core_op_sch.ctl: the Pelgrom hand estimate's gm/Id), and of
* the buffer's mirrors (run=bufop below: the buffer is its schematic in every view, so its names
* hold for the extracted reference too).
*@default MISMATCH=
.lib cornerMOShv.lib @MOS@@MISMATCH@
.lib cornerRES.lib @RES@@MISMATCH@
.lib cornerCAP.lib @CAP@@MISMATCH@
.temp @TEMP@
.options rshunt=1e12
.include @DUT@
.include @DUT_GILBERT_PD@
.include @DUT_VCO@
.include @ROOT@/cells/vco_buffer/vco_buffer.spice
VDDR vddr 0 @VDD@
VDDP vddp 0 @VDD@
VDDV vddv 0 @VDD@
VDDB vddb 0 @VDD@
VT0  t0 0 0
VT1  t1 0 0
VT2  t2 0 0
VT3  t3 0 0
XREF vddr 0 t0 t1 t2 t3 ilo ihi ipd ivbr iref
VSLO ilo 0 @IREF_V_VCO@
* 0 V meters: the bias each block takes from the reference
VMPD ipd ipdx 0
VMHI ihi ictl 0
VMVB ivbr ivb 0
XPD  vddp 0 ipdx v1p v1n v2p v2n pdp pdn gilbert_pd
V1P  v1p 0 @PD_V1_HI@
V1N  v1n 0 @PD_V1_LO@
V2P  v2p 0 @PD_V2_HI@
V2N  v2n 0 @PD_V2_LO@
XVCO vddv 0 ictl outp outn vco
* the VCO's buffer on the VCO's outputs, biased from IVB; its outputs V1BP/V1BN unloaded
XBUF vddb 0 ivb outp outn v1bp v1bn vco_buffer
.include vco_kick.inc
.control
set num_threads=1
foreach seed @SEEDS@
  if $seed > 0
    setseed $seed
    reset
  end
  foreach code @CORE_CODE@ @IREF_CODE_NOM@
    @CTL:iref_code.ctl@
    op
    @CTL:core_op_@NETKIND@.ctl@
    echo "RESULT run=bufop seed=$seed code=$code gm_buf_mn0=$&@n.xbuf.xmn0.nsg13_hv_nmos[gm] id_buf_mn0=$&@n.xbuf.xmn0.nsg13_hv_nmos[ids] gm_buf_mn1=$&@n.xbuf.xmn1.nsg13_hv_nmos[gm] id_buf_mn1=$&@n.xbuf.xmn1.nsg13_hv_nmos[ids] gm_buf_mp0=$&@n.xbuf.xmp0.nsg13_hv_pmos[gm] id_buf_mp0=$&@n.xbuf.xmp0.nsg13_hv_pmos[ids] gm_buf_mp1=$&@n.xbuf.xmp1.nsg13_hv_pmos[gm] id_buf_mp1=$&@n.xbuf.xmp1.nsg13_hv_pmos[ids] gm_buf_mp2=$&@n.xbuf.xmp2.nsg13_hv_pmos[gm] id_buf_mp2=$&@n.xbuf.xmp2.nsg13_hv_pmos[ids] dvt_buf_mn0=$&@n.xbuf.xmn0.nsg13_hv_nmos[delvto] dvt_buf_mn1=$&@n.xbuf.xmn1.nsg13_hv_nmos[delvto] dvt_buf_mp0=$&@n.xbuf.xmp0.nsg13_hv_pmos[delvto] dvt_buf_mp1=$&@n.xbuf.xmp1.nsg13_hv_pmos[delvto] dvt_buf_mp2=$&@n.xbuf.xmp2.nsg13_hv_pmos[delvto]"
    let tmax = 1/(@VCO_F_PER_A_MIN@*200e-9*@VCO_STEPS_PER_PERIOD@/10)
    tran $&tmax @CORE_T_RUN@ 0 $&tmax
    let t0 = @CORE_T_RUN@ - @CORE_T_AVG@
    meas tran ir avg i(vddr) from=$&t0 to=@CORE_T_RUN@
    meas tran ip avg i(vddp) from=$&t0 to=@CORE_T_RUN@
    meas tran iv avg i(vddv) from=$&t0 to=@CORE_T_RUN@
    meas tran ibf avg i(vddb) from=$&t0 to=@CORE_T_RUN@
    meas tran ipd avg i(vmpd) from=$&t0 to=@CORE_T_RUN@
    meas tran ihi avg i(vmhi) from=$&t0 to=@CORE_T_RUN@
    meas tran ilo avg i(vslo) from=$&t0 to=@CORE_T_RUN@
    meas tran ivb avg i(vmvb) from=$&t0 to=@CORE_T_RUN@
    meas tran ta when v(outp)=v(outn) rise=2 from=$&t0
    meas tran tb when v(outp)=v(outn) rise=6 from=$&t0
    echo "RESULT run=core seed=$seed code=$code i_vddr=$&ir i_vddp=$&ip i_vddv=$&iv i_vddb=$&ibf ipd=$&ipd ihi=$&ihi ilo=$&ilo ivb=$&ivb ta=$&ta tb=$&tb"
  end
end
quit
.endc
.end
