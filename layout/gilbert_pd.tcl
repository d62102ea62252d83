# gilbert_pd -- Magic Tcl layout of the CMOS Gilbert-cell phase detector.
# Schematic: cells/gilbert_pd/gilbert_pd.spice (pins VDD VSS IBIAS V1P V1N V2P V2N OUTP OUTN).
# Run inside Magic with the kit rcfile (flow/layout.tcl does that); leaves the
# cell "gilbert_pd" loaded and exports its key coordinates in ::gilbert_pd::geom
# so fault scripts need not hard-code numbers.
#
# Floorplan (um, origin = transistor row centre line):
#   top:    rppd array, 8 strips of 0.5 x 48 rotated horizontal, order P N N P P N N P
#           (one kit gencell, nx=8, own VSS guard ring); heads joined at both ends.
#   middle: one row of hv nmos, gate contacts at the bottom only:
#           MT0 MT1 | ML1 ML2(mirrored) | MQ3 MQ4 MQ5(mirrored) MQ6(mirrored)
#           S/D are joined on Metal3 tracks over the row (via2 onto the kit M2 strips).
#   bottom: gate straps (M1) -> M2 gate tracks, substrate tie strip, pins on the bottom edge.
#   right:  OUTP/OUTN drop from the resistor heads to their M3 tracks; VDD pin.

source [file join [file dirname [file normalize [info script]]] lib route.tcl]

namespace eval gilbert_pd {
    variable geom [dict create]
}

