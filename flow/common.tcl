# Shared helpers of the Tcl flow steps: repository paths, the kit check, the spec tables.
package require csv
package require json::write

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# The flow runs on IHP SG13G2 only. An unknown or missing kit stops at once, naming it.
proc flow::require_kit {} {
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    if {$pdk ne "ihp-sg13g2"} {
        puts stderr "nokit: [expr {$pdk eq {} ? {(PDK unset)} : $pdk}]"
        exit 2
    }
    if {$root eq "" || ![file isdirectory [file join $root $pdk libs.tech ngspice models]]} {
        puts stderr "nokit: $pdk (not found under PDK_ROOT='$root')"
        exit 2
    }
    return [file join $root $pdk]
}

# The Python that runs the kit's KLayout decks and the flow's klayout.db scripts: $KLAYOUT_PY
# (exported by the Makefile), else the one flow/deps.sh chose (.venv/klayout_python), else
# $PYTHON_EXE, else python3.
proc flow::klayout_python {} {
    variable root
    if {[info exists ::env(KLAYOUT_PY)] && [string trim $::env(KLAYOUT_PY)] ne ""} {
        return [string trim $::env(KLAYOUT_PY)]
    }
    set f [file join $root .venv klayout_python]
    if {[file readable $f]} {
        set fh [open $f]
        set py [string trim [read $fh]]
        close $fh
        if {$py ne ""} { return $py }
    }
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { return $::env(PYTHON_EXE) }
    return python3
}

# Read a CSV table of the spec folder as a list of dicts keyed by its header.
proc flow::table {name} {
    variable root
    set f [open [file join $root spec $name.csv]]
    set lines [split [string trim [read $f]] \n]
    close $f
    set head [csv::split [lindex $lines 0]]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach k $head v [csv::split $line] { dict set row $k $v }
        lappend rows $row
    }
    return $rows
}

proc flow::corner {name} {
    foreach row [table corners] {
        if {[dict get $row name] eq $name} { return $row }
    }
    error "unknown corner '$name' (spec/corners.csv)"
}

# Run-size item of spec/runs.csv for mode ci or full, in a view's netlist kind (sch or pex): the
# extracted view's own value where its column <mode>_pex holds one (a time step whose accuracy was
# measured apart on the extracted netlist), else the mode's.
proc flow::runsize {item mode {netkind sch}} {
    foreach row [table runs] {
        if {[dict get $row item] eq $item} { return [flow::runvalue $row $mode $netkind] }
    }
    error "unknown run item '$item' (spec/runs.csv)"
}
proc flow::runvalue {row mode netkind} {
    if {$netkind eq "pex" && [dict exists $row ${mode}_pex] && [dict get $row ${mode}_pex] ne ""} {
        return [dict get $row ${mode}_pex]
    }
    return [dict get $row $mode]
}

# A Tcl string as a JSON string literal (the flow steps write small JSON summaries).
proc flow::jstr {s} { return [json::write string $s] }

# The arguments of a sign-off step (drc, lvs, pex): exit 2 with the usage line unless argv holds
# one per name; each is set in the caller, every file name but the cell's normalized, and the run
# folder (the last) made.
proc flow::step_args {script names} {
    if {[llength $::argv] != [llength $names]} {
        puts stderr "usage: tclsh flow/$script <[join $names {> <}]>"
        exit 2
    }
    foreach n $names v $::argv {
        upvar 1 $n var
        set var [expr {$n eq "cell" ? $v : [file normalize $v]}]
    }
    file mkdir $var
}

# An empty folder for a tool run: an old result in it must never be read as this run's.
proc flow::fresh_dir {dir} {
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Run a command with all its output in a log file; return its exit status (-1: it did not run).
proc flow::run_logged {log args} {
    if {[catch {exec {*}$args >& $log} err opts]} {
        set ec [dict get $opts -errorcode]
        return [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return 0
}
