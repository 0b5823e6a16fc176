package require tcltest 2
namespace import ::tcltest::*
package require asqual

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char corners.tcl]
source [file join $root char char.tcl]
source [file join $root bench bench.tcl]
source [file join $root char interface.tcl]

# Raw values of a sweep: each offset's gates as n (new), o (old) or p (partial), buffer first,
# in the direction and at the transition given; a rail pair at full swing, or both rails at half
# the supply.
proc sweep_values {direction pattern {transition 1}} {
    set values {}
    foreach {offset pair} $pattern {
        foreach name {buffer gate} code [split $pair ""] {
            if {$code eq "p"} {
                lassign {0.9 0.9} true complement
            } else {
                set high [expr {$code eq "n" ? $direction eq "rise" : $direction ne "rise"}]
                lassign [expr {$high ? {1.8 0.0} : {0.0 1.8}}] true complement
            }
            dict set values [list window $direction $transition $offset $name] $true
            dict set values [list window $direction $transition $offset ${name}_n] $complement
        }
    }
    return $values
}

proc both {rise fall} {
    dict merge [sweep_values rise $rise] [sweep_values fall $fall]
}

test interface-value-limits "a rail just at 0.9 of the supply is full swing, just under it is partial" -body {
    list [::asqual::char::window_value rise 1.62 0.18 1.8] [::asqual::char::window_value rise 1.619 0.0 1.8] \
        [::asqual::char::window_value fall 1.62 0.0 1.8] [::asqual::char::window_value fall 0.181 1.7 1.8]
} -result {new partial old partial}

test interface-edges "the window runs from the last offset both gates take new to the first they both keep old" -body {
    ::asqual::char::window_limits [::asqual::char::window_readings \
        [both {-6 nn -5 nn -4.5 pp -2 pp -1.5 oo 0 oo} {-6 nn -5.5 nn -4.5 pp -1 oo 0 oo}] 1.8]
} -result {rise {setup -5 hold -1.5} fall {setup -5.5 hold -1}}

test interface-just-outside "a change just outside the window keeps the old value, one just inside does not" -body {
    set readings [::asqual::char::window_readings [both {-2 nn -1.5 pp -1 oo} {-2 nn -1.5 oo -1 oo}] 1.8]
    list [::asqual::char::window_edges [dict get $readings rise 1]] [::asqual::char::window_edges [dict get $readings fall 1]]
} -result {{setup -2 hold -1} {setup -2 hold -1.5}}

test interface-disagree-buffer "the buffer taking the new value and the and2 the old one is inside the window" -body {
    ::asqual::char::window_limits [::asqual::char::window_readings \
        [both {-5 nn -4.5 no -4 oo} {-5 nn -4 oo}] 1.8]
} -result {rise {setup -5 hold -4} fall {setup -5 hold -4}}

test interface-disagree-gate "the and2 taking the new value and the buffer the old one is inside the window" -body {
    ::asqual::char::window_limits [::asqual::char::window_readings \
        [both {-5 nn -4 oo} {-5 nn -4.5 on -4 oo}] 1.8]
} -result {rise {setup -5 hold -4} fall {setup -5 hold -4}}

test interface-worst-order "each direction takes the earliest setup and the latest hold of its transitions, in either order" -body {
    set wide {-6 nn -5 pp -2 oo}
    set late {-6 nn -4 nn -3 pp -1 oo}
    set first [::asqual::char::window_limits [::asqual::char::window_readings [dict merge \
        [sweep_values rise $wide 0.05] [sweep_values rise $late 1] [sweep_values fall $wide 0.05] [sweep_values fall $wide 1]] 1.8]]
    set second [::asqual::char::window_limits [::asqual::char::window_readings [dict merge \
        [sweep_values rise $late 0.05] [sweep_values rise $wide 1] [sweep_values fall $wide 0.05] [sweep_values fall $wide 1]] 1.8]]
    list $first $second
} -result {{rise {setup -6 hold -1} fall {setup -6 hold -2}} {rise {setup -6 hold -1} fall {setup -6 hold -2}}}

