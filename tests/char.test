package require tcltest 2
namespace import ::tcltest::*
package require asqual

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char corners.tcl]
source [file join $root char char.tcl]

proc case_text {name} {
    set handle [open [file join $::root tests cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

set keys {{clock Y 1 21.8 0.001 rise_delay} m1 {clock Y 1 21.8 0.001 rise_slew} m2}

# Reading ngspice's output

test char-parse-good "a complete log gives every value by key" -body {
    ::asqual::char::parse [case_text ngspice_good.out] $keys
} -result {{clock Y 1 21.8 0.001 rise_delay} 1.4351E-10 {clock Y 1 21.8 0.001 rise_slew} 2.18059E-08}

test char-parse-missing "a log without one measure fails" -body {
    ::asqual::char::parse [case_text ngspice_missing.out] $keys
} -returnCodes error -match glob -result "measure m2 (*) is missing from the log"

test char-parse-garbled "a garbled number fails" -body {
    ::asqual::char::parse [case_text ngspice_garbled.out] $keys
} -returnCodes error -result "measure m2 gave '2.18O59E-08', not a number"

test char-parse-nan "a measure of nan fails, though Tcl takes it for a double" -body {
    ::asqual::char::parse [case_text ngspice_nan.out] $keys
} -returnCodes error -result "measure m2 gave 'nan', not a number"

test char-parse-failed "a failed measure fails the run" -body {
    ::asqual::char::parse [case_text ngspice_failed.out] $keys
} -returnCodes error -match glob -result "ngspice reported 2 errors, the first: Error: measure*"

test char-parse-timestep "a transient that gave up fails the run" -body {
    ::asqual::char::parse [case_text ngspice_timestep.out] $keys
} -returnCodes error -match glob -result "*Timestep too small*"

test char-parse-twice "a measure printed twice fails" -body {
    ::asqual::char::parse [case_text ngspice_twice.out] $keys
} -returnCodes error -result "measure m2 was printed twice"

test char-parse-empty "an empty log fails" -body {
    ::asqual::char::parse "" $keys
} -returnCodes error -match glob -result "measure m1 * is missing from the log"

# Picking the worst

test char-greatest-orders "the greatest is found in either order" -body {
    list [::asqual::char::greatest {1e-10 3e-10}] [::asqual::char::greatest {3e-10 1e-10}] \
        [::asqual::char::greatest {-2e-9 -1e-9}]
} -result {3e-10 3e-10 -1e-9}

test char-greatest-empty "nothing to pick from fails" -body {
    ::asqual::char::greatest {}
} -returnCodes error -result "no values to take the greatest of"

# Raw clock-arc values of two states of a buffer, with the slower one first or second.
proc clock_raw {first second} {
    set raw {}
    foreach {output index value} [list Y 2 $first Y 3 $second Y_N 1 1e-10] {
        foreach transition {8 14 21.8 30} {
            foreach load {0.001 0.003 0.01 0.03} {
                foreach quantity {rise_delay fall_delay rise_slew fall_slew} {
                    dict set raw [list clock $output $index $transition $load $quantity] $value
                }
            }
        }
    }
    return $raw
}

test char-table-slowest-state "a delay table takes the slowest side state in either order" -body {
    set tables {}
    foreach raw [list [clock_raw 2e-10 5e-10] [clock_raw 5e-10 2e-10]] {
        set rows {}
        foreach transition {8 14 21.8 30} {
            set row {}
            foreach load {0.001 0.003 0.01 0.03} {
                lappend row [::asqual::char::greatest [::asqual::char::pick $raw [list clock Y * $transition $load rise_delay]]]
            }
            lappend rows $row
        }
        lappend tables [lsort -unique [join $rows]]
    }
    set tables
} -result {5e-10 5e-10}

# Setup and hold sweeps. A sweep passes at its safe end and fails past a limit.

test char-limit-setup "setup: the last offset of the passing run from the early end" -body {
    ::asqual::char::limit setup {-2 1 -1 1 0 1 1 0 2 0}
} -result 0

test char-limit-setup-first "setup: a sweep that fails right after its first offset gives that offset" -body {
    ::asqual::char::limit setup {-2 1 -1 0 0 0 1 0}
} -result -2

test char-limit-hold "hold: the first offset of the passing run from the late end" -body {
    ::asqual::char::limit hold {-2 0 -1 0 0 1 1 1 2 1}
} -result 0

test char-limit-hold-first "hold: a sweep that fails right before its last offset gives that offset" -body {
    ::asqual::char::limit hold {-2 0 -1 0 0 0 1 1}
} -result 1

test char-limit-safe-end "a sweep that fails at its safe end fails" -body {
    ::asqual::char::limit setup {-2 0 -1 1 0 1}
} -returnCodes error -result "the setup sweep fails at its safe end, -2 ns"

test char-limit-never "a sweep that never fails has no limit" -body {
    ::asqual::char::limit hold {-2 1 -1 1 0 1}
} -result none

test char-limit-short "a sweep of one offset fails" -body {
    ::asqual::char::limit setup {0 1}
} -returnCodes error -result "the setup sweep has 1 offsets"

# Spacer values for one pair: two rails, each one state, the latch right where pass is 1.
proc spacer_raw {sweep rails} {
    set raw {}
    set index 0
    foreach {pin passes} $rails {
        incr index
        foreach {offset pass} $passes {
            dict set raw [list spacer $sweep $pin $index $offset high] [expr {$pass ? 1.8 : 0.5}]
            dict set raw [list spacer $sweep $pin $index $offset low] 0.0
        }
    }
    return $raw
}

proc both_sweeps {setup hold} {
    dict merge [spacer_raw setup $setup] [spacer_raw hold $hold]
}

test char-constraints-orders "the pair's constraint is its worse rail, in either order" -body {
    set hold {A {-3 0 -2 1 -1 1} A_N {-3 0 -2 1 -1 1}}
    list \
        [dict get [::asqual::char::constraints [both_sweeps {A {-3 1 -2 1 -1 0} A_N {-3 1 -2 0 -1 0}} $hold] 1.8] setup A] \
        [dict get [::asqual::char::constraints [both_sweeps {A {-3 1 -2 0 -1 0} A_N {-3 1 -2 1 -1 0}} $hold] 1.8] setup A]
} -result {3e-9 3e-9}

test char-constraints-lucky-rail "a rail that the cell gets right with no input leaves the limit to the other" -body {
    set setup {A {-3 1 -2 1 -1 1} A_N {-3 1 -2 1 -1 0}}
    set hold {A {-3 0 -2 1 -1 1} A_N {-3 1 -2 1 -1 1}}
    set found [::asqual::char::constraints [both_sweeps $setup $hold] 1.8]
    list [dict get $found setup A] [dict get $found hold A]
} -result {2e-9 -2e-9}

test char-constraints-no-limit "a pair whose sweeps never fail fails" -body {
    set hold {A {-3 0 -2 1 -1 1} A_N {-3 0 -2 1 -1 1}}
    ::asqual::char::constraints [both_sweeps {A {-3 1 -2 1} A_N {-3 1 -2 1}} $hold] 1.8
} -returnCodes error -result "the setup sweeps of A never fail, so they set no limit"

test char-constraints-level "an output just under 90 % of the supply is no pass" -body {
    set raw [both_sweeps {A {-3 1 -2 1 -1 0}} {A {-3 0 -2 1 -1 1}}]
    dict set raw {spacer setup A 1 -2 high} 1.619
    dict get [::asqual::char::constraints $raw 1.8] setup A
} -result 3e-9

# The energy integrator against a resistor and capacitor driven by the power-clock: one period
# takes pi omega R C^2 Va^2 / (1 + (omega R C)^2), with Va the clock's amplitude.
test char-energy-hand "the energy integrator gives the RC hand figure within 1 %" -setup {
    set folder [makeDirectory rc_energy]
} -body {
    set frequency 13.56e6
    set resistance 20e3
    set capacitance 50e-15
    set amplitude 0.9
    set period [expr {1.0 / $frequency}]
    set omega [expr {2 * acos(-1) * $frequency}]
    set tau [expr {$omega * $resistance * $capacitance}]
    set hand [expr {acos(-1) * $omega * $resistance * $capacitance ** 2 * $amplitude ** 2 / (1 + $tau ** 2)}]
    set from [format %.6gn [expr {2 * $period * 1e9}]]
    set to [format %.6gn [expr {3 * $period * 1e9}]]
    set lines [list "* energy of a resistor and capacitor on the power-clock" \
        "Vpc pc 0 SIN(0.9 0.9 $frequency 0 0 -90)" "R1 pc x $resistance" "C1 x 0 $capacitance"]
    set deck [::asqual::char::assemble $lines [list [list {} [expr {3.2 * $period * 1e9}] \
        [list energy [::asqual::char::energy @ vpc pc $from $to]]]] 0.01]
    set measured [dict get [::asqual::char::run $folder rc $deck] energy]
    list [expr {abs($measured / $hand - 1) < 0.01}] [expr {$measured > 0}]
} -cleanup {
    removeDirectory rc_energy
} -result {1 1}

cleanupTests
