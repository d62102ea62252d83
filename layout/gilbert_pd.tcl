# gilbert_pd -- Magic Tcl layout of the CMOS Gilbert-cell phase detector.
# Schematic: cells/gilbert_pd/gilbert_pd.spice (pins VDD VSS IBIAS V1P V1N V2P V2N OUTP OUTN).
# Run inside Magic with the kit rcfile (flow/layout.tcl does that). Leaves the cell
# "gilbert_pd" loaded and its key coordinates in ::gilbert_pd::geom, so fault
# scripts need not hard-code numbers.
#
# Floorplan (um; origin = centre line of the lower-pair row):
#   row 2 (bottom)  ML1 | ML2 (mirrored): 6 fingers of 10 x 6 each, 78 um wide.
#   tier 1 (top)    row 1: MT0 MT1 MQ3 MQ4 MQ5 MQ6 (quad's right half mirrored), and east
#                   of it the rppd array: 8 strips 0.5 x 48 along x, order P N N P P N N P
#                   (one kit gencell, nx=8, own VSS guard ring), heads joined at both ends.
#   Every hv nmos has its gate contacts at the bottom only; an M1 strap joins them and
#   M2 gate tracks run in the channel below the row. Source/drain strips of a row are
#   joined on Metal3 tracks over the row (via2 onto the kit M2 strips); Metal4 risers
#   tie the rows (X1, X2, TAIL). Substrate tie strip under row 2; VSS M1 spines at the
#   left (row 1 sources) and right (resistor guard ring). Pins: IBIAS V1N V1P left edge,
#   VSS V2P V2N bottom edge, VDD top edge, OUTP OUTN on their M3 drops west of the array.

source [file join [file dirname [file normalize [info script]]] lib route.tcl]

namespace eval gilbert_pd {
    variable geom [dict create]
}

# Kit hv nmos with gate contacts only at the bottom (topc 0), finger width wf,
# as drawn by the generator: Activ y -wf/2+0.095 .. wf/2+0.095,
# M2 S/D strips y -wf/2+0.125 .. wf/2+0.065, gate pads y -wf/2-0.23 .. -wf/2-0.02 (M1),
# -wf/2-0.27 .. -wf/2+0.02 (M2); strip pitch l+0.38; M1 strip outer edge = strip +- 0.15.
proc gilbert_pd::nmos_cell {wf l nf} {
    return [lay::kitcell sg13_hv_nmos w $wf l $l nf $nf topc 0 botc 1]
}

# Place a row of devices. devs: name nf l mirrored Dnet Snet Gnet (D = even strips),
# xlefts: left edge of each. Returns dict name -> {xc hw sx gate} and appends the
# strip x of every net to the caller's dict variable stripsVar.
proc gilbert_pd::row {devs wf y xlefts stripsVar} {
    upvar $stripsVar strips
    set info [dict create]
    foreach {name nf l mir dn sn gn} $devs xl $xlefts {
        set p [expr {$l + 0.38}]
        set hw [expr {$nf * $p / 2.0 + 0.15}]
        set xc [expr {$xl + $hw}]
        lay::place [nmos_cell $wf $l $nf] $name $xc $y [expr {$mir ? "h" : ""}]
        set sx {}
        for {set k 0} {$k <= $nf} {incr k} {
            set s [expr {$xc + ($k - $nf / 2.0) * $p}]
            lappend sx $s
            dict lappend strips [expr {$k % 2 == 0 ? $dn : $sn}] $s
        }
        dict set info $name [dict create xc $xc hw $hw sx $sx gate $gn]
    }
    return $info
}