test interface-worst-setup-order "the earliest setup of the transitions is taken, in either order" -body {
    set early {-6 nn -5 pp -1 oo}
    set late {-6 nn -4 nn -3 pp -1 oo}
    lmap pair [list [list $early $late] [list $late $early]] {
        lassign $pair sharp slow
        dict get [::asqual::char::window_limits [::asqual::char::window_readings [dict merge \
            [sweep_values rise $sharp 0.05] [sweep_values rise $slow 1] [sweep_values fall $sharp 0.05] [sweep_values fall $slow 1]] 1.8]] rise setup
    }
} -result {-6 -6}

test interface-late-new "a new value after an old one is still inside the window" -body {
    ::asqual::char::window_limits [::asqual::char::window_readings \
        [both {-6 nn -5 oo -4 nn -3 oo} {-6 nn -3 oo}] 1.8]
} -result {rise {setup -6 hold -3} fall {setup -6 hold -3}}

test interface-constraints "setup counts from PC's rise, a half period before its fall, and hold from its fall, each of D's edges its own" -body {
    set constraints [::asqual::char::window_constraints [both {-6 nn -5 pp -1 oo} {-4 nn -2 oo}] 1.8]
    lmap key {{setup rise} {setup fall} {hold rise} {hold fall}} {format %.3f [expr {[dict get $constraints {*}$key] * 1e9}]}
} -result {-30.873 -32.873 -1.000 -2.000}

test interface-no-new "a sweep whose first offset is not new for both gates fails" -body {
    ::asqual::char::window_limits [::asqual::char::window_readings [both {-6 no -1 oo} {-6 nn -1 oo}] 1.8]
} -returnCodes error -result "the sweep starts at -6 ns, where the gates do not both take the new value"

test interface-no-old "a sweep whose last offset does not keep the old value fails" -body {
    ::asqual::char::window_limits [::asqual::char::window_readings [both {-6 nn -1 oo} {-6 nn -1 pp}] 1.8]
} -returnCodes error -result "the sweep ends at -1 ns, where the gates do not both keep the old value"

test interface-missing "an offset with a rail missing fails with its place" -body {
    set values [both {-6 nn -1 oo} {-6 nn -1 oo}]
    dict unset values {window fall 1 -1 gate_n}
    ::asqual::char::window_readings $values 1.8
} -returnCodes error -result "the fall sweep at 1 ns has no gate_n reading at -1 ns"

test interface-missing-direction "readings without one direction fail" -body {
    ::asqual::char::window_readings [sweep_values rise {-6 nn -1 oo}] 1.8
} -returnCodes error -result "no fall sweep in the readings"

test interface-missing-transition "a direction swept at a transition that the other lacks fails" -body {
    ::asqual::char::window_readings [dict merge [both {-6 nn -1 oo} {-6 nn -1 oo}] [sweep_values rise {-6 nn -1 oo} 0.05]] 1.8
} -returnCodes error -result "the rise and fall sweeps are at different transitions"

test interface-garbled-value "a reading that is no number fails" -body {
    set values [both {-6 nn -1 oo} {-6 nn -1 oo}]
    dict set values {window rise 1 -6 buffer} nan
    ::asqual::char::window_readings $values 1.8
} -returnCodes error -result "the window reading {window rise 1 -6 buffer} is 'nan', not a number"

test interface-garbled-key "a reading of another shape fails" -body {
    set values [both {-6 nn -1 oo} {-6 nn -1 oo}]
    dict set values {window rise 1 late buffer} 1.8
    ::asqual::char::window_readings $values 1.8
} -returnCodes error -result "the window reading {window rise 1 late buffer} is not {window rise|fall TRANSITION OFFSET buffer|buffer_n|gate|gate_n}"

