package require tcltest 2
namespace import ::tcltest::*
package require asqual

set root [file normalize [file join [file dirname [info script]] ..]]

proc cell_row {name} {
    return [::asqual::table::find [::asqual::table::read [file join $::root cells.tcl]] $name]
}

# A drawn cell of 8 sites with one pin label and a via under it.
proc pin_geometry {label {via {}}} {
    if {$via eq ""} {
        lassign $label - - x1 - x2 -
        set cx [expr {($x1 + $x2) / 2}]
        set via [list via1 [expr {$cx - 130}] 2275 [expr {$cx + 130}] 2535]
    }
    return [dict create width 3840 shapes [list $via] labels [list $label]]
}

test layout-pins-drawn "every signal pin of every EQUAL cell, drawn from its record, keeps the pin rules" -body {
    set broken {}
    set records [::asqual::cells::read_records [file join $::root placements.tcl]]
    foreach row [::asqual::table::read [file join $::root cells.tcl]] {
        if {[dict get $row kind] eq "equal" && [catch {::asqual::cells::geometry $row $records record} problem]} {
            lappend broken $problem
        }
    }
    set broken
} -result {}

test layout-pins-good "a met2 pin over its via, covering two met3 tracks, passes" -body {
    ::asqual::layout::check_pins [pin_geometry {Y metal2 590 1750 850 2690}] Y
} -result {}

test layout-pins-li1 "a pin on li1 has no clear access point" -body {
    ::asqual::layout::check_pins [pin_geometry {Y locali 635 1750 805 2690}] Y
} -returnCodes error -result "pin Y is on locali, not on met2, so the router has no clear access point"

test layout-pins-off-track "a met2 pin 5 nm off its track is refused" -body {
    ::asqual::layout::check_pins [pin_geometry {Y metal2 595 1750 855 2690}] Y
} -returnCodes error -result "pin Y at x = 725 nm is off the met2 tracks"

test layout-pins-width "a pin 5 nm narrower than the template's is refused" -body {
    ::asqual::layout::check_pins [pin_geometry {Y metal2 590 1750 845 2690}] Y
} -returnCodes error -result "pin Y is 255 nm wide, not 260"

test layout-pins-shared-track "two pins on one track are refused, whichever comes first" -body {
    set geometry [dict create width 3840 \
        shapes [list {via1 590 560 850 820} {via1 590 2275 850 2535}] \
        labels [list {A metal2 590 270 850 1210} {B metal2 590 1750 850 2690}]]
    list [catch {::asqual::layout::check_pins $geometry {A B}} first] $first \
        [catch {::asqual::layout::check_pins $geometry {B A}} second] $second
} -result {1 {pins A and B share the met2 track at x = 720 nm} 1 {pins B and A share the met2 track at x = 720 nm}}

test layout-pins-beside "long pins on the tracks beside each other at one height pass" -body {
    set geometry [dict create width 3840 \
        shapes [list {via1 590 2275 850 2535} {via1 1070 2275 1330 2535}] \
        labels [list {A metal2 590 1750 850 2690} {B metal2 1070 1750 1330 2690}]]
    ::asqual::layout::check_pins $geometry {A B}
} -result {}

test layout-pins-edge "pins on the cell's first and last tracks are refused" -body {
    list [catch {::asqual::layout::check_pins [pin_geometry {Y metal2 110 1750 370 2690}] Y} first] $first \
        [catch {::asqual::layout::check_pins [pin_geometry {Y metal2 3470 1750 3730 2690}] Y} last] $last
} -result {1 {pin Y is on the cell's edge track at x = 240 nm, beside the next cell's pins} 1 {pin Y is on the cell's edge track at x = 3600 nm, beside the next cell's pins}}

test layout-pins-outside "a pin on the first track past the cell's right edge is refused" -body {
    ::asqual::layout::check_pins [pin_geometry {Y metal2 3950 1750 4210 2690}] Y
} -returnCodes error -result "pin Y reaches outside the cell"

test layout-pins-above "a pin 5 nm over the cell's top edge is refused" -body {
    ::asqual::layout::check_pins [pin_geometry {Y metal2 590 1750 850 3335}] Y
} -returnCodes error -result "pin Y reaches outside the cell"

test layout-pins-no-via "a pin with no via under it is refused" -body {
    ::asqual::layout::check_pins [pin_geometry {Y metal2 590 1750 850 2690} {via1 0 0 260 260}] Y
} -returnCodes error -result "pin Y has no via1 under it"

test layout-pins-missing "a signal with no label is refused" -body {
    ::asqual::layout::check_pins [pin_geometry {Y metal2 590 1750 850 2690}] {Y Y_N}
} -returnCodes error -result "pin Y_N has 0 labels, not one"

test layout-pin-span "a short pin covers the met3 track nearest its via and a long one the two nearest" -body {
    list [::asqual::layout::pin_span 555] [::asqual::layout::pin_span 1850] [::asqual::layout::pin_span 2775] \
        [::asqual::layout::pin_span 2405 1] [::asqual::layout::pin_span 555 1]
} -result {{270 715} {1690 2010} {2490 2935} {1750 2690} {270 1210}}

# Landing: spans are {x bottom top}; met3 tracks lie at 370, 1110, 1850 and 2590.
test layout-landing-same-track "short pins side by side on one met3 track can't both land, in either order" -body {
    list [::asqual::layout::landing {{720 2490 2935} {1200 2245 2690}}] \
        [::asqual::layout::landing {{1200 2245 2690} {720 2490 2935}}]
} -result {1200 1200}

test layout-landing-two-tracks "short pins side by side on different met3 tracks land" -body {
    ::asqual::layout::landing {{720 1690 2010} {1200 2245 2690}}
} -result {}

test layout-landing-apart "short pins two tracks apart on one met3 track land" -body {
    ::asqual::layout::landing {{720 2245 2690} {1680 2245 2690}}
} -result {}

test layout-landing-long-row "four long pins in a row land, taking the two met3 tracks in turn" -body {
    ::asqual::layout::landing {{1680 1750 2690} {2160 1750 2690} {2640 1750 2690} {3120 1750 2690}}
} -result {}

test layout-landing-parity "short pins on one met3 track at both ends of two long pins can't land" -body {
    list [::asqual::layout::landing {{1200 2245 2690} {1680 1750 2690} {2160 1750 2690} {2640 2245 2690}}] \
        [::asqual::layout::landing {{1200 2245 2690} {1680 1750 2690} {2160 1750 2690} {2640 1690 2010}}]
} -result {2640 {}}

test layout-landing-reach "a pin 5 nm short of its track's reach covers no track" -body {
    ::asqual::layout::landing {{720 1755 2010}}
} -result 720

test layout-pins-landing "check_pins names a pin that can't land beside its neighbour" -body {
    set geometry [dict create width 3840 \
        shapes [list {via1 590 2275 850 2535} {via1 1070 2275 1330 2535}] \
        labels [list {A metal2 590 2245 850 2690} {B metal2 1070 2245 1330 2690}]]
    ::asqual::layout::check_pins $geometry {A B}
} -returnCodes error -result "pin B at x = 1200 nm has no met3 track of its own beside its neighbours"

test layout-cell-named "a cell that can't be drawn fails with its name" -body {
    ::asqual::cells::geometry [dict replace [cell_row asqual__buf_1] trim 500]
} -returnCodes error -match glob -result "asqual__buf_1: Y_N took only * of its trim of 500 met1 nodes"

cleanupTests
