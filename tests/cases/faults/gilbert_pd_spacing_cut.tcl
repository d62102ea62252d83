# Planted layout fault (DRC must catch it): a Metal3 tab from the OUTP riser's via pad on the OUT
# horizontal reaching 0.10 um short of the OUTN riser's via pad (Metal3 space is 0.21 um). Same
# nets as before, so LVS still runs and matches; only the spacing rule breaks.
# Sourced by flow/layout.tcl after layout/gilbert_pd.tcl, with gilbert_pd loaded.
set g $::gilbert_pd::geom
set y [dict get $g out_y]
set x1 [expr {[dict get $g outp_x] + 0.15}]          ;# east edge of the OUTP via pad
set x2 [expr {[dict get $g outn_x] - 0.15 - 0.10}]   ;# 0.10 um short of the OUTN via pad
lay::rect [dict get $g out_layer] $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
