# five input levels as ngspice runs, one folder and one thread each

namespace eval testmode {
    variable levels {0.45 0.55 0.65 0.75 0.85}
}

proc testmode::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# the count of one run; a failed or garbled run is an error, never a zero
proc testmode::count_of {log status} {
    if {$status ne "0"} {
        error "ngspice exited with $status"
    }
    if {[regexp -line {^(Error|ERROR)\M|Timestep too small|simulation\(s\) aborted} $log]} {
        error "ngspice reported an error"
    }
    set found [regexp -all -inline -line {^count = (\S+)$} $log]
    if {[llength $found] != 2} {
        error "expected one count line, found [expr {[llength $found] / 2}]"
    }
    set count [lindex $found 1]
    if {![string is double -strict $count] || $count < 0 || $count != round($count)} {
        error "count '$count' is not a whole number"
    }
    return $count
}

# strict rise at every step and least-squares slope in counts per volt
proc testmode::figures {levels counts} {
    if {[llength $levels] != [llength $counts] || [llength $levels] < 2} {
        error "need one count for each of at least two levels"
    }
    set monotonic 1
    foreach previous [lrange $counts 0 end-1] next [lrange $counts 1 end] {
        if {$next <= $previous} {set monotonic 0}
    }
    set n [llength $levels]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $levels y $counts {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    return [list $monotonic $slope]
}

# ngspice runs going on this machine now, signoff's own among them
proc testmode::ngspice_runs {} {
    set runs 0
    foreach entry [glob -nocomplain -directory /proc {[0-9]*}] {
        if {![catch {read_file [file join $entry comm]} name] && [string trim $name] eq "ngspice"} {
            incr runs
        }
    }
    return $runs
}

# the machine's cores: WOLTAM_CORES where it is set, else the processors that nproc counts, without the
# OMP_NUM_THREADS of 1 that signoff gives its runs, which nproc would print in their place
proc testmode::cores {} {
    global env
    if {[info exists env(WOLTAM_CORES)]} {
        set cores $env(WOLTAM_CORES)
    } elseif {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} cores]} {
        error "nproc failed: $cores"
    }
    if {![string is integer -strict $cores] || $cores < 1} {
        error "the machine's core count '$cores' is not a count"
    }
    return $cores
}

proc testmode::folder_of {work level} {
    return [file join $work [format level_%03d [expr {round($level * 1000)}]]]
}

# a spare core, claimed by creating its token file, or "" when every one is taken
proc testmode::take_spare {pool count} {
    for {set index 0} {$index < $count} {incr index} {
        set token [file join $pool spare_$index]
        if {![catch {close [open $token {WRONLY CREAT EXCL}]}]} {
            return $token
        }
    }
    return ""
}

# the right to start a spare level, held by one driver on the machine at a time, or "" while another holds
# it; a turn left by a driver that was stopped is taken back after ten seconds
proc testmode::take_turn {} {
    global env
    set folder /tmp
    if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {set folder $env(TMPDIR)}
    set turn [file join $folder woltam_testmode_turn]
    for {set try 0} {$try < 2} {incr try} {
        if {![catch {close [open $turn {WRONLY CREAT EXCL}]}]} {
            return $turn
        }
        if {[catch {file mtime $turn} made] || [clock seconds] - $made < 10} {
            break
        }
        file delete $turn
    }
    return ""
}

