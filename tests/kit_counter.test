package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root block kit_counter.tcl]
set cases [file join $root tests cases]

proc case_values {name} {
    return [::asqual::kit_counter::read_values [file join $::cases $name]]
}

proc spread_of {table} {
    set figures [::asqual::kit_counter::spread $table]
    return [list [format %.6g [dict get $figures mean]] [dict get $figures least] [dict get $figures most]]
}

# Energy table

test kit-counter-values "a values file gives each period's energy of a source" -body {
    ::asqual::kit_counter::period_energies [case_values kit_counter_values.tcl] VPWR {1 2 3}
} -result {1 8.4e-14 2 2.05e-13 3 1.84e-13}

test kit-counter-missing-value "a key without its value fails with its line" -body {
    case_values kit_counter_values_missing.tcl
} -returnCodes error -result "kit_counter_values_missing.tcl:4: no key and value: {energy VPWR 2}"

test kit-counter-missing-period "a period without its energy fails by name" -body {
    ::asqual::kit_counter::period_energies [case_values kit_counter_values.tcl] VPWR {1 2 3 4}
} -returnCodes error -result "the run has no energy of VPWR for period 4"

test kit-counter-garbled "a garbled energy fails with its period" -body {
    ::asqual::kit_counter::period_energies [case_values kit_counter_values_garbled.tcl] VPWR {1 2 3}
} -returnCodes error -result "the energy of VPWR for period 2 is '2.05e-13fJ', not a number"

# Least and most

test kit-counter-spread-rising "least and most of rising values, with their periods" -body {
    spread_of {4 1e-13 5 2e-13 6 3e-13}
} -result {2e-13 {4 1e-13} {6 3e-13}}

test kit-counter-spread-falling "least and most of falling values, with their periods" -body {
    spread_of {4 3e-13 5 2e-13 6 1e-13}
} -result {2e-13 {6 1e-13} {4 3e-13}}

test kit-counter-spread-empty "no periods give no spread" -body {
    ::asqual::kit_counter::spread {}
} -returnCodes error -result "no periods to spread"

# Counting periods

test kit-counter-counting "the counter's sequence counts at edges 4 to 8, 11, 12, 14 and 15" -body {
    set samples [::asqual::counter::samples]
    ::asqual::kit_counter::counting_periods $samples [::asqual::counter::expected $samples]
} -result {4 5 6 7 8 11 12 14 15}

test kit-counter-counting-unknown "an edge with EN high from an unknown count is not counting" -body {
    set samples {{1 0} {0 1} {1 0} {0 0} {1 0}}
    ::asqual::kit_counter::counting_periods $samples [::asqual::counter::expected $samples]
} -result {3 5}

# Counts

test kit-counter-wrong-count "a wrong count is a failure, a count where x is expected is not" -body {
    ::asqual::kit_counter::mismatches {3 0 1 1} {x 0 2 1}
} -result {{period 3: the count is 1 where 2 is expected}}

test kit-counter-count-length "fewer counts than expected fail" -body {
    ::asqual::kit_counter::mismatches {x 0 1} {x 0 1 2}
} -returnCodes error -result "3 counts were read where 4 are expected"

test kit-counter-middle "an output between 20 and 80 % of the supply reads as unknown" -body {
    ::asqual::kit_counter::count_at {{level Q0 1} 1.79 {level Q1 1} 0.9} 1 1.8
} -result x

# Netlist and areas

test kit-counter-netlist "the counter's Verilog reader takes Yosys's netlist, its ports and each instance's pins" -body {
    set design [::asqual::spice::read_verilog [file join $cases kit_counter_netlist.v]]
    list [dict get $design ports] [dict remove [lindex [dict get $design instances] 2] line]
} -result {{CLK input EN input CLR input Q0 output Q1 output} {cell sky130_fd_sc_hd__dfxtp_1 name _11_ pins {CLK CLK D _00_ Q Q1}}}

test kit-counter-assign "an assign is refused" -setup {
    makeFile "module m(A, Y);\n  input A;\n  output Y;\n  assign Y = A;\nendmodule\n" kit_counter_assign.v
} -body {
    ::asqual::spice::read_verilog [file join [temporaryDirectory] kit_counter_assign.v]
} -cleanup {
    removeFile kit_counter_assign.v
} -returnCodes error -match glob -result "kit_counter_assign.v:4: assignments are not read*"

test kit-counter-areas "a cell's area is its own, not its pin's, and a longer name is another cell" -body {
    ::asqual::kit_counter::liberty_areas [file join $cases kit_counter_cells.lib] {case__inv_1 case__inv_12}
} -result {case__inv_1 3.75 case__inv_12 12.5}

test kit-counter-no-area "a cell whose own group has no area fails by name" -body {
    ::asqual::kit_counter::liberty_areas [file join $cases kit_counter_cells.lib] {case__buf_1}
} -returnCodes error -result "kit_counter_cells.lib: cell case__buf_1 has no area"

cleanupTests
