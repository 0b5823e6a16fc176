# A device here is {name gate from to}. A segment is a list of devices joined end to end.

proc ::asqual::layout::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set found {}
    foreach item $items {
        set rest [lsearch -all -inline -not -exact $items $item]
        foreach tail [permutations $rest] {
            lappend found [concat [list $item] $tail]
        }
    }
    return $found
}

# Every arrangement of one network's devices into segments with the fewest breaks.
proc ::asqual::layout::chains {devices} {
    set best {}
    set fewest 1000
    set seen {}
    set count [llength $devices]
    foreach order [permutations $devices] {
        for {set flips 0} {$flips < (1 << $count)} {incr flips} {
            set segments {}
            set segment {}
            set index 0
            foreach device $order {
                lassign $device name gate from to
                if {($flips >> $index) & 1} {
                    lassign [list $to $from] from to
                }
                incr index
                if {[llength $segment] && [lindex $segment end 3] ne $from} {
                    lappend segments $segment
                    set segment {}
                }
                lappend segment [list $name $gate $from $to]
            }
            lappend segments $segment
            if {[llength $segments] > $fewest || [dict exists $seen $segments]} {
                continue
            }
            if {[llength $segments] < $fewest} {
                set fewest [llength $segments]
                set best {}
            }
            dict set seen $segments 1
            lappend best $segments
        }
    }
    return $best
}

proc ::asqual::layout::flip {device} {
    lassign $device name gate from to
    return [list $name $gate $to $from]
}

# Columns of the lower row: {gates {column device ...} contacts {column net ...} strips {{first last} ...}}.
# The latch nfets stand at both ends, each a segment of its fingers. Where a latch and its
# neighbouring network meet on one net, the diffusion runs on through an empty gate column (a
# bridge), which keeps the latch poly clear of the upper row; elsewhere two devices on one net
# share their contact.
proc ::asqual::layout::columns {left segments right} {
    set gates {}
    set contacts {}
    set strips {}
    set first 2
    set column 2
    set last_net ""
    set parts [concat [list [list bridge $left]] [lmap segment $segments {list share $segment}] \
        [list [list bridge $right]]]
    set previous_mode ""
    set forced 0
    foreach part $parts {
        lassign $part mode segment
        if {$segment eq "break"} {
            set forced 1
            continue
        }
        set start [lindex $segment 0 2]
        set joint [expr {$mode eq "bridge" || $previous_mode eq "bridge" ? "bridge" : "share"}]
        if {$last_net eq ""} {
            dict set contacts $column $start
        } elseif {$start ne $last_net || $forced} {
            set forced 0
            lappend strips [list $first $column]
            incr column 4
            set first $column
            dict set contacts $column $start
        } elseif {$joint eq "bridge"} {
            incr column 2
            dict set contacts $column $start
        }
        foreach device $segment {
            dict set gates [expr {$column + 1}] $device
            incr column 2
            dict set contacts $column [lindex $device 3]
        }
        set last_net [lindex $segment end 3]
        set previous_mode $mode
    }
    lappend strips [list $first $column]
    return [dict create gates $gates contacts $contacts strips $strips last $column]
}

proc ::asqual::layout::internal {net} {
    return [regexp {^e[1-4]_[0-9]+(f[0-9]+)?$} $net]
}

# Contacts that need a licon: ends of strips, nets other than stack nodes, and nodes met twice.
proc ::asqual::layout::contacted {row} {
    set uses {}
    dict for {column net} [dict get $row contacts] {
        dict incr uses $net
    }
    set ends {}
    foreach strip [dict get $row strips] {
        lappend ends {*}$strip
    }
    set chosen {}
    dict for {column net} [dict get $row contacts] {
        if {$column in $ends || ![internal $net] || [dict get $uses $net] > 1} {
            dict set chosen $column $net
        }
    }
    return $chosen
}

