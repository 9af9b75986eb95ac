# harmonic fit of the sine record

source [file join $::project scripts harmonics.tcl]

proc synthetic {n cycles amplitude h2 h3} {
    set codes {}
    for {set i 0} {$i < $n} {incr i} {
        set phase [expr {2.0 * acos(-1) * $cycles * $i / $n}]
        lappend codes [expr {2.9 + $amplitude * (sin($phase) + $h2 * sin(2 * $phase + 0.3) + $h3 * sin(3 * $phase + 1.1))}]
    }
    return $codes
}

test harmonics-1 {a third harmonic 60 dB down reads within 0.5 dB} -body {
    set result [harmonics::fit [synthetic 256 2 0.6 0.0 0.001] 2 6]
    expr {abs([dict get $result h3_dbc] + 60.0) < 0.5 && abs([dict get $result carrier] - 0.6) < 1e-6}
} -result 1

test harmonics-2 {unequal harmonics are told apart in both orders} -body {
    set first [harmonics::fit [synthetic 256 2 0.6 0.01 0.001] 2 6]
    set second [harmonics::fit [synthetic 256 2 0.6 0.001 0.01] 2 6]
    list [expr {round([dict get $first h2_dbc])}] [expr {round([dict get $first h3_dbc])}] \
        [expr {round([dict get $second h2_dbc])}] [expr {round([dict get $second h3_dbc])}]
} -result {-40 -60 -60 -40}

test harmonics-3 {a missing file fails} -body {
    harmonics::read_codes [file join $::project tests cases no_such_codes.txt]
} -returnCodes error -match glob -result {no code file*}

test harmonics-4 {a garbled line fails} -setup {
    set path [file join [::tcltest::temporaryDirectory] garbled.txt]
    set handle [open $path w]
    puts $handle "0 3\n1 2\n2 x"
    close $handle
} -body {
    harmonics::read_codes $path
} -returnCodes error -match glob -result {line 3 * not a code*}

test harmonics-5 {a truncated record fails} -setup {
    set path [file join [::tcltest::temporaryDirectory] short.txt]
    set handle [open $path w]
    puts $handle "0 3\n1 2"
    close $handle
} -body {
    harmonics::read_codes $path
} -returnCodes error -match glob -result {*too few*}
