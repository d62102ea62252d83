# core -- Magic Tcl layout of the loop front end's core: the reference (iref), the phase detector
# (gilbert_pd), the VCO (vco) and the level shift between them (vco_buffer), placed as instances.
# Schematic: cells/core/core.spice (pins VDD VSS T0 T1 T2 T3 V2P V2N OUTP OUTN ICTL ILO IHI VCOP
# VCON; inside: IPD iref -> PD IBIAS, IVB iref -> buffer IB, VOP/VON VCO -> buffer INP/INN,
# VCOP/VCON buffer -> PD V1P/V1N and the pins). Run inside Magic with the kit rcfile
# (flow/layout.tcl does that). Sources the four cell scripts, so every cell is built in this
# session exactly as alone (checked: each cell's GDS from this session XORs to nothing against
# its own build); a scratch cell is loaded before each script all the same, so that a kit
# generator editing through the cell stack could only ever paint into the scratch cell.
# Leaves the cell "core" loaded and its key coordinates in ::core::geom.
#
# Floorplan (um; origin = the PD's origin, PD unrotated):
#   PD (gilbert_pd)   at (0, 0), x -40.6 .. 40.6, y -3.55 .. 68.6
#   buffer            at (0, 81.5): above the PD on its mirror axis, x -23 .. 23
#   VCO               at (0, 116.5) flipped (v): on the same axis above the buffer
#   reference (iref)  at (0, -68.71) under the PD
# The brief's corner for the VCO and buffer is moved to the PD's axis: V1P and V1N sit on
# opposite edges of the PD (81 um apart), so only a buffer on the PD's mirror axis reaches both
# by mirror-image routes (VCOP, VCON alike: one Metal3 run out of the buffer, one Metal4 drop
# at x = -/+44.5 beside the PD, Metal2 into the pin; 28.0 and 28.6 um of drop, the pins' own
# 0.6 um offset). The V1 pins are the PD's upper inputs, so the VCO group sits above the PD;
# the PD's IBIAS is its lowest west pin, so the reference sits under the PD: IPD leaves the
# reference's west edge and rises 30 um on Metal4 at x = -42.5 to IBIAS, far from everything
# the VCO drives. The VCO is flipped so that its control input ICTL (west edge, low in the
# VCO as drawn) comes out above its outputs: the outputs drop straight onto the buffer's
# INP/INN (top edge) and ICTL leaves west above them without a crossing.
#   Channels beside the cells: west (x < -40.6) IPD (lower) and VCOP (upper) at x -42.5/-44.5,
#   the VSS spine (Metal3, x -51 .. -48) with IVB riding on it on Metal4; east the mirror:
#   VCON at x 44.5 and the VDD spine (Metal3, x 48 .. 51). Pins on the west edge (x = -52):
#   ILO IHI V2P VCOP OUTP ICTL; east edge (x = 52): T3..T0 VDD V2N VCON OUTN; VSS on the
#   bottom rail. IVB leaves the reference's west edge, rides the VSS spine up and enters the
#   buffer's west edge (IB) above VCOP's exit. The PD's outputs leave its top on their own
#   Metal3 columns (x -/+29) and turn out on Metal2 at y 71.5; on the PD's outline OUTP/OUTN
#   lie between V1P and V1N, so with the buffer above the PD they must cross the VCOP/VCON
#   drops (under a Metal3 shield, below). Core 104.0 x 222.66 um (area 23157 um^2, aspect
#   2.14; printed as CORE-SIZE in the Magic log).
# Isolation between the VCO and the PD's inputs and bias (what and why):
#   * spacing (measured on the GDS): the buffer's and VCO's activ starts 11.4 um above the
#     PD's topmost activ (its load resistors' guard ring, y 67.79; the buffer's lower n-tap at
#     y 79.21; the nearest gates of the two groups are 22.1 um apart), 56.6 um from the V2
#     routes and 83.9 um from the IPD route; the VCOP/VCON routes end at the V1 pins, 27.7 um
#     from the V2 routes and 55.9 um from the IPD route. Nothing of the VCO's
#     signals runs beside an IPD or V2 route, so no shield line is needed there. IVB must get
#     from the reference to the buffer past one side of the PD, so it crosses that side's
#     Metal2 runs to the edge (V2P, VCOP's pin run, OUTP, ILO, IHI): they all pass under the
#     3 um VSS spine and IVB rides on top of it, so the grounded spine lies between IVB and
#     each line it crosses.
#   * a p+ substrate tie ring on VSS (activ 0.44, Metal1 2 um) around the VCO and the buffer
#     together (x -/+25, y 76.56 .. 135.94), joined to the VSS spine: the VCO's substrate
#     currents (its MIM and switch edges) are collected before they reach the PD. The VCO's
#     own MIM guard ring is untouched (the VCO is an instance).
#   * the PD's outputs cross the VCOP/VCON drops under a Metal3 shield (VSS west, VDD east,
#     each joined to its spine), so no edge of the VCO's drive couples into OUTP/OUTN.
# Supply: VSS rails (Metal1, 3 um) under the reference (on its guard ring: VSS pin at the bottom
# edge) and under the PD (on its S0 strip), the VSS spine joining them and the tie ring; VDD
# rail (Metal1, 3 um) on the reference's top n-tap strip out to the east edge (VDD pin), the VDD
# spine up to the buffer's upper n-tap strip (2 um Metal2); the PD's VDD rail (Metal4) rises on a
# 2 um Metal4 strap at x = 0 to the buffer's lower n-tap strip, the VCO's VDD strip on a 2 um
# Metal4 strap from the buffer's upper strip.

