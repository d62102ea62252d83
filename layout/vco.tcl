# vco -- Magic Tcl layout of the source-coupled multivibrator VCO.
# Schematic: cells/vco/vco.spice (pins VDD VSS ICTL OUTP OUTN; 15 hv MOS + cap_cmim XCT).
# Run inside Magic with the kit rcfile (flow/layout.tcl does that). Leaves the cell
# "vco" loaded and its key coordinates in ::vco::geom, so fault scripts need not
# hard-code numbers.
#
# Floorplan (um; origin = centre of the timing capacitor; mirror-symmetric about x = 0,
# side 1 of the schematic on the left (x < 0), side 2 on the right):
#   top        VDD n-well: n-tap strip (VDD pin), row P1 = MI1 | MI2 (nf 2, l 8), row P2
#              (flipped, gates up) = MI4 | MP0 | MI3. The PB gate straps of both rows face
#              each other and are joined by one Metal1 plate (PB).
#   channel    OUTP / OUTN cross-coupling tracks (Metal3), both spanning the cell.
#   middle     XCT (12 x 12 um MIM; top plate TopMetal1 = S1, bottom plate Metal5 = S2) in a
#              closed p+ substrate guard ring tied to VSS (ring 2.6 um from the MIM edge).
#              Left column: MS1 over MF1 (each in its own n-well with the kit's n+ guard ring,
#              tied to its source S1 / OUTP) and the clamp MC1; right column mirrored (MS2, MF2,
#              MC2). MS and MF have gate contacts at both ends; the upper one of MS rises on
#              Metal2 to the cross-coupling track, the lower one of MF drops to the D riser.
#   bottom     VSS tie strip, row N1 = MD1 | MN1 | MD2 (MD W 1 L 8 at x = -/+13.18, drains
#              outermost at -/+17.37; MN1 W 2 L 16 centred, 0.5 um higher so all three gate
#              straps line up), row N2 (flipped, gates up) = MN0 (nf 2 x W 2, L 16, centred,
#              drains at -/+16.38), their ICTL gate straps joined by one Metal1 plate, VSS tie
#              strip (VSS pin). The mid and bottom VSS strips are joined by one Metal3 wire at
#              x = 0 (via MN0's source). Cell 35.86 x 35.87 um (y -17.47 .. 18.4).
#   Device S/D strips are Metal1+Metal2 (kit generator); nets run on Metal3 tracks (horizontal)
#   and Metal4 risers (vertical). S1 / S2 risers at x = -/+10 land on the plate tabs
#   (TopMetal1 tab west through TopVia1, Metal5 tab east). PB rises at the west edge.

source [file join [file dirname [file normalize [info script]]] lib route.tcl]

namespace eval vco {
    variable geom [dict create]
}

# Kit MOS with the gate contacts on one side (topc 0 botc 1); Magic's w is per finger.
proc vco::mos {type wf l nf {guard 0}} {
    # guard-ring devices get gate contacts at both ends: with topc 0 the generator pulls
    # its n+ ring in to 0.22 um beyond the gate end and pSD.i / pSD.i1 (0.3 / 0.4) fail
    set topc [expr {$guard ? 1 : 0}]
    return [lay::kitcell sg13_hv_$type w $wf l $l nf $nf topc $topc botc 1 guard $guard]
}

# Orientation for a device on side sx (-1 left, +1 right) that is flipped upside down
# (fy = -1) or not; the right side is the mirror image of the left.
proc vco::orient {mirror fy} {
    if {$mirror && $fy < 0} { return 180 }
    if {$mirror} { return h }
    if {$fy < 0} { return v }
    return {}
}