test interface-garbled-transition "a reading at a transition of no time fails" -body {
    ::asqual::char::window_readings [dict merge [both {-6 nn -1 oo} {-6 nn -1 oo}] [sweep_values fall {-6 nn} 0]] 1.8
} -returnCodes error -result "the window reading {window fall 0 -6 buffer} is not {window rise|fall TRANSITION OFFSET buffer|buffer_n|gate|gate_n}"

test interface-offsets "offsets run from the first to the last in whole steps, written alike" -body {
    list [::asqual::char::window_offsets -2 0 0.5] [::asqual::char::window_offsets -24 -20 2]
} -result {{-2 -1.5 -1 -0.5 0} {-24 -22 -20}}

# A 10 to 90 % transition of 0.3 ns is a 0.375 ns ramp, which reaches the 50 % threshold halfway.
test interface-ramp "a ramp runs its transition over the slew thresholds' 80 % and meets the input threshold halfway" -body {
    list [::asqual::char::window_ramp rise 0.3] [::asqual::char::window_ramp fall 1]
} -result {{0.375 0.1875} {1.25 0.625}}

# PC1 falls through half its swing at 1.75 periods, 129.056 ns. A rising D at -2 ns and 1 ns
# crosses 0.9 V at 127.056 ns, its 1.25 ns ramp starting 0.625 ns sooner; a falling D at 3 ns and
# 0.05 ns crosses at 132.056 ns, its 0.0625 ns ramp starting 0.03125 ns sooner.
test interface-deck-edge "a slot's D crosses half the supply at its offset from PC1's falling 50 % point" -body {
    set extracted [file join $::root build extracted]
    set deck [::asqual::char::window_deck asqual__s2e_1 tt \
        [lmap cell {asqual__s2e_1 asqual__buf_1 asqual__and2_1} {file join $extracted $cell.spice}] {rise {1 {-2}} fall {0.05 {3}}}]
    set points {}
    foreach slot {r1 f1} {
        regexp -line "^Vd$slot d$slot 0 PWL\\((.*)\\)\$" [lindex $deck 0] -> pwl
        lappend points [lmap value [lrange $pwl 6 end] {format %.4f [string trimright $value n]}]
    }
    set points
} -result {{126.4310 0.0000 127.6810 1.8000} {132.0248 1.8000 132.0873 0.0000}}

# VPWR of the s2e bench against C V^2: over the four cycles of its sequence the inverter's output
# rises once and falls once, and each rise and fall together take C V^2 from VPWR, C being all
# of the node's capacitance. C is the buffer's A_N pin in the committed Liberty file (the gates of
# E2 and E4 and the buffer's own wiring of them) and the wiring that the s2e cell draws beyond the
# buffer's, from the capacitors of the two extracted netlists; the inverter's drains and its
# short-circuit current are left out, so the bench comes out somewhat higher.
test interface-vpwr-hand "the s2e bench's VPWR energy lies within 0.7 to 1.45 of the hand figure C V^2 / 4" -setup {
    set folder [file join [temporaryDirectory] s2e_vpwr]
    source [file join $::root block spice.tcl]
} -body {
    set extracted [file join $::root build extracted]
    set text [exec tclsh [file join $::root bench run.tcl] study asqual__s2e_1 tt $folder \
        [file join $extracted asqual__s2e_1.spice] [file join $extracted asqual__buf_1.spice]]
    regexp -line {^vpwr_fj = (\S+)$} $text -> bench
    set liberty [::asqual::verilog::read_liberty [file join $::root lib asqual__tt_027C_1v80.lib]]
    set pin [lindex [::asqual::verilog::child [::asqual::verilog::child $liberty cell asqual__buf_1] pin A_N] 2]
    set gates [expr {[dict get $pin capacitance] * 1e-12}]
    set own [::asqual::spice::net_capacitances [::asqual::spice::read_file [file join $extracted asqual__s2e_1.spice]] s2e]
    set buffer [::asqual::spice::net_capacitances [::asqual::spice::read_file [file join $extracted asqual__buf_1.spice]] buf]
    set wiring [expr {[dict get $own d_n] - [dict get $buffer a_n]}]
    set hand [expr {($gates + $wiring) * 1.8 ** 2 / 4 * 1e15}]
    set ratio [expr {$bench / $hand}]
    list [expr {$ratio >= 0.7 && $ratio <= 1.45}] [format "bench %.3f fJ, hand %.3f fJ" $bench $hand]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 *}

