#!/usr/bin/env tclsh
# flow/pex.tcl <gds> <topcell> <rundir>
# Magic RC extraction from the marker-fixed GDS (flow/layout.tcl output).
# The cell is flattened first: extresist only builds R networks for nets of the
# cell it works on, so a hierarchical extraction leaves device terminals on the
# bare net names. Output: <rundir>/<cell>.pex.spice holding ".subckt <cell>"
# with the pin order of the schematic subckt (cells/<cell>/<cell>.spice),
# kit devices as subcircuits with as/ad/ps/pd, R and C parasitics.
# <rundir>/pex.json holds the counts; the post-layout benches (make postlayout)
# judge the extracted netlist. Exit non-zero on any failure.

set flowdir [file dirname [file normalize [info script]]]
source [file join $flowdir common.tcl]
flow::step_args pex.tcl {gds cell rundir}
set root [file dirname $flowdir]
set out [file join $rundir $cell.pex.spice]
set json [file join $rundir pex.json]
file delete -force $out $json

proc die {msg} {
    global cell
    puts stderr "pex: $cell FAIL: $msg"
    exit 1
}

if {![file readable $gds]} { die "cannot read $gds" }
# an unknown or missing kit stops here, naming it (nokit)
flow::require_kit
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set rcfile [file join $kit libs.tech magic ihp-sg13g2.magicrc]

# schematic pin order
set sch [file join $root cells $cell $cell.spice]
if {![file readable $sch]} { die "no schematic $sch (pin order)" }
set fh [open $sch r]; set schtext [read $fh]; close $fh
if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $schtext -> schpins]} {
    die "no .subckt $cell in $sch"
}
set schpins [regexp -all -inline {\S+} $schpins]

# ---------------- the n-wells (flow/wells.py): area, perimeter, a point inside each ----------------
set t0 [clock milliseconds]
set python [flow::klayout_python]
if {[catch {exec $python [file join $flowdir wells.py] $gds $cell 2>@1} wtext]} { die "wells.py: $wtext" }
set wells [regexp -all -inline {"area_um2": ([-0-9.e+]+), "perimeter_um": ([-0-9.e+]+), "x": ([-0-9.e+]+), "y": ([-0-9.e+]+), "w_um": ([-0-9.e+]+), "l_um": ([-0-9.e+]+)} $wtext]
set probe ""
foreach {all a p x y w l} $wells {
    append probe "    probe_well $x $y\n"
}

# ---------------- Magic extraction ----------------
# Magic walks hash tables keyed by heap addresses, so the device order of the netlist (hence
# which Monte Carlo draw each device gets) follows its memory layout. It is made the same on
# every run and in every checkout: no address randomisation (setarch -R), a scrubbed environment,
# and a work folder of fixed name length with relative file names inside.
set work [exec mktemp -d /tmp/agate_pex.XXXXXXXX]
file copy $gds [file join $work in.gds]
set raw [file join $work out.spice]
set fh [open [file join $work pex_driver.tcl] w]
puts $fh [string map [list @GDS@ in.gds @CELL@ $cell @RAW@ out.spice @PROBE@ $probe] {
# every name of the node of the n-well under a point (ext2spice writes one of them)
proc probe_well {x y} {
    box values ${x}um ${y}um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
    select clear
    select area nwell
    puts $::wfh "$x $y [getnode]"
}
if {[catch {
    gds read @GDS@
    load @CELL@
    # flat copy keeps the top ports; subcell labels become net names like MQ3.S1
    flatten @CELL@_flat
    load @CELL@_flat
    getnode alias on
    set ::wfh [open wells_nodes.txt w]
@PROBE@
    close $::wfh
    select clear
    select top cell
    extract do capacitance
    extract do coupling
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    # without ngspice format a **FLOATING annotation breaks ngspice
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice -o @RAW@
} err]} {
    puts stderr "PEX-ERROR: $err"
    puts stderr $::errorInfo
    exit 3
}
exit 0
}]
close $fh
set log [file join $rundir pex.log]
# timeout: a Magic command loop in batch mode never ends on its own
set cmd [list env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=/tmp PDK_ROOT=$env(PDK_ROOT) PDK=$env(PDK) \
    timeout 900 setarch [exec uname -m] -R magic -dnull -noconsole -rcfile $rcfile pex_driver.tcl]
set here [pwd]
cd $work
set rc [catch {exec -ignorestderr {*}$cmd < /dev/null >& $log} err opts]
cd $here
if {$rc} { file delete -force $work; die "magic failed ([dict get $opts -errorcode]); see $log" }
if {![file exists $raw] || [file size $raw] == 0} { file delete -force $work; die "Magic wrote no netlist; see $log" }

