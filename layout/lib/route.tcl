# Drawing helpers for the Magic Tcl layout scripts (all coordinates in um).
# Sourced by the cell scripts; holds no cell. Coordinates snap to the
# 0.005 um grid so Tcl float noise never reaches Magic.

namespace eval lay {
    # via cut 0.19 um is drawn as a 0.2 um contact in Magic; metal pads give
    # 0.05 um enclosure all round, which covers the one-direction rules
    # (V1.c1, V2.c1, M2.c1, M3.c1) without orientation bookkeeping.
    variable via_size 0.2
    variable pad_size 0.3
    variable vialayers {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    variable kitcells [dict create]
}

# One kit cell per device and parameter set, made once and reused (gencell_makecell edits
# through the cell stack, so a cell script makes all its kit cells before it opens its top cell).
proc lay::kitcell {dev args} {
    variable kitcells
    set key "$dev/$args"
    if {![dict exists $kitcells $key]} {
        dict set kitcells $key [magic::gencell_makecell sg13g2::$dev {*}$args]
    }
    return [dict get $kitcells $key]
}

proc lay::g {v} {
    return [format %.3f [expr {round(double($v) / 0.005) * 0.005}]]
}

# Magic commands must be called as magic::<cmd> (or bare) here: "::box" fails
# with an empty error message.
proc lay::setbox {x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    magic::box values [lay::g $xa] [lay::g $ya] [lay::g $xb] [lay::g $yb]
}

# Paint one rectangle.
proc lay::rect {layer x1 y1 x2 y2} {
    lay::setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Horizontal / vertical wire of width w along a centre line.
proc lay::hwire {layer x1 x2 y w} {
    set h [expr {$w / 2.0}]
    lay::rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc lay::vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    lay::rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Single-cut via centred at (x, y) with square pads on both metals.
proc lay::via {name x y} {
    variable via_size
    variable pad_size
    variable vialayers
    set v [expr {$via_size / 2.0}]
    set p [expr {$pad_size / 2.0}]
    foreach m [dict get $vialayers $name] {
        lay::rect $m [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    }
    lay::rect $name [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
}

# Substrate tie strip: contact core, pSD activ 0.07 around it, Metal1 on the
# activ. Magic turns the psc area into a Cont array.
proc lay::ptap {x1 y1 x2 y2} {
    lay::rect psc $x1 $y1 $x2 $y2
    lay::rect psd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    lay::rect m1 [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
}

# N-well tie strip (inside an nwell the caller paints): contact core, n+ activ
# 0.07 around it, Metal1 on the activ.
proc lay::ntap {x1 y1 x2 y2} {
    lay::rect nsc $x1 $y1 $x2 $y2
    lay::rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    lay::rect m1 [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
}

# Via stack at (x, y) from metal lo to metal hi (1..5: via1..via4), square pads of
# side pad on every metal: 0.4 keeps a lone intermediate pad above the Mn.d area 0.144.
proc lay::stack {x y lo hi {pad 0.4}} {
    variable via_size
    set v [expr {$via_size / 2.0}]
    set p [expr {$pad / 2.0}]
    for {set m $lo} {$m <= $hi} {incr m} {
        lay::rect m$m [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        lay::rect via$m [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    }
}

# Pin: metal box plus a port label (text lands on <metal>/25, box on <metal>/2).
proc lay::pin {name layer x1 y1 x2 y2} {
    lay::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Place a generated cell with its origin at (x, y); orient as for getcell.
proc lay::place {cell inst x y {orient {}}} {
    lay::setbox $x $y $x $y
    if {$orient eq {}} {
        getcell $cell child 0 0 parent [lay::g $x] [lay::g $y]
    } else {
        getcell $cell $orient child 0 0 parent [lay::g $x] [lay::g $y]
    }
    identify $inst
    select clear
}
