package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root asqual]
package require asqual

set rows [::asqual::table::read [file join $root cells.tcl]]
set records [::asqual::cells::read_records [file join $root placements.tcl]]

proc buffer {} {
    ::asqual::table::find $::rows asqual__buf_1
}

# The buffer's record with its placement changed by a script of dict commands on p.
proc edited_record {script} {
    lassign [dict get $::records asqual__buf_1] digest record
    set p [dict get $record placement]
    eval $script
    dict set record placement $p
    return [dict create asqual__buf_1 [list $digest $record]]
}

test records-replay "the buffer drawn from its record is the buffer that its search draws" -body {
    set searched [::asqual::cells::geometry [buffer] {} fresh]
    set replayed [::asqual::cells::geometry [buffer] $records record]
    list [expr {[dict remove $searched record] eq [dict remove $replayed record]}] \
        [expr {[dict get $searched record] eq [lindex [dict get $records asqual__buf_1] 1]}]
} -result {1 1}

test records-current "every searched cell's record was searched for its row as the table has it, the tiled cells aside" -body {
    set stale {}
    foreach row $rows {
        if {[dict get $row kind] ni {equal wcs s2e static e2s}} {
            continue
        }
        set name [dict get $row name]
        # A wider cell without a record is tiled from its X1 cell's.
        if {[dict get $row drive] > 1 && [dict get $row kind] eq "equal" && ![dict exists $records $name]} {
            continue
        }
        if {![dict exists $records $name] || [lindex [dict get $records $name] 0] ne [::asqual::cells::search_digest $row]} {
            lappend stale $name
        }
    }
    set stale
} -result {}

test records-foreign-device "a record that names a device the cell lacks fails with the cell's name" -body {
    ::asqual::cells::geometry [buffer] [edited_record {dict set p lower gates 3 {N9 Y VGND Y_N}}] record
} -returnCodes error -result "asqual__buf_1: the recorded placement names device N9, which the cell lacks"

test records-no-fit "a record whose devices no longer fit its width fails with the cell's name" -body {
    ::asqual::cells::geometry [buffer] [edited_record {dict set p width 7}] record
} -returnCodes error -result "asqual__buf_1: the recorded placement uses column 13, past the last of its width of 7 sites"

test records-contact "a record whose contact holds another net than its devices join fails with the cell's name" -body {
    ::asqual::cells::geometry [buffer] [edited_record {dict set p lower contacts 4 Y}] record
} -returnCodes error -result "asqual__buf_1: the recorded placement puts Y in column 4 beside device N2, which joins VGND and Y_N"

test records-device-nets "a record whose device has another gate than the cell's fails with the cell's name" -body {
    ::asqual::cells::geometry [buffer] [edited_record {dict set p lower gates 7 {E3_1 A_N Y_N VGND}}] record
} -returnCodes error -result "asqual__buf_1: the recorded placement gives device E3_1 other nets than the cell's"

test records-twice "a record that names a device twice fails with the cell's name" -body {
    ::asqual::cells::geometry [buffer] [edited_record {dict set p lower gates 13 {N2 Y VGND Y_N}}] record
} -returnCodes error -result "asqual__buf_1: the recorded placement names device N2 twice"

test records-pfet-nets "a record whose pfet has other nets than the cell's fails with the cell's name" -body {
    ::asqual::cells::geometry [buffer] [edited_record {dict set p pfets {{2 {P2 Y_N Y PC}} {12 {P1 Y_N PC Y}}}}] record
} -returnCodes error -result "asqual__buf_1: the recorded placement gives device P2 other nets than the cell's"

test records-stale-x2 "an X2 record made for other devices fails with the cell's name, not tiled in its place" -body {
    ::asqual::cells::geometry [dict replace [::asqual::table::find $rows asqual__buf_2] length 0.18] $records record
} -returnCodes error -result "asqual__buf_2: its recorded placement was made for other devices, pins or variant; take its record out of placements.tcl to tile it from its X1 cell"

test records-stale "a record searched for other devices fails with the cell's name" -body {
    set row [dict replace [buffer] length 0.18]
    ::asqual::cells::geometry $row $records record
} -returnCodes error -result "asqual__buf_1: its recorded placement was searched for other devices, pins or variant; run `make placements PLACED=asqual__buf_1`"

test records-missing "a cell without a record fails with its name where the search is not allowed" -body {
    ::asqual::cells::geometry [buffer] {} record
} -returnCodes error -result "asqual__buf_1: it has no recorded placement; run `make placements PLACED=asqual__buf_1`"

