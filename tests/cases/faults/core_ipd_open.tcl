# Planted layout fault (LVS must catch it): the core's IPD route opened: a 1 um piece of its
# Metal4 rise (x ipd_x, between the reference's IPD pin at ipd_y1 and the PD's IBIAS at ipd_y2)
# erased half way up, so the PD's IBIAS is cut off from the reference's IPD output. Drawn
# DRC-clean on purpose (both remaining pieces are long, nothing else runs on Metal4 there), so
# only LVS can see it (the cut leaves two nets where the schematic has one).
# Sourced by flow/layout.tcl after layout/core.tcl, with core loaded.
set g $::core::geom
set x [dict get $g ipd_x]
set ym [expr {([dict get $g ipd_y1] + [dict get $g ipd_y2]) / 2.0}]
lay::setbox [expr {$x - 0.5}] [expr {$ym - 0.5}] [expr {$x + 0.5}] [expr {$ym + 0.5}]
erase [dict get $g ipd_layer]
select clear