# Placements of an EQUAL cell: each is {lower upper pfets width}.
proc ::asqual::layout::placements {devices} {
    set by_network {}
    foreach device $devices {
        dict lappend by_network [dict get $device network] \
            [list [dict get $device name] [dict get $device gate] [dict get $device drain] [dict get $device source]]
    }
    set latch {}
    foreach device [dict get $by_network latch] {
        regexp {^[A-Z][0-9]+} [lindex $device 0] base
        dict lappend latch $base $device
    }
    set partner {}
    set originals {}
    foreach device $devices {
        dict set originals [dict get $device name] [list [dict get $device drain] [dict get $device source]]
    }
    foreach {lower upper} {E3 E1 E4 E2} {
        foreach below [dict get $by_network $lower] above [dict get $by_network $upper] {
            dict set partner [lindex $below 0] $above
        }
    }

    set mixed [mixtures [chains [dict get $by_network E3]] [chains [dict get $by_network E4]]]
    set found {}
    set listed 0
    foreach left {N2 N1} right {N1 N2} {
        set arrangements {}
        foreach middle {{E3 E4} {E4 E3}} {
            foreach first_chain [chains [dict get $by_network [lindex $middle 0]]] {
                foreach second_chain [chains [dict get $by_network [lindex $middle 1]]] {
                    foreach flips {{0 0} {0 1} {1 0} {1 1}} {
                        # The two networks either share their meeting contact or stand apart,
                        # for where the upper row needs two nets in that column.
                        foreach middle_segments [list [join_segments [concat $first_chain $second_chain]] \
                                [concat [join_segments $first_chain] [list break] [join_segments $second_chain]]] {
                            count_listed listed
                            lappend arrangements $flips $middle_segments
                        }
                    }
                }
            }
        }
        foreach flips {{0 0} {0 1} {1 0} {1 1}} {
            foreach middle_segments $mixed {
                count_listed listed
                lappend arrangements $flips $middle_segments
            }
        }
        foreach {flips middle_segments} $arrangements {
            lassign $flips left_flip right_flip
            set lower [columns [latch_segment [dict get $latch $left] $left_flip] $middle_segments \
                [latch_segment [dict get $latch $right] $right_flip]]
            lappend found [list [dict get $lower last] $lower $left $right]
        }
    }

    set inverters [expr {[dict exists $by_network inverter] ? [inverter_columns [dict get $by_network inverter]] : {{}}}]
    set result {}
    set seen {}
    foreach entry [lsort -integer -index 0 $found] {
        lassign $entry last lower left right
        set key [canonical_row $lower]
        if {[dict exists $seen $key]} {
            continue
        }
        dict set seen $key 1
        foreach inverter $inverters {
            set row $lower
            set start 2
            if {[llength $inverter]} {
                lassign $inverter nfet pfet
                set row [with_inverter $lower $nfet]
                set start [expr {2 + $::asqual::layout::inverter_shift}]
            }
            if {[catch {upper_row $row $partner $originals} upper]} {
                continue
            }
            set width [expr {([dict get $row last] + 2) / 2}]
            foreach pfets [pfet_slots $latch $left $right $width $start] {
                set placement [dict create lower $row upper $upper pfets $pfets width $width]
                if {[llength $inverter]} {
                    dict set placement pfets [concat [list [list 2 $pfet]] $pfets]
                    dict set placement inverter [list $nfet $pfet]
                }
                lappend result [list [crossings $placement] [stretch $placement] $width $placement]
            }
        }
    }
    # Least crowded first, since a crowded placement may take many tries and still not route;
    # then the shortest inner nodes and the narrowest.
    foreach index {2 1 0} {
        set result [lsort -integer -index $index $result]
    }
    return [lmap entry $result {lindex $entry 3}]
}

# A wider cell's placement tiled from its X1 cell's. A unit is a run of the X1 placement's gate
# columns that its stack nodes join; each unit is laid copies times side by side in the X1 order,
# the device of copy k named NAMEfk with its own stack nodes, as ::asqual::network::fingers names
# them. Each copy is laid as in the X1 placement or mirrored, chosen for the narrowest cell:
# neighbouring copies share an end contact where every row shows the same there, are bridged where
# only the lower row's nets agree, and are parted by a break otherwise. A mirrored device's drain
# and source trade places.
proc ::asqual::layout::tiled {placement copies} {
    if {[dict exists $placement inverter]} {
        error "a placement with an inverter is not tiled"
    }
    set rows [tiled_rows $placement]
    set laid {}
    foreach unit [tiled_units $rows] {
        for {set copy 1} {$copy <= $copies} {incr copy} {
            lappend laid [list $unit $copy]
        }
    }
    set turns [tiled_turns $rows $laid]
    set result [dict create lower {gates {} contacts {} strips {}} upper {gates {} contacts {} strips {}} \
        pfets {gates {} contacts {} strips {}}]
    set position 2
    for {set index 0} {$index < [llength $laid]} {incr index} {
        lassign [lindex $laid $index] unit copy
        set mirrored [lindex $turns $index]
        lassign $unit first final
        set a [expr {$first - 1}]
        set b [expr {$final + 1}]
        foreach row {lower upper pfets} {
            dict for {column device} [dict get $rows $row gates] {
                if {$column < $first || $column > $final} {
                    continue
                }
                set at [expr {$mirrored ? $position + $b - $column : $position - $a + $column}]
                dict set result $row gates $at [tiled_device $device $copy $mirrored]
                dict set result $row strips [linsert [dict get $result $row strips] end \
                    [list [expr {$at - 1}] [expr {$at + 1}]]]
                set laid_device [dict get $result $row gates $at]
                foreach side [list [expr {$at - 1}] [expr {$at + 1}]] net [lrange $laid_device 2 3] {
                    if {[dict exists $result $row contacts $side] && [dict get $result $row contacts $side] ne $net} {
                        error "copies meet on [dict get $result $row contacts $side] and $net in column $side of the $row row"
                    }
                    dict set result $row contacts $side $net
                }
            }
        }
        incr position [expr {$b - $a}]
        if {$index == [llength $laid] - 1} {
            break
        }
        set gap [tiled_gap $rows [list $unit $copy $mirrored] \
            [concat [lindex $laid [expr {$index + 1}]] [lindex $turns [expr {$index + 1}]]]]
        if {$gap == 2} {
            dict set result lower strips [linsert [dict get $result lower strips] end \
                [list $position [expr {$position + 2}]]]
        }
        incr position $gap
    }
    set placed [dict create lower [dict create last $position] upper {} pfets {} width [expr {($position + 2) / 2}]]
    foreach row {lower upper pfets} {
        set strips [joined_strips [dict get $result $row strips]]
        foreach left [lrange $strips 0 end-1] right [lrange $strips 1 end] {
            if {[lindex $right 0] - [lindex $left 1] < 4} {
                error "copies leave two diffusion strips of the $row row closer than a break"
            }
        }
        set gates [lsort -integer -stride 2 -index 0 [dict get $result $row gates]]
        if {$row eq "pfets"} {
            foreach {column device} $gates {
                dict lappend placed pfets [list [expr {$column - 1}] $device]
            }
        } else {
            set contacts [lsort -integer -stride 2 -index 0 [dict get $result $row contacts]]
            dict set placed $row [dict merge [dict get $placed $row] \
                [dict create gates $gates contacts $contacts strips $strips]]
        }
    }
    return $placed
}

