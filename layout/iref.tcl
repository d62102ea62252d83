# iref -- Magic Tcl layout of the self-biased weak-inversion beta-multiplier current reference.
# Schematic: cells/iref/iref.spice (pins VDD VSS T0 T1 T2 T3 ILO IHI IPD IVB; MN1/MN2 K = 8 pair,
# MN2's cascode MC2 (drain N2, source D2 = MN2's drain) with its bias leg MPB (pmos, drain VB)
# and diode stack MB1 (VB -> VX) / MB2 (VX -> VSS), pmos mirror MP1/MP2 and outputs
# MLO/MHI/MPD/MVB, 27 rppd strips with 4 nmos trim switches, start-up XCK/XMS1/XMSD; 24 devices).
# Run inside Magic with the kit rcfile (flow/layout.tcl does that).
# Leaves the cell "iref" loaded and its key coordinates in ::iref::geom.
#
# Floorplan (um; origin = centre of the resistor array):
#   top      pmos block in one VDD n-well: seven rows of one kit cell each (W 2 L 8 per finger,
#            nf 8; r0/r1 nf 9, one strip longer east, the well and lower n-tap stepped out under
#            them; 58 fingers = MP1 8 + MP2 8 + MLO 1 + MHI 7 + MPD 32 + MVB 2), n-tap strips
#            above and below (VDD pin on the top one). Rows r0/r1, r2/r3, r4/r5 pair up with their
#            gate pads facing one Metal1 plate (N2); r6 has its own strap. Drain strips
#            (2 fingers each, 1 at a row end), P = MPD, H = MHI, A = MP1 (drain N2),
#            B = MP2 (drain N1), L = MLO, V = MVB (drain IVB):
#              r6  P P P P        r5  P P P P        r4  P H H P
#              r3  A B B A        r2  B A A B        (MP1/MP2 common centroid, middle rows)
#              r1  L P H P P  (L single, west end)     r0  V P P P H  (H single, east end)
#            (MVB next to MLO at the west end of the r0/r1 pair)
#            Every finger of the rows is used, so MPB (one W 2 L 8 finger) stands upright in a
#            west bay of the same n-well (x -38.85..-35, beside r0/r1): gate pad on the r0/r1
#            N2 plate, source bar on the lower n-tap strip, drain bar on the VB riser.
#   middle   K-ratio row: MN2a (nf 4) | MN1 | MN2b (nf 4), W 16 L 4 per finger (B B B B A B B B B),
#            MN1 at x = 0 and the MN2 halves at x = -/+11.75: both centroids at (0, yN = 23).
#            Room for end dummies at -/+23.5 (off: see iref::dummies). The MN2 drains are net
#            D2 (own Metal3 track 0.6 above the N2 track) and end on the cascode's source.
#            West of it, past the dummy room: the cascode MC2 (W 16 L 2) in line with the row
#            at x = -27.5 (drain on the N2 track, source on the D2 track) and the bias column at
#            x = -34: MB1 over MB2 (W 2 L 8, flipped: gate pads on top, diodes by Metal1), the
#            VX link down their east strips, MB2's source on a substrate tie strip joined to the
#            resistor guard ring. VB: a Metal2 riser at the west edge from MPB's drain down to
#            MB1's drain and, under the column, to MC2's gate pad.
#            East of the row the start-up: MS1, MSD and the 6x6 MIM (top plate = VDD by a
#            TopMetal1 tab to the lower n-tap strip).
#   bottom   27 rppd strips 0.5 x 56 along x (one kit array, own VSS guard ring, p = 0 at the
#            top): segments spread with every segment's centroid on the middle strip p = 13
#            (order in iref::order). Series joins on Metal3 tracks beside the heads
#            (east for odd joins, west for even); the segment nodes A3..A0 on dedicated
#            Metal3 tracks east, then Metal4 links to the switch column MT0..MT3 (gates to
#            the T pins at the east edge). The chain start S2 rises on Metal4 to the MN2
#            sources; the chain end (VSS) is tied to the guard ring.
#   Nets of the upper blocks run on Metal3 tracks over the rows and Metal4 risers at the
#   west edge (N2 N1 VDD IPD IHI IVB); ILO IHI IPD IVB pins at the west edge on Metal3 (IVB by a
#   Metal4 jog from its r0 track, midway between IPD and ILO). Over the K row
#   the tracks are, bottom up: S2, N1, N2 (riser -> MC2's drain -> MS1's drain), D2.