# The shipped window of D. The window session's arrangement, written here apart from the
# session: D from an ideal source with a linear edge that crosses the library's input threshold
# at the shipped constraint of its direction, as OpenSTA places it.
source [file join $root asqual datasheet.tcl]
proc corner_liberty {corner} {
    ::asqual::verilog::read_liberty [::asqual::datasheet::liberty_path [file join $::root lib] $corner]
}

# D's constraint of one check (setup or hold) and direction (ns), and the fraction of the swing
# at which the library times it.
proc shipped {liberty check direction} {
    set type [dict get {setup setup_rising hold hold_falling} $check]
    set group [::asqual::verilog::timing [::asqual::verilog::child $liberty cell asqual__s2e_1] D PC $type]
    set value [::asqual::verilog::table_value $group ${direction}_constraint 0 0]
    return [list $value [expr {[dict get [lindex $liberty 2] input_threshold_pct_$direction] / 100.0}]]
}

# What the buffer and the and2 on PC2 show at its peak, for D of one direction crossing the
# threshold at the shipped setup (before PC1's rising 50 % point) or hold (after its falling one),
# with each ramp (ns, end to end) and the crossing moved by shift ns: {RAMP {BUFFER GATE} ...}.
proc at_shipped {corner check direction ramps folder {shift 0}} {
    set vdd [dict get [::asqual::char::corner $corner] vdd]
    lassign [shipped [corner_liberty $corner] $check $direction] constraint threshold
    set period [::asqual::bench::period_ns]
    set fall [expr {1.75 * $period}]
    set crossing [expr {($check eq "hold" ? $fall + $constraint : 1.25 * $period - $constraint) + $shift}]
    set extracted [file join $::root build extracted]
    set netlists [lmap cell {asqual__s2e_1 asqual__buf_1 asqual__and2_1} {file join $extracted $cell.spice}]
    set lines [concat [list "* the shipped $check of D"] [::asqual::char::models $corner] \
        [lmap netlist $netlists {format ".include %s" $netlist}] \
        [list "Vvpwr vpwr 0 {vdd}" "Vhi hi 0 {vdd}" [::asqual::bench::clock_source 1] [::asqual::bench::clock_source 2]]]
    set supplies {VGND 0 VNB 0 VPWR vpwr VPB vpwr}
    set old [expr {$direction eq "rise" ? 0 : $vdd}]
    set new [expr {$vdd - $old}]
    set reached [expr {$direction eq "rise" ? $threshold : 1 - $threshold}]
    set measures {}
    set index 0
    foreach ramp $ramps {
        set slot [incr index]
        set start [expr {$crossing - $reached * $ramp}]
        lappend lines "Vd$slot d$slot 0 PWL(0 $new [format %.9gn [expr {$period - 1}]] $new [format %.9gn $period] $old\
                [format %.9gn $start] $old [format %.9gn [expr {$start + $ramp}]] $new)" \
            [::asqual::char::instance s$slot asqual__s2e_1 [::asqual::char::ports_in $netlists asqual__s2e_1] \
                [dict merge $supplies [list D d$slot PC pc1 Y s$slot Y_N sn$slot]]] \
            [::asqual::char::instance b$slot asqual__buf_1 [::asqual::char::ports_in $netlists asqual__buf_1] \
                [dict merge $supplies [list A s$slot A_N sn$slot PC pc2 Y b$slot Y_N bn$slot]]] \
            [::asqual::char::instance a$slot asqual__and2_1 [::asqual::char::ports_in $netlists asqual__and2_1] \
                [dict merge $supplies [list A s$slot A_N sn$slot B hi B_N 0 PC pc2 Y a$slot Y_N an$slot]]]
        foreach node [list b$slot bn$slot a$slot an$slot] {
            lappend measures $node "meas tran @ FIND v($node) AT=[format %.6gn $fall]"
        }
    }
    set values [::asqual::char::run $folder shipped [::asqual::char::assemble $lines [list [list {} [expr {$fall + 1}] $measures]] 0.2]]
    set seen {}
    set index 0
    foreach ramp $ramps {
        incr index
        lappend seen $ramp [list \
            [::asqual::char::window_value $direction [dict get $values b$index] [dict get $values bn$index] $vdd] \
            [::asqual::char::window_value $direction [dict get $values a$index] [dict get $values an$index] $vdd]]
    }
    return $seen
}