# An X1 placement's rows as {ROW {gates {COLUMN DEVICE ...}} ...}, a pfet at its gate's column.
proc ::asqual::layout::tiled_rows {placement} {
    set rows [dict create]
    foreach row {lower upper} {
        dict set rows $row gates [dict get $placement $row gates]
    }
    dict set rows pfets gates {}
    foreach slot [dict get $placement pfets] {
        lassign $slot column device
        dict set rows pfets gates [expr {$column + 1}] $device
    }
    return $rows
}

# Units {FIRST FINAL}: runs of gate columns two apart whose contact between holds a stack node.
proc ::asqual::layout::tiled_units {rows} {
    set columns [lsort -integer [dict keys [dict get $rows lower gates]]]
    set units {}
    foreach column $columns {
        if {[llength $units] && [lindex $units end 1] == $column - 2
                && [internal [lindex [tiled_end $rows $column left] 0]]} {
            lset units end 1 $column
        } else {
            lappend units [list $column $column]
        }
    }
    return $units
}

# The nets a gate column's devices put on one side, one a row ("-" for none), lower row first.
proc ::asqual::layout::tiled_end {rows column side {mirrored 0}} {
    set index [expr {($side eq "left") != $mirrored ? 2 : 3}]
    set nets {}
    foreach row {lower upper pfets} {
        if {[dict exists $rows $row gates $column]} {
            lappend nets [lindex [dict get $rows $row gates $column] $index]
        } else {
            lappend nets -
        }
    }
    return $nets
}

# Columns between two laid copies {UNIT COPY MIRRORED}: 0 where they share a contact, 2 for a
# bridge of the lower row, 4 for a break. A row's diffusion reaches the contact between the copies
# where its device stands at the copy's end; two rows that reach it must hold the same net, no
# stack node, and a row must reach it from both sides or from neither.
proc ::asqual::layout::tiled_gap {rows left right} {
    lassign $left unit copy mirrored
    set left_nets [tiled_end $rows [lindex $unit [expr {$mirrored ? 0 : 1}]] right $mirrored]
    set left_copy $copy
    lassign $right unit copy mirrored
    set right_nets [tiled_end $rows [lindex $unit [expr {$mirrored ? 1 : 0}]] left $mirrored]
    set right_copy $copy
    set shared 1
    foreach one $left_nets other $right_nets {
        if {$one eq "-" && $other eq "-"} {
            continue
        }
        if {$one eq "-" || $other eq "-" || [internal $one] || $one ne $other} {
            set shared 0
        }
    }
    if {$shared} {
        return 0
    }
    lassign $left_nets one
    lassign $right_nets other
    if {$one eq $other && ![internal $one]} {
        set bridged 1
        foreach one [lrange $left_nets 1 end] other [lrange $right_nets 1 end] {
            if {$one ne "-" && $other ne "-"} {
                set bridged 0
            }
        }
        if {$bridged} {
            return 2
        }
    }
    return 4
}

# Each laid copy's mirroring, 0 or 1, for the fewest columns between copies; the first copy
# unmirrored where both ways cost the same.
proc ::asqual::layout::tiled_turns {rows laid} {
    set costs [list 0 0]
    set paths [list 0 1]
    for {set index 1} {$index < [llength $laid]} {incr index} {
        lassign [lindex $laid [expr {$index - 1}]] previous previous_copy
        lassign [lindex $laid $index] unit copy
        set next_costs {}
        set next_paths {}
        foreach turn {0 1} {
            set best {}
            foreach before {0 1} {
                set cost [expr {[lindex $costs $before] + [tiled_gap $rows \
                    [list $previous $previous_copy $before] [list $unit $copy $turn]]}]
                if {$best eq "" || $cost < $best} {
                    set best $cost
                    set path [concat [lindex $paths $before] $turn]
                }
            }
            lappend next_costs $best
            lappend next_paths $path
        }
        set costs $next_costs
        set paths $next_paths
    }
    return [lindex $paths [expr {[lindex $costs 1] < [lindex $costs 0] ? 1 : 0}]]
}

