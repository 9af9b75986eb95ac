# least-squares fit of a coherent sine and its harmonics to a code record

namespace eval harmonics {}

# codes of a file written by ngspice's wrdata (index and value a line), or one code a line
proc harmonics::read_codes {path} {
    if {![file readable $path]} {
        error "no code file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set codes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        set value [lindex $fields end]
        if {[llength $fields] > 2 || ![string is double -strict $value]} {
            error "line $number of $path is not a code: '$line'"
        }
        lappend codes [expr {double($value)}]
    }
    if {[llength $codes] < 16} {
        error "$path holds [llength $codes] codes, too few for a fit"
    }
    return $codes
}

# cosine and sine amplitude of bin k of a record, by projection (exact for coherent bins)
proc harmonics::bin {codes k} {
    set n [llength $codes]
    set a 0.0
    set b 0.0
    set index 0
    foreach y $codes {
        set phase [expr {2.0 * acos(-1) * $k * $index / $n}]
        set a [expr {$a + $y * cos($phase)}]
        set b [expr {$b + $y * sin($phase)}]
        incr index
    }
    return [expr {2.0 * hypot($a, $b) / $n}]
}

# amplitudes of the fundamental at bin k and of its second and third harmonics in dBc, and the in-band floor
# per bin from the other bins up to the band edge, which is the noise of each harmonic's estimate
proc harmonics::fit {codes cycles band_bins} {
    set n [llength $codes]
    if {$cycles < 1 || 3 * $cycles > $band_bins || $band_bins >= $n / 2} {
        error "the fundamental and two harmonics must lie in the band, below half the record"
    }
    set carrier [bin $codes $cycles]
    if {$carrier <= 0} {
        error "no carrier at bin $cycles"
    }
    set floor 0.0
    set count 0
    for {set k 1} {$k <= $band_bins} {incr k} {
        if {$k == $cycles || $k == 2 * $cycles || $k == 3 * $cycles} continue
        set floor [expr {$floor + [bin $codes $k] ** 2}]
        incr count
    }
    if {$count == 0} {
        error "no bin left in the band for the floor"
    }
    set floor [expr {sqrt($floor / $count)}]
    set result [list carrier $carrier]
    foreach {name k} [list h2 [expr {2 * $cycles}] h3 [expr {3 * $cycles}]] {
        lappend result ${name}_dbc [expr {20.0 * log10(max([bin $codes $k], 1e-12) / $carrier)}]
    }
    lappend result floor_dbc [expr {20.0 * log10(max($floor, 1e-12) / $carrier)}]
    return $result
}
