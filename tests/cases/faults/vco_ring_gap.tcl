# Planted layout fault (the guard-ring rule script must catch it): a 1 um gap cut through the
# substrate guard ring around the timing capacitor, on all of its layers (p+ tie Activ/pSD, its
# contacts, Metal1), at the middle of the ring's top side. Drawn DRC-clean on purpose (the
# contact rows stop 0.2 um short of the cut ends) and nets and devices are unchanged, so DRC
# and LVS pass and RC extraction cannot see it: only flow/guard_ring.py ("not closed") can.
# Sourced by flow/layout.tcl after layout/vco.tcl, with vco loaded.
set g $::vco::geom
set y1 [expr {[dict get $g ring_in] - 0.05}]
set y2 [expr {[dict get $g ring_out] + 0.05}]
set gap 0.5                     ;# half width of the cut
set keep 0.2                    ;# tie activ and Metal1 beyond the last contact at each cut end
lay::setbox [expr {-$gap - $keep}] $y1 [expr {$gap + $keep}] $y2
foreach t {psc psd m1} { erase $t }
# rebuild the tie (without contacts) between the last contacts and the cut
set yi [dict get $g ring_in]
set yo [dict get $g ring_out]
foreach {xa xb} [list [expr {-$gap - $keep}] -$gap $gap [expr {$gap + $keep}]] {
    lay::rect psd $xa $yi $xb $yo
    lay::rect m1 $xa $yi $xb $yo
}
select clear