proc ::asqual::layout::tiled_device {device copy mirrored} {
    lassign $device name gate drain source
    if {$mirrored} {
        lassign [list $source $drain] drain source
    }
    return [list ${name}f$copy $gate [tiled_net $drain $copy] [tiled_net $source $copy]]
}

# A stack's inner node belongs to its copy; every other net is the cell's.
proc ::asqual::layout::tiled_net {net copy} {
    return [expr {[regexp {^e[1-4]_[0-9]+$} $net] ? "${net}f$copy" : $net}]
}

# Diffusion strips of neighbouring copies that meet at a shared contact become one.
proc ::asqual::layout::joined_strips {strips} {
    set joined {}
    foreach strip [lsort -integer -index 0 $strips] {
        if {[llength $joined] && [lindex $joined end 1] >= [lindex $strip 0]} {
            lset joined end 1 [expr {max([lindex $joined end 1], [lindex $strip 1])}]
        } else {
            lappend joined $strip
        }
    }
    return $joined
}

# The search lists at most this many arrangements of a cell's lower row. The largest X1 network,
# xor2's and wcsand2's, lists 43648; and2_2 lists 153600 and took 26 s, and a wider cell would take
# hours, so a cell past the count is tiled or drawn from its record instead.
namespace eval ::asqual::layout {
    variable search_limit 50000
}

proc ::asqual::layout::count_listed {name} {
    variable search_limit
    upvar 1 $name listed
    if {[incr listed] > $search_limit} {
        error "the placement search would list more than $search_limit arrangements of the devices"
    }
}

# An s2e cell's inverter stands at the left end, its nfet in the lower row and its pfet above it
# on one poly, like a latch column, and its own diffusion apart from the latch's: the pfets' nets
# differ (VPWR against PC). Each of the two may be turned either way.
namespace eval ::asqual::layout {
    variable inverter_shift 6
}

proc ::asqual::layout::inverter_columns {devices} {
    foreach device $devices {
        dict set found [string index [lindex $device 0] 0] $device
    }
    if {[llength $devices] != 2 || ![dict exists $found N] || ![dict exists $found P]} {
        error "an inverter is one nfet and one pfet, not [join [lmap device $devices {lindex $device 0}] {, }]"
    }
    set columns {}
    foreach nfet [list [dict get $found N] [flip [dict get $found N]]] {
        foreach pfet [list [dict get $found P] [flip [dict get $found P]]] {
            lappend columns [list $nfet $pfet]
        }
    }
    return $columns
}

# A lower row moved right to make room for the inverter's nfet in gate column 3.
proc ::asqual::layout::with_inverter {lower nfet} {
    variable inverter_shift
    set gates [dict create 3 $nfet]
    dict for {column device} [dict get $lower gates] {
        dict set gates [expr {$column + $inverter_shift}] $device
    }
    set contacts [dict create 2 [lindex $nfet 2] 4 [lindex $nfet 3]]
    dict for {column net} [dict get $lower contacts] {
        dict set contacts [expr {$column + $inverter_shift}] $net
    }
    set strips [list {2 4}]
    foreach strip [dict get $lower strips] {
        lappend strips [lmap column $strip {expr {$column + $inverter_shift}}]
    }
    return [dict create gates $gates contacts $contacts strips $strips last [expr {[dict get $lower last] + $inverter_shift}]]
}

# Columns spanned by the contacts of the nodes inside the stacks, summed over the nodes. A node
# left charged when its stack opens loses its charge to VGND in a later cycle, so its wiring
# costs energy that depends on the data.
proc ::asqual::layout::stretch {placement} {
    set spans {}
    foreach row {lower upper} {
        dict for {column net} [contacted [dict get $placement $row]] {
            if {[internal $net]} {
                dict lappend spans $net $column
            }
        }
    }
    set total 0
    dict for {net columns} $spans {
        incr total [expr {[tcl::mathfunc::max {*}$columns] - [tcl::mathfunc::min {*}$columns]}]
    }
    return $total
}

# Arrangements of both networks cut once each and their pieces in any order, either way round,
# with one break at most: the devices of one input may then stand side by side.
proc ::asqual::layout::mixtures {first_chains second_chains} {
    set sets {}
    foreach first $first_chains {
        foreach second $second_chains {
            foreach a [cuts $first] {
                foreach b [cuts $second] {
                    set pieces [lsort [lmap piece [concat $a $b] {canonical $piece}]]
                    if {[llength $pieces] > [llength $first] + [llength $second]} {
                        dict set sets $pieces 1
                    }
                }
            }
        }
    }
    set result {}
    dict for {pieces -} $sets {
        set count [llength $pieces]
        foreach order [permutations $pieces] {
            for {set flips 0} {$flips < (1 << $count)} {incr flips} {
                set segments {}
                set index 0
                foreach piece $order {
                    lappend segments [expr {($flips >> $index) & 1 ? [reverse $piece] : $piece}]
                    incr index
                }
                set joined [join_segments $segments]
                if {[llength $joined] <= 2} {
                    lappend result $joined
                }
            }
        }
    }
    return $result
}

