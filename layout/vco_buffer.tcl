# vco_buffer -- Magic Tcl layout of the level shift between the VCO and the PD's switching quad.
# Schematic: cells/vco_buffer/vco_buffer.spice (pins VDD VSS IB INP INN OUTP OUTN): MN0/MN1 nmos
# W2 L8 (IB diode and its mirror), MP0 pmos W2 L8 (PB diode), pull-ups MP1/MP2 pmos W8 L8 ng 4
# (fingers of 2 um), followers MF1/MF2 pmos W0.3 L10, each in its own n-well tied to its source.
# Magic's w is per finger. Run inside Magic with the kit rcfile (flow/layout.tcl does that).
# Leaves the cell "vco_buffer" loaded and its key coordinates in ::vco_buffer::geom.
#
# Floorplan (um; x = 0 is the mirror axis: side P (MF1, MP1, INP, OUTP) left, side N right;
# y = 0 the centre line of the lower pmos row). Bottom up:
#   VDD n-tap strip (VDD pin), full width
#   pmos block in one VDD n-well, two rows whose gate pads face one Metal1 plate (PB):
#     row a (flipped, pads up)  MP1a (nf 2) | MP0 (nf 1) | MP2a (nf 2)
#     row b (normal, pads down) MP1b (nf 2) |    --     | MP2b (nf 2)
#     MP1 = MP1a + MP1b (4 fingers of 2 um), MP2 the mirror image; strips S D S per half (the
#     drain in the middle: one drain strip per half). MP0 is the diode: its drain joins the plate.
#     Upper n-tap strip; Metal1 bars at the well's sides join the two n-tap strips.
#   S1 substrate tie strip (VSS)
#   MF1 (left) | MN1 (flipped) under MN0 (normal), their IB pads facing one Metal1 plate | MF2
#     MF1/MF2: the kit generator's own n+ guard ring (guard 1) is the follower's n-well tie;
#     source (outer end) to the ring (bulk = source), drain (inner end) out on Metal2 over the
#     ring to a Metal1 bar between S1 and S2 (VSS). Gate: INP / INN from the top edge on Metal2.
#   S2 substrate tie strip (VSS pin)
# Nets: OUTP = MP1's two drain strips (via2 + a Metal3 link) -> Metal3 riser at x = -21.6 up to
# MF1's source stack, and a Metal3 track at y = 0 out to the west edge (OUTP pin); OUTN the
# mirror image. IB: one Metal2 line across the cell at the IB plate's height, pin at the west
# edge (the bias comes in from the west in the core); it runs on to the east edge so that it
# crosses the OUTN riser exactly as it crosses the OUTP riser (both outputs see the same
# crossing). PB: MN1's drain on Metal2 down at x = 4.5 (in the gap between MP1b and MP2b) to
# the plate. Pins: INP / INN top edge (Metal2, under the VCO's outputs in the core), IB west
# edge (Metal2), OUTP west / OUTN east edge (Metal3), VDD on the lower n-tap strip, VSS on S2
# (Metal1). Cell 46.0 x 17.32 um (x -23.0 .. 23.0, y -2.72 .. 14.6).

source [file join [file dirname [file normalize [info script]]] lib route.tcl]

namespace eval vco_buffer {
    variable geom [dict create]
}

