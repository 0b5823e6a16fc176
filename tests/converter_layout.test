package require tcltest 2
namespace import ::tcltest::*
package require asqual

set root [file normalize [file join [file dirname [info script]] ..]]

proc converter_row {} {
    return [::asqual::table::find [::asqual::table::read [file join $::root cells.tcl]] asqual__e2s_1]
}

# The search takes seconds, so the tests share its placements.
set converter_devices [::asqual::cells::devices [converter_row]]
set converter_signals {A A_N X X_N}
set converter_latch [::asqual::layout::latch_nets $converter_devices $converter_signals]
set converter_placements [::asqual::layout::beam_placements $converter_devices \
    [concat $converter_signals $converter_latch]]
set converter_first [lindex $converter_placements 0]

# A converter placement from its columns left to right, each named by its devices joined by / and
# marked ' where it is turned.
proc converter_placement {words} {
    foreach device $::converter_devices {
        dict set found [dict get $device name] $device
    }
    set columns {}
    foreach word $words {
        set n {}
        set p {}
        foreach name [split [string trimright $word '] /] {
            set device [dict get $found $name]
            set entry [list $name [dict get $device drain] [dict get $device source]]
            if {[dict get $device model] eq "pfet_01v8"} {
                set p $entry
            } else {
                set n $entry
            }
            set gate [dict get $device gate]
            set length [::asqual::layout::gate_length $device]
        }
        set column [list $gate $n $p $length]
        lappend columns [expr {[string match *' $word] ? [::asqual::layout::flip_column $column] : $column}]
    }
    return [::asqual::layout::static_layout $columns]
}

# Clearance in nm from each diffusion contact in a gate's rows to its poly, least first.
proc contact_clearances {placement column} {
    set centre [dict get $placement centres $column]
    set half [expr {[dict get $placement lengths $column] / 2}]
    set cut [expr {[::asqual::layout::rule licon] / 2}]
    set found {}
    foreach row {n p} device [dict get $placement devices $column] {
        if {![llength $device]} {
            continue
        }
        dict for {contact net} [dict get $placement rows $row contacts] {
            lappend found [expr {abs([::asqual::layout::x $contact] - $centre) - $half - $cut}]
        }
    }
    return [lsort -integer $found]
}

proc column_of {placement name} {
    dict for {column pair} [dict get $placement devices] {
        foreach device $pair {
            if {[lindex $device 0] eq $name} {
                return $column
            }
        }
    }
    error "$name is not placed"
}

# Placement

test converter-width "the converter's narrowest placement is 21 sites wide" -body {
    dict get $converter_first width
} -result 21

test converter-latch-nets "the converter's latch nodes are its inner nets that gate a device" -body {
    set converter_latch
} -result {Q Q_N}

test converter-least-span "of the narrowest placements the first spans its pins and latch nodes least" -body {
    set spans {}
    foreach placement $converter_placements {
        if {[dict get $placement width] == [dict get $converter_first width]} {
            lappend spans [dict get $placement span]
        }
    }
    list [dict get $converter_first span] [tcl::mathfunc::min {*}$spans] [tcl::mathfunc::max {*}$spans]
} -result {68 68 72}

test converter-spans "a gate of 150 nm spans two columns, of 300 nm three and of 4 um eighteen" -body {
    lmap length {150 300 4000} {::asqual::layout::span $length}
} -result {2 3 18}

test converter-devices-once "every device of the converter stands in exactly one column" -body {
    set names {}
    dict for {column pair} [dict get $converter_first devices] {
        foreach device $pair {
            if {[llength $device]} {
                lappend names [lindex $device 0]
            }
        }
    }
    list [lsort $names] [expr {[llength $names] == [llength $converter_devices]}]
} -result {{D1 D2 K1 K2 L1 N1 N2 P1 P2 U1 U2} 1}

test converter-long-gate "the limiter's contacts keep the kit's licon-to-gate spacing from its 4 um poly" -body {
    set column [column_of $converter_first L1]
    list [dict get $converter_first lengths $column] [lrange [contact_clearances $converter_first $column] 0 1]
} -result {4000 {75 75}}

test converter-clearances "no diffusion contact in any gate's rows comes within 55 nm of its poly" -body {
    set close {}
    dict for {column pair} [dict get $converter_first devices] {
        if {[lindex [contact_clearances $converter_first $column] 0] < [::asqual::layout::rule licon_gate]} {
            lappend close $column
        }
    }
    set close
} -result {}

test converter-drawn "the converter is drawn 21 sites wide, with its pins kept to the pin rules" -body {
    expr {[dict get [::asqual::cells::geometry [converter_row]] width] / [::asqual::template::get site_width]}
} -result 21

# Tie-breaks

test converter-rank-span "of two placements of one width the one of less span comes first, either way round" -body {
    set wide {21 70 3 wide}
    set narrow {21 53 5 narrow}
    set longer {23 34 3 longer}
    list [::asqual::layout::rank_placements [list $wide $narrow $longer]] \
        [::asqual::layout::rank_placements [list $longer $narrow $wide]]
} -result {{narrow wide longer} {narrow wide longer}}

test converter-search-span "the search keeps a weighed net's contacts together, whichever order the devices come in" -body {
    # Two nfets in a ring: either way round they make one strip of one width, with Y or W at both
    # ends.
    set devices {}
    foreach {name gate drain source} {M1 A Y W M2 B W Y} {
        lappend devices [dict create name $name model nfet_01v8 network converter gate $gate \
            drain $drain source $source body VNB w 0.42 l 0.15]
    }
    set found {}
    foreach order [list $devices [lreverse $devices]] {
        foreach weighed {Y W} {
            set first [lindex [::asqual::layout::beam_placements $order $weighed] 0]
            set contacts [dict values [dict get $first rows n contacts]]
            lappend found [list [dict get $first width] [llength [lsearch -all -exact $contacts $weighed]] \
                [dict get $first span]]
        }
    }
    set found
} -result {{4 1 0} {4 1 0} {4 1 0} {4 1 0}}

test converter-routed-choice "of placements of one width and span the one routed with least on the latch nodes is drawn, either way round" -body {
    # Both route at 21 sites and span 72; the first puts 64 grid nodes on Q and Q_N, the second 60.
    set sizes [::asqual::layout::sizes $converter_devices each]
    set more [lindex $converter_placements 6]
    set less [lindex $converter_placements 10]
    set drawn {}
    foreach placements [list [list $more $less] [list $less $more] [list $less] [list $more]] {
        lappend drawn [dict remove [::asqual::layout::first_routed $placements $sizes $converter_signals $converter_latch] record]
    }
    lassign $drawn either other alone rival
    list [expr {$either eq $alone}] [expr {$other eq $alone}] [expr {$rival ne $alone}]
} -result {1 1 1}

test converter-facing "nodes two steps apart on one layer or stacked in li1 and met1 face; diagonal ones do not" -body {
    ::asqual::layout::reset 20
    foreach {layer column row net} {li 4 4 A li 6 4 X li 4 6 X_N m1 4 4 X li 6 6 Y} {
        ::asqual::layout::hold $layer $column $row $net
    }
    list [::asqual::layout::facing A {X X_N}] [::asqual::layout::facing A Y] [::asqual::layout::facing {X X_N} A]
} -result {3 0 3}

test converter-unevenness "a rail's facing nodes less the other's measure how unevenly the outputs kick them" -body {
    ::asqual::layout::reset 20
    foreach {layer column row net} {li 4 4 A li 6 4 X li 4 6 X li 10 4 A_N li 10 8 A_N li 12 8 X} {
        ::asqual::layout::hold $layer $column $row $net
    }
    list [::asqual::layout::unevenness {A A_N} X] [::asqual::layout::unevenness {A_N A} X]
} -result {1 1}

test converter-even-choice "of routed placements of one width the one whose rails face the outputs most evenly is drawn, either way round" -body {
    # Both are 21 sites wide and route; the rails of the first face X by 8 and 5 nodes, those of
    # the second by 0 and 8.
    set sizes [::asqual::layout::sizes $converter_devices each]
    set even [lindex $converter_placements 10]
    set uneven [lindex $converter_placements 7]
    set outputs {X X_N}
    set drawn {}
    foreach placements [list [list $even $uneven] [list $uneven $even] [list $even] [list $uneven]] {
        lappend drawn [dict remove [::asqual::layout::first_routed $placements $sizes $converter_signals $converter_latch \
            [list {A A_N} $outputs]] record]
    }
    lassign $drawn either other alone rival
    list [dict get $even width] [dict get $uneven width] \
        [expr {$either eq $alone}] [expr {$other eq $alone}] [expr {$rival ne $alone}]
} -result {21 21 1 1 1}

test converter-input-rails "the converter's input rails are the signals that only gate devices" -body {
    ::asqual::layout::input_rails $converter_devices $converter_signals
} -result {A A_N}

# Refused

test converter-length-grid "a gate length off the 5 nm grid is refused with the device's name" -body {
    ::asqual::layout::converter_cell [::asqual::static::converter {X = A} 0.42 0.42 {0.15 0.3025 4.0}] \
        {A A_N X X_N}
} -returnCodes error -result "K1: 0.3025 um is off the 5 nm grid"

test converter-length-centre "a gate length whose half is off the 5 nm grid is refused" -body {
    ::asqual::layout::sizes [::asqual::static::converter {X = A} 0.42 0.42 {0.15 0.305 4.0}] each
} -returnCodes error -result "K1: gate length 305 nm is not centred on the 5 nm grid"

# Static cells

test converter-static-unchanged "the static buffer's first placement is the one it always had" -body {
    set row [::asqual::table::find [::asqual::table::read [file join $root cells.tcl]] asqual__sbuf_1]
    set placement [lindex [::asqual::layout::static_placements [::asqual::cells::devices $row]] 0]
    list [dict get $placement gates] [dict get $placement rows] [dict get $placement devices] \
        [dict get $placement lengths] [dict get $placement width]
} -result [list {3 A 5 X_B 7 X_B} \
    {n {contacts {2 X_B 4 VGND 6 X 8 VGND} strips {{2 8}}} p {contacts {2 X_B 4 VPWR 6 X 8 VPWR} strips {{2 8}}}} \
    {3 {{N1_1 X_B VGND} {P1_1 X_B VPWR}} 5 {{N2_1 VGND X} {P2_1 VPWR X}} 7 {{N2_2 X VGND} {P2_2 X VPWR}}} \
    {3 150 5 150 7 150} 5]

test converter-static-break "two columns that can't share a contact stand the kit's diffusion spacing apart" -body {
    set placement [::asqual::layout::static_layout {{A {N1 Y VGND} {} 150} {B {N2 Z VGND} {} 150}}]
    list [dict get $placement rows n contacts] [dict get $placement rows n strips] [dict get $placement width]
} -result {{2 Y 4 VGND 7 Z 9 VGND} {{2 4} {7 9}} 6}

cleanupTests