test records-x2 "the search refuses an X2 network, which it can only tile from its X1 cell's record" -body {
    ::asqual::cells::geometry [::asqual::table::find $rows asqual__buf_2] {} fresh
} -returnCodes error -result "asqual__buf_2: the placement search takes X1 networks only, and asqual__buf_1 has no record to tile"

test records-limit "the search just past its count fails with the cell's name, and at the count it draws" -setup {
    set saved $::asqual::layout::search_limit
} -body {
    # The buffer's search lists 128 arrangements.
    set ::asqual::layout::search_limit 127
    set past [catch {::asqual::cells::geometry [buffer] {} fresh} problem]
    set ::asqual::layout::search_limit 128
    list $past $problem [dict exists [::asqual::cells::geometry [buffer] {} fresh] record]
} -cleanup {
    set ::asqual::layout::search_limit $saved
} -result {1 {asqual__buf_1: the placement search would list more than 127 arrangements of the devices} 1}

# Tiling

# A buffer of the given drive from buf_1's row, its devices split into that many fingers.
proc wide_buffer {drive} {
    dict replace [buffer] name asqual__buf_$drive drive $drive nfet_w [expr {0.42 * $drive}] \
        pfet_w [expr {0.42 * $drive}] trim 0 variant 0
}

# The labels of a geometry's input pins, {PIN {X1 X2} ...}, in nm.
proc input_pins {geometry} {
    set found {}
    foreach label [dict get $geometry labels] {
        lassign $label net layer x1 y1 x2 y2
        if {$net in {A A_N}} {
            dict set found $net [list $x1 $x2]
        }
    }
    return $found
}

test records-tiled-copies "a tiled buffer X4 names each device of every copy once, each unit's copies side by side on shared contacts, the units bridged on VGND" -body {
    set placement [::asqual::layout::tiled [dict get [lindex [dict get $records asqual__buf_1] 1] placement] 4]
    list [expr {[llength [::asqual::layout::recorded_devices $placement]] / 5}] [dict get $placement width] \
        [dict get $placement lower contacts 10] [dict get $placement lower contacts 12] [dict get $placement lower strips] \
        [dict get $placement lower gates 15]
} -result {32 20 VGND VGND {{2 38}} {E3_1f2 A Y_N VGND}}

test records-tiled-stack "a tiled and2 X2 keeps each stack copy's own inner node, the second copy mirrored, as and2_2's search placed them" -body {
    set placement [::asqual::layout::tiled [dict get [lindex [dict get $records asqual__and2_1] 1] placement] 2]
    list [dict get $placement lower gates 9] [dict get $placement lower gates 11] [dict get $placement lower gates 13] \
        [dict get $placement lower gates 15]
} -result {{E3_1f1 A VGND e3_1f1} {E3_2f1 B e3_1f1 Y_N} {E3_2f2 B Y_N e3_1f2} {E3_1f2 A e3_1f2 VGND}}

test records-tiled-searched "tiled twice, buf_1 and and2_1 give the placements that the searches of buf_2 and and2_2 recorded" -body {
    lmap cell {buf and2} {
        set tiled [::asqual::layout::tiled [dict get [lindex [dict get $records asqual__${cell}_1] 1] placement] 2]
        set searched [dict get [lindex [dict get $records asqual__${cell}_2] 1] placement]
        expr {[dict get $tiled width] == [dict get $searched width] && [dict get $tiled pfets] eq [dict get $searched pfets]
            && [lsort -stride 2 [dict get $tiled lower]] eq [lsort -stride 2 [dict get $searched lower]]
            && [lsort -stride 2 [dict get $tiled upper]] eq [lsort -stride 2 [dict get $searched upper]]}
    }
} -result {1 1}

test records-tiled-routes "a buffer X2 without a record is buf_1's record tiled twice, routed at 12 sites with its 16 devices" -body {
    set geometry [::asqual::cells::geometry [wide_buffer 2] [dict remove $records asqual__buf_2] record]
    list [dict get $geometry record placement width] \
        [expr {[llength [::asqual::layout::recorded_devices [dict get $geometry record placement]]] / 5}]
} -result {12 16}

test records-tiled-x4-cells "a buffer, and2 and or2 X4 without records are their X1 records tiled, routed at 20, 28 and 28 sites" -body {
    lmap cell {buf and2 or2} {
        set row [::asqual::table::find $rows asqual__${cell}_1]
        set row [dict replace $row name asqual__${cell}_4 drive 4 nfet_w 1.68 pfet_w 1.68 trim 0 variant 0]
        dict get [::asqual::cells::geometry $row $records record] record placement width
    }
} -result {20 28 28}

