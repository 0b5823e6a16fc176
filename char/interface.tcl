# The input window of an s2e cell. The cell on PC1 drives a buffer and an and2 (B held at 1) on
# PC2, the two next-phase gates of the design review's trial. In the first period its input
# carries the new value, which leaves charge that favours the wrong answer; in the second it
# carries the old value and changes to the new one, its edge crossing the library's input
# threshold at an offset from PC1's falling 50 % point. Both gates are read at PC2's peak, which
# is that point. D's edge is a linear ramp of each transition (ns, between the library's slew
# thresholds): the sharpest needs the most hold and the slowest the most setup, and the window
# is the worst of them. Every offset is a slot of its own in a transient: a coarse sweep first,
# then a fine one between the last coarse offset that gives the new value and the first that
# keeps the old one.

namespace eval ::asqual::char {
    variable window [dict create first_ns -24 last_ns 4 coarse_ns 2 fine_ns 0.5 transitions_ns {0.05 0.3 1 6} \
        max_step_ns 0.2 buffer asqual__buf_1 gate asqual__and2_1]
}

# Offsets from first to last ns in steps, both ends included.
proc ::asqual::char::window_offsets {first last step} {
    set offsets {}
    set count [expr {round(($last - $first) / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend offsets [format %g [expr {$first + $index * $step}]]
    }
    return $offsets
}

# D's ramp of a direction and transition (ns): {ramp lead}, ramp its time from end to end and
# lead the time from its start to the input threshold, from the Liberty file's thresholds.
proc ::asqual::char::window_ramp {direction transition} {
    set thresholds $::asqual::liberty::thresholds
    set lower [dict get $thresholds slew_lower_threshold_pct_$direction]
    set upper [dict get $thresholds slew_upper_threshold_pct_$direction]
    set threshold [dict get $thresholds input_threshold_pct_$direction]
    set ramp [expr {$transition * 100.0 / ($upper - $lower)}]
    set reached [expr {$direction eq "rise" ? $threshold : 100 - $threshold}]
    return [list $ramp [expr {$ramp * $reached / 100.0}]]
}

# The deck of a sweep over offsets (ns, by direction and transition: {rise {TRANSITION {OFFSET
# ...} ...} fall {...}}); netlists names the extracted netlists of the cell, the buffer and the
# and2.
proc ::asqual::char::window_deck {cell corner netlists offsets} {
    variable window
    set vdd [dict get [corner $corner] vdd]
    set period [::asqual::bench::period_ns]
    set buffer [dict get $window buffer]
    set gate [dict get $window gate]
    set ports {}
    foreach name [list $cell $buffer $gate] {
        dict set ports $name [ports_in $netlists $name]
    }
    # PC1 falls through half its swing, and PC2 peaks, three quarters into each period.
    set middle [expr {1.75 * $period}]
    set supplies {VGND 0 VNB 0 VPWR vpwr VPB vpwr}

    set lines [concat [list "* $cell at $corner: the input window against a buffer and an and2 on the next phase"] \
        [models $corner] [lmap netlist $netlists {format ".include %s" [file normalize $netlist]}] \
        [list "Vvpwr vpwr 0 {vdd}" "Vhi hi 0 {vdd}" [::asqual::bench::clock_source 1] [::asqual::bench::clock_source 2]]]
    set measures {}
    foreach direction {rise fall} {
        set old [expr {$direction eq "rise" ? 0 : $vdd}]
        set new [expr {$vdd - $old}]
        set index 0
        dict for {transition list} [dict get $offsets $direction] {
            lassign [window_ramp $direction $transition] ramp lead
            foreach offset $list {
                set slot [string index $direction 0][incr index]
                set start [expr {$middle + $offset - $lead}]
                lappend lines "Vd$slot d$slot 0 PWL(0 $new [format %.9gn [expr {$period - $ramp}]] $new [format %.9gn $period] $old\
                        [format %.9gn $start] $old [format %.9gn [expr {$start + $ramp}]] $new)" \
                    [instance s$slot $cell [dict get $ports $cell] [dict merge $supplies [list D d$slot PC pc1 Y s$slot Y_N sn$slot]]] \
                    [instance b$slot $buffer [dict get $ports $buffer] [dict merge $supplies \
                        [list A s$slot A_N sn$slot PC pc2 Y b$slot Y_N bn$slot]]] \
                    [instance a$slot $gate [dict get $ports $gate] [dict merge $supplies \
                        [list A s$slot A_N sn$slot B hi B_N 0 PC pc2 Y a$slot Y_N an$slot]]]
                foreach {name node} [list buffer b$slot buffer_n bn$slot gate a$slot gate_n an$slot] {
                    lappend measures [list window $direction $transition $offset $name] \
                        "meas tran @ FIND v($node) AT=[format %.6gn $middle]"
                }
            }
        }
    }
    return [assemble $lines [list [list {} [expr {$middle + 1}] $measures]] [dict get $window max_step_ns]]
}

# What one next-phase gate shows: old or new with its high rail at 0.9 vdd or more and its low
# rail at 0.1 vdd or less, else partial.
proc ::asqual::char::window_value {direction true complement vdd} {
    foreach {value level} [list new [expr {$direction eq "rise"}] old [expr {$direction ne "rise"}]] {
        set high [expr {$level ? $true : $complement}]
        set low [expr {$level ? $complement : $true}]
        if {$high >= 0.9 * $vdd && $low <= 0.1 * $vdd} {
            return $value
        }
    }
    return partial
}

# Readings by direction, transition and offset: {DIRECTION {TRANSITION {OFFSET {buffer VALUE gate
# VALUE}}} ...}. Every offset read needs all four rails, as numbers.
proc ::asqual::char::window_readings {values vdd} {
    set rails {}
    dict for {key value} $values {
        if {[lindex $key 0] ne "window"} {
            continue
        }
        lassign $key - direction transition offset name
        if {[llength $key] != 5 || $direction ni {rise fall} || ![string is double -strict $transition]
                || $transition <= 0 || ![string is double -strict $offset] || $name ni {buffer buffer_n gate gate_n}} {
            error "the window reading {$key} is not {window rise|fall TRANSITION OFFSET buffer|buffer_n|gate|gate_n}"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "the window reading {$key} is '$value', not a number"
        }
        dict set rails $direction $transition $offset $name $value
    }
    set readings {}
    foreach direction {rise fall} {
        if {![dict exists $rails $direction]} {
            error "no $direction sweep in the readings"
        }
        dict for {transition sweep} [dict get $rails $direction] {
            dict for {offset found} $sweep {
                foreach name {buffer buffer_n gate gate_n} {
                    if {![dict exists $found $name]} {
                        error "the $direction sweep at $transition ns has no $name reading at $offset ns"
                    }
                }
                dict set readings $direction $transition $offset [dict create \
                    buffer [window_value $direction [dict get $found buffer] [dict get $found buffer_n] $vdd] \
                    gate [window_value $direction [dict get $found gate] [dict get $found gate_n] $vdd]]
            }
        }
    }
    if {[lsort -real [dict keys [dict get $readings rise]]] ne [lsort -real [dict keys [dict get $readings fall]]]} {
        error "the rise and fall sweeps are at different transitions"
    }
    return $readings
}

# The window of one sweep's readings (a direction at a transition), as {setup OFFSET hold
# OFFSET}: setup the latest change up to which both gates take the new value, hold the earliest
# from which both keep the old one, both from PC1's falling 50 % point. A sweep whose first offset is not new for both gates, or
# whose last is not old for both, does not hold the window and fails.
proc ::asqual::char::window_edges {readings} {
    set offsets [lsort -real [dict keys $readings]]
    set both {}
    foreach offset $offsets {
        set buffer [dict get $readings $offset buffer]
        set gate [dict get $readings $offset gate]
        lappend both [expr {$buffer eq $gate ? $buffer : "split"}]
    }
    if {[lindex $both 0] ne "new"} {
        error "the sweep starts at [lindex $offsets 0] ns, where the gates do not both take the new value"
    }
    if {[lindex $both end] ne "old"} {
        error "the sweep ends at [lindex $offsets end] ns, where the gates do not both keep the old value"
    }
    set setup [lindex $offsets 0]
    foreach offset $offsets value $both {
        if {$value ne "new"} {
            break
        }
        set setup $offset
    }
    set hold [lindex $offsets end]
    foreach offset [lreverse $offsets] value [lreverse $both] {
        if {$value ne "old"} {
            break
        }
        set hold $offset
    }
    return [dict create setup $setup hold $hold]
}

# The window of each direction over its transitions, as {rise {setup OFFSET hold OFFSET} fall
# {...}}: the earliest setup edge and the latest hold edge of any transition.
proc ::asqual::char::window_limits {readings} {
    set limits {}
    foreach direction {rise fall} {
        if {![dict exists $readings $direction]} {
            error "no $direction sweep in the readings"
        }
        set setup inf
        set hold -inf
        dict for {transition sweep} [dict get $readings $direction] {
            set edges [window_edges $sweep]
            set setup [expr {min($setup, [dict get $edges setup])}]
            set hold [expr {max($hold, [dict get $edges hold])}]
        }
        dict set limits $direction [dict create setup $setup hold $hold]
    }
    return $limits
}

# Liberty's constraints of the input in seconds, by D's direction: {setup {rise S fall S} hold
# {rise H fall H}}, setup against PC's rising 50 % point (negative where the input may arrive
# after it), hold against its falling 50 % point.
proc ::asqual::char::window_constraints {values vdd} {
    set limits [window_limits [window_readings $values $vdd]]
    set half [expr {[::asqual::bench::period_ns] / 2}]
    set constraints {}
    foreach direction {rise fall} {
        dict set constraints setup $direction [expr {-($half + [dict get $limits $direction setup]) / 1e9}]
        dict set constraints hold $direction [expr {[dict get $limits $direction hold] / 1e9}]
    }
    return $constraints
}

# The session: the coarse sweep, then the fine one between its edges. Returns the values of both.
proc ::asqual::char::window_run {cell corner netlists folder} {
    variable window
    set vdd [dict get [corner $corner] vdd]
    set coarse [window_offsets [dict get $window first_ns] [dict get $window last_ns] [dict get $window coarse_ns]]
    set sweeps {}
    foreach direction {rise fall} {
        foreach transition [dict get $window transitions_ns] {
            dict set sweeps $direction $transition $coarse
        }
    }
    set values [run [file join $folder coarse] window [window_deck $cell $corner $netlists $sweeps]]
    set readings [window_readings $values $vdd]
    set fine {}
    set count 0
    foreach direction {rise fall} {
        dict for {transition sweep} [dict get $readings $direction] {
            set edges [window_edges $sweep]
            set offsets {}
            foreach offset [window_offsets [dict get $edges setup] [dict get $edges hold] [dict get $window fine_ns]] {
                if {![dict exists $sweep $offset]} {
                    lappend offsets $offset
                }
            }
            dict set fine $direction $transition $offsets
            incr count [llength $offsets]
        }
    }
    if {$count} {
        set values [dict merge $values [run [file join $folder fine] window [window_deck $cell $corner $netlists $fine]]]
    }
    return $values
}
