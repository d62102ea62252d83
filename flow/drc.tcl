#!/usr/bin/env tclsh
# flow/drc.tcl <gds> <topcell> <rundir>
# The kit's full KLayout DRC (run_drc.py): the main deck, the antenna deck (--antenna) and the
# extra rules (sg13g2_maximal), no rule group disabled. Density is left out on a cell
# (--no_density: density and fill belong to the finished tile); --density_thr=1 because it sets
# the thread count of every deck and defaults to all cores. One process (no --mp), so a deck
# that crashes stops run_drc.py before it merges the decks' databases into the one
# *_full.lyrdb; the log must also show each deck run. The count comes from that database,
# never from the deck's exit code; a missing, stale or unreadable database is a failure.
# Writes <rundir>/drc.json {"cell","violations","by_rule","note","decks","options","density",
# "seconds"}; exit 1 if violations > 0 or the deck produced no usable result.

set flowdir [file dirname [file normalize [info script]]]
source [file join $flowdir common.tcl]
flow::step_args drc.tcl {gds cell rundir}
set json [file join $rundir drc.json]
file delete -force $json


# the decks run_drc.py runs with these options, as its log names them, and why density is out
set decks {main antenna sg13g2_maximal}
set options {--antenna --no_density --density_thr=1}
set density_note "left out: density and fill belong to the finished tile, not a lone cell"
set dt ""

proc finish {n byrule note code} {
    global cell json decks options density_note dt
    set fh [open $json w]
    set items {}
    dict for {k v} $byrule { lappend items "[flow::jstr $k]: $v" }
    set nj [expr {$n eq "" ? "null" : $n}]
    set dj [join [lmap d $decks {flow::jstr $d}] {, }]
    set sj [expr {$dt eq "" ? "null" : [format %.1f $dt]}]
    puts $fh "{\"cell\": [flow::jstr $cell], \"violations\": $nj, \"by_rule\": {[join $items {, }]}, \"note\": [flow::jstr $note], \"decks\": \[$dj\], \"options\": [flow::jstr $options], \"density\": [flow::jstr $density_note], \"seconds\": $sj}"
    close $fh
    exit $code
}

if {![file readable $gds]} {
    puts "drc: $cell FAIL (no GDS $gds)"
    finish "" {} "no gds" 1
}
# an unknown or missing kit stops here, naming it (nokit)
flow::require_kit
set python [flow::klayout_python]
set deck [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]

set work [flow::fresh_dir [file join $rundir drc]]
set log [file join $rundir drc.log]
set t0 [clock seconds]
set tms [clock milliseconds]
set rc [flow::run_logged $log timeout 3600 $python $deck --path=$gds --topcell=$cell --run_dir=$work \
    {*}$options]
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
# every deck must have run into that database: run_drc.py logs "Running IHP-SG13G2 <deck> checks"
set fh [open $log r]; set logtext [read $fh]; close $fh
foreach d $decks {
    if {![string match "*Running IHP-SG13G2 $d checks*" $logtext]} {
        puts "drc: $cell FAIL (the $d deck did not run; see $log)"
        finish "" {} "deck $d did not run, deck rc=$rc" 1
    }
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
