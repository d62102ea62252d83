* iref -- self-biased weak-inversion current reference with 4-bit trim, start-up and the core's
* bias distribution, 3.3 V devices only.
*
* Core: a beta multiplier (no document of ../shared/refs covers it; the law is derived here and
* held against simulation by flow/block_iref.py).
*   MN1 (1 unit, diode) and MN2 (K = 8 units) carry the same current, forced by the pmos mirror
*   MP1:MP2 (1:1). Both nmos bulks sit on VSS (the p-substrate), MN2's source on the resistor R:
*     I = I0*exp((VG - VT0)/(n*UT)) * exp(-VS/UT)        (weak inversion, voltages from the bulk)
*     MN1: VS = 0;  MN2: VS = I*R, K times the width  ->  I*R = UT*ln(K)
*   so I = UT*ln(K)/R: n cancels because MN2's source, not its gate, carries the difference and
*   its bulk stays on VSS. (With MN2's bulk on its source, I*R = n*UT*ln(K).) PTAT.
*   MC2 cascodes MN2 (gate on VB from the diode stack MB1/MB2 on the pmos leg MPB), so that
*   MN2's drain sits near MN1's instead of following VDD.
* Trim (4 bits T3..T0, on the resistor): R is 27 equal rppd strips in series, 12 fixed and 1, 2, 4,
*   8 strips that nmos switches short when their bit is high: R(code) = (27 - code)*R_strip, so
*   I(code) = UT*ln(K)/((27 - code)*R_strip): monotonic, I(15)/I(0) = 27/12. On the resistor, not
*   on the output ratio, because the reference's own spread is rppd's +-10 %: trimming R removes it
*   at its source for every output at once, with switches that carry no signal (all within 60 mV
*   of VSS, so their on resistance is a fixed small fraction of a strip).
* Start-up (draws nothing once the reference runs): CK couples VDD's ramp onto KICK, MS1 (gate
*   KICK) pulls the pmos gate line N2 down and so forces current into MN1; as N1 rises MSD
*   discharges KICK and holds it at VSS. No dc path from VDD: only the reference's own branches.
*   It kicks on a supply ramp only: a reference stopped later with VDD up stays stopped until VDD
*   is cycled.
* Distribution: pmos outputs mirrored from MP1 (W=16 L=8: 8 units of W=2, about 13 nA each at
*   tt and code 8, where the core carries about 105 nA):
*   ILO  1 unit   -> the VCO control range's low end
*   IHI  7 units  -> the VCO control range's high end (I_hi/I_lo = 7: f_hi/f_lo about 6 against
*                    the 4 that 50..200 kHz needs, so the trimmed range has room on both ends)
*   IPD  32 units -> the phase detector's IBIAS pin   (0.42 uA at tt, code 8; its 1:2 tail mirror
*                    doubles it).
*   IVB  2 units  -> the VCO buffer's IB pin (cells/vco_buffer: its pull-ups take 4x per side;
*                    about 26 nA at tt, code 8). The outputs' currents all follow the trim.
* Every pmos finger is one W=2 unit as drawn (layout/iref.tcl), so ng counts units.
.subckt iref VDD VSS T0 T1 T2 T3 ILO IHI IPD IVB
* K-ratio pair: unit W=16 L=4 (about 26 nA per square: weak inversion, below the 65-80 nA per
* square where the nmos leaves it)
XMN1 N1 N1 VSS VSS sg13_hv_nmos w=16u l=4u ng=1 m=1
XMN2 D2 N1 S2  VSS sg13_hv_nmos w=128u l=4u ng=8 m=1
* cascode of MN2: holds its drain D2 at VB - Vgs (about 0.56 V, near MN1's 0.50 V) instead of
* VDD - Vsg(MP1), so MN2's drain-induced barrier lowering no longer moves I*R with VDD (the core
* current's line sensitivity fell from 1.7 to 0.2 %/V, the outputs' from 2.8 to 0.45 %/V at tt);
* VB from a diode stack on a one-unit pmos leg (13 nA)
XMC2 N2 VB D2  VSS sg13_hv_nmos w=16u l=2u ng=1 m=1
XMPB VB N2 VDD VDD sg13_hv_pmos w=2u l=8u ng=1 m=1
XMB1 VB VB VX  VSS sg13_hv_nmos w=2u l=8u ng=1 m=1
XMB2 VX VX VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1
* pmos mirror (1:1) and the outputs, unit W=2 L=8
XMP1 N2 N2 VDD VDD sg13_hv_pmos w=16u l=8u ng=8 m=1
XMP2 N1 N2 VDD VDD sg13_hv_pmos w=16u l=8u ng=8 m=1
XMLO ILO N2 VDD VDD sg13_hv_pmos w=2u l=8u ng=1 m=1
XMHI IHI N2 VDD VDD sg13_hv_pmos w=14u l=8u ng=7 m=1
XMPD IPD N2 VDD VDD sg13_hv_pmos w=64u l=8u ng=32 m=1
XMVB IVB N2 VDD VDD sg13_hv_pmos w=4u l=8u ng=2 m=1
* the reference resistor: 27 strips, S2 -> R1..R12 (fixed) -> B3 (8) -> B2 (4) -> B1 (2) -> B0 (1) -> VSS
XR1  S2  R1  VSS rppd w=0.5u l=56u b=0 m=1
XR2  R1  R2  VSS rppd w=0.5u l=56u b=0 m=1
XR3  R2  R3  VSS rppd w=0.5u l=56u b=0 m=1
XR4  R3  R4  VSS rppd w=0.5u l=56u b=0 m=1
XR5  R4  R5  VSS rppd w=0.5u l=56u b=0 m=1
XR6  R5  R6  VSS rppd w=0.5u l=56u b=0 m=1
XR7  R6  R7  VSS rppd w=0.5u l=56u b=0 m=1
XR8  R7  R8  VSS rppd w=0.5u l=56u b=0 m=1
XR9  R8  R9  VSS rppd w=0.5u l=56u b=0 m=1
XR10 R9  R10 VSS rppd w=0.5u l=56u b=0 m=1
XR11 R10 R11 VSS rppd w=0.5u l=56u b=0 m=1
XR12 R11 A3  VSS rppd w=0.5u l=56u b=0 m=1
* bit 3: 8 strips A3 -> A2
XR13 A3  R13 VSS rppd w=0.5u l=56u b=0 m=1
XR14 R13 R14 VSS rppd w=0.5u l=56u b=0 m=1
XR15 R14 R15 VSS rppd w=0.5u l=56u b=0 m=1
XR16 R15 R16 VSS rppd w=0.5u l=56u b=0 m=1
XR17 R16 R17 VSS rppd w=0.5u l=56u b=0 m=1
XR18 R17 R18 VSS rppd w=0.5u l=56u b=0 m=1
XR19 R18 R19 VSS rppd w=0.5u l=56u b=0 m=1
XR20 R19 A2  VSS rppd w=0.5u l=56u b=0 m=1
* bit 2: 4 strips A2 -> A1
XR21 A2  R21 VSS rppd w=0.5u l=56u b=0 m=1
XR22 R21 R22 VSS rppd w=0.5u l=56u b=0 m=1
XR23 R22 R23 VSS rppd w=0.5u l=56u b=0 m=1
XR24 R23 A1  VSS rppd w=0.5u l=56u b=0 m=1
* bit 1: 2 strips A1 -> A0
XR25 A1  R25 VSS rppd w=0.5u l=56u b=0 m=1
XR26 R25 A0  VSS rppd w=0.5u l=56u b=0 m=1
* bit 0: 1 strip A0 -> VSS
XR27 A0  VSS VSS rppd w=0.5u l=56u b=0 m=1
* trim switches: bit high shorts its segment
XMT3 A3 T3 A2  VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XMT2 A2 T2 A1  VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XMT1 A1 T1 A0  VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XMT0 A0 T0 VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
* start-up
XCK  VDD KICK cap_cmim w=6u l=6u
XMS1 N2 KICK VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMSD KICK N1 VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
.ends iref
