#!/usr/bin/env tclsh
# One ngspice run of a bench: render the deck for a corner and a view into its own run folder,
# run ngspice there (one thread), keep the RESULT lines.
#   tclsh flow/sim.tcl <bench> <corner> <dut.spice> <rundir> ?mode=ci|full? ?mc=1 part=k/n? ?KEY=value?
# bench:  benches/<bench>.spice; corner: a name of spec/corners.csv; dut: the cell netlist
# of the block (schematic, extracted or fault netlist) that defines the bench's .subckt.
# mc=1: mismatch sections and the fixed seeds of spec/runs.csv; part k/n: this worker's share of
# them (a sample is the same in any split). Without mc the deck runs once, nominal (seed 0).
# KEY=value (upper case) fills a bench placeholder @KEY@ (a value @NAME@ names a condition of
# spec/conditions.csv); a bench gives defaults as '*@default K=v'.
# Every row of spec/conditions.csv fills @NAME@ (its name upper case), and every item of
# spec/runs.csv its value for the mode and the run's netlist kind (pd_phases -> @PD_PHASES@): the
# benches' one source.
source [file join [file dirname [info script]] common.tcl]

proc render {text subst} {
    # @CTL:file@ lines are replaced by that control snippet, itself rendered (a snippet may paste
    # others); ngspice's own 'source' would load a new circuit. Then the @KEY@ placeholders.
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^(\s*)@CTL:(\S+?)@\s*$} $line -> indent file]} {
            set f [open [file join $::flow::root benches [string map $subst $file]]]
            set snippet [render [string trimright [read $f]] $subst]
            close $f
            foreach l [split $snippet \n] { lappend out "$indent$l" }
        } else {
            lappend out $line
        }
    }
    return [string map $subst [join $out \n]]
}

