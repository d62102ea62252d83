# Planted layout fault (LVS must catch it): a metal strap across the OUTP and OUTN
# drop columns, shorting the two outputs. Drawn DRC-clean on purpose, so only LVS
# can see it.
# Sourced by flow/layout.tcl after layout/gilbert_pd.tcl, with gilbert_pd loaded.
set g $::gilbert_pd::geom
set y1 [expr {[dict get $g drop_y1] + 0.3}]
lay::rect [dict get $g drop_layer] [expr {[dict get $g outp_x] - 0.15}] $y1 \
    [expr {[dict get $g outn_x] + 0.15}] [expr {$y1 + 0.5}]
