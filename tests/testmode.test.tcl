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
sleep 1
echo end >> "$ledger/events"
echo "count_first16 = 5"
echo "count_last16 = 6"
echo "count = 20"
}
    close $handle
    file attributes $script -permissions 0755
    return [file join $root bin]
}

test testmode-9 {no more runs at once than each driver's core and the spare cores} -setup {
    set root [file join [temporaryDirectory] testmode_cores]
    file delete -force $root
    file mkdir [file join $root ledger] [file join $root runs tt] [file join $root runs ss]
    set bin [testmode_stand_in $root]
    close [open [file join $root header.spice] w]
    close [open [file join $root cells.spice] w]
} -body {
    set saved [array get ::env]
    set ::env(PATH) "$bin:$::env(PATH)"
    set ::env(TESTMODE_LEDGER) [file join $root ledger]
    set ::env(WOLTAM_SPARE_CORES) 1
    set ::env(SIGNOFF_HEADER) [file join $root header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $root cells.spice]
    set drivers {}
    foreach corner {tt ss} {
        set ::env(SIGNOFF_DIR) [file join $root runs $corner]
        lappend drivers [open |[list tclsh [file join $::project benches testmode.tcl] 2>@1] r]
    }
    array unset ::env
    array set ::env $saved
    set output ""
    foreach channel $drivers {
        append output [read $channel]
        close $channel
    }
    set most 0
    foreach line [split [string trim [testmode::read_file [file join $root ledger overlap]]] \n] {
        lassign $line started ended
        set most [expr {max($most, $started - $ended)}]
    }
    list $most [regexp -all {monotonic = 0} $output] [llength [glob -nocomplain -directory [file join $root runs spare_cores] *]]
} -cleanup {
    file delete -force $root
} -result {3 2 0}
