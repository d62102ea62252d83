# gilbert_pd -- Magic Tcl layout of the CMOS Gilbert-cell phase detector.
# Schematic: cells/gilbert_pd/gilbert_pd.spice (pins VDD VSS IBIAS V1P V1N V2P V2N OUTP OUTN):
# MT0 w4 l4 ng1, MT1 w16 l4 ng4 (1:4 tail mirror), ML1/ML2 w200 l6 ng10, MQ3..MQ6 w8 l1 ng2,
# 8 rppd strips 0.5 x 48 (4 in series per load). Magic's w is per finger.
# Run inside Magic with the kit rcfile (flow/layout.tcl does that). Leaves the cell
# "gilbert_pd" loaded and its key coordinates in ::gilbert_pd::geom, so fault scripts need not
# hard-code numbers. gilbert_pd::draw <quad arrangement> re-draws the cell (a fault script may).
#
# Floorplan (um; x = 0 is the mirror axis, y = 0 the tail row's centre line), bottom up:
#   S0     substrate tie strip (VSS pin), full width; side tie columns at x = -/+40.05 up to S2
#   tail   D MT1a MT0 MT1b D (w4 l4; MT1 = two nf-2 halves around MT0: common centroid),
#          IBIAS gate strap under the row, VSS strips up to S1, TAIL on a Metal3 track
#   S1     substrate tie strip
#   ML b   D [ML2 x5 | ML1 x5] D   one nf-10 kit cell (w20 l6), flipped: gate pads on top
#          ML channel: V2P, V2N on two Metal2 tracks (each gate strap of a half drops to its net)
#   ML a   D [ML1 x5 | ML2 x5] D   one nf-10 kit cell, gate pads below: a 2x2 cross (common
#          centroid); strips X1 T X1 T X1 T X2 T X2 T X2 (row b the mirror image)
#   S2     substrate tie strip; Metal1 links at x = -/+12 up to the resistor guard ring
#   quad b D [MQ5 MQ6][MQ3 MQ4] D  nf-2 kit cells (w4 l1), flipped
#          quad channel: V1P, V1N on two Metal2 tracks (one Metal1 drop per finger), V1P out
#          to the west edge, V1N to the east edge
#   quad a D [MQ4 MQ3][MQ6 MQ5] D  gate pads below: every quad device has one finger in each
#          row at mirrored x (cross-coupled, all four centroids on one point)
#   loads  rppd array 0.5 x 48 (one kit gencell, nx 8, own VSS guard ring), strips along x,
#          P N N P N P P N from the top (common centroid, and point-symmetric with P <-> N);
#          OUTP leaves at the west head of strip 3, OUTN at the east head of strip 4; VDD at
#          W6 and E1, Metal4 over the strip ends to a Metal4 rail above the array (VDD pin)
# Nets between rows: Metal4 risers, mirror pairs: OUTP/OUTN at -/+6.6, X1/X2 risers from ML a
# at -/+7.2 and from ML b at +/-7.8; the X1 and X2 crossings are two Metal3 links of equal
# length over ML a; TAIL at x = 0. Layout mirrored about x = 0 with X1<->X2, OUTP<->OUTN,
# V2P<->V2N (V1P, V1N onto themselves), up to the order of the overlapping tracks and the loads.
# Pins: VSS on S0 (Metal1), IBIAS V2P V1P west edge and V2N V1N east edge (Metal2), OUTP OUTN on
# the OUT horizontals (Metal3), VDD on the rail (Metal4). Cell 81.2 x 72.18 um.

source [file join [file dirname [file normalize [info script]]] lib route.tcl]

namespace eval gilbert_pd {
    variable geom [dict create]
    variable drawn 0
    # Quad arrangements: per row, the two nf-2 cells (x centre, strip nets left to right, finger
    # gates). cc (the layout): row a MQ4 MQ3 | MQ6 MQ5, row b MQ5 MQ6 | MQ3 MQ4: each device's
    # two fingers sit at (x, row a) and (-x, row b), so all four centroids coincide.
    variable quad_cc {
        a {{-1.78 {OUTN X1 OUTP} {V1N V1P}} {1.78 {OUTN X2 OUTP} {V1P V1N}}}
        b {{-1.78 {OUTP X2 OUTN} {V1N V1P}} {1.78 {OUTP X1 OUTN} {V1P V1N}}}
    }
    # stacked (not cross-coupled): the X1 pair MQ3/MQ4 all in row a, the X2 pair all in row b;
    # same nets and sizes (LVS-clean), centroids 6 um apart in y: the planted centroid fault
    variable quad_stacked {
        a {{-1.78 {OUTN X1 OUTP} {V1N V1P}} {1.78 {OUTP X1 OUTN} {V1P V1N}}}
        b {{-1.78 {OUTP X2 OUTN} {V1N V1P}} {1.78 {OUTN X2 OUTP} {V1P V1N}}}
    }
}

