#!/usr/bin/env tclsh
# flow/drc.tcl <gds> <topcell> <rundir>
# Kit KLayout DRC (run_drc.py, main + extra rules, one thread: --density_thr sets the
# thread count of every deck and defaults to all cores; --no_density: density and fill
# belong to the finished tile). The count comes from the *_full.lyrdb, never
# from the deck's exit code; a missing, stale or unreadable database is a
# failure. Writes <rundir>/drc.json {"cell","violations","by_rule"}; exit 1 if
# violations > 0 or the deck produced no usable result.

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh flow/drc.tcl <gds> <topcell> <rundir>"
    exit 2
}
lassign $argv gds cell rundir
set flowdir [file dirname [file normalize [info script]]]
source [file join $flowdir common.tcl]
set gds [file normalize $gds]
file mkdir $rundir
set rundir [file normalize $rundir]
set json [file join $rundir drc.json]
file delete -force $json


proc finish {n byrule note code} {
    global cell json
    set fh [open $json w]
    set items {}
    dict for {k v} $byrule { lappend items "[flow::jstr $k]: $v" }
    set nj [expr {$n eq "" ? "null" : $n}]
    puts $fh "{\"cell\": [flow::jstr $cell], \"violations\": $nj, \"by_rule\": {[join $items {, }]}, \"note\": [flow::jstr $note]}"
    close $fh
    exit $code
}

if {![file readable $gds]} {
    puts "drc: $cell FAIL (no GDS $gds)"
    finish "" {} "no gds" 1
}
# an unknown or missing kit stops here, naming it (nokit)
flow::require_kit
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set deck [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]

set work [flow::fresh_dir [file join $rundir drc]]
set log [file join $rundir drc.log]
set t0 [clock seconds]
set tms [clock milliseconds]
set rc [flow::run_logged $log timeout 3600 $python $deck --path=$gds --topcell=$cell --run_dir=$work \
    --no_density --density_thr=1]
set dt [expr {([clock milliseconds] - $tms) / 1000.0}]

set dbs [glob -nocomplain -directory $work *_full.lyrdb]
if {[llength $dbs] != 1} {
    puts "drc: $cell FAIL (deck rc=$rc produced [llength $dbs] *_full.lyrdb; see $log)"
    finish "" {} "no result database, deck rc=$rc" 1
}
set db [lindex $dbs 0]
if {[file mtime $db] < $t0} {
    puts "drc: $cell FAIL (stale result database $db)"
    finish "" {} "stale result database" 1
}
if {[catch {exec $python [file join $flowdir rdb_count.py] $db 2>@1} out]} {
    puts "drc: $cell FAIL (cannot read $db: $out)"
    finish "" {} "unreadable result database" 1
}
# rdb_count.py prints {"violations": N, "by_rule": {...}} with sorted keys
if {![regexp {"violations": (\d+)} $out -> n]} {
    puts "drc: $cell FAIL (bad count output: $out)"
    finish "" {} "bad count output" 1
}
set byrule [dict create]
if {[regexp {"by_rule": \{([^\}]*)\}} $out -> body]} {
    foreach {- k v} [regexp -all -inline {"([^"]+)": (\d+)} $body] { dict set byrule $k $v }
}
# deck exit: 0 clean, 1 violations; anything else, or "clean" with rc!=0, is a crash
if {($n == 0 && $rc != 0) || ($rc != 0 && $rc != 1)} {
    puts "drc: $cell FAIL (deck rc=$rc with $n items; see $log)"
    finish $n $byrule "deck exit $rc" 1
}
set rules [join [lmap {k v} $byrule {string cat $k=$v}] " "]
if {$n > 0} {
    puts "drc: $cell $n violation(s) \[$rules\] ([format %.1f $dt] s)"
    finish $n $byrule "" 1
}
puts "drc: $cell clean, 0 violations ([format %.1f $dt] s)"
finish 0 $byrule "" 0