proc vco::draw {} {
    variable geom

    # ---------------- kit cells ----------------
    set P8a [mos pmos 2 8 1]          ;# MP0, MI3, MI4: W 2 L 8
    set P8b [mos pmos 2 8 2]          ;# MI1, MI2: W 4 = 2 x 2, L 8
    set PS  [mos pmos 4 1 1 1]        ;# MS1, MS2: W 4 L 1, own guard ring / n-well
    set PF  [mos pmos 1 0.5 1 1]      ;# MF1, MF2: W 1 L 0.5, own guard ring / n-well
    set N8a [mos nmos 1 8 1]          ;# MD1, MD2: W 1 L 8
    set N16a [mos nmos 2 16 1]        ;# MN1: W 2 L 16
    set N16b [mos nmos 2 16 2]        ;# MN0: W 4 = 2 x 2, L 16
    set NC  [mos nmos 4 1 1]          ;# MC1, MC2: W 4 L 1
    set CAP [lay::kitcell cap_cmim w 12 l 12] ;# XCT

    cellname create vco
    load vco
    units microns

    # ---------------- placement numbers ----------------
    # rows (device centre lines)
    set yP1 15.75                 ;# P1: strips y-0.835..y+1.025, gate strap below
    set yP2 12.45                 ;# P2 flipped: strap above, 0.95 um of ThickGateOx gap to P1
    set yN1 -12.4                 ;# N1 (MD1/MD2, W 1): gate strap below; MN1 (W 2) sits 0.5
    set yMN1 [expr {$yN1 + 0.5}]  ;#   higher so that all three straps line up
    set yN2 -15.2                 ;# N2 flipped (W 2): strap above
    # middle block
    set ys 5.35                   ;# MS1/MS2: n-well 1.99..8.71, 2.0 below the VDD well
    set yf -1.87                  ;# MF1/MF2: n-well -3.73..-0.01, 2.0 below the MS wells
    set yc -1.87                  ;# MC1/MC2
    set xs 12.9                   ;# |x| of MS
    set xf 12.93                  ;# |x| of MF: its source strip at |x| 13.37, under the MI4/MI3 drain
    set xc 16.3                   ;# |x| of MC
    # guard ring: p+ tie 0.44 wide, inner edge 2.6 um from the MIM edge (MIM half side 6)
    set mim 6.0
    set ring_gap 2.6
    set ri [expr {$mim + $ring_gap}]          ;# inner edge |x|, |y| = 8.6
    set ro [expr {$ri + 0.44}]                ;# outer edge = 9.04
    # tracks and risers
    set yOUTP 9.55                ;# M3 cross-coupling tracks in the channel under the VDD well
    set yOUTN 10.15
    set xS 10.0                   ;# |x| of the S1 / S2 Metal4 risers and plate contacts
    set xD 15.3                   ;# |x| of the D1 / D2 Metal4 risers
    set xO 13.37                  ;# |x| of the OUTP / OUTN Metal4 risers
    set xPB -17.0                 ;# PB Metal4 riser (west)
    set xE 17.93                  ;# cell half width (VDD well edge)
    set ymid_t -9.56              ;# mid VSS tie strip activ -10.0..-9.56
    set ymid [expr {$ymid_t - 0.22}]
    set ybot_t -17.0              ;# bottom VSS tie strip activ -17.44..-17.0
    set ybot [expr {$ybot_t - 0.22}]

    # ---------------- devices ----------------
    # VDD rows. Strip x (D = drain): MI1 -17.16 D, -8.78 S, -0.40 D; MI4 -13.37 D, -4.99 S;
    # MP0 -4.19 D, 4.19 S; mirror images on the right.
    lay::place $P8b MI1 -8.78 $yP1
    lay::place $P8b MI2  8.78 $yP1 h
    lay::place $P8a MI4 -9.18 $yP2 v
    lay::place $P8a MP0  0.0  $yP2 v
    lay::place $P8a MI3  9.18 $yP2 180
    # bottom rows: MD1 -17.37 D, -8.99 S; MN1 -8.19 D, 8.19 S; MN0 -16.38 D, 0 S, 16.38 D
    lay::place $N8a MD1 -13.18 $yN1
    lay::place $N16a MN1  0.0  $yMN1
    lay::place $N8a MD2  13.18 $yN1 h
    lay::place $N16b MN0  0.0  $yN2 v
    # middle: left side as drawn, right side mirrored
    foreach {sx n mir} {-1 1 0 1 2 1} {
        lay::place $PS MS$n [expr {$sx * $xs}] $ys [orient $mir -1]
        lay::place $PF MF$n [expr {$sx * $xf}] $yf [orient [expr {!$mir}] 1]
        lay::place $NC MC$n [expr {$sx * $xc}] $yc [orient $mir 1]
    }
    lay::place $CAP XCT 0 0

    # ---------------- VDD well, tie and rows P1/P2 ----------------
    set ytap1 [expr {$yP1 + 1.92}]            ;# n-tap activ yP1+1.85 .. +2.29
    set ytap2 [expr {$yP1 + 2.22}]
    lay::rect nwell -$xE [expr {$yP2 - 1.715}] $xE [expr {$ytap2 + 0.07 + 0.36}]
    lay::ntap -17.24 $ytap1 17.24 $ytap2
    # P1 sources (VDD) straight up to the tie
    foreach x {-8.78 8.78} {
        lay::rect m1 [expr {$x - 0.15}] [expr {$yP1 + 1.0}] [expr {$x + 0.15}] $ytap1
    }
    # PB plate: the P1 straps (below P1) and the flipped P2 straps (above P2) in one Metal1
    # plate; 0.185 from the S/D strip ends of both rows
    set pb_y1 [expr {$yP2 + 1.02}]
    set pb_y2 [expr {$yP1 - 1.02}]
    lay::rect m1 [expr {$xPB - 0.2}] $pb_y1 16.91 $pb_y2
    # MP0 is the diode: its drain strip (-4.19) joins the plate
    lay::rect m1 -4.34 [expr {$yP2 + 0.8}] -4.04 $pb_y1
    # P1 tracks: S1 / S2 at yP1-0.6, VDD at yP1+0.8
    set tS [expr {$yP1 - 0.6}]
    set tV1 [expr {$yP1 + 0.8}]
    foreach sx {-1 1} {
        foreach x {17.16 0.40} { lay::via via2 [expr {$sx * $x}] $tS }
        lay::via via3 [expr {$sx * $xS}] $tS
        lay::hwire m3 [expr {$sx * 17.31}] [expr {$sx * 0.25}] $tS 0.3
        lay::via via2 [expr {$sx * 8.78}] $tV1
        lay::via via3 [expr {$sx * 4.59}] $tV1
    }
    lay::hwire m3 -8.93 8.93 $tV1 0.3
    # P2 VDD track and the two VDD risers up to P1
    set tV2 [expr {$yP2 + 0.3}]
    foreach x {-4.99 4.19 4.99} { lay::via via2 $x $tV2 }
    foreach sx {-1 1} {
        lay::via via3 [expr {$sx * 4.59}] $tV2
        lay::vwire m4 [expr {$sx * 4.59}] [expr {$tV2 - 0.15}] [expr {$tV1 + 0.15}] 0.3
    }
    lay::hwire m3 -5.14 5.14 $tV2 0.3

    # ---------------- timing capacitor, plate contacts, guard ring ----------------
    # S1 = top plate (TopMetal1): a 1.64 um tab west to a TopVia1 on a Metal5 pad, Via4 down
    # to the S1 riser. S2 = bottom plate (Metal5): a 1 um tab east, Via4 down to the S2 riser.
    set xs1 [expr {-$xS}]
    lay::rect m6 [expr {$xs1 - 0.82}] -0.82 -5.0 0.82
    lay::rect m5 [expr {$xs1 - 0.4}] -0.4 [expr {$xs1 + 0.4}] 0.4
    lay::rect via5 [expr {$xs1 - 0.31}] -0.31 [expr {$xs1 + 0.31}] 0.31
    lay::stack $xs1 0 4 5
    lay::rect m5 6.0 -0.5 [expr {$xS + 0.4}] 0.5
    lay::stack $xS 0 4 5
    # closed p+ ring (Activ + pSD + Cont + Metal1), no n-well: four overlapping strips
    set c1 [expr {$ri + 0.07}]
    set c2 [expr {$ro - 0.07}]
    lay::ptap -$c2 -$c2 $c2 -$c1
    lay::ptap -$c2 $c1 $c2 $c2
    lay::ptap -$c2 -$c2 -$c1 $c2
    lay::ptap $c1 -$c2 $c2 $c2

    # ---------------- S1 / S2 risers ----------------
    foreach sx {-1 1} {
        lay::vwire m4 [expr {$sx * $xS}] -0.2 [expr {$tS + 0.15}] 0.3
    }

    # ---------------- side columns (left drawn with sx = -1, right mirrored) ----------------
    foreach sx {-1 1} {
        set x_ms [expr {$sx * $xs}]
        set x_mf [expr {$sx * $xf}]
        set x_mc [expr {$sx * $xc}]
        set x_d [expr {$sx * $xD}]
        set x_o [expr {$sx * $xO}]
        set x_s [expr {$sx * $xS}]
        # MS: drain strip on the outer side, source strip on the cap side
        set msD [expr {$x_ms + $sx * 0.69}]
        set msS [expr {$x_ms - $sx * 0.69}]
        # source -> own guard ring (bulk = source)
        lay::rect m1 $msS [expr {$ys - 0.3}] [expr {$x_ms - $sx * 1.2}] [expr {$ys + 0.1}]
        lay::via via2 $msS $ys
        lay::hwire m3 $msS $x_s $ys 0.3
        lay::via via3 $x_s $ys
        lay::via via2 $msD $ys
        lay::hwire m3 $msD $x_d $ys 0.3
        lay::via via3 $x_d $ys
        # MS gate (upper contact row) up on Metal2 to the other side's output track
        set ytrk [expr {$sx < 0 ? $yOUTN : $yOUTP}]
        lay::vwire m2 $x_ms [expr {$ys + 2.1}] [expr {$ytrk + 0.15}] 0.28
        lay::via via2 $x_ms $ytrk
        # MF: source outer (x_o), drain inner
        set mfS [expr {$x_mf + $sx * 0.44}]
        set mfD [expr {$x_mf - $sx * 0.44}]
        lay::rect m1 [expr {$mfS - $sx * 0.15}] [expr {$yf - 0.1}] [expr {$x_mf + $sx * 0.95}] [expr {$yf + 0.3}]
        lay::stack $mfS [expr {$yf + 0.1}] 2 4
        # drain (VSS): Metal3 east then down to the mid VSS strip
        set x_v [expr {$x_mf - $sx * 1.03}]
        lay::via via2 $mfD [expr {$yf + 0.1}]
        lay::hwire m3 $mfD $x_v [expr {$yf + 0.1}] 0.3
        lay::vwire m3 $x_v $ymid [expr {$yf + 0.1}] 0.3
        lay::stack $x_v $ymid 1 3
        # gate (D side): Metal2 down below the well, then out to the D riser
        set yg [expr {$yf - 2.3}]
        lay::vwire m2 $x_mf $yg [expr {$yf - 0.6}] 0.28
        # the unused top gate pad alone is under the Metal2 area minimum (M2.d): lengthen it
        lay::vwire m2 $x_mf [expr {$yf + 0.6}] [expr {$yf + 1.15}] 0.28
        lay::hwire m2 $x_mf $x_d $yg 0.3
        lay::stack $x_d $yg 2 4
        # MC: drain outer, source inner; drain-gate diode; drain to the D riser
        set mcD [expr {$x_mc + $sx * 0.69}]
        set mcS [expr {$x_mc - $sx * 0.69}]
        lay::rect m1 [expr {$mcD + $sx * 0.15}] [expr {$yc - 2.45}] [expr {$mcD - $sx * 0.25}] [expr {$yc - 1.835}]
        lay::rect m1 [expr {$x_mc + $sx * 0.44}] [expr {$yc - 2.45}] [expr {$x_mc - $sx * 0.44}] [expr {$yc - 2.02}]
        lay::via via2 $mcD [expr {$yc + 1.5}]
        lay::hwire m3 $mcD $x_d [expr {$yc + 1.5}] 0.3
        lay::via via3 $x_d [expr {$yc + 1.5}]
        # MC source (VSS): Metal1 jog inward, then down to the mid VSS strip
        set x_j [expr {$x_mc - $sx * 1.25}]
        lay::rect m1 [expr {$mcS + $sx * 0.15}] [expr {$yc - 1.835}] [expr {$x_j - $sx * 0.15}] [expr {$yc - 1.535}]
        lay::vwire m1 $x_j $ymid_t [expr {$yc - 1.535}] 0.3
        # outputs: one Metal4 riser from the MF source up to the MI4 / MI3 drain
        set yPd [expr {$yP2 - 0.7}]
        lay::stack $x_o $yPd 2 4
        lay::vwire m4 $x_o [expr {$yf - 0.1}] [expr {$yPd + 0.2}] 0.3
        set ytrk [expr {$sx < 0 ? $yOUTP : $yOUTN}]
        lay::via via3 $x_o $ytrk
        # D riser: MD drain (row N1) up to the MS drain
        set ydn [expr {$yN1 - 0.15}]  ;# via pad 0.21 clear of the gate strap corner (M2.b)
        set mdD [expr {$sx * 17.37}]
        lay::via via2 $mdD $ydn
        lay::hwire m3 $mdD $x_d $ydn 0.3
        lay::via via3 $x_d $ydn
        lay::vwire m4 $x_d [expr {$ydn - 0.15}] [expr {$ys + 0.15}] 0.3
    }
    # cross-coupling tracks; each runs out to its pin at the cell edge
    lay::hwire m3 -$xE [expr {$xs + 0.15}] $yOUTP 0.3
    lay::hwire m3 [expr {-$xs - 0.15}] $xE $yOUTN 0.3

    # ---------------- bottom: VSS strips, N rows, ICTL plate ----------------
    lay::ptap -17.33 [expr {$ymid_t - 0.37}] 17.33 [expr {$ymid_t - 0.07}]
    lay::ptap -17.33 [expr {$ybot_t - 0.37}] 17.33 [expr {$ybot_t - 0.07}]
    # guard ring to the mid strip
    foreach x {-3.0 3.0} { lay::vwire m1 $x $ymid_t [expr {-$ro + 0.01}] 0.3 }
    # N1 sources (VSS) up to the mid strip; MN0 source down to the bottom strip
    foreach x {-8.99 8.19 8.99} {
        lay::rect m1 [expr {$x - 0.15}] [expr {$yN1 + 0.5}] [expr {$x + 0.15}] [expr {$ymid_t - 0.44}]
    }
    lay::rect m1 -0.15 [expr {$ybot_t}] 0.15 [expr {$yN2 - 1.0}]
    # mid strip joined to MN0's source (and so to the bottom strip) by one Metal3 wire at
    # x = 0 over the MN1 gate and the ICTL plate (the MD drain strips now sit at the edges)
    set yS0 [expr {$yN2 - 0.3}]
    lay::stack 0 $ymid 1 3
    lay::vwire m3 0 $yS0 $ymid 0.3
    lay::via via2 0 $yS0
    # ICTL plate: the N1 straps (below N1) and the flipped N2 straps (above N2)
    set ic_y1 [expr {$yN2 + 1.02}]
    set ic_y2 [expr {$yN1 - 0.52}]
    lay::rect m1 -$xE $ic_y1 16.53 $ic_y2
    # MN0 is the diode: both drain strips join the plate
    foreach x {-16.38 16.38} {
        lay::rect m1 [expr {$x - 0.15}] [expr {$yN2 + 0.8}] [expr {$x + 0.15}] $ic_y1
    }
    # PB: MN1 drain -> Metal3 west -> Metal4 riser -> the PB plate between P1 and P2
    set tPB [expr {$yN1 + 0.42}]
    lay::via via2 -8.19 $tPB
    lay::hwire m3 [expr {$xPB - 0.15}] -8.04 $tPB 0.3
    lay::via via3 $xPB $tPB
    set ypb [expr {$pb_y1 + 0.38}]   ;# pads 0.43 below the P1 Metal2 gate straps
    lay::vwire m4 $xPB [expr {$tPB - 0.15}] [expr {$ypb + 0.2}] 0.3
    lay::stack $xPB $ypb 1 4

    # ---------------- pins, in subckt order ----------------
    lay::pin VDD  m1 -0.5 [expr {$ytap1 - 0.07}] 0.5 [expr {$ytap2 + 0.07}]
    lay::pin VSS  m1 -0.5 [expr {$ybot_t - 0.44}] 0.5 $ybot_t
    lay::pin ICTL m1 -$xE $ic_y1 [expr {-$xE + 0.4}] $ic_y2
    lay::pin OUTP m3 -$xE [expr {$yOUTP - 0.15}] [expr {-$xE + 0.4}] [expr {$yOUTP + 0.15}]
    lay::pin OUTN m3 [expr {$xE - 0.4}] [expr {$yOUTN - 0.15}] $xE [expr {$yOUTN + 0.15}]

    # coordinates for fault scripts and checks: the guard ring (tie activ) spans
    # ring_in..ring_out on each side around the MIM square of half side mim_half
    set geom [dict create mim_half $mim ring_in $ri ring_out $ro ring_gap $ring_gap \
        s_riser_x $xS d_riser_x $xD out_riser_x $xO pb_x $xPB \
        outp_y $yOUTP outn_y $yOUTN half_width $xE \
        top [expr {$ytap2 + 0.43}] bottom [expr {$ybot_t - 0.44}] \
        yP1 $yP1 yP2 $yP2 yN1 $yN1 yMN1 $yMN1 yN2 $yN2]

    select top cell
    lay::setbox 0 0 0 0
}

vco::draw