proc vco_buffer::draw {} {
    variable geom

    # ---------------- kit cells (all before the top cell is opened) ----------------
    set P2 [lay::kitcell sg13_hv_pmos w 2 l 8 nf 2 topc 0 botc 1]   ;# MP1/MP2 halves: 2 x 2 um, L 8
    set P1 [lay::kitcell sg13_hv_pmos w 2 l 8 nf 1 topc 0 botc 1]   ;# MP0: W 2 L 8
    set N1 [lay::kitcell sg13_hv_nmos w 2 l 8 nf 1 topc 0 botc 1]   ;# MN0, MN1: W 2 L 8
    # followers: W 0.3 L 10 in the generator's guard ring; gate contacts at both ends (with
    # topc 0 the generator pulls its n+ ring in too close to the gate: pSD.i1, as in the VCO)
    set PF [lay::kitcell sg13_hv_pmos w 0.3 l 10 nf 1 topc 1 botc 1 guard 1]

    cellname create vco_buffer
    load vco_buffer
    units microns

    # ---------------- placement numbers ----------------
    set xE 23.0                 ;# cell half width (pins)
    set xP 13.37                ;# MP1/MP2 halves: activ 8.53 each side, 0.5 from MP0's activ
    set yA 0.0                  ;# pmos row a (flipped)
    set yB 3.3                  ;# pmos row b (normal): 0.95 of ThickGateOx gap, pads on one plate
    set yM1 8.75                ;# MN1 (flipped): ThickGateOx 0.485 over S1's tie activ
    set yM0 [expr {$yM1 + 3.3}] ;# MN0 (normal)
    set xF 15.31                ;# |x| of MF1/MF2: source (outer end) at 20.5
    set yF 11.8                 ;# MF: ring activ 10.91 .. 12.69, n-well 10.29 .. 13.31
    set yIB 10.4                ;# IB line: on the IB plate, 0.23 clear of both rows' Metal2 pads
    set xR 21.6                 ;# |x| of the OUTP/OUTN Metal3 risers and MF source stacks
    set xD 8.4                  ;# |x| of the MF drain Metal1 bars (S1 .. S2)
    set xI 18.5                 ;# |x| of the INP/INN Metal2 drops
    set xPB 4.5                 ;# PB Metal2 drop
    set ytop 14.6               ;# top edge (INP/INN pins)

    # ---------------- devices ----------------
    # strips: MP1a/MP1b -21.75 S, -13.37 D, -4.99 S; MP0 -4.19 S, 4.19 D; mirror images right
    lay::place $P2 MP1a [expr {-$xP}] $yA v
    lay::place $P1 MP0 0 $yA v
    lay::place $P2 MP2a $xP $yA 180
    lay::place $P2 MP1b [expr {-$xP}] $yB
    lay::place $P2 MP2b $xP $yB h
    # MN1/MN0: strips -4.19 S (VSS), 4.19 D (PB resp. IB)
    lay::place $N1 MN1 0 $yM1 v
    lay::place $N1 MN0 0 $yM0
    lay::place $PF MF1 [expr {-$xF}] $yF
    lay::place $PF MF2 $xF $yF h

    # ---------------- VDD well, n-tap strips, row sources ----------------
    lay::rect nwell -22.6 -2.72 22.6 6.02
    lay::ntap -21.9 -2.22 21.9 -1.92
    lay::ntap -21.9 5.22 21.9 5.52
    # the two n-tap strips joined by Metal1 bars at the well's sides (0.25 outside the strips)
    foreach sx {-1 1} {
        lay::rect m1 [expr {$sx * 21.9}] -2.29 [expr {$sx * 22.45}] -1.85
        lay::rect m1 [expr {$sx * 21.9}] 5.15 [expr {$sx * 22.45}] 5.59
        lay::vwire m1 [expr {$sx * 22.3}] -2.29 5.59 0.3
    }
    # row a sources down to the lower strip, row b sources up to the upper strip
    foreach x {-21.75 -4.99 -4.19 4.99 21.75} {
        lay::rect m1 [expr {$x - 0.15}] -1.92 [expr {$x + 0.15}] [expr {$yA - 1.0}]
    }
    foreach x {-21.75 -4.99 4.99 21.75} {
        lay::rect m1 [expr {$x - 0.15}] [expr {$yB + 1.0}] [expr {$x + 0.15}] 5.2
    }
    # PB plate over both pad rows, 0.185 from the strip ends of both rows
    set pb1 [expr {$yA + 1.02}]
    set pb2 [expr {$yB - 1.02}]
    lay::rect m1 -21.5 $pb1 21.5 $pb2
    # MP0 is the diode: its drain strip (4.19) up onto the plate
    lay::rect m1 4.04 [expr {$yA + 0.8}] 4.34 $pb1

    # ---------------- substrate ties ----------------
    lay::ptap -22.3 6.67 22.3 6.83            ;# S1: 0.58 above the VDD well
    lay::ptap -22.3 13.97 22.3 14.13          ;# S2 (VSS pin): 0.59 above the MF wells

    # ---------------- bias column: MN1 / MN0 ----------------
    set ib1 [expr {$yM1 + 1.02}]
    set ib2 [expr {$yM0 - 1.02}]
    lay::rect m1 -3.94 $ib1 4.34 $ib2         ;# IB plate (both rows' pads)
    lay::rect m1 4.04 [expr {$ib2 - 0.03}] 4.34 [expr {$yM0 - 0.8}]   ;# MN0 diode: drain -> plate
    lay::rect m1 -4.34 6.85 -4.04 [expr {$yM1 - 0.95}]                ;# MN1 source -> S1
    lay::rect m1 -4.34 [expr {$yM0 + 0.95}] -4.04 13.95               ;# MN0 source -> S2
    # PB: MN1's drain strip (Metal2) -> jog east -> down to the pmos plate
    lay::rect m2 4.09 [expr {$yM1 - 1.15}] [expr {$xPB + 0.15}] [expr {$yM1 - 0.7}]
    lay::vwire m2 $xPB [expr {$pb1 + 0.48}] [expr {$yM1 - 0.7}] 0.3
    lay::via via1 $xPB [expr {$pb1 + 0.63}]
    # IB line across the cell (pin at the west edge), via onto the plate
    lay::hwire m2 -$xE $xE $yIB 0.3
    lay::via via1 -3.0 $yIB

    # ---------------- outputs and followers (left drawn with sx = -1, right mirrored) ----------
    foreach sx {-1 1} {
        set xd [expr {$sx * $xP}]                 ;# the two drain strips of MP1 (MP2)
        set xr [expr {$sx * $xR}]
        # drains: via2 on each strip, a Metal3 link between them, a track out to the edge
        lay::via via2 $xd $yA
        lay::via via2 $xd [expr {$yB + 0.2}]
        lay::vwire m3 $xd [expr {$yA - 0.15}] [expr {$yB + 0.35}] 0.3
        lay::hwire m3 [expr {$sx * $xE}] [expr {$xd - $sx * 0.15}] $yA 0.3
        # riser to the follower's source stack
        lay::vwire m3 $xr [expr {$yA - 0.15}] [expr {$yF + 0.2}] 0.3
        # follower: source pad (outer end, x = 20.5) to the ring (bulk = source), ring out to
        # the stack; the source pad's Metal2 widened out to the stack (Metal2 area)
        set xc [expr {$sx * $xF}]
        set xs [expr {$xc + $sx * 5.19}]
        lay::rect m1 [expr {$xc + $sx * 5.67}] [expr {$yF - 0.105}] [expr {$xs - $sx * 0.15}] [expr {$yF + 0.105}]
        lay::rect m1 [expr {$xc + $sx * 5.7}] [expr {$yF - 0.2}] [expr {$xr + $sx * 0.2}] [expr {$yF + 0.2}]
        lay::rect m2 [expr {$xr + $sx * 0.2}] [expr {$yF - 0.145}] [expr {$xs - $sx * 0.1}] [expr {$yF + 0.145}]
        lay::stack $xr $yF 1 3
        # drain pad (inner end, 10.12): its Metal1 widened for area (0.18 off the ring and the
        # gate straps), Metal2 out over the ring to a via onto the VSS bar
        set xdn [expr {$xc - $sx * 5.19}]
        lay::rect m1 [expr {$xdn + $sx * 0.15}] [expr {$yF - 0.115}] [expr {$xdn - $sx * 0.25}] [expr {$yF + 0.115}]
        set xb [expr {$sx * $xD}]
        lay::rect m2 [expr {$xdn + $sx * 0.1}] [expr {$yF - 0.145}] [expr {$xb - $sx * 0.15}] [expr {$yF + 0.145}]
        lay::via via1 $xb $yF
        lay::vwire m1 $xb 6.6 14.2 0.3
        # gate: Metal2 from the top edge down onto the upper gate strap
        lay::vwire m2 [expr {$sx * $xI}] [expr {$yF + 0.3}] $ytop 0.3
    }

    # ---------------- pins, in subckt order ----------------
    lay::pin VDD m1 -0.5 -2.29 0.5 -1.85
    lay::pin VSS m1 -0.5 13.9 0.5 14.2
    lay::pin IB  m2 -$xE [expr {$yIB - 0.15}] [expr {-$xE + 0.4}] [expr {$yIB + 0.15}]
    lay::pin INP m2 [expr {-$xI - 0.15}] [expr {$ytop - 0.4}] [expr {-$xI + 0.15}] $ytop
    lay::pin INN m2 [expr {$xI - 0.15}] [expr {$ytop - 0.4}] [expr {$xI + 0.15}] $ytop
    lay::pin OUTP m3 -$xE [expr {$yA - 0.15}] [expr {-$xE + 0.4}] [expr {$yA + 0.15}]
    lay::pin OUTN m3 [expr {$xE - 0.4}] [expr {$yA - 0.15}] $xE [expr {$yA + 0.15}]

    # coordinates for the core and for fault scripts
    set geom [dict create half_width $xE top $ytop bottom -2.72 out_y $yA ib_y $yIB in_x $xI \
        riser_x $xR vdd_y -2.07 vdd_tap2_y 5.37 vss_y 14.05 s1_y 6.75 yF $yF xF $xF]
    select top cell
    lay::setbox 0 0 0 0
}

vco_buffer::draw
