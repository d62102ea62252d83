# Planted layout fault (LVS must catch it; case c-lvs-pins:pins-layout): the core's T0 and T1 pin
# labels drawn on each other's routes. Both nets stay labelled and the wiring is untouched, so
# only the names of the top circuit's pins say that the tester's bit 0 drives the reference's
# bit 1: the kit deck's cross-reference pairs the two pins by topology (layout T0 with schematic
# T1) and calls the pair Match, and the verdict's pin-name rule (flow/lvsdb_check.py) must fail
# it. Nothing is painted or erased, so DRC cannot see it.
# General for any two pin labels of the top cell: each label found by its text (at the core level
# only: a subcell's label of the same name is left alone) and renamed through a temporary name.
# Sourced by flow/layout.tcl after layout/core.tcl, with core loaded.
set pair {T0 T1}
set where {}
foreach n $pair {
    select clear
    findlabel $n
    set b [box values]
    lappend where $b
}
foreach n $pair b $where tmp {FAULT_SWAP_A FAULT_SWAP_B} {
    box values {*}$b
    select clear
    select area label
    setlabel text $tmp
}
foreach n [lreverse $pair] b $where tmp {FAULT_SWAP_A FAULT_SWAP_B} {
    box values {*}$b
    select clear
    select area label
    setlabel text $n
}
select clear
