package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench margin.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc buffer_row {} {
    ::asqual::table::find [::asqual::table::read [file join $::root cells.tcl]] asqual__buf_1
}

# The load study's readings

test margin-cycles "each measured cycle of the buffer's bench gives its energy and the rail it drove high" -body {
    set cycles [::asqual::margin::cycles [buffer_row] [::asqual::compare::read_values [file join $::cases margin_buf_1_values.tcl]]]
    list [expr {[llength $cycles] / 2}] [lsort -unique [lmap {energy rail} $cycles {set rail}]]
} -result {4 {y yn}}

test margin-rails "the two rails' means weigh up to the bench's mean energy, which a buffer splits evenly" -setup {
    set run [makeDirectory margin_run]
    file copy -force [file join $::cases margin_buf_1_values.tcl] [file join $run values.tcl]
} -body {
    set figures [::asqual::margin::run_figures [buffer_row] $run 1.8]
    format %.4f [expr {([dict get $figures y_fj] + [dict get $figures yn_fj]) / 2 - [dict get $figures energy_fj]}]
} -cleanup {
    removeDirectory margin_run
} -result 0.0000

test margin-rail-means-order "each rail's mean is its own cycles', whichever comes first" -body {
    list [::asqual::margin::rail_means {1.0 y 3.0 yn 2.0 y 5.0 yn}] [::asqual::margin::rail_means {3.0 yn 1.0 y 5.0 yn 2.0 y}]
} -result {{y 1.5 yn 4.0} {y 1.5 yn 4.0}}

test margin-rail-missing "a run in which no cycle drives one rail high fails" -body {
    ::asqual::margin::rail_means {1.0 y 2.0 y}
} -returnCodes error -result "no cycle drives yn high"

test margin-figures "a figures file gives each cell and corner's figures and leaves out the edits" -setup {
    makeFile "# case\nedits {asqual__or2_1:length=0.18}\n{asqual__or2_1 tt} {ned 0.18}\n{asqual__or2_1 ss_hot} {ned 0.20}\n" margin_figures.tcl
} -body {
    ::asqual::margin::read_figures [file join [temporaryDirectory] margin_figures.tcl]
} -cleanup {
    removeFile margin_figures.tcl
} -result {asqual__or2_1 tt {ned 0.18} asqual__or2_1 ss_hot {ned 0.20}}

test margin-figures-key "a figures line whose key is no cell and corner fails" -setup {
    makeFile "{asqual__or2_1 tt extra} {ned 0.18}\n" margin_figures.tcl
} -body {
    ::asqual::margin::read_figures [file join [temporaryDirectory] margin_figures.tcl]
} -cleanup {
    removeFile margin_figures.tcl
} -returnCodes error -match glob -result "*margin_figures.tcl: 'asqual__or2_1 tt extra' is no cell and corner"

test margin-figures-garbled "a figures line of the old form, cell, corner and figures, fails" -setup {
    makeFile "asqual__or2_1 tt {ned 0.18}\n" margin_figures.tcl
} -body {
    ::asqual::margin::read_figures [file join [temporaryDirectory] margin_figures.tcl]
} -cleanup {
    removeFile margin_figures.tcl
} -returnCodes error -match glob -result "cannot read 'asqual__or2_1 tt {ned 0.18}' in *margin_figures.tcl"

test margin-figures-missing "a missing figures file fails" -body {
    ::asqual::margin::read_figures [file join $::cases no_such_figures.tcl]
} -returnCodes error -match glob -result "no bench values in *no_such_figures.tcl"

test margin-cycle-missing "a run without a cycle's energy fails" -body {
    set values [::asqual::compare::read_values [file join $::cases margin_buf_1_values.tcl]]
    dict unset values {energy 3}
    ::asqual::margin::cycles [buffer_row] $values
} -returnCodes error -result "cycle 3 has no energy"

# Candidates

test margin-edit "an edit names a cell, a field and a number" -body {
    list [::asqual::margin::edit asqual__or2_1:length=0.18] [::asqual::margin::edit asqual__buf_2:trim=-12]
} -result {{asqual__or2_1 length 0.18} {asqual__buf_2 trim -12}}

