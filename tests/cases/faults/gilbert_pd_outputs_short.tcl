# Planted layout fault (LVS must catch it): a Metal3 strap across the gap between the OUTP and
# OUTN risers' via pads on the OUT horizontals, shorting the two outputs. Drawn DRC-clean on
# purpose (nothing else runs on Metal3 at that height between the risers), so only LVS can see it.
# Sourced by flow/layout.tcl after layout/gilbert_pd.tcl, with gilbert_pd loaded.
set g $::gilbert_pd::geom
set y [dict get $g out_y]
lay::rect [dict get $g out_layer] [expr {[dict get $g outp_x] - 0.15}] [expr {$y - 0.25}] \
    [expr {[dict get $g outn_x] + 0.15}] [expr {$y + 0.25}]