source [file join [file dirname [file normalize [info script]]] lib route.tcl]

namespace eval iref {
    variable geom [dict create]
    # strip segment by position p (0 = top): F fixed, 3/2/1/0 = trim bit
    variable order {F 3 F 2 F 3 F 3 1 F 2 3 F 0 F 3 2 F 1 3 F 3 F 2 F 3 F}
    # end dummies of the K-ratio row: real dummy transistors (all terminals on VSS) are NOT
    # purged by the kit's KLayout LVS (an extra sg13_hv_nmos W 32 L 4 VSS/VSS/VSS), so they stay
    # out; set to 1 to draw them (the row keeps room for them either way)
    variable dummies 0
}

# series chain of strip positions: F top->bottom, then bit 3 back up, bit 2 down, bit 1 up, bit 0
proc iref::chain {} {
    variable order
    set chain {}
    foreach {seg dir} {F 1 3 -1 2 1 1 -1 0 1} {
        set ps [lsearch -all $order $seg]
        if {$dir < 0} { set ps [lreverse $ps] }
        lappend chain {*}$ps
    }
    return $chain
}

# greedy interval colouring: intervals {id lo hi}; returns dict id -> track index
proc iref::colour {ivs} {
    set ivs [lsort -real -index 1 $ivs]
    set ends {}
    set res [dict create]
    foreach iv $ivs {
        lassign $iv id lo hi
        set t -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] < $lo - 0.6} { set t $k; break }
        }
        if {$t < 0} { set t [llength $ends]; lappend ends $hi } else { lset ends $t $hi }
        dict set res $id $t
    }
    return $res
}