test margin-edit-garbled "an edit of another field or without a number fails" -body {
    ::asqual::margin::edit asqual__or2_1:width=0.5
} -returnCodes error -result "an edit takes CELL:length=L, CELL:trim=T or CELL:variant=V, not 'asqual__or2_1:width=0.5'"

test margin-edited-table "the edited row changes and every other line stays as it was" -body {
    set text "row  or2   equal  {A | B}    1      0.42    0.42    0.15    -4    6\nrow  or2   equal  {A | B}    2      0.84    0.84    0.15    8     2\n# note"
    ::asqual::margin::edited_table $text [list {asqual__or2_1 length 0.18} {asqual__or2_1 trim -2}]
} -result "row or2 equal {A | B} 1 0.42 0.42 0.18 -2 6\nrow  or2   equal  {A | B}    2      0.84    0.84    0.15    8     2\n# note"

test margin-edited-table-missing "an edit of a cell that has no row fails" -body {
    ::asqual::margin::edited_table "row  buf   equal  {A}        1      0.42    0.42    0.15    0     1" [list {asqual__buf_4 length 0.18}]
} -returnCodes error -result "no row of the table is asqual__buf_4"

test margin-sim "the nominal figures and the worst and mean samples of signoff sim's output" -body {
    dict map {name value} [::asqual::margin::sim_figures [case_text margin_sim.txt] or2_1 ss_hot] {format %.4g $value}
} -result {energy_fj 2.443 ned 0.2014 nsd 0.06442 ned_worst 0.2855 ned_sample 19 ned_mean 0.2091 nsd_worst 0.08943 nsd_sample 13 nsd_mean 0.06827}

test margin-sim-missed "a missed worst sample is read as a met one" -body {
    set text [string map {"met: 0.285482" "missed: 0.312454"} [case_text margin_sim.txt]]
    dict get [::asqual::margin::sim_figures $text or2_1 ss_hot] ned_worst
} -result 0.312454

test margin-sim-corner "figures of another corner than the one asked for fail" -body {
    ::asqual::margin::sim_figures [case_text margin_sim.txt] or2_1 tt
} -returnCodes error -result "signoff sim printed no nominal figures of or2_1 at tt"

test margin-sim-samples "a mean over another number of samples fails" -body {
    ::asqual::margin::sim_figures [string map {"mean of 30 samples" "mean of 29 samples"} [case_text margin_sim.txt]] or2_1 ss_hot
} -returnCodes error -result "signoff sim took 29 samples of or2_1's ned at ss_hot, not 30"

test margin-sim-garbled "a figure that is no number fails" -body {
    ::asqual::margin::sim_figures [string map {"ned=0.2014," "ned=nan,"} [case_text margin_sim.txt]] or2_1 ss_hot
} -returnCodes error -result "signoff sim printed 'nan' for or2_1's ned at ss_hot"

test margin-sim-truncated "output without the worst sample of NSD fails" -body {
    set text [join [lsearch -all -inline -not [split [case_text margin_sim.txt] \n] {row or2_1_nsd_mismatch_worst*}] \n]
    ::asqual::margin::sim_figures $text or2_1 ss_hot
} -returnCodes error -result "signoff sim printed no worst sample of or2_1's nsd at ss_hot"

test margin-delays "the delay at 21.8 ns and 3 fF is read from its place in the grid" -setup {
    makeFile "grid {pc_transitions {8 21.8} data_transitions {8 21.8} loads {0.001 0.003}}\nclock {Y {rise_delay {{1 2} {3 4}} fall_delay {{5 6} {7 8}}}}\n" margin_results.tcl
} -body {
    ::asqual::margin::delays [file join [temporaryDirectory] margin_results.tcl]
} -cleanup {
    removeFile margin_results.tcl
} -result {rise 4 fall 8}

test margin-delays-grid "a grid without the point fails" -setup {
    makeFile "grid {pc_transitions {8 30} data_transitions {8 30} loads {0.001 0.003}}\nclock {Y {rise_delay {{1 2} {3 4}} fall_delay {{5 6} {7 8}}}}\n" margin_results.tcl
} -body {
    ::asqual::margin::delays [file join [temporaryDirectory] margin_results.tcl]
} -cleanup {
    removeFile margin_results.tcl
} -returnCodes error -match glob -result "*has no point at 21.8 ns and 3 fF"

cleanupTests
