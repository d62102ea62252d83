* the phase detector biased from the reference: its full scale I*R (the output step when the
* lower pair's input flips with the quad held) at the untrimmed code, beside the same PD biased
* by the bench current source @PD_IBIAS@ A. A reference whose current goes as 1/R_rppd makes I*R
* track rppd's corner: flow/block_iref.py compares the spread of the two over the corners.
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.options rshunt=1e12
.include @DUT@
.include @DUT_GILBERT_PD@
VDD  vdd 0 @VDD@
VT0  t0 0 0
VT1  t1 0 0
VT2  t2 0 0
VT3  t3 0 0
XREF vdd 0 t0 t1 t2 t3 ilo ihi ipd ivb iref
VSLO ilo 0 @IREF_V_VCO@
VSHI ihi 0 @IREF_V_VCO@
* IVB into a sink at the VCO buffer's IB diode voltage (an nmos diode like the VCO's ICTL)
VSVB ivb 0 @IREF_V_VCO@
VMPD ipd ipdx 0
XPDR vdd 0 ipdx v1p v1n v2p v2n rp rn gilbert_pd
VIB  vib 0 @VDD@
IB   vib ibs @PD_IBIAS@
XPDS vdd 0 ibs v1p v1n v2p v2n sp sn gilbert_pd
V1P  v1p 0 @PD_V1_HI@
V1N  v1n 0 @PD_V1_LO@
V2P  v2p 0 @PD_V2_HI@
V2N  v2n 0 @PD_V2_LO@
.control
set num_threads=1
set code = @IREF_CODE_NOM@
@CTL:iref_code.ctl@
alter v2p dc = @PD_V2_HI@
alter v2n dc = @PD_V2_LO@
op
echo "RESULT run=fs code=$code v2=1 rp=$&v(rp) rn=$&v(rn) sp=$&v(sp) sn=$&v(sn) ipd=$&i(vmpd)"
alter v2p dc = @PD_V2_LO@
alter v2n dc = @PD_V2_HI@
op
echo "RESULT run=fs code=$code v2=-1 rp=$&v(rp) rn=$&v(rn) sp=$&v(sp) sn=$&v(sn) ipd=$&i(vmpd)"
quit
.endc
.end