# M3 tracks of one row: via2 on each strip at its net's track, plus extra via2 /
# via3 points and plain M3 extensions (exits); the track spans all of them.
proc gilbert_pd::tracks {strips track y via2x via3x {extx {}}} {
    dict for {net xs} $strips {
        if {![dict exists $track $net]} continue
        set ty [expr {$y + [dict get $track $net]}]
        foreach s $xs { lay::via via2 $s $ty }
        if {[dict exists $via2x $net]} {
            foreach x [dict get $via2x $net] { lay::via via2 $x $ty; lappend xs $x }
        }
        if {[dict exists $via3x $net]} {
            foreach x [dict get $via3x $net] { lay::via via3 $x $ty; lappend xs $x }
        }
        if {[dict exists $extx $net]} { lappend xs {*}[dict get $extx $net] }
        set xs [lsort -real $xs]
        lay::hwire m3 [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $ty 0.3
    }
}

# Gate strap (M1) over the bottom gate pads; its top stays 0.185 below the S/D M1
# strips (M1 space 0.18). Returns the strap bottom y.
proc gilbert_pd::strap {info name wf y} {
    set sx [dict get $info $name sx]
    set y1 [expr {$y - $wf / 2.0 - 0.45}]
    lay::rect m1 [expr {[lindex $sx 0] + 0.25}] $y1 [expr {[lindex $sx end] - 0.25}] [expr {$y - $wf / 2.0 - 0.02}]
    return $y1
}

# M1 stub from a strap down to an M2 gate track at ty, via1 at (x, ty).
proc gilbert_pd::gate_drop {x strap_y1 ty} {
    lay::rect m1 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] $strap_y1
    lay::via via1 $x $ty
}

