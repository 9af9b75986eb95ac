# whole converter at tt on a -6 dBFS sine, then its second and third harmonics

source [file join [file dirname [info script]] harmonics.tcl]

set out build/sine
set command [list signoff sim long/woltam_long.toml sine --corner tt --out $out]
if {[catch {exec {*}$command 2>@1} text]} {
    puts stderr "sine: signoff sim failed: $text"
    exit 1
}
set files [glob -nocomplain [file join $out spec sine * codes.txt] [file join $out spec sine codes.txt]]
if {[llength $files] != 1} {
    puts stderr "sine: expected one codes.txt under $out, found [llength $files]"
    exit 1
}

# 256 clocks of 25 ns, two cycles of the input, band 1 MHz = bin 6
set result [harmonics::fit [harmonics::read_codes [lindex $files 0]] 2 6]
dict with result {
    puts [format "carrier %.3f codes, h2 %.1f dBc, h3 %.1f dBc, in-band floor %.1f dBc a bin" \
        $carrier $h2_dbc $h3_dbc $floor_dbc]
}