proc testmode::main {} {
    global env
    variable levels
    set root [pwd]
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set work [file normalize $env(SIGNOFF_DIR)]
    set lines [split [string trimright [read_file [file join $root benches testmode.sp]]] \n]
    set body [join [lrange $lines 1 end] \n]

    # signoff gives this command one core, which always serves one level; a level more starts on one of
    # WOLTAM_SPARE_CORES tokens, shared with the other corners' drivers, and only while fewer ngspice runs go
    # on the machine than it has cores at two polls in a row, so that a core that signoff's next job is about
    # to take is not taken; one driver at a time counts and starts (take_turn)
    if {[catch {cores} cores]} {
        puts stderr "testmode: $cores"
        exit 1
    }
    if {[catch {read_file /proc/self/comm}]} {
        puts stderr "testmode: /proc cannot be read, so the runs on the machine cannot be counted"
        exit 1
    }
    set spare 0
    if {[info exists env(WOLTAM_SPARE_CORES)]} {
        set spare $env(WOLTAM_SPARE_CORES)
        if {![string is integer -strict $spare] || $spare < 0} {
            puts stderr "testmode: WOLTAM_SPARE_CORES is '$spare', not a count"
            exit 1
        }
    }
    set pool [file join [file dirname $work] spare_cores]
    file mkdir $pool

    set waiting {}
    foreach level $levels {
        set folder [folder_of $work $level]
        file delete -force $folder
        file mkdir $folder
        set deck [open [file join $folder deck.sp] w]
        puts $deck "* testmode at vin = $level"
        puts $deck ".include $header"
        puts $deck ".include $netlist"
        puts $deck ".include [file join $root spice woltam.spice]"
        puts $deck $body
        puts $deck ".param vin=$level"
        puts $deck ".end"
        close $deck
        lappend waiting $level $folder
    }

    # closing each pipe waits for its run, so that the run's CPU time counts in this process's children
    set running {}
    set idle_polls 0
    while {[llength $waiting] > 0 || [llength $running] > 0} {
        set still {}
        foreach {level folder channel token} $running {
            read $channel
            if {![eof $channel]} {
                lappend still $level $folder $channel $token
                continue
            }
            fconfigure $channel -blocking 1
            if {[catch {close $channel} message]} {
                puts stderr "testmode: vin = $level: $message"
                exit 1
            }
            if {$token ne ""} {file delete $token}
            if {![file exists [file join $folder status]]} {
                puts stderr "testmode: vin = $level: the run left no status"
                exit 1
            }
        }
        set running $still

        if {[ngspice_runs] < $cores} {incr idle_polls} else {set idle_polls 0}
        while {[llength $waiting] > 0} {
            set turn ""
            if {"" ni [lmap {level folder channel token} $running {set token}]} {
                set token ""
            } elseif {$idle_polls < 2 || [set turn [take_turn]] eq ""} {
                break
            } elseif {[ngspice_runs] >= $cores || [set token [take_spare $pool $spare]] eq ""} {
                file delete $turn
                break
            }
            set waiting [lassign $waiting level folder]
            set before [ngspice_runs]
            set script "cd '$folder' && ngspice -b deck.sp > run.log 2>&1; echo \$? > status.part; mv status.part status"
            set channel [open |[list sh -c $script] r]
            fconfigure $channel -blocking 0
            lappend running $level $folder $channel $token
            if {$turn ne ""} {
                # the turn is held until the new run shows, so that the next driver counts it; another spare
                # then waits for two more idle polls
                for {set wait 0} {$wait < 20 && [ngspice_runs] <= $before} {incr wait} {after 100}
                file delete $turn
                set idle_polls 0
            }
        }
        if {[llength $running] > 0} {after 2000}
    }

    set counts {}
    foreach level $levels {
        set folder [folder_of $work $level]
        set status [string trim [read_file [file join $folder status]]]
        set log [read_file [file join $folder run.log]]
        if {[catch {count_of $log $status} count]} {
            puts stderr "testmode: vin = $level: $count (see $folder/run.log)"
            exit 1
        }
        set tag [format %03d [expr {round($level * 1000)}]]
        puts [format "count_%s = %d" $tag [expr {int($count)}]]
        if {[regexp -line {^count_first16 = (\S+)$} $log -> first] && [regexp -line {^count_last16 = (\S+)$} $log -> last]} {
            puts [format "drift_%s = %d" $tag [expr {int($last - $first)}]]
        } else {
            puts stderr "testmode: vin = $level: no first and last 16-clock counts"
            exit 1
        }
        lappend counts $count
    }
    lassign [figures $levels $counts] monotonic slope
    puts "monotonic = $monotonic"
    puts [format "slope = %.6g" $slope]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    testmode::main
}
