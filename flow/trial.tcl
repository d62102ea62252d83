#!/usr/bin/env tclsh
# flow/trial.tcl <name>
# Remake a recorded design attempt (make trial TRIAL=<name>). trials/<name>/ holds the attempt as
# files: change.patch (a unified diff against this tree: the netlists, layout scripts and benches
# it changed), blocks (the blocks to run, e.g. the cell and the core that draws it) and README.md
# (what was tried, the figures it gave). The patch is applied to a copy of this tree (every
# tracked file as it stands) in run/trials/<name>/, the project's own flow runs there
# (make report BLOCK=<blocks>, the short form), and the binding rows and the unmet list it gives
# are printed; its reports stay in run/trials/<name>/run/ci/. An attempt of spec/unmet.csv counts
# toward the release rule only when it names such a trial (flow/check.py attempts).
# Exit non-zero when the trial is missing, its patch does not apply, or the flow fails.

proc die {msg} {
    puts stderr "trial: $msg"
    exit 1
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/trial.tcl <name>   (a folder of trials/)"
    exit 2
}
set name [lindex $argv 0]
source [file join [file dirname [file normalize [info script]]] common.tcl]
flow::require_kit
set root $flow::root
set dir [file join $root trials $name]
foreach f {change.patch blocks README.md} {
    if {![file readable [file join $dir $f]]} { die "$name: no trials/$name/$f" }
}
set fh [open [file join $dir blocks]]; set blocks [string trim [read $fh]]; close $fh
if {$blocks eq ""} { die "$name: trials/$name/blocks names no block" }

set copy [file join $root run trials $name]
file delete -force $copy
file mkdir $copy
# the tree as it stands (tracked files, uncommitted edits included), without run/ or .venv/
cd $root
if {[catch {exec sh -c {git ls-files -z | tar --null -T - -cf - | tar -xf - -C "$1"} sh $copy} err]} {
    die "$name: copying the tree failed: $err"
}
cd $copy
# the copy lies inside this repository (run/ is ignored): git apply run there would take the
# repository's root for the patch's and ignore every path outside the copy, silently. Git must not
# look above the copy, so it applies the patch as patch(1) does, to the copy's files.
set env(GIT_CEILING_DIRECTORIES) [file dirname $copy]
set patch [file join $dir change.patch]
if {[catch {exec git apply --check $patch 2>@1} err]} {
    die "$name: trials/$name/change.patch does not apply to this tree: $err"
}
exec git apply $patch 2>@1
# and it is in: the reverse applies to the patched copy
if {[catch {exec git apply --check -R $patch 2>@1} err]} {
    die "$name: the patch is not in the copy after applying it: $err"
}
file link -symbolic [file join $copy .venv] [file join $root .venv]
puts "trial: $name applied to $copy; make report BLOCK=\"$blocks\" MODE=ci"
# the report's last step holds the unmet list against the ledger, which describes the product, not
# the trial (a row the trial meets, or a block it does not run, differs from it): that verdict is
# printed, not the trial's; a failed simulation, sign-off step or measurement leaves no report
set ledger_rc 0
if {[catch {exec make --no-print-directory report BLOCK=$blocks MODE=ci >@stdout 2>@stderr} err]} {
    set ledger_rc 1
}
foreach f [concat {measurements.json unmet.txt} [lmap b $blocks {file join measure $b.json}]] {
    set p [file join $copy run ci $f]
    # the copy starts empty: what is there, this run made
    if {![file readable $p]} { die "$name: the flow failed in $copy (no run/ci/$f)" }
}
if {$ledger_rc} { puts "trial: $name: its unmet list differs from the product's ledger (expected of a trial)" }
puts "== trial $name: the rows of its blocks (schematic worst, extracted worst)"
puts [exec [file join $root .venv bin python] [file join $root flow check.py] [file join $copy run ci] --rows]
puts "== trial $name: its unmet list"
set fh [open [file join $copy run ci unmet.txt]]; puts [read $fh]; close $fh
puts "trial: $name reports in run/trials/$name/run/ci/ (the blocks' .md, measurements.json)"