# Kit hv nmos, gate contacts at the bottom only (topc 0): finger width wf as drawn by the generator
# (normal orientation): Activ y -wf/2+0.095 .. wf/2+0.095, ThickGateOx -wf/2-0.175 .. wf/2+0.365,
# M1 strips -wf/2+0.165 .. wf/2+0.025 (0.3 wide), M2 strips -wf/2+0.125 .. wf/2+0.065 (0.2 wide),
# gate pads M1 -wf/2-0.23 .. -wf/2-0.02, M2 -wf/2-0.27 .. -wf/2+0.02; strip pitch l+0.38,
# cell width nf*(l+0.38)+0.3. Orientation "v" mirrors all of it in y.
proc gilbert_pd::nmos_cell {wf l nf} {
    return [lay::kitcell sg13_hv_nmos w $wf l $l nf $nf topc 0 botc 1]
}

# y of a point d beyond the finger edge on the gate-pad side (s = +1 pads below, -1 above),
# and on the far side
proc gilbert_pd::ypad {y s wf d} { return [expr {$y - $s * ($wf / 2.0 + $d)}] }
proc gilbert_pd::yfar {y s wf d} { return [expr {$y + $s * ($wf / 2.0 + $d)}] }

# Place one row. cells: {inst nf l xc {strip nets} {finger gates}}; s = +1 normal, -1 flipped.
# Returns {strips {net {x ...}} fingers {{x gate} ...}}.
proc gilbert_pd::row {cells wf y s} {
    set strips [dict create]
    set fingers {}
    foreach c $cells {
        lassign $c inst nf l xc nets gates
        set p [expr {$l + 0.38}]
        lay::place [nmos_cell $wf $l $nf] $inst $xc $y [expr {$s < 0 ? "v" : ""}]
        for {set k 0} {$k <= $nf} {incr k} {
            dict lappend strips [lindex $nets $k] [expr {$xc + ($k - $nf / 2.0) * $p}]
        }
        for {set f 0} {$f < $nf} {incr f} {
            lappend fingers [list [expr {$xc + ($f - ($nf - 1) / 2.0) * $p}] [lindex $gates $f]]
        }
    }
    return [dict create strips $strips fingers $fingers]
}

# x centres of cells of the given widths packed side by side with gap, centred on x = 0
proc gilbert_pd::pack {widths gap} {
    set tot [expr {[tcl::mathop::+ {*}$widths] + $gap * ([llength $widths] - 1)}]
    set x [expr {-$tot / 2.0}]
    set out {}
    foreach w $widths {
        lappend out [expr {$x + $w / 2.0}]
        set x [expr {$x + $w + $gap}]
    }
    return $out
}

# rppd head stub (array centred on x = 0): Metal2 from the east (e) or west (w) head's inner
# Metal2 edge (24.055) out to x, via2 there
proc gilbert_pd::stub {side y x} {
    if {$side eq "e"} {
        lay::rect m2 24.055 [expr {$y - 0.18}] [expr {$x + 0.15}] [expr {$y + 0.18}]
    } else {
        lay::rect m2 [expr {$x - 0.15}] [expr {$y - 0.18}] -24.055 [expr {$y + 0.18}]
    }
    lay::via via2 $x $y
}

# Metal3 track at ty: via2 on each strip x, the wire spanning them and the extra x (risers)
proc gilbert_pd::track {xs ty {ext {}}} {
    foreach x $xs { lay::via via2 $x $ty }
    set all [lsort -real [concat $xs $ext]]
    lay::hwire m3 [expr {[lindex $all 0] - 0.15}] [expr {[lindex $all end] + 0.15}] $ty 0.3
}

