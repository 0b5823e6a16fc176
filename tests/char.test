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

test char-limit-orders "the passing and failing sides give the same limit in either order" -body {
    list [::asqual::char::limit setup {-2 1 -1 1 0 1 1 0 2 0}] [::asqual::char::limit setup {2 0 1 0 0 1 -1 1 -2 1}] \
        [::asqual::char::limit hold {2 1 1 1 0 1 -1 0 -2 0}] [::asqual::char::limit hold {-2 0 -1 0 0 1 1 1 2 1}]
} -result {0 0 0 0}

test char-limit-searched "a search's offsets need only neighbour each other at the limit" -body {
    ::asqual::char::limit setup {-20 1 18 0 -1 1 8 1 13 1 15 1 16 1 17 0}
} -result 16

test char-limit-gap "a failure that is not one step past the last pass fails" -body {
    ::asqual::char::limit setup {-20 1 18 0 -1 1 8 0}
} -returnCodes error -result "the setup sweep passes at -1 ns and fails at 8 ns, with no offset read between"

# Spacer readings for one pair, one run an offset in the order given: two rails, each one state,
# the latch right where pass is 1.
proc spacer_raw {sweep rails} {
    set raw {}
    set index 0
    foreach {pin passes} $rails {
        incr index
        set run 0
        foreach {offset pass} $passes {
            incr run
            dict set raw [list spacer $sweep $pin $index $run offset] $offset
            dict set raw [list spacer $sweep $pin $index $run high] [expr {$pass ? 1.8 : 0.5}]
            dict set raw [list spacer $sweep $pin $index $run low] 0.0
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

test char-constraints-run-orders "the runs give the same constraint in either order" -body {
    set hold {A {-3 0 -2 1 -1 1}}
    list \
        [dict get [::asqual::char::constraints [both_sweeps {A {-20 1 18 0 -1 1 0 0}} $hold] 1.8] setup A] \
        [dict get [::asqual::char::constraints [both_sweeps {A {0 0 -1 1 18 0 -20 1}} $hold] 1.8] setup A]
} -result {1e-9 1e-9}

# The hold sweep of a rail that the cell gets right with no input passes down to PC's minimum.
test char-constraints-lucky-rail "a rail that the cell gets right with no input leaves the limit to the other" -body {
    set setup {A {-3 1 -2 1 -1 1} A_N {-3 1 -2 1 -1 0}}
    set hold {A {-3 0 -2 1 -1 1} A_N {-3 1 -2 1 -1 1 -18 1}}
    set found [::asqual::char::constraints [both_sweeps $setup $hold] 1.8]
    list [dict get $found setup A] [dict get $found hold A]
} -result {2e-9 -2e-9}

test char-constraints-no-limit "a pair whose sweeps never fail fails" -body {
    set hold {A {-3 0 -2 1 -1 1} A_N {-3 0 -2 1 -1 1}}
    ::asqual::char::constraints [both_sweeps {A {-3 1 -2 1} A_N {-3 1 -2 1}} $hold] 1.8
} -returnCodes error -result "the setup sweeps of A never fail, so they set no limit"

test char-constraints-level "an output just under 90 % of the supply is no pass" -body {
    set raw [both_sweeps {A {-3 1 -2 1 -1 0}} {A {-3 0 -2 1 -1 1}}]
    dict set raw {spacer setup A 1 2 high} 1.619
    dict get [::asqual::char::constraints $raw 1.8] setup A
} -result 3e-9

test char-constraints-hold-bound "a hold sweep that passes down to PC's minimum has its limit there" -body {
    dict get [::asqual::char::constraints [both_sweeps {A {-20 1 18 0 17 1}} {A {10 1 -4 1 -11 1 -15 1 -17 1 -18 1}}] 1.8] hold A
} -result -1.8e-8

test char-constraints-hold-short "a hold sweep that stops passing short of PC's minimum fails" -body {
    ::asqual::char::constraints [both_sweeps {A {-20 1 18 0 17 1}} {A {10 1 -4 1}}] 1.8
} -returnCodes error -result "the hold sweep passes at -4 ns and fails at -19 ns, with no offset read between"

test char-constraints-repeat "an offset read in several runs passes only where every run passes" -body {
    dict get [::asqual::char::constraints [both_sweeps {A {-20 1 -19 1 18 0 -19 0}} {A {-3 0 -2 1 -1 1}}] 1.8] setup A
} -result 2e-8

test char-constraints-off-grid "an offset off the sweep's grid fails" -body {
    ::asqual::char::constraints [both_sweeps {A {-20 1 18 0 2.5 1}} {A {-3 0 -2 1}}] 1.8
} -returnCodes error -result "run 3 of the setup sweep of A (1) read the offset 2.5 ns, which is not on the sweep"

test char-constraints-outside "an offset past a sweep's ends fails, and so does the hold sweep's unread far end" -body {
    list [catch {::asqual::char::constraints [both_sweeps {A {-20 1 19 0}} {A {-3 0 -2 1}}] 1.8} found] $found \
        [catch {::asqual::char::constraints [both_sweeps {A {-20 1 18 0}} {A {10 1 -19 0}}] 1.8} found] $found
} -result {1 {run 2 of the setup sweep of A (1) read the offset 19 ns, which is not on the sweep} 1 {run 2 of the hold sweep of A (1) read the offset -19 ns, which is not on the sweep}}

test char-constraints-missing "a run without one of its readings fails" -body {
    set raw [both_sweeps {A {-20 1 18 0 17 1}} {A {-3 0 -2 1}}]
    ::asqual::char::constraints [dict remove $raw {spacer setup A 1 2 low}] 1.8
} -returnCodes error -result "run 2 of the setup sweep of A (1) has no low reading"

test char-constraints-garbled-key "a spacer reading of another form fails, the 1 ns sweep's among them" -body {
    set raw [both_sweeps {A {-20 1 18 0 17 1}} {A {-3 0 -2 1}}]
    list [catch {::asqual::char::constraints [dict merge $raw {{spacer setup A 1 2 level} 1.8}] 1.8} found] $found \
        [catch {::asqual::char::constraints [dict merge $raw {{spacer setup A 1 -5 high} 1.8}] 1.8} found] $found
} -result {1 {the spacer reading {spacer setup A 1 2 level} is not {spacer SWEEP PIN INDEX RUN offset|high|low}} 1 {run -5 of the setup sweep of A (1) has no offset reading}}

set spacer_keys {{spacer setup A 1 1 offset} m1 {spacer setup A 1 1 high} m2 {spacer setup A 1 1 low} m3}

test char-spacer-parse-missing "a spacer log without one reading fails" -body {
    ::asqual::char::parse [case_text ngspice_spacer_missing.out] $spacer_keys
} -returnCodes error -result "measure m3 (spacer setup A 1 1 low) is missing from the log"

test char-spacer-parse-garbled "a spacer log with a garbled reading fails" -body {
    ::asqual::char::parse [case_text ngspice_spacer_garbled.out] $spacer_keys
} -returnCodes error -result "measure m3 gave '8.29O46E-07', not a number"

# The search of a spacer session

test char-spacer-sweeps "the sweeps' ends and the number of runs" -body {
    list [::asqual::char::spacer_sweep setup] [::asqual::char::spacer_sweep hold] [::asqual::char::spacer_runs]
} -result {{safe -20 far 18 direction 1 count 38 step 1 read 1} {safe 10 far -19 direction -1 count 29 step 1 read 0} 8}

# The control block's search in Tcl, over a command that tells whether an offset passes: the
# offsets read, run by run, each with its pass.
proc search_offsets {sweep passes} {
    set search [::asqual::char::spacer_sweep $sweep]
    set count [dict get $search count]
    set readings {}
    lassign {0 0 0 0} lo hi open safe
    for {set run 1} {$run <= [::asqual::char::spacer_runs]} {incr run} {
        set phase [::asqual::char::spacer_phase $search $run]
        switch -- $phase {
            safe { set at 0 }
            far { set at $count }
            bisect {
                set open [expr {$open && $hi - $lo > 1}]
                set at [expr {$open ? ($lo + $hi) / 2 : 0}]
            }
        }
        set offset [expr {[dict get $search safe] + [dict get $search direction] * [dict get $search step] * $at}]
        set pass [{*}$passes $offset]
        lappend readings $offset $pass
        switch -- $phase {
            safe {
                set safe $pass
                if {![dict get $search read]} {
                    lassign [list 0 $count $safe] lo hi open
                }
            }
            far { lassign [list 0 $count [expr {$safe && !$pass}]] lo hi open }
            bisect {
                if {$open} {
                    if {$pass} { set lo $at } else { set hi $at }
                }
            }
        }
    }
    return $readings
}

# Passes of a setup sweep up to a boundary, or of a hold sweep from one.
proc up_to {boundary offset} { expr {$offset <= $boundary} }
proc down_to {boundary offset} { expr {$offset >= $boundary} }

# The limit of a sweep from the search, and from every offset in steps of 1 ns; the hold sweep
# ends at PC's minimum in both.
proc searched {sweep passes} {
    set raw [spacer_raw $sweep [list A [search_offsets $sweep $passes]]]
    ::asqual::char::limit $sweep [dict get [::asqual::char::spacer_passes $raw 1.8] [list $sweep A 1]]
}

proc swept {sweep passes} {
    set search [::asqual::char::spacer_sweep $sweep]
    set readings {}
    for {set position 0} {$position < [dict get $search count]} {incr position} {
        set offset [expr {[dict get $search safe] + [dict get $search direction] * $position}]
        lappend readings $offset [{*}$passes $offset]
    }
    if {[dict get $search read]} {
        set offset [dict get $search far]
        lappend readings $offset [{*}$passes $offset]
    } else {
        lappend readings [dict get $search far] 0
    }
    ::asqual::char::limit $sweep $readings
}

test char-search-ends "a boundary just past each end of either sweep" -body {
    list [searched setup {up_to -20}] [searched setup {up_to 17}] [searched setup {up_to 18}] \
        [searched hold {down_to 10}] [searched hold {down_to -18}]
} -result {-20 17 none 10 -18}

test char-search-safe-end "a sweep that fails at its safe end fails" -body {
    list [catch {searched setup {up_to -21}} found] $found [catch {searched hold {down_to 11}} found] $found
} -result {1 {the setup sweep fails at its safe end, -20 ns} 1 {the hold sweep fails at its safe end, 10 ns}}

test char-search-order "the search reads the safe end, then the far end, then bisects" -body {
    list [search_offsets setup {up_to 4}] [search_offsets hold {down_to 5}]
} -result {{-20 1 18 0 -1 1 8 0 3 1 5 0 4 1 -20 1} {10 1 -4 0 3 0 7 1 5 1 4 0 10 1 10 1}}

test char-search-every-boundary "on every monotonic boundary the search finds what the 1 ns sweep finds" -body {
    set differ {}
    foreach {sweep shape from to} {setup up_to -22 19 hold down_to -20 12} {
        for {set boundary $from} {$boundary <= $to} {incr boundary} {
            set passes [list $shape $boundary]
            catch {searched $sweep $passes} by_search
            catch {swept $sweep $passes} by_sweep
            if {$by_search ne $by_sweep} {
                lappend differ $sweep $boundary $by_search $by_sweep
            }
        }
    }
    set differ
} -result {}

# A failure window between two passing runs, as every hold sweep shows beyond PC's minimum.
proc fails_between {low high offset} { expr {$offset < $low || $offset > $high} }

test char-search-window "a narrow failure window that the bisection steps over is missed, where the 1 ns sweep finds it" -body {
    list [searched setup {fails_between 5 5}] [swept setup {fails_between 5 5}]
} -result {none 4}

test char-search-hold-window "a hold sweep that passes again beyond PC's minimum gives the limit of the 1 ns sweep from -34 ns" -body {
    set found {}
    foreach {low high} {-21 -17 -19 -19 -22 -15} {
        set readings {}
        for {set offset -34} {$offset <= 10} {incr offset} {
            lappend readings $offset [fails_between $low $high $offset]
        }
        lappend found [searched hold [list fails_between $low $high]] [::asqual::char::limit hold $readings]
    }
    set found
} -result {-16 -16 -18 -18 -14 -14}

# One short real run: the stand-in samples its inputs as PC rises through a fixed level, so that
# ngspice's search can be checked against the Tcl model above. It uses no device of the kit, so
# the kit's models are left out to keep the run short.
test char-spacer-sampler "a spacer session on the stand-in finds its limits by the model's search" -setup {
    set folder [makeDirectory spacer_sampler]
} -body {
    lassign [::asqual::char::spacer_deck sampler A equal tt [file join $root tests cases spacer_sampler.spice]] text keys
    regsub -line {^\.lib .*$} $text {* the stand-in uses no models of the kit} text
    set values [::asqual::char::run $folder spacer [list $text $keys]]
    set read {}
    foreach sweep {setup hold} {
        set offsets {}
        for {set run 1} {$run <= [::asqual::char::spacer_runs]} {incr run} {
            lappend offsets [format %g [dict get $values [list spacer $sweep A 1 $run offset]]]
        }
        set model {}
        foreach {offset pass} [search_offsets $sweep [list [expr {$sweep eq "setup" ? "up_to" : "down_to"}] [expr {$sweep eq "setup" ? 4 : 5}]]] {
            lappend model $offset
        }
        lappend read [expr {$offsets eq $model ? "as the model" : "$offsets against $model"}]
    }
    list [regexp -all -line {^tran } $text] $read [::asqual::char::constraints $values 1.8]
} -cleanup {
    removeDirectory spacer_sampler
} -result {8 {{as the model} {as the model}} {setup {A -4e-9} hold {A 5e-9}}}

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
