package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set ::project [file dirname $here]
file mkdir [file join $::project build tests]
configure -verbose {} -testdir $here -tmpdir [file join $::project build tests]

set total 0
set failed 0
foreach file [lsort [glob -directory $here *.test.tcl]] {
    source $file
}
set total $::tcltest::numTests(Total)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
puts "tcl: [expr {$total - $failed - $skipped}] passed, $failed failed"
exit [expr {($failed > 0 || $total == 0) ? 1 : 0}]
