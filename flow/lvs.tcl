#!/usr/bin/env tclsh
# flow/lvs.tcl <gds> <topcell> <schematic.spice> <rundir>
# Kit KLayout LVS (run_lvs.py, deep mode) of a GDS against the schematic. The
# X-form schematic is turned into the M/R/C netlist the deck reads
# (flow/spice2cdl.tcl). run_lvs.py exits 0 on a mismatch and can print PASS
# after a crash, so the verdict comes only from the .lvsdb cross-reference
# (flow/lvsdb_check.py), which must exist and be written by this run: every pair Match with a
# partner on both sides, and every matched pin pair of one name (the compare pairs pins by
# topology and calls two pins of different names Match).
# Writes <rundir>/lvs.json {"cell","xref_match","log_mismatch","match","devices_layout",
# "devices_schematic","detail",...}: xref_match is the cross-reference's verdict alone (what a
# planted fault is judged by, flow/check.py); match is that verdict, made worse (never better) by
# the deck's log. Exit 1 on mismatch or on any failure.

set flowdir [file dirname [file normalize [info script]]]
source [file join $flowdir common.tcl]
flow::step_args lvs.tcl {gds cell sch rundir}
set json [file join $rundir lvs.json]
file delete -force $json


proc fail {why} {
    global cell json
    set fh [open $json w]
    puts $fh "{\"cell\": [flow::jstr $cell], \"match\": false, \"xref_match\": null, \"devices_layout\": 0, \"devices_schematic\": 0, \"detail\": [flow::jstr $why]}"
    close $fh
    puts "lvs: $cell FAIL ($why)"
    exit 1
}

foreach f [list $gds $sch] { if {![file readable $f]} { fail "cannot read $f" } }
# an unknown or missing kit stops here, naming it (nokit)
flow::require_kit
set python [flow::klayout_python]
set deck [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]

set cdl [file join $rundir $cell.cdl]
if {[catch {exec tclsh [file join $flowdir spice2cdl.tcl] $sch $cdl 2>@1} out]} {
    fail "spice2cdl: $out"
}

set work [flow::fresh_dir [file join $rundir lvs]]
set log [file join $rundir lvs.log]
set t0 [clock seconds]
set tms [clock milliseconds]
set rc [flow::run_logged $log timeout 3600 $python $deck --layout=$gds --netlist=$cdl --topcell=$cell \
    --run_dir=$work --run_mode=deep]
set dt [expr {([clock milliseconds] - $tms) / 1000.0}]

set dbs [glob -nocomplain -directory $work *.lvsdb]
if {[llength $dbs] != 1} { fail "deck (rc=$rc) wrote [llength $dbs] .lvsdb files; see $log" }
set lvsdb [lindex $dbs 0]
if {[file mtime $lvsdb] < $t0} { fail "stale $lvsdb" }
if {[catch {exec $python [file join $flowdir lvsdb_check.py] $lvsdb $cell 2>@1} res]} {
    fail "cannot judge $lvsdb: $res"
}
if {![regexp {"match": (true|false)} $res -> match]} { fail "bad checker output: $res" }
regexp {"devices_layout": (\d+)} $res -> nlay
regexp {"devices_schematic": (\d+)} $res -> nsch

# The deck's log line ("Netlists don't match": its compare && flag_missing_ports) is kept as a
# second opinion that may only make the verdict worse, never better: the cross-reference verdict
# now covers all it stands for (pair statuses, pins without a partner, the top pins' names), so a
# good design whose log disagrees with its cross-reference shows a gap in lvsdb_check.py. It is
# recorded apart (log_mismatch) and no planted fault is ever judged by it (flow/check.py reads
# xref_match), so the log's wording can neither pass a design nor catch a fault.
set fh [open $log r]; set logtext [read $fh]; close $fh
set logbad [expr {[regexp {Netlists don't match|netlists do not match} $logtext] ? "true" : "false"}]
set xmatch $match
set note ""
if {$match eq "true" && $logbad} {
    set match false
    set note "cross-reference says Match but the deck log reports a mismatch"
}
set extra [list "\"cell\": [flow::jstr $cell]" "\"deck_rc\": $rc" "\"lvsdb\": [flow::jstr $lvsdb]" \
    "\"xref_match\": $xmatch" "\"log_mismatch\": $logbad"]
if {$note ne ""} { lappend extra "\"note\": [flow::jstr $note]" }
# the checker's own "match" (the first key it prints) becomes the combined verdict
regsub {"match": (true|false)} $res "\"match\": $match" res
set fh [open $json w]
puts $fh "{[join $extra {, }], [string range [string trim $res] 1 end]"
close $fh

regexp {"detail": "((?:[^"\\]|\\.)*)"} $res -> detail
if {$match eq "true"} {
    puts "lvs: $cell MATCH, devices $nlay/$nsch ([format %.1f $dt] s)"
    exit 0
}
set why [expr {$xmatch eq "true" ? "cross-reference Match; $note" : "cross-reference: $detail"}]
puts "lvs: $cell MISMATCH ($why) ([format %.1f $dt] s)"
exit 1
