#!/usr/bin/env tclsh
# Run a flow step and append its wall time to a times file (the report's 'time per step').
#   tclsh flow/timed.tcl <times.csv> <step label> <command> ?args?
lassign $argv times label
set t0 [clock milliseconds]
set rc [catch {exec {*}[lrange $argv 2 end] >@ stdout 2>@ stderr} err]
set dt [expr {([clock milliseconds]-$t0)/1000.0}]
file mkdir [file dirname $times]
set f [open $times a]; puts $f "$label,$dt,[expr {$rc ? {fail} : {ok}}]"; close $f
if {$rc} { puts stderr $err; exit 1 }