# A chain as it is, and cut at each inner contact of each of its segments.
proc ::asqual::layout::cuts {chain} {
    set result [list $chain]
    set index 0
    foreach segment $chain {
        for {set i 1} {$i < [llength $segment]} {incr i} {
            lappend result [lreplace $chain $index $index [lrange $segment 0 [expr {$i - 1}]] [lrange $segment $i end]]
        }
        incr index
    }
    return $result
}

proc ::asqual::layout::reverse {segment} {
    return [lreverse [lmap device $segment {flip $device}]]
}

proc ::asqual::layout::canonical {segment} {
    return [lindex [lsort [list $segment [reverse $segment]]] 0]
}

# Crowding of a placement: the most nets whose terminals stand on both sides of one column.
proc ::asqual::layout::crossings {placement} {
    set spans {}
    foreach row {lower upper} {
        dict for {column net} [contacted [dict get $placement $row]] {
            dict lappend spans $net $column
        }
    }
    dict for {column device} [dict get $placement lower gates] {
        dict lappend spans [lindex $device 1] $column
    }
    foreach slot [dict get $placement pfets] {
        lassign $slot column device
        dict lappend spans [lindex $device 2] $column
        dict lappend spans [lindex $device 3] [expr {$column + 2}]
    }
    set ranges {}
    dict for {net columns} $spans {
        if {$net ni {VGND VPWR}} {
            lappend ranges [list [tcl::mathfunc::min {*}$columns] [tcl::mathfunc::max {*}$columns]]
        }
    }
    set most 0
    for {set cut 1} {$cut < 2 * [dict get $placement width]} {incr cut} {
        set count 0
        foreach range $ranges {
            if {[lindex $range 0] <= $cut && [lindex $range 1] > $cut} {
                incr count
            }
        }
        set most [expr {max($most, $count)}]
    }
    return $most
}

# Join segments whose ends meet, so that columns() shares their contact.
proc ::asqual::layout::join_segments {segments} {
    set joined {}
    foreach segment $segments {
        if {[llength $joined] && [lindex $joined end end 3] eq [lindex $segment 0 2]} {
            lset joined end [concat [lindex $joined end] $segment]
        } else {
            lappend joined $segment
        }
    }
    return $joined
}

# The upper row: E1 and E2 in the gate columns of their E3 and E4 partners, turned the same way.
proc ::asqual::layout::upper_row {lower partner originals} {
    set gates {}
    set contacts {}
    dict for {column device} [dict get $lower gates] {
        lassign $device name gate from to
        if {![dict exists $partner $name]} {
            continue
        }
        lassign [dict get $partner $name] above_name above_gate above_from above_to
        if {[lindex [dict get $originals $name] 0] ne $from} {
            lassign [list $above_to $above_from] above_from above_to
        }
        dict set gates $column [list $above_name $above_gate $above_from $above_to]
        foreach {side net} [list [expr {$column - 1}] $above_from [expr {$column + 1}] $above_to] {
            if {[dict exists $contacts $side] && [dict get $contacts $side] ne $net} {
                error "the upper row needs $net and [dict get $contacts $side] in column $side"
            }
            dict set contacts $side $net
        }
    }
    set strips {}
    set first ""
    set previous ""
    foreach column [lsort -integer [dict keys $contacts]] {
        if {$first eq ""} {
            set first $column
        } elseif {![dict exists $gates [expr {$column - 1}]]} {
            lappend strips [list $first $previous]
            set first $column
        }
        set previous $column
    }
    if {$first ne ""} {
        lappend strips [list $first $previous]
    }
    return [dict create gates $gates contacts $contacts strips $strips]
}

# Latch pfets above the latch nfets with the same gate (P2 and N2 on Y, P1 and N1 on Y_N), each
# turned either way, finger over finger.
proc ::asqual::layout::pfet_slots {latch left right width {start 2}} {
    set slots {}
    set pfet_of {N1 P1 N2 P2}
    foreach flips {{0 0} {0 1} {1 0} {1 1}} {
        lassign $flips left_flip right_flip
        set left_segment [latch_segment [dict get $latch [dict get $pfet_of $left]] $left_flip]
        set right_segment [latch_segment [dict get $latch [dict get $pfet_of $right]] $right_flip]
        set placed {}
        set column $start
        foreach device $left_segment {
            lappend placed [list $column $device]
            incr column 2
        }
        set column [expr {2 * $width - 2 - 2 * [llength $right_segment]}]
        foreach device $right_segment {
            lappend placed [list $column $device]
            incr column 2
        }
        lappend slots $placed
    }
    return $slots
}

# A latch device's fingers end to end, every second one turned so that neighbours share their
# contact; turned, the first finger is turned and the rest alternate from it.
proc ::asqual::layout::latch_segment {fingers turned} {
    set segment {}
    set index $turned
    foreach device $fingers {
        lappend segment [expr {$index % 2 ? [flip $device] : $device}]
        incr index
    }
    return $segment
}

