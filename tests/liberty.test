package require tcltest 2
namespace import ::tcltest::*
package require asqual

set root [file normalize [file join [file dirname [info script]] ..]]

# Index limits: two to eight rising positive points, and the power-clock index holds 21.8 ns.

test liberty-index-eight "an index of eight points is taken" -body {
    ::asqual::liberty::check_index loads {1 2 3 4 5 6 7 8}
} -result {1 2 3 4 5 6 7 8}

test liberty-index-nine "an index of nine points is refused" -body {
    ::asqual::liberty::check_index loads {1 2 3 4 5 6 7 8 9}
} -returnCodes error -result "index loads has 9 points, expected 2 to 8"

test liberty-index-one "an index of one point is refused" -body {
    ::asqual::liberty::check_index loads {1}
} -returnCodes error -result "index loads has 1 points, expected 2 to 8"

test liberty-index-repeated "an index that repeats a point is refused" -body {
    ::asqual::liberty::check_index loads {0.001 0.003 0.003}
} -returnCodes error -match glob -result "index loads is not a rising list*"

test liberty-index-zero "an index that starts at zero is refused" -body {
    ::asqual::liberty::check_index loads {0 0.003}
} -returnCodes error -match glob -result "index loads is not a rising list*"

test liberty-index-holds "a power-clock index that ends at 21.8 ns is taken" -body {
    ::asqual::liberty::check_index pc_transitions {8 14 21.8} 21.8
} -result {8 14 21.8}

test liberty-index-short "a power-clock index that ends just short of 21.8 ns is refused" -body {
    ::asqual::liberty::check_index pc_transitions {8 14 21.7} 21.8
} -returnCodes error -result "index pc_transitions (8 to 21.7) does not hold 21.8"

test liberty-index-late "a power-clock index that starts just after 21.8 ns is refused" -body {
    ::asqual::liberty::check_index pc_transitions {21.9 30} 21.8
} -returnCodes error -result "index pc_transitions (21.9 to 30) does not hold 21.8"

test liberty-table-rows "a table with a row too few is refused" -body {
    ::asqual::liberty::table cell_rise pc_delay {8 14} {0.001 0.003} {{1e-10 2e-10}} 1e9
} -returnCodes error -result "cell_rise has 1 rows for 2 index points"

test liberty-table-columns "a table with a short row is refused" -body {
    ::asqual::liberty::table cell_rise pc_delay {8 14} {0.001 0.003} {{1e-10 2e-10} {3e-10}} 1e9
} -returnCodes error -result "cell_rise has a row of 1 values for 2 index points"

test liberty-table-scaled "a table is written in the file's units" -body {
    lindex [::asqual::liberty::table cell_rise pc_delay {8 14} {0.001 0.003} {{1e-10 2e-10} {3e-10 4e-10}} 1e9] 3
} -result "  values (\"0.1, 0.2\", \\\n    \"0.3, 0.4\");"

test liberty-number-garbled "a value that is no number is refused" -body {
    ::asqual::liberty::number 1.2e-9x
} -returnCodes error -result "'1.2e-9x' is not a number"

test liberty-results-missing "missing characterisation results are refused" -body {
    ::asqual::liberty::read_results [file join $::root build char nocell tt results.tcl]
} -returnCodes error -match glob -result "no characterisation results *"

# Reading our own Liberty files back for the Verilog model

test liberty-read-committed "the tt Liberty file gives buf_1's PC to Y delay at the nominal point" -body {
    set liberty [::asqual::verilog::read_liberty [file join $::root lib asqual__tt_027C_1v80.lib]]
    set cell [::asqual::verilog::child $liberty cell asqual__buf_1]
    string is double -strict [::asqual::verilog::table_value [::asqual::verilog::timing $cell Y PC] cell_rise 21.8 0.003]
} -result 1

test liberty-read-garbled "a Liberty file with a missing semicolon is refused" -body {
    ::asqual::verilog::read_liberty [file join $::root tests cases liberty_garbled.lib]
} -returnCodes error -match glob -result "Liberty has '\}' where ';' was expected*"

test liberty-read-no-arc "an arc the file lacks is refused" -body {
    set liberty [::asqual::verilog::read_liberty [file join $::root lib asqual__tt_027C_1v80.lib]]
    ::asqual::verilog::timing [::asqual::verilog::child $liberty cell asqual__buf_1] Y B
} -returnCodes error -result "no timing of Y from B in cell asqual__buf_1"

cleanupTests
