package require tcltest 2
namespace import ::tcltest::*
package require asqual

set root [file normalize [file join [file dirname [info script]] ..]]

proc cell_devices {name} {
    set row [::asqual::table::find [::asqual::table::read [file join $::root cells.tcl]] $name]
    return [::asqual::cells::devices $row]
}

# A placement with one lower row and nothing else: nets at their contact columns.
proc lower_only {contacts width} {
    set strips [list [list 2 [expr {2 * $width - 2}]]]
    return [dict create width $width pfets {} upper [dict create gates {} contacts {} strips {}] \
        lower [dict create gates {} contacts $contacts strips $strips]]
}

test placement-cuts "a chain of three devices is kept whole or cut at either inner contact" -body {
    set chain [list [list {N1 A VGND x} {N2 B x y} {N3 C y Y}]]
    lmap arrangement [::asqual::layout::cuts $chain] {lmap segment $arrangement {llength $segment}}
} -result {3 {1 2} {2 1}}

test placement-canonical "a segment and its reverse have one canonical form" -body {
    set segment {{N1 A VGND x} {N2 B x Y}}
    expr {[::asqual::layout::canonical $segment] eq [::asqual::layout::canonical [::asqual::layout::reverse $segment]]}
} -result 1

# Three nets cross the cut at column 5 and one the cut at column 11, then the other way round.
test placement-crossings-left "the most crowded cut counts, where it is on the left" -body {
    ::asqual::layout::crossings [lower_only {2 a 4 b 6 c 8 a 10 b 12 c 14 d 16 VGND 20 d} 11]
} -result 3

test placement-crossings-right "the most crowded cut counts, where it is on the right" -body {
    ::asqual::layout::crossings [lower_only {2 d 6 d 8 VGND 10 a 12 b 14 c 16 a 18 b 20 c} 11]
} -result 3

test placement-crossings-supplies "the supplies are not counted" -body {
    ::asqual::layout::crossings [lower_only {2 VGND 4 VPWR 6 a 8 a 10 VGND 12 VPWR} 7]
} -result 1

test placement-stretch "the spans of the inner nodes add up, and outputs and supplies are not counted" -body {
    ::asqual::layout::stretch [lower_only {2 e3_1 4 VGND 6 e3_1 8 Y_N 10 e4_1 12 Y 14 e4_1 20 Y_N} 11]
} -result 8

test placement-order "placements come least crowded first, then with the shortest inner nodes, then narrowest" -body {
    set previous {0 0 0}
    set misplaced 0
    foreach placement [::asqual::layout::placements [cell_devices asqual__oa3_1]] {
        set key [list [::asqual::layout::crossings $placement] [::asqual::layout::stretch $placement] \
            [dict get $placement width]]
        foreach now $key before $previous {
            if {$now != $before} {
                if {$now < $before} {
                    incr misplaced
                }
                break
            }
        }
        set previous $key
    }
    set misplaced
} -result 0

test placement-xor2-mixed "xor2's least crowded placement mixes the pieces of E3 and E4" -body {
    set first [lindex [::asqual::layout::placements [cell_devices asqual__xor2_1]] 0]
    set networks {}
    dict for {column device} [dict get $first lower gates] {
        lappend networks [string range [lindex $device 0] 0 1]
    }
    list [::asqual::layout::crossings $first] [lrange $networks 1 end-1]
} -result {7 {E4 E4 E3 E3 E3 E3 E4 E4}}

# Fingers
test placement-latch-one "a latch device of one finger stands as it is, or turned" -body {
    list [::asqual::layout::latch_segment {{N1 Y_N Y VGND}} 0] [::asqual::layout::latch_segment {{N1 Y_N Y VGND}} 1]
} -result {{{N1 Y_N Y VGND}} {{N1 Y_N VGND Y}}}

test placement-latch-two "two latch fingers share their middle contact, either way round" -body {
    set fingers {{N1f1 Y_N Y VGND} {N1f2 Y_N Y VGND}}
    list [::asqual::layout::latch_segment $fingers 0] [::asqual::layout::latch_segment $fingers 1]
} -result {{{N1f1 Y_N Y VGND} {N1f2 Y_N VGND Y}} {{N1f1 Y_N VGND Y} {N1f2 Y_N Y VGND}}}

test placement-copies "placements that differ only in which copy of a finger stands where count once" -body {
    set one {gates {3 {E3_1f1 A VGND e3_1f1} 5 {E3_2f1 B e3_1f1 Y_N} 7 {E3_2f2 B Y_N e3_1f2} 9 {E3_1f2 A e3_1f2 VGND}}
        contacts {2 VGND 4 e3_1f1 6 Y_N 8 e3_1f2 10 VGND}}
    set two {gates {3 {E3_1f2 A VGND e3_1f2} 5 {E3_2f2 B e3_1f2 Y_N} 7 {E3_2f1 B Y_N e3_1f1} 9 {E3_1f1 A e3_1f1 VGND}}
        contacts {2 VGND 4 e3_1f2 6 Y_N 8 e3_1f1 10 VGND}}
    list [expr {[::asqual::layout::canonical_row $one] eq [::asqual::layout::canonical_row $two]}] \
        [::asqual::layout::canonical_row {gates {3 {E3_1 A VGND e3_1}} contacts {2 VGND 4 e3_1}}]
} -result {1 {{3 {E3_1 A VGND e3_1}} {2 VGND 4 e3_1}}}

test placement-runs "fingers side by side share a gate contact and a poly bar; apart, each has its own" -body {
    ::asqual::layout::finger_runs {3 {N2f1 Y Y_N VGND} 5 {N2f2 Y VGND Y_N} 11 {E3_1f1 A VGND e3_1f1}
        13 {E3_2f1 B e3_1f1 Y_N} 15 {E3_2f2 B Y_N e3_1f2} 17 {E3_1f2 A e3_1f2 VGND}}
} -result {joined {5 15} bars {{3 5} {13 15}}}

test placement-runs-one "cells within one finger have no runs" -body {
    ::asqual::layout::finger_runs {3 {N2 Y Y_N VGND} 7 {E3_1 A VGND Y_N} 11 {N1 Y_N Y VGND}}
} -result {joined {} bars {}}

cleanupTests