proc gilbert_pd::draw {} {
    variable geom

    # ---------------- placement numbers ----------------
    set y2 0.0          ;# row 2 centre (10 um fingers)
    set y1 9.3          ;# row 1 centre (4 um fingers): its gate channel clears row 2's M2
                        ;# strips (top 5.065) and the rows' ThickGateOx stay >= 0.86 apart (TGO.e)
    set yr 10.4         ;# resistor array centre: guard ring 0.6 above row 2's ThickGateOx
    set wf1 4.0
    set wf2 10.0
    set gap 0.5         ;# device spacing in a row: ThickGateOx (0.27 over Activ) overlaps,
                        ;# so it merges instead of leaving a gap under 0.86 (TGO.e)

    # row 1: M3 track offsets from y1. The kit M2 strips of a w=4 device reach
    # y -1.875..2.065, a via2 fits in -1.73..1.92: 0.3 wide at 0.51 pitch (M3 space 0.21).
    set trk1 {VSS -1.435 IBIAS -0.925 TAIL -0.415 X1 0.095 X2 0.605 OUTP 1.115 OUTN 1.625}
    # row 2 (strips y -4.875..5.065): the pair's nets near the top, short M4 risers.
    # X2 has its own track because it runs back over ML1 to the riser from the quad.
    set trk2 {TAIL 4.42 X1 3.91 X2 3.40}

    # ---------------- devices: name nf l mirrored Dnet Snet Gnet ----------------
    # Magic's w is per finger: W = nf * wf (MT0 4, MT1 8, MQ 8, ML 60 um).
    set devs1 {
        MT0 1 4 0 IBIAS VSS  IBIAS
        MT1 2 4 0 TAIL  VSS  IBIAS
        MQ3 2 1 0 OUTP  X1   V1P
        MQ4 2 1 0 OUTN  X1   V1N
        MQ5 2 1 1 OUTP  X2   V1N
        MQ6 2 1 1 OUTN  X2   V1P
    }
    set devs2 {
        ML1 6 6 0 X1    TAIL V2P
        ML2 6 6 1 X2    TAIL V2N
    }
    # left edges: row 1 packed from x=1.5 (room for the IBIAS/VSS columns and pins);
    # the mirror pair abutting at its axis
    set xl1 {}
    set x 1.5
    foreach {name nf l mir dn sn gn} $devs1 {
        lappend xl1 $x
        set x [expr {$x + $nf * ($l + 0.38) + 0.3 + $gap}]
    }
    set row1_x2 [expr {$x - $gap}]
    set mlw [expr {6 * 6.38 + 0.3}]
    set x0 0.43
    set xl2 [list $x0 [expr {$x0 + $mlw + $gap}]]
    set row2_x2 [expr {$x0 + 2 * $mlw + $gap}]

    # generate every kit cell first: gencell_makecell edits through the cell stack
    foreach {devs wf} [list $devs1 $wf1 $devs2 $wf2] {
        foreach {name nf l mir dn sn gn} $devs { nmos_cell $wf $l $nf }
    }
    set rcell [magic::gencell_makecell sg13g2::rppd w 0.5 l 48 nx 8]
    cellname create gilbert_pd
    load gilbert_pd
    units microns
    set strips1 [dict create]
    set strips2 [dict create]
    set d1 [row $devs1 $wf1 $y1 $xl1 strips1]
    set d2 [row $devs2 $wf2 $y2 $xl2 strips2]
    set xc [dict create]
    foreach n {MT0 MT1 MQ3 MQ4 MQ5 MQ6} { dict set xc $n [dict get $d1 $n xc] }
    foreach n {ML1 ML2} { dict set xc $n [dict get $d2 $n xc] }

    # ---------------- columns and exits ----------------
    set vss_x -0.5                      ;# west VSS M1 spine
    set vss_v2 0.1                      ;# VSS via2 off its M3 track
    set ibias_x 0.8                     ;# IBIAS via2 + M2 riser to gate track A
    set xp [expr {$row1_x2 + 0.75}]     ;# OUTP M3 drop column, just east of row 1
    set xn [expr {$xp + 0.6}]           ;# OUTN M3 drop column
    set xr [expr {$xp + 26.8}]          ;# resistor centre: west U column at xr-25.6
    # M4 risers between the rows: between MT1 strips for TAIL, in the gaps MQ3|MQ4, MQ5|MQ6
    set tail_x [expr {[dict get $xc MT1] + 2.19}]
    set x1_x [expr {([dict get $xc MQ3] + [dict get $xc MQ4]) / 2.0}]
    set x2_x [expr {([dict get $xc MQ5] + [dict get $xc MQ6]) / 2.0}]

    tracks $strips1 $trk1 $y1 [dict create VSS $vss_v2 IBIAS $ibias_x] \
        [dict create TAIL $tail_x X1 $x1_x X2 $x2_x] [dict create OUTP $xp OUTN $xn]
    tracks $strips2 $trk2 $y2 {} [dict create TAIL $tail_x X1 $x1_x X2 $x2_x]
    foreach {net x} [list TAIL $tail_x X1 $x1_x X2 $x2_x] {
        lay::vwire m4 $x [expr {$y2 + [dict get $trk2 $net] - 0.15}] \
            [expr {$y1 + [dict get $trk1 $net] + 0.15}] 0.3
    }

    # ---------------- row 1 gates ----------------
    # M2 gate tracks below row 1, top to bottom: A IBIAS, B V1N, C V1P; all run
    # left to the pins, so IBIAS (which also rises to the MT0 drain) is on top.
    set tA [expr {$y1 - 2.68}]
    set tB [expr {$y1 - 3.25}]
    set tC [expr {$y1 - 3.82}]
    set pin_x1 -1.2                     ;# left edge
    set gtrack [dict create IBIAS $tA V1N $tB V1P $tC]
    set gxs [dict create IBIAS {} V1N {} V1P {}]
    foreach {name nf l mir dn sn gn} $devs1 {
        set sy [strap $d1 $name $wf1 $y1]
        gate_drop [dict get $xc $name] $sy [dict get $gtrack $gn]
        dict lappend gxs $gn [dict get $xc $name]
    }
    dict for {net ty} $gtrack {
        set xs [lsort -real [dict get $gxs $net]]
        lay::hwire m2 $pin_x1 [expr {[lindex $xs end] + 0.15}] $ty 0.3
    }
    # MT0 is the diode: its drain track rises to gate track A at the IBIAS column
    lay::vwire m2 $ibias_x $tA [expr {$y1 + [dict get $trk1 IBIAS] + 0.15}] 0.3

    # ---------------- row 2 gates: straight down to the pins ----------------
    set tA2 [expr {$y2 - $wf2 / 2.0 - 0.68}]
    set tap_y [expr {$tA2 - 0.82}]
    set bot [expr {$tap_y - 0.6}]
    foreach n {ML1 ML2} {
        set sy [strap $d2 $n $wf2 $y2]
        gate_drop [dict get $xc $n] $sy $tA2
        lay::vwire m2 [dict get $xc $n] $bot $tA2 0.3
    }

    # ---------------- substrate tie and VSS ----------------
    set ring_y [expr {$yr - 4.24}]      ;# resistor guard ring: bottom side centre line
    set ring_xe [expr {$xr + 24.99}]    ;# ... and its east side
    lay::ptap [expr {$vss_x - 0.08}] [expr {$tap_y - 0.08}] [expr {$ring_xe + 0.08}] [expr {$tap_y + 0.08}]
    # west spine: tie strip up to the VSS via of row 1
    set vy [expr {$y1 + [dict get $trk1 VSS]}]
    lay::vwire m1 $vss_x $bot [expr {$vy + 0.15}] 0.3
    lay::hwire m2 [expr {$vss_x - 0.15}] [expr {$vss_v2 + 0.15}] $vy 0.3
    lay::via via1 $vss_x $vy
    # east spine: tie strip up to the guard ring's bottom-right corner
    lay::vwire m1 $ring_xe $tap_y [expr {$ring_y + 0.15}] 0.3

    # ---------------- resistor array ----------------
    lay::place $rcell RL $xr $yr 90
    # strip i centre line; head i at the east (R1_i) and west (R2_i) end
    set ys {}
    for {set i 0} {$i < 8} {incr i} { lappend ys [expr {$yr + 3.43 - 0.98 * $i}] }
    set e_m1 [list [expr {$xr + 24.095}] [expr {$xr + 24.455}]]
    set w_m1 [list [expr {$xr - 24.455}] [expr {$xr - 24.095}]]
    set e_m2 [list [expr {$xr + 24.055}] [expr {$xr + 24.425}]]
    set w_m2 [list [expr {$xr - 24.425}] [expr {$xr - 24.055}]]
    # extra M1 on every head: the generator leaves 0.025 um over the ContBar (CntB.h1)
    foreach y $ys {
        lay::rect m1 [lindex $e_m1 0] [expr {$y - 0.23}] [lindex $e_m1 1] [expr {$y + 0.23}]
        lay::rect m1 [lindex $w_m1 0] [expr {$y - 0.23}] [lindex $w_m1 1] [expr {$y + 0.23}]
    }
    # Series chains, loads P = strips 0,3,4,7 and N = 1,2,5,6, outside terminals west:
    #   VDD-W0 E0-E3 W3-W4 E4-E7 W7-OUTP ;  VDD-W1 E1-E2 W2-W5 E5-E6 W6-OUTN
    # adjacent joins on M1+M2 (the M2 also lifts the head pads over M2 min area)
    foreach {side i} {w 0 w 3 e 1 e 5} {
        set m1x [set ${side}_m1]
        set m2x [set ${side}_m2]
        set ya [lindex $ys [expr {$i + 1}]]
        set yb [lindex $ys $i]
        lay::rect m1 [lindex $m1x 0] [expr {$ya - 0.23}] [lindex $m1x 1] [expr {$yb + 0.23}]
        lay::rect m2 [lindex $m2x 0] [expr {$ya - 0.18}] [lindex $m2x 1] [expr {$yb + 0.18}]
    }
    # joins that skip two strips: M2 "U" just outside the guard ring
    foreach {side a b} {w 2 5 e 0 3 e 4 7} {
        set ya [lindex $ys $a]
        set yb [lindex $ys $b]
        if {$side eq "e"} {
            set xin [lindex $e_m2 0]; set xu [expr {$xr + 25.6}]; set xo [expr {$xu + 0.15}]
        } else {
            set xin [lindex $w_m2 1]; set xu [expr {$xr - 25.6}]; set xo [expr {$xu - 0.15}]
        }
        foreach y [list $ya $yb] { lay::rect m2 $xin [expr {$y - 0.18}] $xo [expr {$y + 0.18}] }
        lay::vwire m2 $xu [expr {$yb - 0.18}] [expr {$ya + 0.18}] 0.3
    }
    # OUTN (west head 6) and OUTP (west head 7): M2 stub west, via2, M3 column up to
    # the row-1 track (M3 crosses the west U freely)
    foreach {net i xd} [list OUTN 6 $xn OUTP 7 $xp] {
        set y [lindex $ys $i]
        lay::rect m2 [expr {$xd - 0.15}] [expr {$y - 0.18}] [lindex $w_m2 1] [expr {$y + 0.18}]
        lay::via via2 $xd $y
        lay::vwire m3 $xd [expr {$y - 0.15}] [expr {$y1 + [dict get $trk1 $net] + 0.15}] 0.3
    }
    # VDD: west head 0 -> M2 up to the top edge (clear of the west U, which ends at strip 2)
    set y0 [lindex $ys 0]
    set top [expr {$yr + 4.42}]
    set vdd_x [expr {$xr - 25.15}]
    lay::rect m2 [expr {$vdd_x - 0.15}] [expr {$y0 - 0.18}] [lindex $w_m2 1] [expr {$y0 + 0.18}]
    lay::vwire m2 $vdd_x [expr {$y0 - 0.18}] $top 0.3

    # ---------------- pins, in subckt order ----------------
    set pb1 $bot
    set pb2 [expr {$bot + 0.4}]
    set out_y1 [expr {$y1 + 1.115 - 2.2}]
    set out_y2 [expr {$out_y1 + 0.6}]
    lay::pin VDD   m2 [expr {$vdd_x - 0.15}] [expr {$top - 0.4}] [expr {$vdd_x + 0.15}] $top
    lay::pin VSS   m1 [expr {$vss_x - 0.15}] $pb1 [expr {$vss_x + 0.15}] $pb2
    foreach net {IBIAS V1P V1N} {
        set ty [dict get $gtrack $net]
        lay::pin $net m2 $pin_x1 [expr {$ty - 0.15}] [expr {$pin_x1 + 0.4}] [expr {$ty + 0.15}]
    }
    foreach {net dev} {V2P ML1 V2N ML2} {
        set x [dict get $xc $dev]
        lay::pin $net m2 [expr {$x - 0.15}] $pb1 [expr {$x + 0.15}] $pb2
    }
    lay::pin OUTP  m3 [expr {$xp - 0.15}] $out_y1 [expr {$xp + 0.15}] $out_y2
    lay::pin OUTN  m3 [expr {$xn - 0.15}] [expr {$out_y1 + 0.98}] [expr {$xn + 0.15}] [expr {$out_y2 + 0.98}]

    # coordinates for the fault scripts: the two output drop columns (M3, 0.3 wide,
    # 0.3 apart) both run over y drop_y1..drop_y2
    set geom [dict create outp_x $xp outn_x $xn drop_layer m3 \
        drop_y1 [expr {[lindex $ys 6] + 0.2}] drop_y2 [expr {$y1 + 1.115 - 0.2}] \
        ibias_x $ibias_x vss_x $vss_x pin_x1 $pin_x1 \
        trackA $tA trackB $tB trackC $tC bottom $bot top $top]

    select top cell
    lay::setbox 0 0 0 0
}

gilbert_pd::draw