source [file join [file dirname [file normalize [info script]]] lib route.tcl]

namespace eval core {
    variable geom [dict create]
    variable dir [file dirname [file normalize [info script]]]
}

# Label box {x1 y1 x2 y2} of pin name in cell (cell coordinates, um).
proc core::lbl {cell name} {
    load $cell
    select top cell
    findlabel $name
    set b [box values]
    select clear
    return $b
}

# Centre y of a pin box from the table L (cell -> name -> box).
proc core::cy {L c n} {
    lassign [dict get $L $c $n] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Wide via connection: metals lo..hi over the box, each via layer over the box inset by 0.06
# (Magic fills a contact area with its own cut array).
proc core::vias {lo hi x1 y1 x2 y2} {
    for {set m $lo} {$m <= $hi} {incr m} { lay::rect m$m $x1 $y1 $x2 $y2 }
    for {set m $lo} {$m < $hi} {incr m} {
        lay::rect via$m [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}

proc core::draw {} {
    variable geom
    variable dir

    # ---------------- the cells, each built as alone ----------------
    foreach c {iref gilbert_pd vco vco_buffer} {
        cellname create core_scratch_$c
        load core_scratch_$c
        # at global level: each script makes its own namespace (::iref, ...)
        uplevel #0 [list source [file join $dir $c.tcl]]
    }
    # pin boxes the placement and the routes start from (cell coordinates)
    set L [dict create]
    foreach {c names} {iref {VDD VSS IPD IVB ILO IHI T0 T1 T2 T3} gilbert_pd {VDD VSS IBIAS V1P V1N V2P V2N}
                       vco {VDD VSS ICTL OUTP OUTN} vco_buffer {VDD IB INP OUTP}} {
        foreach n $names { dict set L $c $n [lbl $c $n] }
    }
    cellname create core
    load core
    units microns

    # ---------------- placement numbers ----------------
    set XL -52.0                ;# west edge (pins)
    set XR 52.0                 ;# east edge (pins)
    set yBuf 81.5               ;# buffer origin: its lowest activ (n-tap, y -2.29) 11.4 over the
                                ;# PD's load resistor ring (activ to y 67.79)
    set yVco 116.5              ;# VCO origin (flipped): its well (18.4 below) 2.0 over the buffer
    # rails between the reference and the PD: VSS on the PD's S0 strip, VDD on the reference's
    # top n-tap strip, 1 um apart
    lassign [dict get $L gilbert_pd VSS] - s0a - s0b
    set vssm2 [expr {$s0b - 0.05}]
    set vssm1 [expr {$vssm2 - 3.0}]
    set vddm2 [expr {$vssm1 - 1.0}]
    set vddm1 [expr {$vddm2 - 3.0}]
    lassign [dict get $L iref VDD] - rv1
    set yRef [expr {$vddm1 - $rv1}]
    lassign [dict get $L iref VSS] - rs1
    set vssb2 [expr {$yRef + $rs1 + 0.18}]    ;# over the guard ring's bottom Metal1 and the
    set vssb1 [expr {$vssb2 - 3.0}]           ;# switch column's tie (both from -13.47 up)
    # channels
    set xIPD -42.5              ;# IPD Metal4 rise
    set xV 44.5                 ;# |x| of the VCOP/VCON Metal4 drops
    set xS1 48.0                ;# spines: Metal3 from |x| 48 to 51
    set xS2 51.0
    set xIVB -49.5              ;# IVB Metal4 on the VSS spine
    # tie ring around the VCO and buffer: activ inner edges
    set gx 25.0
    set gy1 77.0
    set gy2 135.5
    set gw 2.0                  ;# ring Metal1 width (outwards)
    set yOut 71.5               ;# PD outputs' Metal2 runs
    set xOut 29.0               ;# the PD's OUT columns (Metal3)

    # ---------------- instances ----------------
    lay::place gilbert_pd XPD 0 0
    lay::place vco_buffer XBUF 0 $yBuf
    lay::place vco XVCO 0 $yVco v
    lay::place iref XIREF 0 $yRef

    # ---------------- supply rails and spines ----------------
    lay::rect m1 $XL $vssb1 41.0 $vssb2            ;# VSS under the reference (VSS pin)
    lay::rect m1 -$xS2 $vssm1 40.2 $vssm2          ;# VSS under the PD, on its S0 strip
    lay::rect m1 -37.0 $vddm1 $XR $vddm2           ;# VDD on the reference's n-tap (VDD pin)
    set ytop [expr {$gy2 + 0.44 + $gw - 0.44}]     ;# ring Metal1 top
    lay::rect m3 -$xS2 $vssb1 -$xS1 $ytop          ;# VSS spine
    vias 1 3 [expr {-$xS2 + 0.1}] [expr {$vssb1 + 0.1}] [expr {-$xS1 - 0.1}] [expr {$vssb2 - 0.1}]
    vias 1 3 [expr {-$xS2 + 0.1}] [expr {$vssm1 + 0.1}] [expr {-$xS1 - 0.1}] [expr {$vssm2 - 0.1}]
    set bg $::vco_buffer::geom
    set yVx [expr {$yBuf + [dict get $bg vdd_tap2_y]}]  ;# buffer's upper n-tap strip
    lay::rect m3 $xS1 $vddm1 $xS2 [expr {$yVx + 1.0}]   ;# VDD spine
    vias 1 3 [expr {$xS1 + 0.1}] [expr {$vddm1 + 0.1}] [expr {$xS2 - 0.1}] [expr {$vddm2 - 0.1}]

    # ---------------- tie ring around the VCO and the buffer ----------------
    set c1 [expr {$gx + 0.07}]
    set c2 [expr {$gx + 0.37}]
    lay::ptap -$c2 [expr {$gy1 - 0.37}] $c2 [expr {$gy1 - 0.07}]
    lay::ptap -$c2 [expr {$gy2 + 0.07}] $c2 [expr {$gy2 + 0.37}]
    lay::ptap -$c2 [expr {$gy1 - 0.37}] -$c1 [expr {$gy2 + 0.37}]
    lay::ptap $c1 [expr {$gy1 - 0.37}] $c2 [expr {$gy2 + 0.37}]
    # Metal1 widened outwards to gw (a VSS rail round the group)
    set ro [expr {$gx + $gw}]
    lay::rect m1 -$ro [expr {$gy1 - $gw}] $ro $gy1
    lay::rect m1 -$ro $gy2 $ro [expr {$gy2 + $gw}]
    lay::rect m1 -$ro [expr {$gy1 - $gw}] -$gx [expr {$gy2 + $gw}]
    lay::rect m1 $gx [expr {$gy1 - $gw}] $ro [expr {$gy2 + $gw}]
    # ring to the VSS spine: two 2 um Metal3 stubs (mid side and top corner)
    foreach y [list 110.0 [expr {$gy2 + $gw / 2.0}]] {
        lay::rect m3 -$xS1 [expr {$y - 1.0}] -$gx [expr {$y + 1.0}]
        vias 1 3 -$ro [expr {$y - 1.0}] -$gx [expr {$y + 1.0}]
    }
    # buffer's substrate strips S1/S2 and the VCO's VSS strip (its top, flipped) onto the ring
    foreach yl [list [expr {$yBuf + [dict get $bg s1_y]}] [expr {$yBuf + [dict get $bg vss_y]}]] {
        foreach sx {-1 1} {
            lay::rect m1 [expr {$sx * 22.3}] [expr {$yl - 0.15}] [expr {$sx * ($gx + 0.05)}] [expr {$yl + 0.15}]
        }
    }
    lassign [dict get $L vco VSS] - - - vs2
    lay::rect m1 -17.4 [expr {$yVco - $vs2}] 17.4 [expr {$gy2 + 0.05}]

    # ---------------- VDD into the group ----------------
    # PD's Metal4 rail -> 2 um strap at x = 0 -> buffer's lower n-tap strip
    lassign [dict get $L gilbert_pd VDD] - pv1 - pv2
    set yVb [expr {$yBuf + [cy $L vco_buffer VDD]}]
    lay::rect m4 -1.0 $pv1 1.0 [expr {$yVb + 0.25}]
    vias 1 4 -0.9 [expr {$yVb - 0.22}] 0.9 [expr {$yVb + 0.22}]
    # buffer's upper n-tap strip -> 2 um Metal4 strap -> VCO's VDD strip (its bottom, flipped)
    set yVv [expr {$yVco - [cy $L vco VDD]}]
    lay::rect m4 -1.0 [expr {$yVx - 0.25}] 1.0 [expr {$yVv + 0.25}]
    vias 1 4 -0.9 [expr {$yVx - 0.22}] 0.9 [expr {$yVx + 0.22}]
    vias 1 4 -0.9 [expr {$yVv - 0.22}] 0.9 [expr {$yVv + 0.22}]
    # buffer's upper n-tap strip -> east over the ring -> VDD spine (2 um Metal2)
    lay::rect m1 22.3 [expr {$yVx - 0.22}] 24.4 [expr {$yVx + 0.22}]
    vias 1 2 23.5 [expr {$yVx - 0.22}] 24.4 [expr {$yVx + 0.22}]
    lay::rect m2 23.5 [expr {$yVx - 1.0}] [expr {$xS2 - 0.1}] [expr {$yVx + 1.0}]
    vias 2 3 [expr {$xS1 + 0.1}] [expr {$yVx - 0.9}] [expr {$xS2 - 0.1}] [expr {$yVx + 0.9}]

    # ---------------- IPD: reference -> PD IBIAS ----------------
    set yIPD [expr {$yRef + [cy $L iref IPD]}]
    set yIB [cy $L gilbert_pd IBIAS]
    lay::hwire m3 [expr {$xIPD - 0.15}] [lindex [dict get $L iref IPD] 0] $yIPD 0.3
    lay::via via3 $xIPD $yIPD
    lay::vwire m4 $xIPD [expr {$yIPD - 0.15}] [expr {$yIB + 0.2}] 0.3
    lay::stack $xIPD $yIB 2 4
    lay::hwire m2 [expr {$xIPD - 0.15}] -40.4 $yIB 0.3

    # ---------------- IVB: reference -> VSS spine (Metal4 on it) -> buffer IB ----------------
    set yIVB [expr {$yRef + [cy $L iref IVB]}]
    set yIBb [expr {$yBuf + [cy $L vco_buffer IB]}]
    lay::hwire m3 -47.15 [lindex [dict get $L iref IVB] 0] $yIVB 0.3
    lay::via via3 -47.0 $yIVB
    lay::hwire m4 [expr {$xIVB - 0.15}] -47.0 $yIVB 0.3
    lay::vwire m4 $xIVB [expr {$yIVB - 0.15}] [expr {$yIBb + 0.15}] 0.3
    lay::hwire m4 [expr {$xIVB - 0.15}] -23.8 $yIBb 0.3
    lay::stack -23.8 $yIBb 2 4
    lay::hwire m2 -23.95 -22.7 $yIBb 0.3

    # ---------------- ILO, IHI: reference -> west edge (Metal2 under the spine) ----------------
    set yLO0 [expr {$yRef + [cy $L iref ILO]}]
    set yHI [expr {$yRef + [cy $L iref IHI]}]
    set yLO [expr {$yLO0 - 0.83}]                  ;# ILO jogs down, away from IHI
    lay::hwire m3 -40.15 [lindex [dict get $L iref ILO] 0] $yLO0 0.3
    lay::vwire m3 -40.0 [expr {$yLO - 0.15}] [expr {$yLO0 + 0.15}] 0.3
    lay::hwire m3 -45.65 -39.85 $yLO 0.3
    lay::via via2 -45.5 $yLO
    lay::hwire m2 $XL -45.5 $yLO 0.3
    lay::hwire m3 -46.45 [lindex [dict get $L iref IHI] 0] $yHI 0.3
    lay::via via2 -46.3 $yHI
    lay::hwire m2 $XL -46.3 $yHI 0.3

    # ---------------- T0..T3: reference -> east edge ----------------
    foreach t {T0 T1 T2 T3} {
        set y [expr {$yRef + [cy $L iref $t]}]
        lay::hwire m2 41.0 $XR $y 0.3
        dict set geom y_$t $y
    }

    # ---------------- V2P, V2N: PD -> edges ----------------
    set yV2P [cy $L gilbert_pd V2P]
    set yV2N [cy $L gilbert_pd V2N]
    lay::hwire m2 $XL -40.4 $yV2P 0.3
    lay::hwire m2 40.4 $XR $yV2N 0.3

    # ---------------- VCOP, VCON: buffer -> V1P / V1N and the edges (mirror images) ----------
    set yV1 [dict create -1 [cy $L gilbert_pd V1P] 1 [cy $L gilbert_pd V1N]]
    set yBo [expr {$yBuf + [cy $L vco_buffer OUTP]}]      ;# buffer's OUTP/OUTN pins (Metal3)
    set xBo [expr {[dict get $bg half_width] - 0.2}]
    foreach sx {-1 1} {
        set x [expr {$sx * $xV}]
        set y1 [dict get $yV1 $sx]
        lay::hwire m3 [expr {$sx * $xBo}] [expr {$x + $sx * 0.15}] $yBo 0.3
        lay::via via3 $x $yBo
        lay::vwire m4 $x [expr {$y1 - 0.2}] [expr {$yBo + 0.15}] 0.3
        lay::stack $x $y1 2 4
        lay::hwire m2 [expr {$sx * 40.4}] [expr {$sx * -$XL}] $y1 0.3
    }

    # ---------------- VOP/VON: VCO outputs -> buffer INP/INN ----------------
    # (the VCO is flipped: a pin at y in the VCO sits at yVco - y)
    set yVOP [expr {$yVco - [cy $L vco OUTP]}]
    set yVON [expr {$yVco - [cy $L vco OUTN]}]
    lassign [dict get $L vco_buffer INP] xi1 - xi2 yi2
    set yIn [expr {$yBuf + $yi2}]
    set xve [expr {-[lindex [dict get $L vco OUTP] 0]}]   ;# VCO half width (its pins' outer edge)
    foreach {sx y} [list -1 $yVOP 1 $yVON] {
        set x [expr {$sx * -($xi1 + $xi2) / 2.0}]
        lay::hwire m3 [expr {$sx * ($xve - 0.13)}] [expr {$x + $sx * 0.15}] $y 0.3
        lay::via via2 $x $y
        lay::vwire m2 $x [expr {$yIn - 0.2}] [expr {$y + 0.15}] 0.3
    }

    # ---------------- ICTL: VCO (west edge, flipped: above its outputs) -> west edge ----------
    set yIC [expr {$yVco - [cy $L vco ICTL]}]
    lay::rect m1 [expr {-$xve - 0.97}] [expr {$yIC - 0.45}] [expr {-$xve + 0.13}] [expr {$yIC + 0.45}]
    lay::via via1 -18.6 $yIC
    lay::hwire m2 $XL -18.45 $yIC 0.3

    # ---------------- PD outputs: own columns up, Metal2 out under a Metal3 shield -----------
    foreach sx {-1 1} {
        set x [expr {$sx * $xOut}]
        lay::vwire m3 $x 63.9 [expr {$yOut + 0.15}] 0.3
        lay::via via2 $x $yOut
        lay::hwire m2 [expr {$x - $sx * 0.15}] [expr {$sx * -$XL}] $yOut 0.3
        # shield (VSS west, VDD east): Metal3 over the run from the column to the spine
        lay::rect m3 [expr {$sx * ($xOut + 0.45)}] [expr {$yOut - 0.65}] [expr {$sx * $xS1}] [expr {$yOut + 0.65}]
    }

    # ---------------- pins, in subckt order ----------------
    set p 0.4
    lay::pin VDD m1 [expr {$XR - $p}] $vddm1 $XR $vddm2
    lay::pin VSS m1 -1.0 $vssb1 1.0 [expr {$vssb1 + $p}]
    foreach t {T0 T1 T2 T3} {
        set y [dict get $geom y_$t]
        lay::pin $t m2 [expr {$XR - $p}] [expr {$y - 0.15}] $XR [expr {$y + 0.15}]
    }
    lay::pin V2P m2 $XL [expr {$yV2P - 0.15}] [expr {$XL + $p}] [expr {$yV2P + 0.15}]
    lay::pin V2N m2 [expr {$XR - $p}] [expr {$yV2N - 0.15}] $XR [expr {$yV2N + 0.15}]
    lay::pin OUTP m2 $XL [expr {$yOut - 0.15}] [expr {$XL + $p}] [expr {$yOut + 0.15}]
    lay::pin OUTN m2 [expr {$XR - $p}] [expr {$yOut - 0.15}] $XR [expr {$yOut + 0.15}]
    lay::pin ICTL m2 $XL [expr {$yIC - 0.15}] [expr {$XL + $p}] [expr {$yIC + 0.15}]
    lay::pin ILO m2 $XL [expr {$yLO - 0.15}] [expr {$XL + $p}] [expr {$yLO + 0.15}]
    lay::pin IHI m2 $XL [expr {$yHI - 0.15}] [expr {$XL + $p}] [expr {$yHI + 0.15}]
    set y [dict get $yV1 -1]
    lay::pin VCOP m2 $XL [expr {$y - 0.15}] [expr {$XL + $p}] [expr {$y + 0.15}]
    set y [dict get $yV1 1]
    lay::pin VCON m2 [expr {$XR - $p}] [expr {$y - 0.15}] $XR [expr {$y + 0.15}]

    # ---------------- size, and coordinates for the fault scripts ----------------
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set w [expr {$bx2 - $bx1}]
    set h [expr {$by2 - $by1}]
    puts [format "CORE-SIZE: %.2f x %.2f um (x %.2f .. %.2f, y %.2f .. %.2f), area %.0f um^2, aspect %.2f" \
        $w $h $bx1 $bx2 $by1 $by2 [expr {$w * $h}] [expr {$h / $w}]]
    dict set geom bbox [list $bx1 $by1 $bx2 $by2]
    dict set geom origins [dict create XPD {0 0} XBUF [list 0 $yBuf] XVCO [list 0 $yVco v] XIREF [list 0 $yRef]]
    # IPD: the Metal4 rise at ipd_x from ipd_y1 (reference) to ipd_y2 (IBIAS); only the IPD net
    # runs on Metal4 at that x
    dict set geom ipd_x $xIPD
    dict set geom ipd_y1 $yIPD
    dict set geom ipd_y2 $yIB
    dict set geom ipd_layer m4
    # PD outputs: Metal2 runs at out_y from the columns at outp_x / outn_x out to the edges;
    # between the columns Metal2 is free at that height (only the VDD strap, Metal4, crosses)
    dict set geom out_y $yOut
    dict set geom outp_x -$xOut
    dict set geom outn_x $xOut
    dict set geom out_layer m2
    dict set geom vcop_x -$xV
    dict set geom vcon_x $xV
    dict set geom v1_y [list [dict get $yV1 -1] [dict get $yV1 1]]
    dict set geom ring [list [expr {-$gx - 0.44}] [expr {$gy1 - 0.44}] [expr {$gx + 0.44}] [expr {$gy2 + 0.44}]]
    dict set geom spines [list -$xS2 -$xS1 $xS1 $xS2]
    dict set geom ivb [list $xIVB $yIVB $yIBb]
    puts "CORE-GEOM: $geom"
    lay::setbox 0 0 0 0
}

core::draw