# A lower row's gates and contacts with the fingers' copies named in the order they first
# appear, so that placements that differ only in which copy stands where count once.
proc ::asqual::layout::canonical_row {lower} {
    set text [list [dict get $lower gates] [dict get $lower contacts]]
    set names {}
    set result ""
    set start 0
    foreach {whole base} [regexp -all -inline -indices {([A-Za-z][0-9]_?[0-9]*)f[0-9]+} $text] {
        set name [string range $text {*}$whole]
        set prefix [string range $text {*}$base]
        if {![dict exists $names $name]} {
            dict set names $name ${prefix}f[llength [lsearch -all -glob [dict keys $names] ${prefix}f*]]
        }
        append result [string range $text $start [expr {[lindex $whole 0] - 1}]] [dict get $names $name]
        set start [expr {[lindex $whole 1] + 1}]
    }
    return [append result [string range $text $start end]]
}

# Static cells
# A column is {gate n p length}: the nfet and pfet that one poly of length nm gates, each {name
# drain source} or empty. Fingers of one stage pair up in order, and a device with no partner
# stands alone. A gate longer than 150 nm spans more than two grid columns (span), so a static
# cell's contacts and gates may fall on either parity.

# Devices by gate and length, in the order of their keys: {{gate length} {nfets pfets} ...}.
proc ::asqual::layout::gate_groups {devices} {
    set nfets {}
    set pfets {}
    foreach device $devices {
        set entry [list [dict get $device name] [dict get $device drain] [dict get $device source]]
        set key [list [dict get $device gate] [gate_length $device]]
        if {[dict get $device model] eq "pfet_01v8"} {
            dict lappend pfets $key $entry
        } else {
            dict lappend nfets $key $entry
        }
    }
    set groups {}
    foreach key [lsort -unique [concat [dict keys $nfets] [dict keys $pfets]]] {
        set below [expr {[dict exists $nfets $key] ? [dict get $nfets $key] : {}}]
        set above [expr {[dict exists $pfets $key] ? [dict get $pfets $key] : {}}]
        lappend groups $key [list $below $above]
    }
    return $groups
}

# A group's devices paired in the order given, the rest alone.
proc ::asqual::layout::paired {key below above} {
    lassign $key gate length
    set columns {}
    for {set index 0} {$index < max([llength $below], [llength $above])} {incr index} {
        lappend columns [list $gate [lindex $below $index] [lindex $above $index] $length]
    }
    return $columns
}

proc ::asqual::layout::static_columns {devices} {
    set columns {}
    foreach {key pair} [gate_groups $devices] {
        lappend columns {*}[paired $key {*}$pair]
    }
    return $columns
}

# Every way of pairing each gate's nfets with its pfets of the same length: {{column ...} ...}.
# The converter's Q and Q_N each gate one nfet and two pfets, which makes four.
proc ::asqual::layout::column_pairings {devices} {
    set results [list {}]
    foreach {key pair} [gate_groups $devices] {
        lassign $pair below above
        set ways {}
        set seen {}
        if {[llength $below] >= [llength $above]} {
            set orders [lmap order [permutations $below] {list $order $above}]
        } else {
            set orders [lmap order [permutations $above] {list $below $order}]
        }
        foreach order $orders {
            set columns [paired $key {*}$order]
            if {![dict exists $seen [lsort $columns]]} {
                dict set seen [lsort $columns] 1
                lappend ways $columns
            }
        }
        set results [concat {*}[lmap result $results {lmap way $ways {concat $result $way}}]]
    }
    return $results
}

proc ::asqual::layout::flip_column {column} {
    lassign $column gate n p length
    foreach name {n p} {
        if {[llength [set $name]]} {
            lassign [set $name] device drain source
            set $name [list $device $source $drain]
        }
    }
    return [list $gate $n $p $length]
}

# Placements of a static cell, narrowest first: {gates {column gate ...} rows {n {contacts strips}
# p {contacts strips}} devices {column {n p}} lengths {column nm} centres {column nm} width}, each
# keyed by the column of the gate's contact.
proc ::asqual::layout::static_placements {devices} {
    set columns [static_columns $devices]
    set found {}
    set seen {}
    foreach order [permutations $columns] {
        set count [llength $order]
        for {set flips 0} {$flips < (1 << $count)} {incr flips} {
            set placed {}
            set index 0
            foreach column $order {
                lappend placed [expr {($flips >> $index) & 1 ? [flip_column $column] : $column}]
                incr index
            }
            set placement [static_layout $placed]
            set key [list [dict get $placement gates] [dict get $placement rows]]
            if {![dict exists $seen $key]} {
                dict set seen $key 1
                lappend found [list [dict get $placement width] $placement]
            }
        }
    }
    return [lmap entry [lsort -integer -index 0 $found] {lindex $entry 1}]
}

