* vco_buffer -- level shift and buffer between the VCO's outputs and the PD's switching quad, 3.3 V.
* Not a block yet (no layout: the core's layout issue places it); its bench is the PD's
* benches/pd_vco_drive.spice, where it runs between the vco cell and the gilbert_pd cell.
* Why: the VCO's outputs (its own follower sources, pulled up by I_ctl/2 = 10..100 nA) swing about
* 0.5..1.1 V (tt 27 C; 0.37..0.78 V at 125 C). Wired straight to the quad they sit too low (X nodes
* near 0.3 V: the lower pair and the tail starve) and the quad's gates load them (f +26 %, a 1.7 us
* rising edge at I_ctl = 20 nA). Through this buffer (tt, I_ctl = 40 nA, 103 kHz): f -0.7 %, V1's
* rising edge 0.43 us (4.4 % of T; the VCO's own unloaded edge is 0.37 us), V1 at 1.63..2.16 V.
*
*   INP -> MF1 gate, OUTP = MF1 source (bulk tied to it): OUTP = INP + Vsg(MF1) ~ INP + 1.1 V
*   INN -> MF2 gate, OUTN = MF2 source
*   pull-ups MP1/MP2 (I_b each) mirrored from MP0, fed by MN1 from the bias pin's diode MN0
*
*          VDD --+---------+---------+
*               MP0(diode) MP1       MP2
*                |  PB     | OUTP    | OUTN
*               MN1       MF1(INP)  MF2(INN)      (drains on VSS)
*   IB -> MN0 (diode)
*
* Followers MF1/MF2, pmos W=0.3 L=10, each in its own n-well tied to its source (no body effect:
*   gain ~1, the output follows the VCO's swing one to one). W/L = 0.03 puts 100 nA at about
*   3 uA per square, well above weak inversion, where the pmos's threshold and mobility drifts
*   nearly cancel: Vsg = 1.10 V at tt from -40 to 125 C (1.04 ff_bcs .. 1.16 ss_wcs), so the
*   VCO's 0.53..1.06 V (tt, 40 nA) lands at 1.63..2.16 V, near the PD's V1 drive conditions
*   (1.6/2.0 V), and still 1.46..1.87 V at 125 C, where the VCO's own outputs sit 0.16 V lower:
*   there the lower pair keeps about 0.3 V of drain-source headroom in the V1 edges' common-mode dip
*   (0.21 V with L=6, 1.0 V of shift). Longer L gives more shift but more gate area on the VCO:
*   the VCO's f moves by -0.4/-0.7/-0.85 % with L = 6/10/12 (tt). Input capacitance: the gate-
*   source part is bootstrapped by the follower and the well rides with the source, so the VCO
*   mostly sees the gate-drain overlap of a 0.3 um wide device. The falling edge is pulled down
*   by the follower itself (its current grows exponentially with the step); the rising edge is
*   the pull-up current I_b into the quad's gates (about 50 fF with the follower's well and the
*   pull-up's drain): 2 V/us at 100 nA, faster than the VCO's own rising edge at 100 kHz
*   (1.2 V/us) and about as fast as at 250 kHz (2.8 V/us), so V1's edges stay near the VCO's.
* Pull-ups MP1/MP2, pmos W=8 L=8 (four fingers of the W=2 L=8 unit of MP0): 4:1 from MP0, so
*   I_b = 4 x the pin current (100 nA at 25 nA in). 100 nA over W/L = 1 is near weak inversion
*   (moderate from about 40 nA per square), so a pull-up stays a current source up to about
*   VDD - 0.2 V, far above the 2.4 V the outputs reach (ss_wcs, -40 C).
*   I_b sets the rising edge: 200 nA per side (2x the supply) only takes V1's rise at 250 kHz
*   from 261 to 212 ns (the VCO's own loaded edge is 198 ns) and lifts V1 by 0.2 V: not worth it.
* Bias: MN0 (nmos diode, W=2 L=8) takes the pin's current in (the reference's outputs source
*   current, as its IPD into the PD's IBIAS); MN1 (the same) mirrors it 1:1 into the pmos diode MP0.
*   Supply: pin current (I_in) + MN1 (I_in) + two pull-ups (4*I_in each) = 10*I_in: 250 nA at
*   25 nA in (258 nA simulated at every corner), about 3 % of the 8 uA core budget.
.subckt vco_buffer VDD VSS IB INP INN OUTP OUTN
XMN0 IB   IB VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1
XMN1 PB   IB VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1
XMP0 PB   PB VDD VDD sg13_hv_pmos w=2u l=8u ng=1 m=1
XMP1 OUTP PB VDD VDD sg13_hv_pmos w=8u l=8u ng=4 m=1
XMP2 OUTN PB VDD VDD sg13_hv_pmos w=8u l=8u ng=4 m=1
XMF1 VSS INP OUTP OUTP sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMF2 VSS INN OUTN OUTN sg13_hv_pmos w=0.3u l=10u ng=1 m=1
.ends vco_buffer
