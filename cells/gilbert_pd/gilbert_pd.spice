* gilbert_pd -- CMOS Gilbert-cell phase detector / balanced modulator, weak inversion, 3.3 V.
* Source of truth for the schematic: the LVS (M/R/C) netlist is generated from this file
* by flow/spice2cdl.tcl. Sizes are in um; the kit subcircuits take metres.
*
* Reference: ../shared/refs/000_683f865c993cb302.txt, Fig. 9.3 and eqs. (9-26)..(9-31).
*   V1 = V1P-V1N drives the upper switching quad (MQ3..MQ6), V2 = V2P-V2N the lower pair.
*   OUTP collects Ic3+Ic5 (the current of the in-phase products), OUTN collects Ic4+Ic6, so
*   with both inputs hard-switched  V(OUTP)-V(OUTN) = I*R*(2*phi/pi - 1)   (eq. 9-39).
* Tail: 1:4 nmos mirror from the IBIAS pin (0.5 uA in -> 2 uA tail).
*
*                 VDD ----+-----------+
*                       RLP         RLN        rppd loads
*        OUTP ----------+           +---------- OUTN
*              MQ3(V1P) MQ5(V1N)  MQ4(V1N) MQ6(V1P)
*                 |  X1 /     \ X2  |
*               ML1(V2P)      ML2(V2N)
*                      \ TAIL /
*                       MT1 (x2)  <- MT0 diode on IBIAS
.subckt gilbert_pd VDD VSS IBIAS V1P V1N V2P V2N OUTP OUTN
* tail mirror, unit W=4 L=4 (MT0 one unit, MT1 four fingers of the same unit): 2 uA tail.
* Why 2 uA and not 1: the static offset at quadrature is a charge per V2 edge over I*T (the
* lower pair's gate-drain coupling into X, the X nodes' swing between the switch states, and a
* part that grows with the pair's gate length, not traced further); the area the feedthrough needs
* sets the charge, the tail divides it: at 1 uA the 1200 um^2 pair below gave -1.8 deg nominal, at
* 2 uA -1.14 deg (tt, schematic, 100 kHz), for 1 uA more supply. The charge makes the offset grow
* with f (reports/pd.md, offset against the drive frequency).
XMT0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1
XMT1 TAIL  IBIAS VSS VSS sg13_hv_nmos w=16u l=4u ng=4 m=1
* lower pair (V2): weak inversion (2 uA over W/L 33: 30 nA per square balanced). Its offset sets
* the modulator's carrier feedthrough (carrier/sideband = 2*Vos/Vm): >= 27 dB at Vm = 50 mV needs
* |Vos| <= 1.12 mV in every sample. 1200 um^2 per device gives sigma(Vos) = 7 mV/sqrt(1200)*sqrt(2)
* = 0.29 mV (kit delvto mismatch), so 27 dB sits 3.9 sigma out; 360 um^2 (60x6) gave sigma 0.50 mV
* and 27.2 dB worst of 40. Ten fingers of 20 um, laid out as a 2x2 common centroid of 5-finger halves.
XML1 X1 V2P TAIL VSS sg13_hv_nmos w=200u l=6u ng=10 m=1
XML2 X2 V2N TAIL VSS sg13_hv_nmos w=200u l=6u ng=10 m=1
* upper switching quad (V1)
XMQ3 OUTP V1P X1 VSS sg13_hv_nmos w=8u l=1u ng=2 m=1
XMQ4 OUTN V1N X1 VSS sg13_hv_nmos w=8u l=1u ng=2 m=1
XMQ5 OUTP V1N X2 VSS sg13_hv_nmos w=8u l=1u ng=2 m=1
XMQ6 OUTN V1P X2 VSS sg13_hv_nmos w=8u l=1u ng=2 m=1
* loads: four rppd strips in series per side (~25 kohm each, ~100 kohm per load), so the two
* loads can be interleaved in layout; rppd is ~260 ohm/sq, bodies on VSS
XRLP1 VDD  RP1  VSS rppd w=0.5u l=48u b=0 m=1
XRLP2 RP1  RP2  VSS rppd w=0.5u l=48u b=0 m=1
XRLP3 RP2  RP3  VSS rppd w=0.5u l=48u b=0 m=1
XRLP4 RP3  OUTP VSS rppd w=0.5u l=48u b=0 m=1
XRLN1 VDD  RN1  VSS rppd w=0.5u l=48u b=0 m=1
XRLN2 RN1  RN2  VSS rppd w=0.5u l=48u b=0 m=1
XRLN3 RN2  RN3  VSS rppd w=0.5u l=48u b=0 m=1
XRLN4 RN3  OUTN VSS rppd w=0.5u l=48u b=0 m=1
* layout dummies (layout/gilbert_pd.tcl): one finger at each end of every matched row, gate,
* drain, source and bulk all on VSS, so they carry no current. They are listed here because the
* installed kit KLayout LVS keeps a device whose terminals all sit on one net (no purge by default;
* measured: three extra VSS/VSS/VSS/VSS devices W 16 L 1, W 80 L 6, W 8 L 4 made the compare fail),
* and the flow keeps LVS strict. Parallel fingers combine, so each line is all dummies of one row
* type: quad 4 x (4/1), lower pair 4 x (20/6), tail mirror 2 x (4/4). Names XMD*: no IBIAS/TAIL
* node, so the mirror and load readers of flow/block_gilbert_pd.py do not see them.
XMDQ  VSS  VSS  VSS  VSS sg13_hv_nmos w=16u l=1u ng=4 m=1
XMDL  VSS  VSS  VSS  VSS sg13_hv_nmos w=80u l=6u ng=4 m=1
XMDT  VSS  VSS  VSS  VSS sg13_hv_nmos w=8u l=4u ng=2 m=1
.ends gilbert_pd
