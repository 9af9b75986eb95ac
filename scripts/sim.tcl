# the converter at typical: one signoff sim call, the three levels side by side

set out build/sim
file mkdir $out
set command [list signoff sim signoff/woltam.toml conv --corner tt --at vin=0.55,0.65,0.75 --out $out]
if {[catch {exec {*}$command 2>@1} text]} {
    puts stderr "sim: signoff sim failed: $text"
    exit 1
}

set failed 0
foreach level {0.55 0.65 0.75} {
    set log [file join $out spec conv tt_vin_$level run.log]
    if {![file readable $log]} {
        puts stderr "sim: no log for vin = $level"
        set failed 1
        continue
    }
    set handle [open $log]
    set run [read $handle]
    close $handle
    set figures {}
    foreach name {mean_code code_error_pct q_u_mv power_uw fb_late} {
        if {[regexp -line "^$name = (\\S+)$" $run -> value]} {
            lappend figures "$name $value"
        } else {
            lappend figures "$name missing"
            set failed 1
        }
    }
    puts "vin $level: [join $figures {, }]"
}
exit $failed
