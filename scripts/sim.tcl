# the converter at typical: one conv run a level, side by side

set levels {0.55 0.65 0.75}
set runs {}
foreach level $levels {
    set log [file join build sim conv_$level.log]
    file mkdir [file dirname $log]
    set pipe [open "|signoff sim signoff/woltam.toml conv --corner tt --at vin=$level 2>@1" r]
    lappend runs $level $pipe $log
}

set failed 0
foreach {level pipe log} $runs {
    set text [read $pipe]
    if {[catch {close $pipe} message]} {
        puts stderr "sim: conv at vin = $level failed: $message"
        set failed 1
    }
    set handle [open $log w]
    puts -nonewline $handle $text
    close $handle
    set figures {}
    foreach name {mean_code code_error_pct power_uw fb_late} {
        if {[regexp "\[ ,\]$name=(\[^,\\s\]+)" $text -> value]} {
            lappend figures "$name $value"
        } else {
            lappend figures "$name missing"
            set failed 1
        }
    }
    puts "vin $level: [join $figures {, }]"
}
exit $failed
