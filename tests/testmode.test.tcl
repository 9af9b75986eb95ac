# figures of the test-mode driver

source [file join $::project benches testmode.tcl]

test testmode-1 {slope of a known straight line} -body {
    set levels {0.45 0.55 0.65 0.75 0.85}
    set counts [lmap level $levels {expr {round(100 + 240 * ($level - 0.45))}}]
    lassign [testmode::figures $levels $counts] monotonic slope
    list $monotonic [format %.3f $slope]
} -result {1 240.000}

test testmode-2 {a doubled count doubles the slope} -body {
    set levels {0.45 0.55 0.65 0.75 0.85}
    lassign [testmode::figures $levels {200 248 296 344 392}] monotonic slope
    format %.1f $slope
} -result 480.0

test testmode-3 {a swapped pair in either order is not monotonic} -body {
    set levels {0.45 0.55 0.65 0.75 0.85}
    list [lindex [testmode::figures $levels {100 124 172 148 196}] 0] \
        [lindex [testmode::figures $levels {124 100 148 172 196}] 0] \
        [lindex [testmode::figures $levels {100 124 124 172 196}] 0]
} -result {0 0 0}

test testmode-4 {a falling line has a negative slope} -body {
    lassign [testmode::figures {0.45 0.55 0.65} {150 125 100}] monotonic slope
    list $monotonic [format %.1f $slope]
} -result {0 -250.0}

test testmode-5 {a run with no count fails} -body {
    testmode::count_of "No. of Data Rows : 100\n" 0
} -returnCodes error -match glob -result {expected one count line*}

test testmode-6 {a garbled count fails} -body {
    list [catch {testmode::count_of "count = 12.5\n" 0}] \
        [catch {testmode::count_of "count = nan\n" 0}] \
        [catch {testmode::count_of "count = 3\ncount = 4\n" 0}]
} -result {1 1 1}

test testmode-7 {a failed simulation fails} -body {
    list [catch {testmode::count_of "count = 96\n" 1}] \
        [catch {testmode::count_of "Error: timestep too small\ncount = 96\n" 0}] \
        [catch {testmode::count_of "doAnalyses: TRAN:  Timestep too small\ncount = 96\n" 0}]
} -result {1 1 1}

test testmode-8 {a clean run gives its count} -body {
    testmode::count_of "Circuit: * testmode\ncount = 96\n" 0
} -result 96

# two corners' drivers side by side, each on its own core plus one spare core between them, with a
# stand-in ngspice that notes how many runs are going when it starts
proc testmode_stand_in {root} {
    file mkdir [file join $root bin]
    set script [file join $root bin ngspice]
    set handle [open $script w]
    puts $handle {#!/bin/sh
ledger="$TESTMODE_LEDGER"
echo start >> "$ledger/events"
echo "$(grep -c start "$ledger/events") $(grep -c end "$ledger/events")" >> "$ledger/overlap"
sleep 3
echo end >> "$ledger/events"
echo "count_first16 = 5"
echo "count_last16 = 6"
echo "count = 20"
}
    close $handle
    file attributes $script -permissions 0755
    return [file join $root bin]
}

# two drivers on a machine of the given cores, sharing the given spare tokens: the most runs at once, the
# drivers' figures and what is left in the token folder
proc testmode_two_drivers {root spare cores} {
    file mkdir [file join $root ledger] [file join $root runs tt] [file join $root runs ss]
    set bin [testmode_stand_in $root]
    close [open [file join $root header.spice] w]
    close [open [file join $root cells.spice] w]
    # the drivers get their settings through env, so that this shell's own environment stays as it was, and
    # TMPDIR of their own, so that their turn is not shared with drivers elsewhere on the machine
    set settings [list PATH=$bin:$::env(PATH) TMPDIR=$root TESTMODE_LEDGER=[file join $root ledger] \
        WOLTAM_SPARE_CORES=$spare WOLTAM_CORES=$cores SIGNOFF_HEADER=[file join $root header.spice] \
        SIGNOFF_NETLIST=[file join $root cells.spice]]
    set drivers {}
    foreach corner {tt ss} {
        set here [list {*}$settings SIGNOFF_DIR=[file join $root runs $corner]]
        lappend drivers [open |[list env {*}$here tclsh [file join $::project benches testmode.tcl] 2>@1] r]
    }
    set output ""
    foreach channel $drivers {
        append output [read $channel]
        if {[catch {close $channel}]} {
            error "a driver failed: $output"
        }
    }
    set most 0
    foreach line [split [string trim [testmode::read_file [file join $root ledger overlap]]] \n] {
        lassign $line started ended
        set most [expr {max($most, $started - $ended)}]
    }
    list $most [regexp -all {monotonic = 0} $output] [llength [glob -nocomplain -directory [file join $root runs spare_cores] *]]
}

# the machine is given a thousand cores, so that ngspice runs elsewhere on it leave the spare free
test testmode-9 {with idle cores, a spare token runs a third level beside the drivers' own} -setup {
    set root [file join [temporaryDirectory] testmode_spare]
    file delete -force $root
} -body {
    testmode_two_drivers $root 1 1000
} -cleanup {
    file delete -force $root
} -result {3 2 0}

test testmode-10 {on a machine whose one core is busy, the spare token stays unused} -setup {
    set root [file join [temporaryDirectory] testmode_busy]
    file delete -force $root
} -body {
    testmode_two_drivers $root 1 1
} -cleanup {
    file delete -force $root
} -result {2 2 0}

test testmode-11 {the core count is the machine's, not the OMP_NUM_THREADS of 1 that signoff sets} -body {
    set saved [info exists ::env(OMP_NUM_THREADS)]
    if {$saved} {set old $::env(OMP_NUM_THREADS)}
    unset -nocomplain ::env(OMP_NUM_THREADS)
    set free [testmode::cores]
    set ::env(OMP_NUM_THREADS) 1
    set held [testmode::cores]
    if {$saved} {set ::env(OMP_NUM_THREADS) $old} else {unset ::env(OMP_NUM_THREADS)}
    expr {$held == $free}
} -result 1
