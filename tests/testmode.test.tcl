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