# The hold with the sharpest ramps and the setup with the slowest, 7.5 ns being the window
# session's slowest (6 ns from 10 to 90 %).
foreach corner {ss_hot ff_cold} {
    foreach direction {rise fall} {
        test interface-shipped-hold-$corner-$direction "at $corner, D ${direction}ing at the shipped hold with a 1 ns or a 0.1 ns ramp leaves both next-phase gates with the old value" -body {
            at_shipped $corner hold $direction {1 0.1} [file join [temporaryDirectory] hold_${corner}_$direction]
        } -cleanup {
            file delete -force [file join [temporaryDirectory] hold_${corner}_$direction]
        } -result {1 {old old} 0.1 {old old}}
        test interface-shipped-setup-$corner-$direction "at $corner, D ${direction}ing at the shipped setup with a 1 ns or a 7.5 ns ramp gives both next-phase gates the new value" -body {
            at_shipped $corner setup $direction {1 7.5} [file join [temporaryDirectory] setup_${corner}_$direction]
        } -cleanup {
            file delete -force [file join [temporaryDirectory] setup_${corner}_$direction]
        } -result {1 {new new} 7.5 {new new}}
    }
}

# Half a fine step past each shipped edge at ff_cold, with the ramp that binds it there, at
# least one gate goes the other way: the window is no wider than its step.
foreach direction {rise fall} {
    test interface-shipped-hold-early-$direction "at ff_cold, D ${direction}ing 0.5 ns before the shipped hold with a 0.0625 ns ramp reaches a next-phase gate" -body {
        set seen [at_shipped ff_cold hold $direction {0.0625} [file join [temporaryDirectory] hold_early_$direction] -0.5]
        expr {[dict get $seen 0.0625] ne {old old}}
    } -cleanup {
        file delete -force [file join [temporaryDirectory] hold_early_$direction]
    } -result 1
    test interface-shipped-setup-late-$direction "at ff_cold, D ${direction}ing 0.5 ns after the shipped setup with a 7.5 ns ramp fails to reach a next-phase gate" -body {
        set seen [at_shipped ff_cold setup $direction {7.5} [file join [temporaryDirectory] setup_late_$direction] 0.5]
        expr {[dict get $seen 7.5] ne {new new}}
    } -cleanup {
        file delete -force [file join [temporaryDirectory] setup_late_$direction]
    } -result 1
}

test interface-shipped-edges "every shipped Liberty file constrains D rising and falling in its setup and in its hold" -body {
    set missing {}
    foreach corner [dict keys $::asqual::char::corners] {
        set cell [::asqual::verilog::child [corner_liberty $corner] cell asqual__s2e_1]
        foreach type {setup_rising hold_falling} {
            foreach constraint {rise_constraint fall_constraint} {
                if {[catch {::asqual::verilog::child [::asqual::verilog::timing $cell D PC $type] $constraint}]} {
                    lappend missing "$corner $type $constraint"
                }
            }
        }
    }
    set missing
} -result {}

cleanupTests