# ---------------- subckt name and pin order ----------------
set fh [open $raw r]; set text [read $fh]; close $fh
set wnodes {}
if {[file readable [file join $work wells_nodes.txt]]} {
    set fh [open [file join $work wells_nodes.txt] r]; set wnodes [split [string trim [read $fh]] \n]; close $fh
}
file delete -force $work
if {[llength $wnodes] != [llength $wells] / 7} {
    die "Magic named [llength $wnodes] of the [expr {[llength $wells] / 7}] n-wells; see $log"
}
if {![regexp -line -nocase "^\\.subckt\\s+${cell}_flat\\s+(.*)$" $text hdr pins]} {
    die "no .subckt ${cell}_flat in $raw"
}
set pins [regexp -all -inline {\S+} $pins]
if {[lsort $pins] ne [lsort $schpins]} {
    die "extracted pins {$pins} differ from the schematic's {$schpins}"
}
set idx [string first $hdr $text]
set text [string replace $text $idx [expr {$idx + [string length $hdr] - 1}] ".subckt $cell [join $schpins]"]
set text [string map [list "${cell}_flat" $cell] $text]
set lines [split $text \n]
set ndev [llength [lsearch -all -regexp $lines {^[Xx]}]]
set nres [llength [lsearch -all -regexp $lines {^[Rr]}]]
set ncap [llength [lsearch -all -regexp $lines {^[Cc]}]]
if {$ndev == 0} { die "no devices in the extracted netlist" }
# ---------------- the n-well junctions (flow/wells.py says which model and why) ----------------
# one kit ddnwpsub per n-well not on VDD, between its node and VSS, as the rectangle of the same
# area and perimeter; the netlist without them stays beside it (<cell>.nowells.pex.spice, subckt
# <cell>_nowells) for the benches that measure what the wells do
set tokens [dict create]
foreach t [regexp -all -inline {\S+} $text] { dict set tokens $t 1 }
set wlines {}
set wrecs {}
set k 0
foreach {all a p x y w l} $wells wn $wnodes {
    # the first of the node's names that the netlist uses
    set node ""
    foreach alias [lrange $wn 2 end] {
        if {[dict exists $tokens $alias]} { set node $alias; break }
    }
    if {$node eq ""} { die "the n-well at ($x, $y) has no node of the netlist (names: [lrange $wn 2 end])" }
    set added [expr {$node ne "VDD"}]
    if {$added} {
        lappend wlines "XNW$k $node VSS ddnwpsub w=${w}u l=${l}u"
        incr k
    }
    lappend wrecs "{\"node\": [flow::jstr $node], \"area_um2\": $a, \"perimeter_um\": $p, \"x\": $x, \"y\": $y, \"w_um\": $w, \"l_um\": $l, \"added\": [expr {$added ? "true" : "false"}]}"
}
# the one subckt ends with a bare .ends (ngspice format)
set endsre {(?n)^\.ends\s*$}
if {[llength [regexp -all -inline $endsre $text]] != 1} { die "not one bare .ends in the extracted netlist" }
set withw [regsub $endsre $text "* n-well junctions to the substrate (flow/wells.py)\n[join $wlines \n]\n.ends"]
set head "* $ndev devices, $nres resistors, $ncap capacitors; rppd bodies may float: use .options rshunt=1e12"
set fh [open $out w]
puts $fh "* $cell: Magic RC extraction of [file tail $gds] (flow/pex.tcl), pins in schematic order,"
puts $fh "* with the junction of each of its [llength $wlines] n-wells not on VDD (kit model ddnwpsub)"
puts $fh $head
puts $fh ".include diodes.lib"
puts -nonewline $fh $withw
close $fh
set fh [open [file join $rundir $cell.nowells.pex.spice] w]
puts $fh "* $cell: Magic RC extraction of [file tail $gds] WITHOUT the n-well junctions (flow/pex.tcl), subckt ${cell}_nowells"
puts $fh $head
puts -nonewline $fh [string map [list ".subckt $cell " ".subckt ${cell}_nowells "] $text]
close $fh
set dt_pex [expr {([clock milliseconds] - $t0) / 1000.0}]

set fh [open $json w]
set pj [join [lmap p $pins {flow::jstr $p}] {, }]
puts $fh "{\"cell\": [flow::jstr $cell], \"netlist\": [flow::jstr $out], \"extracted_pins\": \[$pj\], \"devices\": $ndev, \"resistors\": $nres, \"capacitors\": $ncap, \"wells_added\": [llength $wlines], \"wells\": \[[join $wrecs {, }]\]}"
close $fh
puts "pex: $cell -> $out ($ndev devices, $nres R, $ncap C, [llength $wlines] n-well junctions; [format %.1f $dt_pex] s)"
exit 0
