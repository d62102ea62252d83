# Planted layout fault (LVS must catch it): a Metal2 strap at core level joining the PD's output
# runs of the core (OUTP's and OUTN's Metal2 at y out_y, from the OUT column vias at outp_x and
# outn_x), shorting the two outputs above the PD. Drawn DRC-clean on purpose (between the two
# columns Metal2 is free at that height: only the VDD strap, Metal4, crosses it), so only LVS
# can see it. Sourced by flow/layout.tcl after layout/core.tcl, with core loaded.
set g $::core::geom
set y [dict get $g out_y]
lay::rect [dict get $g out_layer] [expr {[dict get $g outp_x] - 0.15}] [expr {$y - 0.15}] \
    [expr {[dict get $g outn_x] + 0.15}] [expr {$y + 0.15}]
select clear
