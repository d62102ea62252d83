#!/usr/bin/env tclsh
# flow/layout.tcl <cell> <rundir> [fault.tcl]
# Build <rundir>/<cell>.gds from layout/<cell>.tcl with Magic in batch, then add
# the EXTBlock marker Magic leaves out over rppd bodies (flow/gds_mark_rppd.py).
# An optional fault script is sourced after the good cell is drawn and before
# the GDS is written (planted-fault variants). Exit non-zero on any failure.

proc die {msg} {
    puts stderr "layout: FAIL: $msg"
    exit 1
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh flow/layout.tcl <cell> <rundir> \[fault.tcl\]"
    exit 2
}
lassign $argv cell rundir fault

set flowdir [file dirname [file normalize [info script]]]
set root [file dirname $flowdir]
set script [file join $root layout $cell.tcl]
if {![file readable $script]} { die "no layout script $script" }
if {$fault ne ""} {
    set fault [file normalize $fault]
    if {![file readable $fault]} { die "no fault script $fault" }
}
# an unknown or missing kit stops here, naming it (nokit)
source [file join [file dirname [file normalize [info script]]] common.tcl]
flow::require_kit
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
if {![file readable $rcfile]} { die "no Magic rcfile $rcfile" }
set python [flow::klayout_python]

set t0 [clock milliseconds]
file mkdir $rundir
set rundir [file normalize $rundir]
set gds [file join $rundir $cell.gds]
set raw [file join $rundir $cell.magic.gds]
# stale .mag files in Magic's working folder break a re-run: always start empty
set work [file join $rundir magic]
file delete -force $work $gds $raw
file mkdir $work

# every script the build sources (the cell's, the cells a top cell draws inside it, layout/lib/,
# the fault's) is recorded by a trace on source: make's rule for the GDS names only the cell's
# own script, and <rundir>/<cell>.d (read by the Makefile) adds the rest, so an edit to any of them
# rebuilds this GDS and everything signed off or extracted from it
set sourced [file join $work sourced.txt]
set fh [open [file join $work driver.tcl] w]
puts $fh [string map [list @SCRIPT@ [list $script] @FAULT@ [list $fault] @CELL@ [list $cell] @RAW@ [list $raw] @SOURCED@ [list $sourced]] {
set fault @FAULT@
set ::sourced_fh [open @SOURCED@ w]
trace add execution source enter {apply {{cmd op} {puts $::sourced_fh [file normalize [lindex $cmd end]]}}}
if {[catch {
    source @SCRIPT@
    if {$fault ne ""} {
        load @CELL@
        source $fault
    }
    load @CELL@
    select top cell
    gds write @RAW@
    close $::sourced_fh
} err]} {
    puts stderr "LAYOUT-ERROR: $err"
    puts stderr $::errorInfo
    exit 3
}
exit 0
}]
close $fh

set log [file join $rundir layout.log]
# timeout: should the driver ever fall into a Magic command loop, the run still ends
set cmd [list timeout 900 magic -dnull -noconsole -rcfile $rcfile [file join $work driver.tcl]]
# stdin from /dev/null: if the driver ever falls through, Magic must not wait for input
if {[catch {exec -ignorestderr {*}$cmd < /dev/null >& $log} err opts]} {
    die "magic failed ([dict get $opts -errorcode]); see $log"
}
if {![file exists $raw] || [file size $raw] == 0} { die "Magic wrote no GDS; see $log" }

if {[catch {exec $python [file join $flowdir gds_mark_rppd.py] $raw $gds 2>@1} out]} {
    die "EXTBlock marker step failed: $out"
}
if {![file exists $gds] || [file size $gds] == 0} { die "marker step wrote no GDS" }
set fh [open [file join $rundir layout.json] w]; puts $fh [string trim $out]; close $fh

# the dependency file: this GDS (as the Makefile names it, relative to the project) on every
# script sourced, each also named as a target without a recipe, so a script removed or renamed
# later rebuilds instead of stopping make (gcc -MP)
proc relpath {root path} {
    set r [file split $root]; set p [file split $path]
    if {[lrange $p 0 [llength $r]-1] eq $r} { return [file join {*}[lrange $p [llength $r] end]] }
    return $path
}
set fh [open $sourced]; set deps [lsort -unique [split [string trim [read $fh]] \n]]; close $fh
if {$script ni $deps} { die "the trace on source did not see $script (see $sourced)" }
set deps [lmap d $deps {relpath $root $d}]
set fh [open [file join $rundir $cell.d.tmp] w]
puts $fh "[relpath $root $gds]: [join $deps { }]"
foreach d $deps { puts $fh "$d:" }
close $fh
file rename -force [file join $rundir $cell.d.tmp] [file join $rundir $cell.d]

set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
set tag [expr {$fault eq "" ? "" : " fault=[file tail $fault]"}]
puts "layout: $cell -> $gds$tag marker=[string trim $out] ([format %.1f $dt] s)"
exit 0