# Two copies side by side, {UNIT COPY MIRRORED}, on the rows of a hand-made placement.
proc gap_rows {} {
    dict create lower {gates {3 {N2 Y VGND Y_N} 7 {E3 A Y_N VGND} 9 {E4 A_N VGND Y} 11 {N3 B Y e1_1} 13 {N4 B e1_1 Y}
        17 {N5 C VGND e1_2}}} \
        upper {gates {7 {E1 A Y PC} 9 {E2 A_N PC Y_N}}} pfets {gates {3 {P2 Y Y_N PC}}}
}

test records-tiled-gap-share "copies that meet on the same net in every row share their contact, in both orders" -body {
    list [::asqual::layout::tiled_gap [gap_rows] {{7 7} 1 0} {{9 9} 1 0}] \
        [::asqual::layout::tiled_gap [gap_rows] {{9 9} 1 1} {{7 7} 1 1}]
} -result {0 0}

test records-tiled-gap-bridge "copies whose lower rows meet on one net, the upper row on one side only, are bridged, in both orders" -body {
    list [::asqual::layout::tiled_gap [gap_rows] {{3 3} 1 1} {{9 9} 1 0}] \
        [::asqual::layout::tiled_gap [gap_rows] {{9 9} 1 1} {{3 3} 1 0}]
} -result {2 2}

test records-tiled-gap-break "copies that meet on two nets, or on both rows' other nets, or on a stack node, are parted by a break" -body {
    list [::asqual::layout::tiled_gap [gap_rows] {{3 3} 1 0} {{9 9} 1 0}] \
        [::asqual::layout::tiled_gap [gap_rows] {{7 7} 1 1} {{9 9} 1 1}] \
        [::asqual::layout::tiled_gap [gap_rows] {{17 17} 1 0} {{17 17} 2 1}]
} -result {4 4 4}

test records-tiled-unit "gate columns joined by a stack node are one unit" -body {
    ::asqual::layout::tiled_units [gap_rows]
} -result {{3 3} {7 7} {9 9} {11 13} {17 17}}

test records-tiled-clash "an X1 placement whose neighbouring devices disagree on their contact is not tiled" -body {
    ::asqual::layout::tiled {lower {gates {3 {N2 Y VGND e1_1} 5 {E3 A e1_2 Y}} contacts {} strips {{2 6}} last 6}
        upper {gates {} contacts {} strips {}} pfets {} width 4} 2
} -returnCodes error -result "copies meet on e1_1f1 and e1_2f1 in column 4 of the lower row"

test records-pfet-clash "a record whose neighbouring pfets disagree on their shared contact fails with the cell's name" -body {
    ::asqual::cells::geometry [buffer] [edited_record {dict set p pfets {{2 {P2 Y Y_N PC}} {4 {P1 Y_N Y PC}}}}] record
} -returnCodes error -result "asqual__buf_1: the recorded placement puts PC and Y on the pfet contact in column 4"

# Misses, listed in signoff/pending: a tiled cell's inputs stand on its folded fingers, not
# where its X1 cell has them.
testConstraint miss 0

test records-tiled-x2 "a buffer X2 without a record is buf_1's record tiled twice, 14 sites wide, its inputs where buf_1 has them" -constraints miss -body {
    set geometry [::asqual::cells::geometry [wide_buffer 2] [dict remove $records asqual__buf_2] record]
    list [dict get $geometry record placement width] [input_pins $geometry] \
        [input_pins [::asqual::cells::geometry [buffer] $records record]]
} -result {14 {A {1550 1810} A_N {2030 2290}} {A {1550 1810} A_N {2030 2290}}}

test records-tiled-x4 "a buffer X4 is buf_1's record tiled four times, with 32 devices and its inputs where buf_1 has them" -constraints miss -body {
    set geometry [::asqual::cells::geometry [wide_buffer 4] $records record]
    list [expr {[llength [::asqual::layout::recorded_devices [dict get $geometry record placement]]] / 5}] [input_pins $geometry]
} -result {32 {A {1550 1810} A_N {2030 2290}}}

test records-garbled "a records file with a line that is no record fails with its place" -setup {
    makeFile "# case\nrecord asqual__buf_1 digest\n" records_garbled.tcl
} -body {
    ::asqual::cells::read_records [file join [temporaryDirectory] records_garbled.tcl]
} -cleanup {
    removeFile records_garbled.tcl
} -returnCodes error -result "records_garbled.tcl:2: expected 'record CELL DIGEST RECORD'"

test records-file "the records file's text puts the cells in the table's order" -body {
    set text [::asqual::cells::records_text [dict create asqual__and2_1 {d2 r2} asqual__buf_1 {d1 r1}] $rows]
    lrange [split $text \n] 1 end
} -result {{record asqual__buf_1 d1 r1} {record asqual__and2_1 d2 r2} {}}

cleanupTests