proc ::asqual::layout::static_layout {placed} {
    set layout [open_layout]
    foreach column $placed {
        set layout [place_column $layout $column]
    }
    return [close_layout $layout]
}

# A layout in progress: right is the last column's right contact (at the start, where the first
# column's left one goes), and tails holds each row's last contact as {column net}.
proc ::asqual::layout::open_layout {} {
    return [dict create right 2 tails {n {} p {}} gates {} devices {} lengths {} centres {} \
        contacts {n {} p {}} strips {n {} p {}}]
}

# The next column of a layout, as far left as the rows allow: its contact in a row is the row's
# last contact where both are on one net, else it keeps the diffusion spacing from it. The gate
# stands midway between its contacts, and its own contact in its middle column, or in the column
# left of its middle where that falls between two.
proc ::asqual::layout::place_column {layout column} {
    lassign $column gate n p length
    set span [span $length]
    set gap [break_columns]
    set left [dict get $layout right]
    set clear {}
    set clash 0
    foreach row {n p} device [list $n $p] {
        set tail [dict get $layout tails $row]
        if {![llength $device] || ![llength $tail]} {
            continue
        }
        lassign $tail last net
        lappend clear [expr {$last + $gap}]
        if {!($left == $last && $net eq [lindex $device 1]) && $left < $last + $gap} {
            set clash 1
        }
    }
    # Once one row moves on, no row can share its last contact.
    if {$clash} {
        set left [tcl::mathfunc::max $left {*}$clear]
    }
    set right [expr {$left + $span}]
    set middle [expr {$left + $span / 2}]
    dict set layout gates $middle $gate
    dict set layout devices $middle [list $n $p]
    dict set layout lengths $middle $length
    dict set layout centres $middle [expr {[x $left] + $span * [rule column] / 2}]
    foreach row {n p} device [list $n $p] {
        if {![llength $device]} {
            continue
        }
        dict set layout contacts $row $left [lindex $device 1]
        dict set layout contacts $row $right [lindex $device 2]
        set strips [dict get $layout strips $row]
        if {[lindex [dict get $layout tails $row] 0] eq $left} {
            lset strips end 1 $right
        } else {
            lappend strips [list $left $right]
        }
        dict set layout strips $row $strips
        dict set layout tails $row [list $right [lindex $device 2]]
    }
    dict set layout right $right
    return $layout
}

proc ::asqual::layout::close_layout {layout} {
    set rows {}
    foreach row {n p} {
        dict set rows $row [dict create contacts [dict get $layout contacts $row] strips [dict get $layout strips $row]]
    }
    set width [expr {([dict get $layout right] + 3) / 2}]
    return [dict create gates [dict get $layout gates] rows $rows devices [dict get $layout devices] \
        lengths [dict get $layout lengths] centres [dict get $layout centres] width $width]
}

# What the rest of a layout depends on: each row's last contact, its net only where the next
# column may share it, and nothing once it stands the diffusion spacing back.
proc ::asqual::layout::layout_tails {layout} {
    set right [dict get $layout right]
    set found {}
    foreach row {n p} {
        set tail [dict get $layout tails $row]
        if {![llength $tail]} {
            lappend found {}
            continue
        }
        lassign $tail last net
        set distance [expr {$right - $last}]
        lappend found [expr {$distance == 0 ? [list 0 $net] : $distance < [break_columns] ? $distance : {}}]
    }
    return $found
}