proc gilbert_pd::draw {} {
    variable geom

    # ---- devices: name nf l mirrored Dnet Snet Gnet (D = even strips, S = odd) ----
    set devs {
        MT0 1 4 0 IBIAS VSS  IBIAS
        MT1 2 4 0 TAIL  VSS  IBIAS
        ML1 4 1 0 X1    TAIL V2P
        ML2 4 1 1 X2    TAIL V2N
        MQ3 2 1 0 OUTP  X1   V1P
        MQ4 2 1 0 OUTN  X1   V1N
        MQ5 2 1 1 OUTP  X2   V1N
        MQ6 2 1 1 OUTN  X2   V1P
    }
    set wf 4.0          ;# finger width (Magic w is per finger; all devices use 4 um fingers)
    set gap 0.5         ;# device-to-device: keeps the ThickGateOx shapes merged (TGO space)
    set x0 2.66         ;# left edge of MT0

    # M3 track centre per net over the row. The kit M2 strips of a w=4 device
    # (gate contact at the bottom only) span y -1.875..2.065, so a via2 fits
    # anywhere in -1.73..1.92; 0.3 wide tracks at 0.51 pitch (M3 space 0.21).
    set track {VSS -1.435 IBIAS -0.925 TAIL -0.415 X1 0.095 X2 0.605 OUTP 1.115 OUTN 1.625}

    # Gate strap (M1) below the bottom gate pads: its top stays 0.185 um
    # below the S/D M1 strips (M1 space 0.18).
    set strap_y1 -2.45
    set strap_y2 -2.02
    set trkA -2.68      ;# M2 gate track A (clear of the kit M2 gate pads, bottom -2.27)
    set trkB -3.25      ;# M2 gate track B
    set tap_y -4.20     ;# substrate tie centre line
    set bot -5.0        ;# bottom edge, pins sit here
    set pin_h 0.4

    # Resistor array placement (gencell centre) and the wiring columns right of the row.
    set xr 19.0
    set yr 7.4

    set vss_x 0.3       ;# VSS Metal1 spine (ties row tie strip to the resistor guard ring)
    set vss_v2 0.85     ;# VSS via2 from its M3 track
    set ibias_x 1.6     ;# IBIAS column: M3 track -> M2 -> gate track A and pin

    # ---- generate the kit cells ----
    set cells [dict create]
    foreach {name nf l mir dn sn gn} $devs {
        set key "$nf/$l"
        if {![dict exists $cells $key]} {
            # topc 0: gate contacts only at the bottom, the top side stays free
            dict set cells $key [magic::gencell_makecell sg13g2::sg13_hv_nmos \
                w $wf l $l nf $nf topc 0 botc 1]
        }
    }
    set rcell [magic::gencell_makecell sg13g2::rppd w 0.5 l 48 nx 8]

    cellname create gilbert_pd
    load gilbert_pd
    units microns

    # ---- place the row ----
    set x $x0
    set strips [dict create]    ;# net -> list of strip x (for via2 drops)
    set dinfo [dict create]
    foreach {name nf l mir dn sn gn} $devs {
        set p [expr {$l + 0.38}]                ;# strip pitch of the kit generator
        set hw [expr {$nf * $p / 2.0 + 0.15}]   ;# half width (M1 strip outer edge)
        set xc [expr {$x + $hw}]
        lay::place [dict get $cells "$nf/$l"] $name $xc 0 [expr {$mir ? "h" : ""}]
        set sx {}
        for {set k 0} {$k <= $nf} {incr k} {
            set s [expr {$xc + ($k - $nf / 2.0) * $p}]
            lappend sx $s
            dict lappend strips [expr {$k % 2 == 0 ? $dn : $sn}] $s
        }
        dict set dinfo $name [dict create xc $xc hw $hw sx $sx gate $gn]
        set x [expr {$xc + $hw + $gap}]
    }
    set row_x2 [expr {$x - $gap}]

    # ---- S/D: via2 on every strip at its net's track, M3 track across ----
    set xp [expr {$xr + 25.6}]      ;# OUTP drop column
    set xn [expr {$xr + 26.2}]      ;# OUTN drop column
    set exits [dict create VSS $vss_v2 IBIAS $ibias_x OUTP $xp OUTN $xn]
    dict for {net xs} $strips {
        set y [dict get $track $net]
        foreach s $xs { lay::via via2 $s $y }
        if {[dict exists $exits $net]} {
            lappend xs [dict get $exits $net]
            lay::via via2 [dict get $exits $net] $y
        }
        set xs [lsort -real $xs]
        lay::hwire m3 [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $y 0.3
    }

    # ---- gates: M1 strap over the bottom gate pads of each device ----
    foreach {name nf l mir dn sn gn} $devs {
        set sx [dict get $dinfo $name sx]
        lay::rect m1 [expr {[lindex $sx 0] + 0.25}] $strap_y1 [expr {[lindex $sx end] - 0.25}] $strap_y2
    }
    # strap -> track (M1 stub + via1 at device centre)
    set gx [dict create]
    foreach {name nf l mir dn sn gn} $devs {
        set xc [dict get $dinfo $name xc]
        set ty [expr {$gn eq "V1P" ? $trkB : $trkA}]
        lay::rect m1 [expr {$xc - 0.15}] [expr {$ty - 0.15}] [expr {$xc + 0.15}] $strap_y1
        lay::via via1 $xc $ty
        dict lappend gx $gn $xc
    }
    set pin_y1 $bot
    set pin_y2 [expr {$bot + $pin_h}]

    # IBIAS: MT0/MT1 gates on track A, joined to the MT0 drain column and the pin
    set xs [lsort -real [concat [dict get $gx IBIAS] $ibias_x]]
    lay::hwire m2 [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $trkA 0.3
    lay::vwire m2 $ibias_x $bot [expr {[dict get $track IBIAS] + 0.15}] 0.3
    # V2P / V2N: straight M2 drop to the pin
    foreach {net dev} {V2P ML1 V2N ML2} {
        set xc [dict get $dinfo $dev xc]
        lay::vwire m2 $xc $bot $trkA 0.3
    }
    # V1N: MQ4+MQ5 on track A; V1P: MQ3+MQ6 on track B (outer pair, lower track)
    set q3 [dict get $dinfo MQ3 xc]
    set q4 [dict get $dinfo MQ4 xc]
    set q5 [dict get $dinfo MQ5 xc]
    set q6 [dict get $dinfo MQ6 xc]
    set qmid [expr {($q3 + $q6) / 2.0}]
    lay::hwire m2 [expr {$q4 - 0.15}] [expr {$q5 + 0.15}] $trkA 0.3
    lay::hwire m2 [expr {$q3 - 0.15}] [expr {$q6 + 0.15}] $trkB 0.3
    set v1p_x [expr {$qmid - 1.0}]
    set v1n_x [expr {$qmid + 1.0}]
    lay::vwire m2 $v1p_x $bot $trkB 0.3
    # V1N leaves on M3 because track B (V1P, M2) lies between it and the edge
    lay::via via2 $v1n_x $trkA
    lay::vwire m3 $v1n_x $bot $trkA 0.3

    # ---- substrate tie strip under the row and the VSS spine ----
    lay::ptap [expr {$vss_x - 0.08}] [expr {$tap_y - 0.08}] [expr {$row_x2}] [expr {$tap_y + 0.08}]
    set ring_y [expr {$yr - 4.24}]   ;# centre of the resistor guard ring's bottom side
    lay::vwire m1 $vss_x $bot $ring_y 0.3
    # VSS M3 track -> M2 -> spine
    lay::hwire m2 [expr {$vss_x - 0.15}] [expr {$vss_v2 + 0.15}] [dict get $track VSS] 0.3
    lay::via via1 $vss_x [dict get $track VSS]

    # ---- resistor array: 8 strips, rotated so they run along x ----
    lay::place $rcell RL $xr $yr 90
    # strip i centre line; head i east (R1_i) / west (R2_i)
    set ys {}
    for {set i 0} {$i < 8} {incr i} { lappend ys [expr {$yr + 3.43 - 0.98 * $i}] }
    set e_m1 [list [expr {$xr + 24.095}] [expr {$xr + 24.455}]]
    set w_m1 [list [expr {$xr - 24.455}] [expr {$xr - 24.095}]]
    set e_m2 [list [expr {$xr + 24.055}] [expr {$xr + 24.425}]]
    set w_m2 [list [expr {$xr - 24.425}] [expr {$xr - 24.055}]]
    # Extra M1 over every head: the generator leaves 0.025 um over the ContBar (CntB.h1).
    foreach y $ys {
        lay::rect m1 [lindex $e_m1 0] [expr {$y - 0.23}] [lindex $e_m1 1] [expr {$y + 0.23}]
        lay::rect m1 [lindex $w_m1 0] [expr {$y - 0.23}] [lindex $w_m1 1] [expr {$y + 0.23}]
    }
    # Adjacent joins on M1+M2 (the M2 also lifts the head pads over M2 min area):
    #   east 0-1 (VDD), 3-4; west 1-2, 5-6
    foreach {side i} {e 0 e 3 w 1 w 5} {
        set m1x [set ${side}_m1]
        set m2x [set ${side}_m2]
        set ya [lindex $ys [expr {$i + 1}]]
        set yb [lindex $ys $i]
        lay::rect m1 [lindex $m1x 0] [expr {$ya - 0.23}] [lindex $m1x 1] [expr {$yb + 0.23}]
        lay::rect m2 [lindex $m2x 0] [expr {$ya - 0.18}] [lindex $m2x 1] [expr {$yb + 0.18}]
    }
    # Spanning joins as M2 "U" outside the guard ring: east 2-5, west 0-3 and 4-7
    set xue [expr {$xr + 25.6}]
    set xuw [expr {$xr - 25.6}]
    foreach {side a b} {e 2 5 w 0 3 w 4 7} {
        set ya [lindex $ys $a]
        set yb [lindex $ys $b]
        if {$side eq "e"} {
            set xin [lindex $e_m2 0]; set xu $xue
        } else {
            set xin [lindex $w_m2 1]; set xu $xuw
        }
        foreach y [list $ya $yb] {
            lay::rect m2 $xin [expr {$y - 0.18}] [expr {$xu + ($side eq "e" ? 0.15 : -0.15)}] [expr {$y + 0.18}]
        }
        lay::vwire m2 $xu [expr {$yb - 0.18}] [expr {$ya + 0.18}] 0.3
    }
    # OUTN (east head 6) and OUTP (east head 7) drop to their M3 tracks
    foreach {net i xd} [list OUTN 6 $xn OUTP 7 $xp] {
        set y [lindex $ys $i]
        lay::rect m2 [lindex $e_m2 0] [expr {$y - 0.18}] [expr {$xd + 0.15}] [expr {$y + 0.18}]
        lay::vwire m2 $xd [expr {[dict get $track $net] - 0.15}] [expr {$y + 0.18}] 0.3
    }
    # VDD leaves east from head 0
    set y0 [lindex $ys 0]
    set x_east [expr {$xr + 26.35}]
    lay::rect m2 [lindex $e_m2 0] [expr {$y0 - 0.18}] $x_east [expr {$y0 + 0.18}]

    # ---- pins, in subckt order ----
    set out_y1 2.3
    set out_y2 2.9
    lay::pin VDD   m2 [expr {$x_east - 0.4}] [expr {$y0 - 0.18}] $x_east [expr {$y0 + 0.18}]
    lay::pin VSS   m1 [expr {$vss_x - 0.15}] $pin_y1 [expr {$vss_x + 0.15}] $pin_y2
    lay::pin IBIAS m2 [expr {$ibias_x - 0.15}] $pin_y1 [expr {$ibias_x + 0.15}] $pin_y2
    lay::pin V1P   m2 [expr {$v1p_x - 0.15}] $pin_y1 [expr {$v1p_x + 0.15}] $pin_y2
    lay::pin V1N   m3 [expr {$v1n_x - 0.15}] $pin_y1 [expr {$v1n_x + 0.15}] $pin_y2
    set x1 [dict get $dinfo ML1 xc]
    set x2 [dict get $dinfo ML2 xc]
    lay::pin V2P   m2 [expr {$x1 - 0.15}] $pin_y1 [expr {$x1 + 0.15}] $pin_y2
    lay::pin V2N   m2 [expr {$x2 - 0.15}] $pin_y1 [expr {$x2 + 0.15}] $pin_y2
    lay::pin OUTP  m2 [expr {$xp - 0.15}] $out_y1 [expr {$xp + 0.15}] $out_y2
    lay::pin OUTN  m2 [expr {$xn - 0.15}] $out_y1 [expr {$xn + 0.15}] $out_y2

    # coordinates for fault scripts
    set geom [dict create outp_x $xp outn_x $xn out_y1 $out_y1 out_y2 $out_y2 \
        ibias_x $ibias_x vss_x $vss_x v1p_x $v1p_x v1n_x $v1n_x bottom $bot]

    select top cell
    lay::setbox 0 0 0 0
}

gilbert_pd::draw