proc main {argv} {
    set kit [flow::require_kit]
    lassign $argv bench cname dut rundir
    if {$rundir eq ""} { puts stderr "usage: sim.tcl bench corner dut.spice rundir ?mode=? ?part=?"; exit 2 }
    set opts [dict create mode ci part 1/1 mc 0]
    set keys {}
    foreach kv [lrange $argv 4 end] {
        set k [lindex [split $kv =] 0]
        set v [join [lrange [split $kv =] 1 end] =]
        # a list value comes comma-joined (one shell word): VCO_POINTS=1e-8,2e-8 -> "1e-8 2e-8"
        # another block's cell in the deck (DUT_<BLOCK>, spec/benches.csv uses): a path like @DUT@
        if {[string match DUT_* $k]} {
            set v [file normalize $v]
            if {![file exists $v]} { puts stderr "sim: no netlist $v ($k)"; exit 1 }
        }
        if {[regexp {^[A-Z][A-Z0-9_]*$} $k]} { lappend keys @$k@ [string map {, " "} $v] } else { dict set opts $k $v }
    }
    set mode [dict get $opts mode]
    set c [flow::corner $cname]
    set dut [file normalize $dut]
    if {![file exists $dut]} { puts stderr "sim: no netlist $dut"; exit 1 }

    # seeds mc_seed0 .. +n-1 (spec/runs.csv), this part's share
    set n [flow::runsize mc_samples $mode]
    set s0 [flow::runsize mc_seed0 $mode]
    lassign [split [dict get $opts part] /] k parts
    set seeds {}
    for {set i [expr {$k-1}]} {$i < $n} {incr i $parts} { lappend seeds [expr {$s0+$i}] }
    set mismatch _mismatch
    if {![dict get $opts mc]} { set seeds 0; set mismatch "" }

    set subst [list @MOS@ [dict get $c mos] @RES@ [dict get $c res] @CAP@ [dict get $c cap] \
        @TEMP@ [dict get $c temp] @VDD@ [dict get $c vdd] @DUT@ $dut \
        @SEEDS@ $seeds @MISMATCH@ $mismatch]
    # @ROOT@: the repository root, for a deck that includes a cell that is not a block's
    lappend subst @ROOT@ $flow::root
    # bench conditions of spec/conditions.csv: pd_ibias -> @PD_IBIAS@
    foreach row [flow::table conditions] {
        lappend subst @[string toupper [dict get $row name]]@ [dict get $row value]
    }
    # run sizes in the run's netlist kind (NETKIND=pex: an extracted view's own value, flow::runsize)
    set netkind [expr {[dict exists $keys @NETKIND@] ? [dict get $keys @NETKIND@] : "sch"}]
    foreach row [flow::table runs] {
        lappend subst @[string toupper [dict get $row item]]@ [flow::runvalue $row $mode $netkind]
    }
    set f [open [file join $flow::root benches $bench.spice]]; set deck [read $f]; close $f
    # bench defaults first, then the run's own KEY=value: string map takes the first match
    set defaults {}
    foreach {all k v} [regexp -all -inline -line {^\*@default (\w+)=(.*)$} $deck] {
        lappend defaults @$k@ [string trim $v]
    }
    # a run's KEY=@NAME@ takes a bench condition by name (spec/benches.csv: MOD_VM=@MOD_VM_LOW@),
    # so a value stays in spec/conditions.csv alone
    set keys [lmap {k v} $keys { list $k [string map $subst $v] }]
    set subst [concat {*}$keys $subst $defaults]

    file delete -force $rundir
    file mkdir $rundir
    file copy [file join $kit libs.tech ngspice .spiceinit] $rundir
    # the include files the deck names, and the ones they name, rendered into the run folder
    set incs [regexp -all -inline -line {^\.include\s+(\S+\.inc)\s*$} [render $deck $subst]]
    set todo {}
    foreach {all name} $incs { lappend todo $name }
    set done {}
    while {[llength $todo]} {
        set todo [lassign $todo name]
        if {$name in $done} continue
        lappend done $name
        set f [open [file join $flow::root benches $name]]; set t [read $f]; close $f
        foreach {all sub} [regexp -all -inline -line {^\.include\s+(\S+\.inc)\s*$} $t] { lappend todo $sub }
    }
    foreach inc $done {
        set inc [file join $flow::root benches $inc]
        set f [open $inc]; set t [read $f]; close $f
        set o [open [file join $rundir [file tail $inc]] w]; puts -nonewline $o [render $t $subst]; close $o
        if {[regexp {@[A-Z_]+@} [render $t $subst] miss]} {
            puts stderr "sim: $bench: placeholder $miss left unfilled in [file tail $inc]"; exit 1
        }
    }
    set o [open [file join $rundir deck.cir] w]; puts -nonewline $o [render $deck $subst]; close $o
    set o [open [file join $rundir run.txt] w]
    puts $o "bench=$bench corner=$cname mode=$mode dut=$dut seeds={$seeds} keys={$keys}"
    close $o

    if {[regexp {@[A-Z_]+@} [render $deck $subst] miss]} {
        puts stderr "sim: $bench: placeholder $miss left unfilled"; exit 1
    }
    set t0 [clock milliseconds]
    # stdout and stderr apart: ngspice's notes on stderr would otherwise split RESULT lines
    set rc [catch {exec sh -c "cd '$rundir' && ngspice -b deck.cir > ngspice.out 2> ngspice.err"} err]
    set dt [expr {([clock milliseconds]-$t0)/1000.0}]
    set log ""
    foreach out {ngspice.out ngspice.err} {
        set f [open [file join $rundir $out]]; append log [read $f]; close $f
    }
    set results {}
    set errors {}
    foreach line [split $log \n] {
        if {[string match "RESULT *" $line]} { lappend results $line }
        # a failed measure or an unknown vector must never pass as a result
        if {[regexp {^(Error|ERROR)} $line] && ![string match "*osdi*" $line]} { lappend errors $line }
    }
    set o [open [file join $rundir results.txt] w]
    puts $o "# bench=$bench corner=$cname mode=$mode seconds=$dt"
    puts $o [join $results \n]
    close $o
    if {$rc || [llength $errors] || ![llength $results]} {
        puts stderr "sim: $bench $cname failed in $rundir ([llength $results] results): [lrange $errors 0 3] $err"
        exit 1
    }
    puts "sim: $bench $cname [llength $results] results in ${dt}s -> $rundir"
}
main $argv