# Placements of a cell of many columns (the converter's nine), narrowest first. Nine columns have
# 9! 2^9 orders and turns, too many to lay out. A column's place depends only on the rows' last
# contacts, so the rows grow a column at a time, each column either way round, and partial rows
# that used the same columns and end alike are one, the one that wastes fewest columns between
# its gates standing for all (the width is the columns' spans and that waste). That leaves at
# most 2^9 sets of columns times their ends; the converter's come to 1,456 in a step at most,
# under the beam of partial rows kept, so its search misses no order. Each pairing of the gates'
# nfets and pfets is searched.
#
# weighed: the nets whose wiring costs most. Each placement carries its span, the columns from each
# weighed net's first contact or gate to its last, summed. Of partial rows that waste alike the one
# of least span stands for all, so of placements of one width the one of least span comes first.
# Orders that tie with it on both, up to ties of them, are kept beside it for the router to choose
# among (first_routed).
proc ::asqual::layout::beam_placements {devices weighed {beam 2000} {ties 16}} {
    set found {}
    set seen {}
    foreach columns [column_pairings $devices] {
        set nets [lmap column $columns {column_nets $column}]
        set widths [lmap column $columns {span [lindex $column 3]}]
        set waiting_after {}
        set partial [list [list 0 0 [open_layout] [lsearch -all $columns *] 0 {} {{}}]]
        for {set placed 0} {$placed < [llength $columns]} {incr placed} {
            set best {}
            foreach entry $partial {
                lassign $entry - - layout remaining used reach orders
                foreach index $remaining {
                    set column [lindex $columns $index]
                    set rest [lsearch -all -inline -not -exact $remaining $index]
                    # Nets the columns left still reach
                    if {![dict exists $waiting_after $rest]} {
                        set waiting {}
                        foreach other $rest {
                            foreach net [lindex $nets $other] {
                                dict set waiting $net 1
                            }
                        }
                        dict set waiting_after $rest $waiting
                    }
                    set waiting [dict get $waiting_after $rest]
                    set width [lindex $widths $index]
                    set spans [expr {$used + $width}]
                    foreach turned [list $column [flip_column $column]] {
                        set next [place_column $layout $turned]
                        set right [dict get $next right]
                        set waste [expr {$right - $spans}]
                        set grown [extend_reach $reach [placed_terminals $next $turned $width] $weighed]
                        set cost [partial_span $grown $waiting $right]
                        set key [list $rest [layout_tails $next]]
                        set held [expr {[dict exists $best $key] ? [dict get $best $key] : {}}]
                        # A tie adds its orders
                        if {[llength $held] && [lindex $held 0] == $waste && [lindex $held 1] == $cost} {
                            set kept [lindex $held end]
                            foreach order [lrange $orders 0 [expr {$ties - [llength $kept] - 1}]] {
                                lappend kept [linsert $order end $turned]
                            }
                            dict set best $key [lreplace $held end end $kept]
                            continue
                        }
                        # Worse than the one held
                        if {[llength $held] && ([lindex $held 0] < $waste || \
                                [lindex $held 0] == $waste && [lindex $held 1] < $cost)} {
                            continue
                        }
                        set extended [lmap order $orders {linsert $order end $turned}]
                        dict set best $key [list $waste $cost $next $rest $spans $grown $extended]
                    }
                }
            }
            set partial [lsort -integer -index 1 [dict values $best]]
            set partial [lrange [lsort -integer -index 0 $partial] 0 [expr {$beam - 1}]]
        }
        foreach entry $partial {
            foreach order [lindex $entry end] {
                set placement [static_layout $order]
                set key [list [dict get $placement gates] [dict get $placement rows]]
                if {![dict exists $seen $key]} {
                    dict set seen $key 1
                    dict set placement span [lindex $entry 1]
                    lappend found [list [dict get $placement width] [lindex $entry 1] \
                        [static_crossings $placement] $placement]
                }
            }
        }
    }
    return [rank_placements $found]
}

# Placements from {width span crossings placement ...}: narrowest first, then of least span, then
# least crowded, since a crowded placement may take many tries and still not route.
proc ::asqual::layout::rank_placements {found} {
    foreach index {2 1 0} {
        set found [lsort -integer -index $index $found]
    }
    return [lmap entry $found {lindex $entry 3}]
}

# Nets of a column: its gate and its devices' contacts.
proc ::asqual::layout::column_nets {column} {
    lassign $column gate n p
    set nets [list $gate]
    foreach device [list $n $p] {
        if {[llength $device]} {
            lappend nets [lindex $device 1] [lindex $device 2]
        }
    }
    return $nets
}

# Where the column last placed in a layout, width columns from contact to contact, put its gate and
# contacts, as {net column ...}.
proc ::asqual::layout::placed_terminals {layout column width} {
    lassign $column gate n p
    set right [dict get $layout right]
    set left [expr {$right - $width}]
    set found [list $gate [expr {$left + $width / 2}]]
    foreach device [list $n $p] {
        if {[llength $device]} {
            lappend found [lindex $device 1] $left [lindex $device 2] $right
        }
    }
    return $found
}

# Each weighed net's first and last column so far: {net {first last} ...}.
proc ::asqual::layout::extend_reach {reach terminals weighed} {
    foreach {net column} $terminals {
        if {$net ni $weighed} {
            continue
        }
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] first last
            dict set reach $net [list [expr {min($first, $column)}] [expr {max($last, $column)}]]
        } else {
            dict set reach $net [list $column $column]
        }
    }
    return $reach
}

# Summed span of a partial row's nets. A net that the columns still waiting will reach again
# counts up to the row's right end, so that whatever follows adds the same to every partial row
# that ends alike.
proc ::asqual::layout::partial_span {reach waiting right} {
    set total 0
    dict for {net range} $reach {
        lassign $range first last
        incr total [expr {([dict exists $waiting $net] ? $right : $last) - $first}]
    }
    return $total
}

# Crowding of a static placement: the most nets other than the supplies whose contacts and gates
# stand on both sides of one column.
proc ::asqual::layout::static_crossings {placement} {
    set spans {}
    foreach row {n p} {
        dict for {column net} [dict get $placement rows $row contacts] {
            dict lappend spans $net $column
        }
    }
    dict for {column gate} [dict get $placement gates] {
        dict lappend spans $gate $column
    }
    set most 0
    for {set cut 1} {$cut < 2 * [dict get $placement width]} {incr cut} {
        set count 0
        dict for {net columns} $spans {
            if {$net ni {VGND VPWR} && [tcl::mathfunc::min {*}$columns] <= $cut && [tcl::mathfunc::max {*}$columns] > $cut} {
                incr count
            }
        }
        set most [expr {max($most, $count)}]
    }
    return $most
}
