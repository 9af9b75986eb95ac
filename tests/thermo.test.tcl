# the sorting network and the test-mode force, evaluated gate by gate from the netlist

proc thermo_gates {path} {
    set handle [open $path]
    set gates {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^x\S+\s+(.*)\s+(sg13g2_\w+)\s*$} $line -> pins cell]} {
            lappend gates $cell [lrange $pins 0 end-2]
        }
    }
    close $handle
    return $gates
}

proc thermo_eval {gates inputs} {
    array set net $inputs
    set pending $gates
    while {[llength $pending]} {
        set left {}
        foreach {cell pins} $pending {
            set out [lindex $pins 0]
            set in [lrange $pins 1 end]
            set ready 1
            foreach pin $in {if {![info exists net($pin)]} {set ready 0}}
            if {!$ready} {lappend left $cell $pins; continue}
            set values [lmap pin $in {set net($pin)}]
            switch -- $cell {
                sg13g2_and2_1 {set net($out) [expr [join $values &]]}
                sg13g2_or2_1 {set net($out) [expr [join $values |]]}
                sg13g2_nand2_1 {set net($out) [expr !([join $values &])]}
                sg13g2_nor2_1 {set net($out) [expr !([join $values |])]}
                sg13g2_buf_1 {set net($out) [lindex $values 0]}
                sg13g2_inv_1 {set net($out) [expr {![lindex $values 0]}]}
                default {error "unexpected cell $cell"}
            }
        }
        if {[llength $left] == [llength $pending]} {error "gates with undriven inputs: $left"}
        set pending $left
    }
    return [array get net]
}

# net values of one toggle pattern, and its count of ones
proc thermo_inputs {pattern test} {
    set inputs [list TEST $test]
    set ones 0
    for {set k 0} {$k < 7} {incr k} {
        set bit [expr {($pattern >> $k) & 1}]
        lappend inputs T$k $bit
        incr ones $bit
    }
    return [list $inputs $ones]
}

set thermo_netlist [file join $::project spice woltam_thermo.spice]

test thermo-1 {every toggle pattern gives the thermometer of its count} -body {
    set gates [thermo_gates $thermo_netlist]
    set wrong {}
    for {set pattern 0} {$pattern < 128} {incr pattern} {
        lassign [thermo_inputs $pattern 0] inputs ones
        array set net [thermo_eval $gates $inputs]
        for {set k 0} {$k < 7} {incr k} {
            if {$net(CODE$k) != ($ones > $k) || $net(FB$k) != $net(CODE$k)} {lappend wrong $pattern}
        }
    }
    lsort -unique $wrong
} -result {}

test thermo-2 {test mode forces four units on fb and leaves CODE unforced} -body {
    set gates [thermo_gates $thermo_netlist]
    set wrong {}
    foreach pattern {0 1 3 7 15 31 63 127 85 42} {
        lassign [thermo_inputs $pattern 1] inputs ones
        array set net [thermo_eval $gates $inputs]
        for {set k 0} {$k < 7} {incr k} {
            if {$net(FB$k) != ($k < 4) || $net(CODE$k) != ($ones > $k)} {lappend wrong $pattern}
        }
    }
    lsort -unique $wrong
} -result {}

test thermo-3 {a swapped comparator output is seen} -body {
    set gates [thermo_gates $thermo_netlist]
    set index [lsearch -exact $gates {l6_6 l5_5n l5_6n}]
    lset gates [expr {$index - 1}] sg13g2_nor2_1
    set inputs {TEST 0 T0 1 T1 0 T2 0 T3 0 T4 0 T5 0 T6 0}
    array set net [thermo_eval $gates $inputs]
    set net(CODE0)
} -result 0
