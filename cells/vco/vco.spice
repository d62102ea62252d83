* vco -- source-coupled multivibrator VCO, weak inversion, 3.3 V.
* Reference: ../shared/refs/000_683f865c993cb302.txt, section 9.6, Fig. 9.9, eqs. (9-42)..(9-43),
* drawn upside down in CMOS so that no device of the timing loop has body effect:
*   switches MS1/MS2  pmos, each in its own n-well tied to its source (no body effect: a gate step
*                     moves the source one to one, so the capacitor swings 2*dV, as in eq. 9-42)
*   followers MF1/MF2 pmos source followers, own n-well tied to the source (gain 1), the level
*                     shift that keeps the switches saturated (Q3/Q4 of Fig. 9.9)
*   clamps MC1/MC2    diode-connected nmos, source and bulk on VSS: the MOS clamp of dV (Q5/Q6)
*   pull-downs MD1/2  nmos sinks of I_ctl/2 in place of the collector resistors R: they hold the
*                     off drain at VSS, and take part of the on switch's 2*I1 so that each clamp
*                     has less gm than its switch (the loop gain of the cross-coupled pair > 1)
*   CT                cap_cmim between the switch sources: the timing capacitor
* The charging current I1 (= I_ctl, pmos sources MI1/MI2) and every other current are mirrored from
* the control-current pin ICTL (current into the pin), so f = I1/(4*C*dV) scales with I_ctl.
* Outputs: OUTP/OUTN, the follower outputs (the switch gates), swing dV, low near 0.7 V.
*
*          VDD --+--------+---------------+--------+---------+
*               MI1     MF1src          MF2src    MI2        |
*                |  S1    |G1 = OUTN       | G2 = OUTP  S2   MP0 (diode, PB)
*                +--||CT--|----------------|---||-------+     |
*               MS1(G1)   MF2(D2)---> G2  MF1(D1)--->G1 MS2(G2)  MN1 (I_ctl/2)
*                | D1                                   | D2
*              MC1 || MD1                             MC2 || MD2        ICTL -> MN0 (diode)
.subckt vco VDD VSS ICTL OUTP OUTN
* nmos mirror from the control pin. MN0/MN1 set I1 (the charging current) and dominate the
* frequency's mismatch: at W=2 L=8 per unit they gave sigma(f) 4.6 % over 8 seeds, at 4x the area
* (W=2 L=16 per finger) 2.5 %, which keeps 3 sigma of mismatch within about 1.3 trim codes.
* The pull-downs MD1/MD2 only set the clamp current's share (0.1 % of f per % of Ip): W=1 L=8.
XMN0 ICTL ICTL VSS VSS sg13_hv_nmos w=4u l=16u ng=2 m=1
XMN1 PB   ICTL VSS VSS sg13_hv_nmos w=2u l=16u ng=1 m=1
XMD1 D1   ICTL VSS VSS sg13_hv_nmos w=1u l=8u ng=1 m=1
XMD2 D2   ICTL VSS VSS sg13_hv_nmos w=1u l=8u ng=1 m=1
* pmos mirror: MP0 carries I_ctl/2; the charging sources I1 = I_ctl (two units), followers I_ctl/2
XMP0 PB   PB VDD VDD sg13_hv_pmos w=2u l=8u ng=1 m=1
XMI1 S1   PB VDD VDD sg13_hv_pmos w=4u l=8u ng=2 m=1
XMI2 S2   PB VDD VDD sg13_hv_pmos w=4u l=8u ng=2 m=1
XMI3 OUTN PB VDD VDD sg13_hv_pmos w=2u l=8u ng=1 m=1
XMI4 OUTP PB VDD VDD sg13_hv_pmos w=2u l=8u ng=1 m=1
* switches (gate from the other side's follower) and followers (gate on their own side's drain)
XMS1 D1   OUTN S1 S1 sg13_hv_pmos w=4u l=1u ng=1 m=1
XMS2 D2   OUTP S2 S2 sg13_hv_pmos w=4u l=1u ng=1 m=1
XMF1 VSS  D1 OUTP OUTP sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMF2 VSS  D2 OUTN OUTN sg13_hv_pmos w=1u l=0.5u ng=1 m=1
* clamps
XMC1 D1   D1 VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XMC2 D2   D2 VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
* timing capacitor
XCT S1 S2 cap_cmim w=12u l=12u
.ends vco
