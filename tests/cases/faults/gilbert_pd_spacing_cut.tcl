# Planted layout fault (DRC must catch it): a metal tab on the OUTP drop column
# reaching 0.10 um from the OUTN drop column (Metal3 space is 0.21 um). Same nets
# as before, so LVS still runs and matches; only the spacing rule breaks.
# Sourced by flow/layout.tcl after layout/gilbert_pd.tcl, with gilbert_pd loaded.
set g $::gilbert_pd::geom
set x1 [expr {[dict get $g outp_x] + 0.15}]          ;# east edge of the OUTP column
set x2 [expr {[dict get $g outn_x] - 0.15 - 0.10}]   ;# 0.10 um short of the OUTN column
set y2 [expr {[dict get $g drop_y2] - 0.1}]
lay::rect [dict get $g drop_layer] $x1 [expr {$y2 - 0.5}] $x2 $y2
