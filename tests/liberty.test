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

# Constraint tables by the constrained pin's edge

test liberty-constraint-edges "a constraint gives a table for each edge it has, in the file's units" -body {
    list [::asqual::liberty::constraint_tables {rise -1.5e-9 fall -2.5e-9}] [::asqual::liberty::constraint_tables {fall 1e-9}]
} -result [list [list {    rise_constraint ("scalar") { values ("-1.5"); }} {    fall_constraint ("scalar") { values ("-2.5"); }}] \
    [list {    fall_constraint ("scalar") { values ("1"); }}]]

test liberty-constraint-unknown "a constraint of another edge is refused" -body {
    ::asqual::liberty::constraint_tables {rising 1e-9}
} -returnCodes error -result "a constraint of edge 'rising', not rise or fall"

test liberty-constraint-empty "a constraint with no edge is refused" -body {
    ::asqual::liberty::constraint_tables {}
} -returnCodes error -result "a constraint with no edge"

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


# The s2e cell's file with its four constraints of D set apart, so that a swap shows. In the
# file they stand in the order setup rise, setup fall, hold rise, hold fall.
test liberty-s2e-checks "the s2e model checks D rising and falling against the file's constraint of each edge" -body {
    set handle [open [file join $::root lib asqual__tt_027C_1v80.lib] r]
    set text [read $handle]
    close $handle
    set start [string first {cell ("asqual__s2e_1")} $text]
    set end [string first {pin ("PC")} $text $start]
    set pin [string range $text $start $end]
    set pattern {(rise|fall)_constraint \("scalar"\) \{ values \("([^"]*)"\); \}}
    set edges [lmap {whole edge value} [regexp -all -inline $pattern $pin] {set edge}]
    set places [regexp -all -inline -indices $pattern $pin]
    # Last first, so that the earlier places stand.
    foreach {value edge whole} [lreverse $places] number {-4.5 -3.75 2.5 1.25} {
        set pin [string replace $pin {*}$value $number]
    }
    set path [makeFile [string replace $text $start $end $pin] liberty_s2e.lib]
    set module [::asqual::verilog::module asqual__s2e_1 D s2e [::asqual::verilog::read_liberty $path]]
    list $edges [regexp -all -line -inline {^    \$(?:setup|hold)\(.*$} $module]
} -cleanup {
    removeFile liberty_s2e.lib
} -result [list {rise fall rise fall} [list {    $setup(posedge D, posedge PC, 1.25);} {    $setup(negedge D, posedge PC, 2.5);} \
    {    $hold(negedge PC, posedge D, -3.75);} {    $hold(negedge PC, negedge D, -4.5);}]]

# Inputs digest
source [file join $root char digest.tcl]

proc liberty_with {name second} {
    makeFile "/* Generated by asqual/generate.tcl from the characterisation in build/char; do not edit. */\n$second\nlibrary (\"x\") \{\n\}" $name
}

set current [string repeat a 64]

test liberty-digest-current "a file that records the current digest passes" -setup {
    set path [liberty_with current.lib [::asqual::liberty::digest_line $current]]
} -body {
    join [::asqual::digest::stale [list $path] $current] \n
} -cleanup {
    removeFile current.lib
} -result {}

test liberty-digest-stale "a file that records another digest is stale" -setup {
    set path [liberty_with stale.lib [::asqual::liberty::digest_line [string repeat a 63]b]]
} -body {
    join [::asqual::digest::stale [list $path] $current] \n
} -cleanup {
    removeFile stale.lib
} -match glob -result "*stale.lib is stale: it records inputs aaa*ab, and they are now aaa*"

test liberty-digest-header-missing "a file with no digest line fails" -setup {
    set path [liberty_with bare.lib "library (\"x\") \{"]
} -body {
    join [::asqual::digest::stale [list $path] $current] \n
} -cleanup {
    removeFile bare.lib
} -match glob -result "*bare.lib has no inputs digest on its second line"

test liberty-digest-header-garbled "a digest line with a short digest fails" -setup {
    set path [liberty_with garbled.lib "/* Inputs digest (sha256): [string repeat a 40] */"]
} -body {
    join [::asqual::digest::stale [list $path] $current] \n
} -cleanup {
    removeFile garbled.lib
} -match glob -result "*garbled.lib has a garbled inputs digest: *"

test liberty-digest-file-missing "a missing Liberty file fails" -body {
    join [::asqual::digest::stale [list [file join [temporaryDirectory] none.lib]] $current] \n
} -match glob -result "no Liberty file *none.lib"

test liberty-digest-orders "two stale files are both named, whichever comes first" -setup {
    set good [liberty_with good.lib [::asqual::liberty::digest_line $current]]
    set bad [liberty_with bad.lib "library"]
} -body {
    list [llength [::asqual::digest::stale [list $good $bad] $current]] \
        [llength [::asqual::digest::stale [list $bad $good] $current]]
} -cleanup {
    removeFile good.lib
    removeFile bad.lib
} -result {1 1}

test liberty-digest-input-changed "one changed byte of an input changes the digest" -setup {
    set folder [makeDirectory digest_inputs]
    foreach name {a.spice b.lef} text {"X1 a b" "MACRO b"} {
        makeFile $text $name $folder
    }
} -body {
    set before [::asqual::liberty::digest $folder {a.spice b.lef}]
    makeFile "X1 a c" a.spice $folder
    set after [::asqual::liberty::digest $folder {b.lef a.spice}]
    list [string length $before] [expr {$before ne $after}]
} -cleanup {
    removeDirectory digest_inputs
} -result {64 1}

test liberty-digest-input-missing "a missing input fails" -setup {
    set folder [makeDirectory digest_inputs]
} -body {
    ::asqual::liberty::digest $folder {build/extracted/asqual__buf_1.spice}
} -cleanup {
    removeDirectory digest_inputs
} -returnCodes error -result "no input build/extracted/asqual__buf_1.spice for the Liberty digest"

test liberty-digest-inputs "the inputs are every cell's LEF and the characterised cells' netlists" -body {
    set paths [::asqual::liberty::inputs [::asqual::table::read [file join $::root cells.tcl]]]
    list [expr {"lef/asqual__tap_1.lef" in $paths}] [expr {"build/extracted/asqual__tap_1.spice" in $paths}] \
        [expr {"build/extracted/asqual__sinv_1.spice" in $paths}] [expr {"cells.tcl" in $paths}]
} -result {1 0 1 1}

test liberty-sources "a static or s2e cell's sources hold an EQUAL cell's, and the digest takes all and the writer" -body {
    set equal [::asqual::liberty::sources equal]
    set static [::asqual::liberty::sources static]
    set liberty [::asqual::liberty::sources liberty]
    set interface [::asqual::liberty::sources interface]
    list [expr {[llength $equal] < [llength $static]}] \
        [::tcl::mathop::* {*}[lmap path [concat $static $interface] {expr {$path in $liberty}}]] \
        [expr {[lsort -unique [concat $static $interface asqual/liberty.tcl]] eq $liberty}]
} -result {1 1 1}

test liberty-sources-every-file "every source named exists" -body {
    lmap path [::asqual::liberty::sources liberty] {
        if {[file isfile [file join $::root $path]]} continue
        set path
    }
} -result {}

test liberty-sources-unknown "an unknown use fails" -body {
    ::asqual::liberty::sources nokit
} -returnCodes error -result "no characteriser sources for 'nokit' (equal, static, interface or liberty)"

cleanupTests