proc gilbert_pd::draw {{quad cc}} {
    variable geom
    variable drawn
    variable quad_$quad
    set qa [set quad_$quad]

    # ---------------- kit cells (all before the top cell is opened) ----------------
    set wfT 4.0                         ;# tail unit W 4 L 4 (MT0 one finger, MT1 four)
    set wfL 20.0                        ;# lower pair: ten fingers of 20 um (W 200)
    set wfQ 4.0                         ;# quad: two fingers of 4 um (W 8)
    foreach {wf l nf} {4 4 1  4 4 2  20 6 10  20 6 1  4 1 2  4 1 1} { nmos_cell $wf $l $nf }
    set rcell [lay::kitcell rppd w 0.5 l 48 nx 8]
    if {$drawn} {
        # a re-draw (fault variant): the first drawing is renamed away and not written
        cellname rename gilbert_pd gilbert_pd_prev$drawn
    }
    incr drawn
    cellname create gilbert_pd
    load gilbert_pd
    units microns

    # ---------------- placement numbers ----------------
    set gap 0.5         ;# Activ gap between cells of a row: their ThickGateOx (0.27 over Activ)
                        ;# overlaps and merges instead of leaving a space under 0.86 (TGO.e)
    set yT 0.0          ;# tail row centre
    set yMb 13.9        ;# ML row b: its ThickGateOx (10.365 below) 0.4 over S1's tie Activ
    set yMa [expr {$yMb + 22.4}]  ;# ML row a: 2.4 between the finger edges holds the two V2
                                  ;# tracks with their via pads 0.2 off the opposite gate strap
    set yQb [expr {$yMa + 13.9}]  ;# quad row b: ThickGateOx (2.365 below) 0.4 over S2's Activ
    set yQa [expr {$yQb + 6.0}]   ;# quad row a: two V1 tracks between the pad rows
    set yR  [expr {$yQa + 7.2}]   ;# resistor array: guard ring pSD (4.42 below) 0.4 over quad a's TGO
    set xS 40.05        ;# side tie columns: 0.4 outside the ML dummies' ThickGateOx (39.5)
    set pin_x1 -40.6    ;# west pin edge (the pins sit outside the tie column)
    set pin_x2 40.6     ;# east pin edge

    # ---------------- tail row: D MT1a MT0 MT1b D ----------------
    set pT 4.38                                           ;# l + 0.38
    set w1 [expr {1 * $pT + 0.3}]
    set w2 [expr {2 * $pT + 0.3}]
    lassign [pack [list $w1 $w2 $w1 $w2 $w1] $gap] xd1 xt1 xt0 xt2 xd2
    set tail [row [list \
        [list MDT1 1 4 $xd1 {VSS VSS} {VSS}] \
        [list MT1a 2 4 $xt1 {VSS TAIL VSS} {IBIAS IBIAS}] \
        [list MT0  1 4 $xt0 {VSS IBIAS} {IBIAS}] \
        [list MT1b 2 4 $xt2 {VSS TAIL VSS} {IBIAS IBIAS}] \
        [list MDT2 1 4 $xd2 {VSS VSS} {VSS}]] $wfT $yT 1]
    set tS [dict get $tail strips]
    # IBIAS gate strap over the pads of MT1a .. MT1b; its top 0.185 below the S/D M1 strips
    set gx {}
    foreach f [dict get $tail fingers] { if {[lindex $f 1] eq "IBIAS"} { lappend gx [lindex $f 0] } }
    set sx1 [expr {[lindex $gx 0] - $pT / 2.0 + 0.25}]
    set sx2 [expr {[lindex $gx end] + $pT / 2.0 - 0.25}]
    lay::rect m1 $sx1 [ypad $yT 1 $wfT 0.45] $sx2 [ypad $yT 1 $wfT 0.02]
    # MT0 is the diode: its drain strip (IBIAS) down onto the strap
    set xib [lindex [dict get $tS IBIAS] 0]
    lay::rect m1 [expr {$xib - 0.15}] [ypad $yT 1 $wfT 0.1] [expr {$xib + 0.15}] [ypad $yT 1 $wfT -0.2]
    # IBIAS to the west pin on Metal2, 0.33 under the kit's M2 gate pads
    set yIB [ypad $yT 1 $wfT 0.75]
    set xIBv -5.0                       ;# via point on the strap, clear of the dummy's tie block
    lay::rect m1 [expr {$xIBv - 0.15}] [expr {$yIB - 0.15}] [expr {$xIBv + 0.15}] [ypad $yT 1 $wfT 0.3]
    lay::via via1 $xIBv $yIB
    lay::hwire m2 $pin_x1 [expr {$xIBv + 0.15}] $yIB 0.3
    # S0 under the row, S1 over it (tie Activ 1.075 / 0.435 clear of the row's ThickGateOx)
    set yS0 [ypad $yT 1 $wfT 1.4]
    set yS1 [yfar $yT 1 $wfT 0.95]
    lay::ptap [expr {-$xS - 0.08}] [expr {$yS0 - 0.08}] [expr {$xS + 0.08}] [expr {$yS0 + 0.08}]
    lay::ptap [expr {-$xS - 0.08}] [expr {$yS1 - 0.08}] [expr {$xS + 0.08}] [expr {$yS1 + 0.08}]
    # VSS strips up onto S1; the dummies' strips and gate pad in one Metal1 block down onto S0
    foreach x [dict get $tS VSS] {
        lay::rect m1 [expr {$x - 0.15}] [yfar $yT 1 $wfT -0.1] [expr {$x + 0.15}] [expr {$yS1 - 0.05}]
    }
    foreach xd [list $xd1 $xd2] {
        lay::rect m1 [expr {$xd - $pT / 2.0 - 0.15}] [expr {$yS0 - 0.05}] [expr {$xd + $pT / 2.0 + 0.15}] [ypad $yT 1 $wfT -0.3]
    }
    # TAIL: Metal3 track over the row on the MT1 drains, riser at x = 0
    set yTt [expr {$yT + 1.0}]          ;# any height on the w-4 strips (via2 from -1.73 to 1.92)
    track [dict get $tS TAIL] $yTt {0.0}
    lay::via via3 0.0 $yTt

    # ---------------- lower pair: two nf-10 rows, a 2x2 cross ----------------
    set pL 6.38
    set wL10 [expr {10 * $pL + 0.3}]
    set wL1 [expr {$pL + 0.3}]
    lassign [pack [list $wL1 $wL10 $wL1] $gap] xdl xml xdr
    set netsA {X1 TAIL X1 TAIL X1 TAIL X2 TAIL X2 TAIL X2}
    set netsB {X2 TAIL X2 TAIL X2 TAIL X1 TAIL X1 TAIL X1}
    set gA [concat [lrepeat 5 V2P] [lrepeat 5 V2N]]
    set gB [concat [lrepeat 5 V2N] [lrepeat 5 V2P]]
    set mla [row [list [list MDLa1 1 6 $xdl {VSS VSS} {VSS}] [list MLa 10 6 $xml $netsA $gA] \
        [list MDLa2 1 6 $xdr {VSS VSS} {VSS}]] $wfL $yMa 1]
    set mlb [row [list [list MDLb1 1 6 $xdl {VSS VSS} {VSS}] [list MLb 10 6 $xml $netsB $gB] \
        [list MDLb2 1 6 $xdr {VSS VSS} {VSS}]] $wfL $yMb -1]
    # gate straps, one per 5-finger half, 0.185 off the S/D strips; strap ends 0.25 inside the
    # half's outer strips, so the two halves' straps stand 0.5 apart at x = 0
    set half [expr {5 * $pL}]
    foreach {y s} [list $yMa 1 $yMb -1] {
        foreach {x1 x2} [list [expr {-$half + 0.25}] -0.25 0.25 [expr {$half - 0.25}]] {
            lay::rect m1 $x1 [ypad $y $s $wfL 0.45] $x2 [ypad $y $s $wfL 0.02]
        }
    }
    # ML channel: V2N on the lower track, V2P on the upper, 0.38 clear of both pad rows' M2;
    # a drop's via pad on the far track stays 0.2 off the other row's strap (M1 space 0.18)
    set yV2lo [ypad $yMb -1 $wfL 0.8]
    set yV2hi [expr {$yV2lo + 0.8}]
    # strap drops: x = -/+16.4 from row a, +/-15.6 from row b (0.5 apart where they pass)
    set xo 16.4
    set xi 15.6
    foreach {x y s ty} [list [expr {-$xo}] $yMa 1 $yV2hi  $xo $yMa 1 $yV2lo \
                            $xi $yMb -1 $yV2hi  [expr {-$xi}] $yMb -1 $yV2lo] {
        set y0 [ypad $y $s $wfL 0.3]
        lay::rect m1 [expr {$x - 0.15}] [expr {min($y0, $ty - 0.15)}] [expr {$x + 0.15}] [expr {max($y0, $ty + 0.15)}]
        lay::via via1 $x $ty
    }
    lay::hwire m2 $pin_x1 [expr {$xi + 0.15}] $yV2hi 0.3
    lay::hwire m2 [expr {-$xi - 0.15}] $pin_x2 $yV2lo 0.3
    # ML dummies: strips and pad in one Metal1 block out to the side tie column
    foreach {y s} [list $yMa 1 $yMb -1] {
        foreach xd [list $xdl $xdr] {
            set xin [expr {$xd - [expr {$xd < 0 ? -1 : 1}] * ($pL / 2.0 + 0.15)}]
            set xout [expr {$xd < 0 ? -$xS - 0.15 : $xS + 0.15}]
            lay::rect m1 $xin [ypad $y $s $wfL 0.23] $xout [ypad $y $s $wfL -0.4]
        }
    }
    # Metal3 tracks over each row: X1|X2 (one y, left and right halves), TAIL; the X links
    # (equal length, X1 at +9.2, X2 at +8.6 over row a) join the X1 (X2) risers of the two rows
    # Metal4 risers just outside the quad (its dummies' Metal1 ends at 5.49), 0.6 apart (0.3 wide,
    # Metal4 space 0.21): OUT at -/+6.6 (below), X from ML a at -/+7.2, X from ML b at +/-7.8
    set xR [dict create R1 {X1 -7.2 a} R3 {X2 7.2 a} R2 {X1 7.8 b} R4 {X2 -7.8 b}]
    # X track 8.0 over a row's centre (its strips' Metal2 reach 10.065), links 0.6 above it
    set ylink [dict create X1 [expr {$yMa + 9.2}] X2 [expr {$yMa + 8.6}]]
    set riser_y [dict create]          ;# riser -> list of y it connects (via3)
    foreach {rw y ml} [list a $yMa $mla b $yMb $mlb] {
        set S [dict get $ml strips]
        set yx [expr {$y + 8.0}]
        # TAIL: in row b 0.6 beside the X track (both X halves alike), in row a 4 um below the
        # centre, far from the two X links (else the nearer link, X2's, would couple more to
        # TAIL than X1's)
        set yt [expr {$rw eq "b" ? $y + 7.4 : $y - 4.0}]
        dict for {r v} $xR {
            lassign $v net x r_row
            if {$r_row ne $rw} continue
            dict lappend riser_y $r $yx
            dict lappend riser_y $r [dict get $ylink $net]
        }
        foreach net {X1 X2} {
            set ext {}
            dict for {r v} $xR { lassign $v n x r_row; if {$n eq $net && $r_row eq $rw} { lappend ext $x } }
            track [dict get $S $net] $yx $ext
        }
        track [dict get $S TAIL] $yt {0.0}
        lay::via via3 0.0 $yt
    }
    dict for {net yl} $ylink {
        set xs {}
        dict for {r v} $xR { lassign $v n x; if {$n eq $net} { lappend xs $x } }
        set xs [lsort -real $xs]
        lay::hwire m3 [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $yl 0.3
    }
    # TAIL riser x = 0 from the tail track to row a's TAIL track
    lay::vwire m4 0.0 [expr {$yTt - 0.15}] [expr {$yMa - 4.0 + 0.15}] 0.3

    # S2 over row a (tie Activ 0.435 clear of its ThickGateOx), side columns S0 .. S2
    set yS2 [yfar $yMa 1 $wfL 0.95]
    lay::ptap [expr {-$xS - 0.08}] [expr {$yS2 - 0.08}] [expr {$xS + 0.08}] [expr {$yS2 + 0.08}]
    foreach sx {-1 1} {
        set x [expr {$sx * $xS}]
        lay::ptap [expr {$x - 0.08}] [expr {$yS0 - 0.08}] [expr {$x + 0.08}] [expr {$yS2 + 0.08}]
    }

    # ---------------- switching quad: two rows of D [nf2][nf2] D ----------------
    set xdq [expr {1.78 + 1.53 + $gap + 0.84}]   ;# dummy centre: 0.5 outside the nf-2 cells
    set rows [dict create]
    foreach {rw y s} [list a $yQa 1 b $yQb -1] {
        set cells [list [list MDQ${rw}1 1 1 [expr {-$xdq}] {VSS VSS} {VSS}]]
        set k 0
        foreach c [dict get $qa $rw] {
            lassign $c xc nets gates
            lappend cells [list MQ${rw}[incr k] 2 1 $xc $nets $gates]
        }
        lappend cells [list MDQ${rw}2 1 1 $xdq {VSS VSS} {VSS}]
        dict set rows $rw [row $cells $wfQ $y $s]
    }
    # quad channel: V1N on the lower Metal2 track, V1P on the upper, 0.28 clear of the pad rows;
    # one Metal1 drop per finger (row a 0.25 left of the finger centre, row b 0.25 right)
    set yV1lo [ypad $yQb -1 $wfQ 0.7]
    set yV1hi [expr {$yV1lo + 0.6}]
    set gtrack [dict create V1P $yV1hi V1N $yV1lo]
    # V1P leaves to the west pin, V1N to the east pin: each OUT riser (-/+6.6) and each X riser
    # from ML a (-/+7.2) then crosses one V1 track, the mirror images alike
    set gend [dict create V1P -1e9 V1N 1e9]
    foreach {rw y s off} [list a $yQa 1 -0.25 b $yQb -1 0.25] {
        foreach f [dict get $rows $rw fingers] {
            lassign $f x g
            if {$g eq "VSS"} continue
            set xd [expr {$x + $off}]
            set ty [dict get $gtrack $g]
            set y0 [ypad $y $s $wfQ 0.1]
            lay::rect m1 [expr {$xd - 0.12}] [expr {min($y0, $ty)}] [expr {$xd + 0.12}] [expr {max($y0, $ty)}]
            lay::via via1 $xd $ty
            dict set gend $g [expr {$g eq "V1P" ? max([dict get $gend $g], $xd) : min([dict get $gend $g], $xd)}]
        }
    }
    lay::hwire m2 $pin_x1 [expr {[dict get $gend V1P] + 0.15}] $yV1hi 0.3
    lay::hwire m2 [expr {[dict get $gend V1N] - 0.15}] $pin_x2 $yV1lo 0.3
    # quad dummies: both rows' strips and pads in one Metal1 block across the channel on each
    # side, row b's strips on down to S2
    foreach sx {-1 1} {
        set xd [expr {$sx * $xdq}]
        lay::rect m1 [expr {$xd - 0.84}] [ypad $yQb -1 $wfQ -0.4] [expr {$xd + 0.84}] [ypad $yQa 1 $wfQ -0.4]
        foreach x [list [expr {$xd - 0.69}] [expr {$xd + 0.69}]] {
            lay::rect m1 [expr {$x - 0.15}] [expr {$yS2 - 0.05}] [expr {$x + 0.15}] [yfar $yQb -1 $wfQ -0.1]
        }
    }
    # Metal3 tracks over the quad rows (offsets from the row centre, + away from the channel):
    # X at the far side, 2.2 from the OUT tracks (an OUT track next to the X track would couple
    # more to one X net than its mirror does); the OUT tracks on the channel side, their order
    # swapped between the rows so OUTP and OUTN each take the inner track once
    set xout [dict create OUTP -6.6 OUTN 6.6]
    # (a via2 fits on the w-4 strips from -1.73 to 1.92; tracks 0.6 apart: Metal3 0.3 + space)
    set qtrk [dict create a {X 1.6 OUTP -0.6 OUTN -1.2} b {X 1.6 OUTN -0.6 OUTP -1.2}]
    set yout [expr {$yQa + 3.0}]        ;# OUT horizontals: over quad a's strips (2.065) and the
                                        ;# X risers' top vias (1.75), under the resistor ring
    foreach {rw y s} [list a $yQa 1 b $yQb -1] {
        set S [dict get $rows $rw strips]
        set yx [expr {$y + $s * [dict get $qtrk $rw X]}]
        set spans {}
        foreach net {X1 X2} {
            if {![dict exists $S $net]} continue
            set xs [dict get $S $net]
            set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
            # the riser of this net nearest the strips
            set best ""
            dict for {r v} $xR {
                lassign $v n x
                if {$n ne $net} continue
                if {$best eq "" || abs($x - $mean) < abs([lindex [dict get $xR $best] 1] - $mean)} { set best $r }
            }
            set xr [lindex [dict get $xR $best] 1]
            dict lappend riser_y $best $yx
            track $xs $yx [list $xr]
            set all [lsort -real [concat $xs $xr]]
            foreach sp $spans {
                if {[lindex $all 0] - 0.51 < [lindex $sp 1] && [lindex $sp 0] < [lindex $all end] + 0.51} {
                    error "quad row $rw: X1 and X2 tracks overlap"
                }
            }
            lappend spans [list [lindex $all 0] [lindex $all end]]
        }
        foreach net {OUTP OUTN} {
            set ty [expr {$y + $s * [dict get $qtrk $rw $net]}]
            track [dict get $S $net] $ty [list [dict get $xout $net]]
            lay::via via3 [dict get $xout $net] $ty
        }
    }
    # X risers: from their ML row track to the highest point they connect
    dict for {r ys} $riser_y {
        set x [lindex [dict get $xR $r] 1]
        foreach y $ys { lay::via via3 $x $y }
        set ys [lsort -real $ys]
        lay::vwire m4 $x [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}] 0.3
    }
    # OUT risers: both start at the lower of row b's two OUT tracks (equal length), up to yout
    set ylow [expr {min($yQb - [dict get $qtrk b OUTP], $yQb - [dict get $qtrk b OUTN]) - 0.15}]
    dict for {net x} $xout {
        lay::vwire m4 $x $ylow [expr {$yout + 0.15}] 0.3
        lay::via via3 $x $yout
    }

    # ---------------- load resistors ----------------
    lay::place $rcell RL 0 $yR 90
    # strip i centre line (i = 0 top); heads: east (E) and west (W)
    set ys {}
    for {set i 0} {$i < 8} {incr i} { lappend ys [expr {$yR + 3.43 - 0.98 * $i}] }
    set e_m1 {24.095 24.455}
    set w_m1 {-24.455 -24.095}
    # extra M1 on every head: the generator leaves 0.025 um over the ContBar (CntB.h1)
    foreach y $ys {
        foreach m [list $e_m1 $w_m1] {
            lay::rect m1 [lindex $m 0] [expr {$y - 0.23}] [lindex $m 1] [expr {$y + 0.23}]
        }
    }
    # Strip order from the top: P N N P N P P N (P = 0 3 5 6, N = 1 2 4 7): common centroid (3.5
    # both) and point-symmetric: turned 180 deg about its centre (strip i -> 7-i, east <-> west)
    # the array maps every P strip onto an N strip. The chains are each other's 180-deg image, so
    # both loads, their joins and their exits see the same surroundings:
    #   P: VDD-W6, E6-E5, W5-W0, E0-E3, W3-OUTP      N: VDD-E1, W1-W2, E2-E7, W7-W4, E4-OUTN
    # Adjacent joins (W1-W2, E6-E5) on M1+M2 at the heads (the M2 also lifts the head pads over
    # the M2.d area); the skip joins on Metal3 columns 0.6 apart outside the guard ring, reached
    # by Metal2 stubs: c1 = 25.6 holds W5-W0 and its image E2-E7, c2 = 26.2 W7-W4 and E0-E3
    foreach {side i} {w 1 e 5} {
        set m1x [set ${side}_m1]
        set m2x [expr {$side eq "e" ? {24.055 24.425} : {-24.425 -24.055}}]
        set ya [lindex $ys [expr {$i + 1}]]
        set yb [lindex $ys $i]
        lay::rect m1 [lindex $m1x 0] [expr {$ya - 0.23}] [lindex $m1x 1] [expr {$yb + 0.23}]
        lay::rect m2 [lindex $m2x 0] [expr {$ya - 0.18}] [lindex $m2x 1] [expr {$yb + 0.18}]
    }
    set xc1 25.6                        ;# 0.38 outside the guard ring's Metal1 (25.07)
    set xc2 26.2                        ;# 0.6 further (Metal3 0.3 + 0.3)
    set xO 29.0                         ;# OUT columns, 2.8 outside c2 (little side coupling)
    foreach {side a b xc} [list w 0 5 $xc1 w 4 7 $xc2 e 2 7 $xc1 e 0 3 $xc2] {
        set ya [lindex $ys $a]
        set yb [lindex $ys $b]
        set x [expr {$side eq "e" ? $xc : -$xc}]
        stub $side $ya $x
        stub $side $yb $x
        lay::vwire m3 $x [expr {$yb - 0.15}] [expr {$ya + 0.15}] 0.3
    }
    # VDD: a via stack on the W6 and E1 heads, Metal4 1.74 inwards and up over the strip bodies
    # to a Metal4 rail 0.58 over the guard ring's pSD: inside the heads no Metal4 crosses an
    # output's stub or column (outside, W6's riser would cross OUTP's exit and E1's would not)
    set yrail [expr {$yR + 5.0}]
    set xh 24.24                        ;# head centre line (Metal2 24.055 .. 24.425)
    set xV 22.5                         ;# VDD Metal4 columns, over the bodies' ends
    foreach {side i} {w 6 e 1} {
        set sx [expr {$side eq "e" ? 1 : -1}]
        set y [lindex $ys $i]
        lay::stack [expr {$sx * $xh}] $y 2 4
        lay::hwire m4 [expr {$sx * $xh}] [expr {$sx * $xV}] $y 0.4
        lay::vwire m4 [expr {$sx * $xV}] [expr {$y - 0.2}] [expr {$yrail + 0.2}] 0.4
    }
    lay::hwire m4 [expr {-$xV - 0.2}] [expr {$xV + 0.2}] $yrail 0.4
    # outputs: OUTP west head 3, OUTN east head 4 (each other's 180-deg image), Metal3 columns
    # down to the OUT horizontals at yout; both columns reach up to strip 3's height (OUTN's runs
    # on 0.98 past its stub), so the two have one length
    foreach {net side i} {OUTP w 3 OUTN e 4} {
        set x [expr {$side eq "e" ? $xO : -$xO}]
        stub $side [lindex $ys $i] $x
        lay::vwire m3 $x [expr {$yout - 0.15}] [expr {[lindex $ys 3] + 0.15}] 0.3
        set xr [dict get $xout $net]
        lay::hwire m3 [expr {min($x, $xr) - 0.15}] [expr {max($x, $xr) + 0.15}] $yout 0.3
    }
    # the guard ring (VSS) joins S2 through Metal1 links at x = -/+12 (clear of the quad)
    set ring_y [expr {$yR - 4.32}]      ;# outer bottom edge of the ring's Metal1
    foreach x {-12.0 12.0} {
        lay::vwire m1 $x [expr {$yS2 - 0.1}] [expr {$ring_y + 0.2}] 0.5
    }

    # ---------------- pins, in subckt order ----------------
    lay::pin VDD   m4 -1.0 [expr {$yrail - 0.2}] 1.0 [expr {$yrail + 0.2}]
    lay::pin VSS   m1 -1.0 [expr {$yS0 - 0.15}] 1.0 [expr {$yS0 + 0.15}]
    lay::pin IBIAS m2 $pin_x1 [expr {$yIB - 0.15}] [expr {$pin_x1 + 0.4}] [expr {$yIB + 0.15}]
    foreach {net ty} [list V1P $yV1hi V2P $yV2hi] {
        lay::pin $net m2 $pin_x1 [expr {$ty - 0.15}] [expr {$pin_x1 + 0.4}] [expr {$ty + 0.15}]
    }
    foreach {net ty} [list V1N $yV1lo V2N $yV2lo] {
        lay::pin $net m2 [expr {$pin_x2 - 0.4}] [expr {$ty - 0.15}] $pin_x2 [expr {$ty + 0.15}]
    }
    lay::pin OUTP  m3 -16.2 [expr {$yout - 0.15}] -15.8 [expr {$yout + 0.15}]
    lay::pin OUTN  m3 15.8 [expr {$yout - 0.15}] 16.2 [expr {$yout + 0.15}]

    # coordinates for the fault scripts: the OUTP and OUTN risers (Metal4, 0.3 wide) end in a
    # via3 on their Metal3 horizontals at y out_y; between the two via pads (x outp_x+0.15 ..
    # outn_x-0.15) Metal3 is free at that y
    set geom [dict create quad $quad outp_x [dict get $xout OUTP] outn_x [dict get $xout OUTN] \
        out_y $yout out_layer m3 y_tail $yT y_ml [list $yMb $yMa] y_quad [list $yQb $yQa] y_res $yR \
        trackV1 [list $yV1lo $yV1hi] trackV2 [list $yV2lo $yV2hi] ibias_y $yIB \
        pin_x [list $pin_x1 $pin_x2] bottom [expr {$yS0 - 0.15}] top [expr {$yrail + 0.2}]]
    select top cell
    lay::setbox 0 0 0 0
}

gilbert_pd::draw
