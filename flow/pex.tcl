#!/usr/bin/env tclsh
# flow/pex.tcl <gds> <topcell> <rundir>
# Magic RC extraction from the marker-fixed GDS (flow/layout.tcl output).
# The cell is flattened first: extresist only builds R networks for nets of the
# cell it works on, so a hierarchical extraction leaves device terminals on the
# bare net names. Output: <rundir>/<cell>.pex.spice holding ".subckt <cell>"
# with the pin order of the schematic subckt (cells/<cell>/<cell>.spice),
# kit devices as subcircuits with as/ad/ps/pd, R and C parasitics.
# Then an .op check with ngspice, extracted against schematic, on the same
# bench (only for cells with a stimulus below); <rundir>/pex.json holds the
# counts and both operating points. Exit non-zero on any failure.

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh flow/pex.tcl <gds> <topcell> <rundir>"
    exit 2
}
lassign $argv gds cell rundir
set flowdir [file dirname [file normalize [info script]]]
set root [file dirname $flowdir]
set gds [file normalize $gds]
file mkdir $rundir
set rundir [file normalize $rundir]
set out [file join $rundir $cell.pex.spice]
set json [file join $rundir pex.json]
file delete -force $out $json

proc die {msg} {
    global cell
    puts stderr "pex: $cell FAIL: $msg"
    exit 1
}
proc jstr {s} { return "\"[string map {\\ \\\\ \" \\\"} $s]\"" }

# .op stimulus per cell: sources on the subckt pins and the expected nodes to report.
# gilbert_pd: 3.3 V, 0.5 uA into IBIAS from VDD, both inputs hard one way.
set stimulus [dict create gilbert_pd {
    pins {VDD VSS IBIAS V1P V1N V2P V2N OUTP OUTN}
    src {
        VDD vdd 0 3.3
        VSS vss 0 0
        IB vdd ibias 0.5u
        V1P v1p 0 2.0
        V1N v1n 0 1.6
        V2P v2p 0 1.2
        V2N v2n 0 0.8
    }
    nodes {vdd vss ibias v1p v1n v2p v2n outp outn}
    probe {outp outn}
    tol 0.03
}]

if {![file readable $gds]} { die "cannot read $gds" }
if {![info exists env(PDK_ROOT)]} { die "PDK_ROOT not set" }
set env(PDK) ihp-sg13g2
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

# ---------------- Magic extraction ----------------
set t0 [clock milliseconds]
set work [file join $rundir magic]
file delete -force $work
file mkdir $work
set raw [file join $work $cell.raw.spice]
set fh [open [file join $work pex_driver.tcl] w]
puts $fh [string map [list @GDS@ [list $gds] @CELL@ $cell @RAW@ [list $raw]] {
if {[catch {
    gds read @GDS@
    load @CELL@
    # flat copy keeps the top ports; subcell labels become net names like MQ3.S1
    flatten @CELL@_flat
    load @CELL@_flat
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
set cmd [list timeout 900 magic -dnull -noconsole -rcfile $rcfile [file join $work pex_driver.tcl]]
if {[catch {exec -ignorestderr {*}$cmd < /dev/null >& $log} err opts]} {
    die "magic failed ([dict get $opts -errorcode]); see $log"
}
cd $work
if {![file exists $raw] || [file size $raw] == 0} { die "Magic wrote no netlist; see $log" }

# ---------------- subckt name and pin order ----------------
set fh [open $raw r]; set text [read $fh]; close $fh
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
set fh [open $out w]
puts $fh "* $cell: Magic RC extraction of [file tail $gds] (flow/pex.tcl), pins in schematic order"
puts $fh "* $ndev devices, $nres resistors, $ncap capacitors; rppd bodies may float: use .options rshunt=1e12"
puts -nonewline $fh $text
close $fh
set dt_pex [expr {([clock milliseconds] - $t0) / 1000.0}]

# ---------------- .op check: extracted vs schematic ----------------
set opjson "null"
set verdict "no stimulus for $cell: op check skipped"
set ok 1
if {[dict exists $stimulus $cell]} {
    set st [dict get $stimulus $cell]
    set chk [file join $rundir opcheck]
    file delete -force $chk
    file mkdir $chk
    # the kit .spiceinit must sit in the run folder (sourcepath and OSDI models)
    file copy -force [file join $kit libs.tech ngspice .spiceinit] $chk
    set res [dict create]
    foreach {view net} [list pex $out sch $sch] {
        set deck [file join $chk op_$view.spice]
        set fh [open $deck w]
        puts $fh "* $cell .op check ($view)"
        puts $fh ".lib cornerMOShv.lib mos_tt"
        puts $fh ".lib cornerRES.lib res_typ"
        puts $fh ".lib cornerCAP.lib cap_typ"
        puts $fh ".include [list $net]"
        puts $fh ".options rshunt=1e12"
        foreach {n a b v} [dict get $st src] { puts $fh "$n $a $b $v" }
        puts $fh "XDUT [join [dict get $st nodes]] $cell"
        puts $fh ".control"
        puts $fh "set num_threads=1"
        puts $fh "op"
        foreach p [dict get $st probe] { puts $fh "echo OPRESULT $p \$&v($p)" }
        puts $fh ".endc"
        puts $fh ".end"
        close $fh
        set slog [file join $chk op_$view.log]
        if {[catch {exec ngspice -b $deck >& $slog} err]} {
            # ngspice may exit non-zero on warnings; the results decide
        }
        set fh [open $slog r]; set stext [read $fh]; close $fh
        foreach p [dict get $st probe] {
            if {![regexp "OPRESULT $p (\[-+0-9.eE\]+)" $stext -> v]} {
                die "ngspice gave no v($p) for the $view netlist; see $slog"
            }
            dict set res $view $p $v
        }
    }
    set items {}
    set diffs {}
    foreach view {pex sch} {
        set kv {}
        foreach p [dict get $st probe] { lappend kv "\"$p\": [dict get $res $view $p]" }
        lappend items "\"$view\": {[join $kv {, }]}"
    }
    foreach p [dict get $st probe] {
        set d [expr {[dict get $res pex $p] - [dict get $res sch $p]}]
        lappend diffs [format "%s %.4f/%.4f V" $p [dict get $res pex $p] [dict get $res sch $p]]
        if {abs($d) > [dict get $st tol]} { set ok 0 }
    }
    set opjson "{[join $items {, }]}"
    set verdict "op pex/sch: [join $diffs {, }]"
}
set fh [open $json w]
puts $fh "{\"cell\": [jstr $cell], \"netlist\": [jstr $out], \"pins\": [jstr [join $schpins]], \"devices\": $ndev, \"resistors\": $nres, \"capacitors\": $ncap, \"op\": $opjson, \"op_ok\": [expr {$ok ? "true" : "false"}], \"note\": [jstr $verdict]}"
close $fh
if {!$ok} { die "extracted operating point off the schematic's by more than the tolerance: $verdict" }
puts "pex: $cell -> $out ($ndev devices, $nres R, $ncap C; [format %.1f $dt_pex] s); $verdict"
exit 0