proc iref::draw {} {
    variable geom
    variable order
    variable dummies

    # ---------------- kit cells (all before the top cell is opened) ----------------
    set N16a [lay::kitcell sg13_hv_nmos w 16 l 4 nf 1 topc 0 botc 1]
    set N16d [lay::kitcell sg13_hv_nmos w 16 l 4 nf 4 topc 0 botc 1]
    set P8   [lay::kitcell sg13_hv_pmos w 2 l 8 nf 8 topc 0 botc 1]
    set P9   [lay::kitcell sg13_hv_pmos w 2 l 8 nf 9 topc 0 botc 1]
    set NT   [lay::kitcell sg13_hv_nmos w 4 l 1 nf 1 topc 0 botc 1]
    set NS1  [lay::kitcell sg13_hv_nmos w 1 l 1 nf 1 topc 1 botc 0]
    set NSD  [lay::kitcell sg13_hv_nmos w 2 l 1 nf 1 topc 1 botc 0]
    set RP   [lay::kitcell rppd w 0.5 l 56 nx 27]
    set CAP  [lay::kitcell cap_cmim w 6 l 6]
    set NC   [lay::kitcell sg13_hv_nmos w 16 l 2 nf 1 topc 0 botc 1]
    set NB   [lay::kitcell sg13_hv_nmos w 2 l 8 nf 1 topc 0 botc 1]
    set P1   [lay::kitcell sg13_hv_pmos w 2 l 8 nf 1 topc 0 botc 1]

    cellname create iref
    load iref
    units microns

    # =====================================================================================
    # resistor array
    # =====================================================================================
    lay::place $RP XR 0 0 90
    set ys {}
    for {set p 0} {$p < 27} {incr p} { lappend ys [expr {(13 - $p) * 0.98}] }
    # extra Metal1 on every head (CntB.h1)
    foreach y $ys {
        lay::rect m1 28.095 [expr {$y - 0.23}] 28.455 [expr {$y + 0.23}]
        lay::rect m1 -28.455 [expr {$y - 0.23}] -28.095 [expr {$y + 0.23}]
    }
    set chain [chain]
    # joins: k between chain[k] and chain[k+1], east for odd k; nodes by join index
    set anode [dict create 11 A3 19 A2 23 A1 25 A0]
    set ivE {}; set ivW {}
    for {set k 0} {$k < 26} {incr k} {
        set pa [lindex $chain $k]; set pb [lindex $chain [expr {$k + 1}]]
        set ya [lindex $ys $pa]; set yb [lindex $ys $pb]
        set lo [expr {min($ya, $yb)}]; set hi [expr {max($ya, $yb)}]
        if {$k % 2} {
            if {![dict exists $anode $k]} { lappend ivE [list $k $lo $hi] }
        } else {
            lappend ivW [list $k $lo $hi]
        }
    }
    set tE [colour $ivE]
    set tW [colour $ivW]
    set nE [expr {[llength [lsort -unique [dict values $tE]]]}]
    set nW [expr {[llength [lsort -unique [dict values $tW]]]}]
    set xS2 29.6
    set pitch 0.56
    set xE0 30.2
    set xA0 [expr {$xE0 + $nE * $pitch}]
    set xA [dict create]
    foreach n {A3 A2 A1 A0} j {0 1 2 3} { dict set xA $n [expr {$xA0 + $j * $pitch}] }
    set xsw [expr {$xA0 + 3 * $pitch + 2.2}]
    set xpc [expr {$xsw + 1.75}]        ;# switch-column p-tap (psc x)
    set xEdge 41.2
    # switch placement and terminal links: name y Dnet Snet gate-pin
    set sws {MT0 9.0 A0 VSS T0  MT2 3.0 A2 A1 T2  MT1 -3.0 A1 A0 T1  MT3 -9.0 A3 A2 T3}
    set links {}
    foreach {n y d s t} $sws {
        lappend links $d [expr {$y + 1.2}] [expr {$xsw - 0.69}]
        if {$s ne "VSS"} { lappend links $s [expr {$y - 0.8}] [expr {$xsw + 0.69}] }
    }
    # A-node spans (strips + links)
    set aspan [dict create]
    for {set k 0} {$k < 26} {incr k} {
        if {![dict exists $anode $k]} continue
        set n [dict get $anode $k]
        foreach p [list [lindex $chain $k] [lindex $chain [expr {$k + 1}]]] { dict lappend aspan $n [lindex $ys $p] }
    }
    foreach {n y x} $links { dict lappend aspan $n $y }
    # stub + via2 at a head, side e/w, to track x
    proc ::iref::stub {side y x} {
        if {$side eq "e"} {
            lay::rect m2 28.055 [expr {$y - 0.18}] [expr {$x + 0.15}] [expr {$y + 0.18}]
        } else {
            lay::rect m2 [expr {$x - 0.15}] [expr {$y - 0.18}] -28.055 [expr {$y + 0.18}]
        }
        lay::via via2 $x $y
    }
    for {set k 0} {$k < 26} {incr k} {
        set pa [lindex $chain $k]; set pb [lindex $chain [expr {$k + 1}]]
        set ya [lindex $ys $pa]; set yb [lindex $ys $pb]
        if {$k % 2} {
            if {[dict exists $anode $k]} {
                set x [dict get $xA [dict get $anode $k]]
            } else {
                set x [expr {$xE0 + [dict get $tE $k] * $pitch}]
                lay::vwire m3 $x [expr {min($ya, $yb) - 0.15}] [expr {max($ya, $yb) + 0.15}] 0.3
            }
            stub e $ya $x; stub e $yb $x
        } else {
            set x [expr {-29.6 - [dict get $tW $k] * $pitch}]
            lay::vwire m3 $x [expr {min($ya, $yb) - 0.15}] [expr {max($ya, $yb) + 0.15}] 0.3
            stub w $ya $x; stub w $yb $x
        }
    }
    dict for {n yl} $aspan {
        set yl [lsort -real $yl]
        lay::vwire m3 [dict get $xA $n] [expr {[lindex $yl 0] - 0.15}] [expr {[lindex $yl end] + 0.15}] 0.3
    }
    # chain start S2: east head of chain[0] -> Metal4 riser at xS2
    set yS2r [lindex $ys [lindex $chain 0]]
    stub e $yS2r $xS2
    lay::stack $xS2 $yS2r 2 4
    # chain end VSS: west head of the last strip to the guard ring (Metal1), Metal2 pad enlarged
    set yend [lindex $ys [lindex $chain end]]
    lay::rect m1 -28.95 [expr {$yend - 0.15}] -28.4 [expr {$yend + 0.15}]
    lay::rect m2 -28.9 [expr {$yend - 0.18}] -28.055 [expr {$yend + 0.18}]

    # ---------------- trim switches ----------------
    foreach {n y d s t} $sws {
        lay::place $NT X$n $xsw $y
        # gate: Metal2 down from the pad, then east to the T pin
        lay::rect m2 [expr {$xsw - 0.15}] [expr {$y - 2.9}] [expr {$xsw + 0.15}] [expr {$y - 2.0}]
        lay::hwire m2 [expr {$xsw - 0.15}] $xEdge [expr {$y - 2.75}] 0.3
        lay::pin $t m2 [expr {$xEdge - 0.4}] [expr {$y - 2.9}] $xEdge [expr {$y - 2.6}]
        if {$s eq "VSS"} {
            lay::rect m1 [expr {$xsw + 0.54}] [expr {$y + 0.8}] [expr {$xpc + 0.1}] [expr {$y + 1.1}]
        }
    }
    foreach {n y x} $links {
        set xa [dict get $xA $n]
        lay::via via3 $xa $y
        lay::hwire m4 [expr {$xa - 0.15}] [expr {$x + 0.15}] $y 0.3
        lay::stack $x $y 2 4
    }
    # switch-column p-tap, up to the start-up tie strip
    set ytie1 14.6
    set ytie2 14.9
    lay::ptap $xpc -13.4 [expr {$xpc + 0.3}] $ytie2

    # =====================================================================================
    # K-ratio row
    # =====================================================================================
    set yN 23.0
    set xm2 11.75
    set xdum 23.5
    lay::place $N16a MN1 0 $yN
    lay::place $N16d MN2a [expr {-$xm2}] $yN
    lay::place $N16d MN2b $xm2 $yN
    if {$dummies} {
        lay::place $N16a MDUMa [expr {-$xdum}] $yN
        lay::place $N16a MDUMb $xdum $yN
    }
    set yN2t [expr {$yN + 7.7}]
    set yN1t [expr {$yN + 7.1}]
    set yS2t [expr {$yN + 6.5}]
    set yD2t [expr {$yN + 8.3}]
    # strips: MN2 halves D S D S D (D = D2), MN1 drain -2.19 (N1), source 2.19 (VSS)
    set n2x {}; set s2x {}
    foreach xc [list [expr {-$xm2}] $xm2] {
        foreach o {-8.76 0 8.76} { lappend n2x [expr {$xc + $o}] }
        foreach o {-4.38 4.38} { lappend s2x [expr {$xc + $o}] }
    }
    # (the strips' Metal2 ends 0.09 below the pad: a 0.3 um wide bridge joins them)
    foreach x $n2x {
        lay::via via2 $x $yD2t
        lay::rect m2 [expr {$x - 0.15}] [expr {$yD2t - 0.4}] [expr {$x + 0.15}] $yD2t
    }
    foreach x $s2x { lay::via via2 $x $yS2t }
    lay::via via2 -2.19 $yN1t
    # N1 gate strap under the row, MN1 drain joins it (diode)
    set sb [expr {$yN - 8.45}]
    set st [expr {$yN - 8.02}]
    lay::rect m1 [expr {-$xm2 - 8.76 + 0.25}] $sb [expr {$xm2 + 8.76 - 0.25}] $st
    lay::rect m1 -2.34 [expr {$st - 0.1}] -2.04 [expr {$yN - 7.8}]
    # MN1 source -> VSS: Metal3 drop to the guard ring's top side
    set yvs [expr {$yN - 6.5}]
    lay::via via2 2.19 $yvs
    lay::vwire m3 2.19 13.65 [expr {$yvs + 0.15}] 0.3
    lay::stack 2.19 13.8 1 3
    # dummies: strips and gate in one Metal1 block down to the guard ring
    if {$dummies} {
        foreach sx {-1 1} {
            set xc [expr {$sx * $xdum}]
            lay::rect m1 [expr {$xc - 2.34}] 13.47 [expr {$xc + 2.34}] [expr {$yN - 7.7}]
        }
    }
    # tracks
    set xN2r -35.5
    set xN1r -36.1
    set xVr  -36.7
    set xPDr -37.3
    set xHIr -37.9
    set xW -38.7
    set xMS1 31.5
    set xMSD 34.6
    set yMS 17.0
    set xN1d 32.6
    lay::hwire m3 [expr {$xN2r - 0.15}] [expr {$xMS1 - 0.69 + 0.15}] $yN2t 0.3
    lay::hwire m3 [expr {$xN1r - 0.15}] [expr {$xN1d + 0.15}] $yN1t 0.3
    lay::hwire m3 [lindex [lsort -real $s2x] 0] [expr {$xS2 + 0.15}] $yS2t 0.3
    lay::via via3 $xS2 $yS2t
    lay::vwire m4 $xS2 [expr {$yS2r - 0.15}] [expr {$yS2t + 0.15}] 0.3

    # =====================================================================================
    # cascode and its bias, west of the K row (clear of the end-dummy room at -23.5):
    # MC2 (D N2, G VB, S D2) in line with the row; the diode stack MB1 (D=G VB, S VX) over
    # MB2 (D=G VX, S VSS), both flipped (gate pad on top), in one column at xB
    # =====================================================================================
    set xC2 -27.5
    lay::place $NC XMC2 $xC2 $yN
    set xC2n [expr {$xC2 - 1.19}]        ;# west strip: drain N2
    set xC2d [expr {$xC2 + 1.19}]        ;# east strip: source D2
    lay::via via2 $xC2n $yN2t
    lay::via via2 $xC2d $yD2t
    lay::rect m2 [expr {$xC2d - 0.15}] [expr {$yD2t - 0.4}] [expr {$xC2d + 0.15}] $yD2t
    # D2: its own track over the row, from MC2's source to the east MN2 drain
    lay::hwire m3 [expr {$xC2d - 0.15}] [expr {[lindex [lsort -real $n2x] end] + 0.15}] $yD2t 0.3
    set xB -34.0
    set yB2 16.0
    set yB1 19.5
    set xBl [expr {$xB - 4.19}]          ;# west strips
    set xBr [expr {$xB + 4.19}]          ;# east strips
    lay::place $NB XMB2 $xB $yB2 v
    lay::place $NB XMB1 $xB $yB1 v
    # VSS: substrate tie strip under the column, joined to the resistor guard ring's corner
    lay::ptap [expr {$xBl - 0.21}] 13.9 -30.0 14.2
    lay::rect m1 -30.07 13.47 -28.91 14.0
    # MB2: source (west strip) down to the tie; drain (east strip) to its gate pad (VX)
    lay::rect m1 [expr {$xBl - 0.15}] 13.9 [expr {$xBl + 0.15}] [expr {$yB2 - 0.9}]
    lay::rect m1 [expr {$xBr - 0.29}] [expr {$yB2 + 0.7}] [expr {$xBr + 0.15}] [expr {$yB2 + 1.23}]
    # MB1: drain (west strip) to its gate pad (VB); source (east strip) down to MB2's drain (VX)
    lay::rect m1 [expr {$xBl - 0.15}] [expr {$yB1 + 0.7}] [expr {$xBl + 0.29}] [expr {$yB1 + 1.23}]
    lay::rect m1 [expr {$xBr - 0.15}] [expr {$yB2 + 0.9}] [expr {$xBr + 0.15}] [expr {$yB1 - 0.9}]
    # VB: Metal2 riser at the west edge (up to MPB's drain in the pmos block), a branch to
    # MB1's drain and a Metal2 run under the column to MC2's gate pad
    set xVB -38.65
    set yVBb 14.3
    lay::hwire m2 [expr {$xVB - 0.15}] [expr {$xBl + 0.1}] [expr {$yB1 - 0.05}] 0.3
    lay::hwire m2 [expr {$xVB - 0.15}] [expr {$xC2 + 0.2}] $yVBb 0.3
    lay::rect m2 [expr {$xC2 - 0.2}] [expr {$yVBb - 0.15}] [expr {$xC2 + 0.2}] [expr {$yN - 8.1}]

    # =====================================================================================
    # start-up: MS1 (D N2, G KICK, S VSS), MSD (D KICK, G N1, S VSS), XCK (VDD, KICK)
    # =====================================================================================
    lay::place $NS1 XMS1 $xMS1 $yMS
    lay::place $NSD XMSD $xMSD $yMS
    lay::ptap 29.8 $ytie1 [expr {$xpc + 0.3}] $ytie2
    # tie strip to the resistor guard ring corner
    lay::rect m1 28.91 13.47 29.9 [expr {$ytie1 + 0.1}]
    # sources down to the tie strip
    foreach x [list [expr {$xMS1 + 0.69}] [expr {$xMSD + 0.69}]] {
        lay::rect m1 [expr {$x - 0.15}] [expr {$ytie2 - 0.1}] [expr {$x + 0.15}] [expr {$yMS - 0.3}]
    }
    # N2: Metal4 drop from the row track to the MS1 drain
    set xd1 [expr {$xMS1 - 0.69}]
    lay::via via3 $xd1 $yN2t
    lay::vwire m4 $xd1 [expr {$yMS - 0.1 - 0.15}] [expr {$yN2t + 0.15}] 0.3
    lay::stack $xd1 [expr {$yMS - 0.1}] 2 4
    # KICK: MS1 gate (top pad) up to a stack, Metal3 east to the MSD drain and the plate tab
    lay::rect m1 [expr {$xMS1 - 0.2}] [expr {$yMS + 0.52}] [expr {$xMS1 + 0.2}] [expr {$yMS + 1.6}]
    set yk [expr {$yMS + 1.4}]
    lay::stack $xMS1 $yk 1 3
    set xdd [expr {$xMSD - 0.69}]
    lay::hwire m3 [expr {$xMS1 - 0.2}] [expr {$xdd + 0.15}] $yk 0.3
    lay::via via2 $xdd $yMS
    set ycap 24.3
    set xcap 37.0
    set ykt [expr {$ycap - 3.6 - 0.5}]
    lay::vwire m3 $xdd [expr {$yMS - 0.15}] [expr {$ykt + 0.2}] 0.3
    lay::stack $xdd $ykt 3 5
    lay::rect m5 [expr {$xdd - 0.2}] $ykt [expr {$xdd + 0.2}] [expr {$ycap - 3.5}]
    # N1: Metal4 from the row track down, east on Metal4 to the MSD gate
    set yg [expr {$yMS + 2.2}]
    lay::via via3 $xN1d $yN1t
    lay::vwire m4 $xN1d [expr {$yg - 0.15}] [expr {$yN1t + 0.15}] 0.3
    lay::hwire m4 [expr {$xN1d - 0.15}] $xMSD $yg 0.3
    lay::stack $xMSD $yg 1 4
    lay::rect m1 [expr {$xMSD - 0.2}] [expr {$yMS + 1.02}] [expr {$xMSD + 0.2}] $yg
    # capacitor
    lay::place $CAP XCK $xcap $ycap

    # =====================================================================================
    # pmos block
    # =====================================================================================
    set r0 35.6
    set rows {}
    foreach off {0 3.3 6.98 10.28 13.96 17.26 20.96} { lappend rows [expr {$r0 + $off}] }
    set flips {1 0 1 0 1 0 0}
    # fingers per row: r0/r1 carry one finger more each (MVB's two), their extra strip east
    # (kit cell shifted by half a pitch so that strips 0..8 stay on the other rows' x)
    set rnf {9 9 8 8 8 8 8}
    # drain strips per row by strip index (the others are sources, VDD)
    set rnets {
        {1 IVB 3 IPD 5 IPD 7 IPD 9 IHI}
        {0 ILO 2 IPD 4 IHI 6 IPD 8 IPD}
        {1 N1 3 N2 5 N2 7 N1}
        {1 N2 3 N1 5 N1 7 N2}
        {1 IPD 3 IHI 5 IHI 7 IPD}
        {1 IPD 3 IPD 5 IPD 7 IPD}
        {1 IPD 3 IPD 5 IPD 7 IPD}
    }
    # Metal3 track slots of each row (slot offsets from the row centre, mirrored in flipped rows)
    set rslots {
        {VDD IPD IHI IVB} {VDD IPD ILO IHI} {VDD N2 N1} {VDD N2 N1} {VDD IPD IHI} {VDD IPD} {VDD IPD}
    }
    set offs {-0.68 -0.17 0.34 0.85}
    set xIVBr -38.5
    set riser [dict create N2 $xN2r N1 $xN1r VDD $xVr IPD $xPDr IHI $xHIr ILO $xW IVB $xIVBr]
    set tracky [dict create]
    for {set r 0} {$r < 7} {incr r} {
        set y [lindex $rows $r]
        set flip [lindex $flips $r]
        set nf [lindex $rnf $r]
        lay::place [expr {$nf == 9 ? $P9 : $P8}] MP_r$r [expr {($nf - 8) * 4.19}] $y [expr {$flip ? "v" : ""}]
        set d [lindex $rnets $r]
        set nets [dict create]
        for {set k 0} {$k <= $nf} {incr k} {
            set n [expr {[dict exists $d $k] ? [dict get $d $k] : "VDD"}]
            dict lappend nets $n [expr {-33.52 + 8.38 * $k}]
        }
        dict for {n xs} $nets {
            set o [lindex $offs [lsearch [lindex $rslots $r] $n]]
            set ty [expr {$y + ($flip ? -$o : $o)}]
            dict set tracky $r $n $ty
            foreach x $xs { lay::via via2 $x $ty }
            set xr [dict get $riser $n]
            if {($n eq "IHI" && $r == 1) || ($n eq "IPD" && $r == 0)} { set xr $xW }
            lay::hwire m3 [expr {$xr - 0.15}] [expr {[lindex $xs end] + 0.15}] $ty 0.3
            if {$xr ne $xW} { lay::via via3 $xr $ty }
        }
    }
    lay::via via3 $xPDr [dict get $tracky 0 IPD]
    lay::via via3 $xHIr [dict get $tracky 1 IHI]
    # gate plates (N2) between the rows of each pair, and a strap under the lone top row
    set plates {}
    foreach r {0 2 4} {
        set y1 [expr {[lindex $rows $r] + 1.02}]
        set y2 [expr {[lindex $rows [expr {$r + 1}]] - 1.02}]
        set xe [expr {33.3 + ([lindex $rnf $r] - 8) * 8.38}]
        lay::rect m1 [expr {$xN2r - 0.2}] $y1 $xe $y2
        set yp [expr {($y1 + $y2) / 2.0}]
        lay::stack $xN2r $yp 1 4
        lappend plates $yp
    }
    set r6 [lindex $rows 6]
    lay::rect m1 [expr {$xN2r - 0.2}] [expr {$r6 - 1.45}] 33.3 [expr {$r6 - 1.02}]
    set yp [expr {$r6 - 1.5}]   ;# below the r6 VDD track (M3.b)
    lay::stack $xN2r $yp 1 4
    lappend plates $yp
    # n-well and n-tap strips
    set tb1 [expr {$r0 - 2.22}]; set tb2 [expr {$r0 - 1.92}]
    set tt1 [expr {$r6 + 1.92}]; set tt2 [expr {$r6 + 2.22}]
    lay::rect nwell -35.0 [expr {$tb1 - 0.07 - 0.36}] 35.0 [expr {$tt2 + 0.07 + 0.36}]
    # east step of the well and the lower n-tap strip under the longer rows r0/r1
    set xe01 [expr {35.0 + 8.38}]
    lay::rect nwell 35.0 [expr {$tb1 - 0.07 - 0.36}] $xe01 \
        [expr {([lindex $rows 1] + [lindex $rows 2]) / 2.0}]
    lay::ntap -34.3 $tb1 [expr {$xe01 - 0.7}] $tb2
    lay::ntap -34.3 $tt1 34.3 $tt2
    set ytb [expr {($tb1 + $tb2) / 2.0}]
    set ytt [expr {($tt1 + $tt2) / 2.0}]
    lay::rect m1 [expr {$xVr - 0.2}] [expr {$tb1 - 0.07}] [expr {$xcap + 0.2}] [expr {$tb2 + 0.07}]
    lay::rect m1 [expr {$xVr - 0.2}] [expr {$tt1 - 0.07}] -34.3 [expr {$tt2 + 0.07}]
    lay::stack $xVr $ytb 1 4
    lay::stack $xVr $ytt 1 4
    # risers
    lay::vwire m4 $xVr [expr {$ytb - 0.2}] [expr {$ytt + 0.2}] 0.3
    lay::vwire m4 $xN2r [expr {$yN2t - 0.15}] [expr {[lindex $plates end] + 0.2}] 0.3
    lay::via via3 $xN2r $yN2t
    lay::vwire m4 $xN1r [expr {$yN1t - 0.15}] [expr {[dict get $tracky 3 N1] + 0.15}] 0.3
    lay::via via3 $xN1r $yN1t
    lay::vwire m4 $xPDr [expr {[dict get $tracky 0 IPD] - 0.15}] [expr {[dict get $tracky 6 IPD] + 0.15}] 0.3
    lay::vwire m4 $xHIr [expr {[dict get $tracky 0 IHI] - 0.15}] [expr {[dict get $tracky 4 IHI] + 0.15}] 0.3
    # IVB: Metal4 riser at the west edge from the r0 track up to its pin, midway between the
    # IPD (r0) and ILO (r1) pins so that every pin box keeps over 1 um from its neighbours
    set yIVB [expr {([dict get $tracky 0 IPD] + [dict get $tracky 1 ILO]) / 2.0}]
    lay::vwire m4 $xIVBr [expr {[dict get $tracky 0 IVB] - 0.15}] [expr {$yIVB + 0.15}] 0.3
    lay::via via3 $xIVBr $yIVB
    lay::hwire m3 [expr {$xW - 0.15}] [expr {$xIVBr + 0.15}] $yIVB 0.3
    # MPB: one W 2 L 8 finger turned upright west of the rows, in a west bay of the VDD well
    # (gate pad east, on the r0/r1 N2 plate; source bar south to the lower n-tap strip;
    # drain bar north, on the VB riser)
    set xPB -37.135
    set yPB 38.64
    lay::place $P1 XMPB $xPB $yPB 270
    lay::rect nwell -38.85 [expr {$tb1 - 0.07 - 0.36}] -35.0 [expr {$yPB + 4.96}]
    set yp0 [lindex $plates 0]
    lay::rect m1 [expr {$xPB + 1.02}] [expr {[lindex $rows 0] + 1.02}] \
        [expr {$xN2r - 0.2}] [expr {[lindex $rows 1] - 1.02}]
    lay::rect m2 [expr {$xPB + 1.2}] [expr {$yp0 - 0.2}] [expr {$xN2r - 0.1}] [expr {$yp0 + 0.2}]
    lay::rect m1 -37.2 [expr {$tb2 - 0.1}] -36.6 [expr {$yPB - 4.19}]
    lay::rect m2 [expr {$xVB - 0.15}] [expr {$yPB + 4.09}] [expr {$xPB - 0.9}] [expr {$yPB + 4.29}]
    lay::vwire m2 $xVB [expr {$yVBb - 0.15}] [expr {$yPB + 4.29}] 0.3
    # cap top plate (TopMetal1) -> tab north -> TopVia1 -> stack down to the lower n-tap strip
    lay::rect m6 [expr {$xcap - 0.82}] [expr {$ycap + 2.0}] [expr {$xcap + 0.82}] [expr {$ytb + 0.82}]
    lay::rect m5 [expr {$xcap - 0.4}] [expr {$ytb - 0.4}] [expr {$xcap + 0.4}] [expr {$ytb + 0.4}]
    lay::rect via5 [expr {$xcap - 0.31}] [expr {$ytb - 0.31}] [expr {$xcap + 0.31}] [expr {$ytb + 0.31}]
    lay::stack $xcap $ytb 1 5

    # ---------------- pins ----------------
    lay::pin VDD m1 -1.0 [expr {$tt1 - 0.07}] 1.0 [expr {$tt2 + 0.07}]
    lay::pin VSS m1 -1.0 -13.63 1.0 -13.47
    foreach {n r} {ILO 1 IHI 1 IPD 0} {
        set ty [dict get $tracky $r $n]
        lay::pin $n m3 $xW [expr {$ty - 0.15}] [expr {$xW + 0.4}] [expr {$ty + 0.15}]
    }
    lay::pin IVB m3 $xW [expr {$yIVB - 0.15}] [expr {$xW + 0.4}] [expr {$yIVB + 0.15}]

    set geom [dict create yN $yN mn1_x 0 mn2_x [list [expr {-$xm2}] $xm2] order $order chain $chain \
        switches $sws xsw $xsw xA $xA nE $nE nW $nW rows $rows \
        mc2 [list $xC2 $yN] mb1 [list $xB $yB1] mb2 [list $xB $yB2] mpb [list $xPB $yPB]]
    puts "IREF-GEOM: $geom"
    select top cell
    lay::setbox 0 0 0 0
}

iref::draw
