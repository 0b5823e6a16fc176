# Layout of the row cells: placement of the device rows, a grid router for li1 and met1, and the
# shapes that asqual/magic.tcl paints. Lengths are in nanometres.
#
# EQUAL cells have three device rows. The lower nfet row holds E3 and E4, the upper nfet row E1 over
# E3 and E2 over E4, so each input's poly crosses both rows and ends in an li1 pin above the upper
# row. Each end of the cell is a latch column: one latch nfet in the lower row and the pfet with the
# same gate in the pfet row, on one poly. Columns are 240 nm apart: even ones are contact columns on
# the site edges, odd ones gate columns on the site centres (the li1 and met2 tracks). Rows are
# 185 nm apart, so the met1 tracks are the odd rows.

namespace eval ::asqual::layout {
    variable rules [dict create \
        column 240 row 185 \
        licon 170 li_width 170 met1_width 230 met1_mcon_end 60 \
        diff_end 145 poly_endcap 130 poly_pad_width 270 poly_pad_height 330 \
        via1 260 nwell_overhang 190 \
        tap_width 170 tap_height 420 implant_enclosure 125 implant_spacing 380 li_enclosure 80]
    variable cost [dict create li_along 10 li_across 14 met1_along 10 met1_across 14 mcon 25]
    # Negotiated routing: rounds at most, the price of a crowded node in the first round and its
    # rise in each round after, and the price of each earlier round that found a node crowded.
    variable negotiation [dict create rounds 40 pressure 20 growth 1.5 history 10]
}

proc ::asqual::layout::rule {key} {
    variable rules
    return [dict get $rules $key]
}

proc ::asqual::layout::x {column} { return [expr {$column * [rule column]}] }
proc ::asqual::layout::y {row} { return [expr {$row * [rule row]}] }

# Rows of the grid, from the template's device rows
proc ::asqual::layout::grid_row {length} {
    set step [rule row]
    if {$length % $step} {
        error "row template places a device row at $length nm, off the $step nm grid"
    }
    return [expr {$length / $step}]
}

# Chains of devices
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
# The latch nfets stand at both ends. Where a latch and its neighbouring network meet on one net,
# the diffusion runs on through an empty gate column (a bridge), which keeps the latch poly clear of
# the upper row; elsewhere two devices on one net share their contact.
proc ::asqual::layout::columns {left segments right} {
    set gates {}
    set contacts {}
    set strips {}
    set first 2
    set column 2
    set last_net ""
    set parts [concat [list [list bridge [list $left]]] [lmap segment $segments {list share $segment}] \
        [list [list bridge [list $right]]]]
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
    return [regexp {^e[1-4]_[0-9]+$} $net]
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
        dict set latch [lindex $device 0] $device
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
                            lappend arrangements $flips $middle_segments
                        }
                    }
                }
            }
        }
        foreach flips {{0 0} {0 1} {1 0} {1 1}} {
            foreach middle_segments $mixed {
                lappend arrangements $flips $middle_segments
            }
        }
        foreach {flips middle_segments} $arrangements {
            lassign $flips left_flip right_flip
            set left_device [dict get $latch $left]
            set right_device [dict get $latch $right]
            if {$left_flip} { set left_device [flip $left_device] }
            if {$right_flip} { set right_device [flip $right_device] }
            set lower [columns $left_device $middle_segments $right_device]
            lappend found [list [dict get $lower last] $lower $left $right]
        }
    }

    set result {}
    set seen {}
    foreach entry [lsort -integer -index 0 $found] {
        lassign $entry last lower left right
        set key [list [dict get $lower gates] [dict get $lower contacts]]
        if {[dict exists $seen $key]} {
            continue
        }
        dict set seen $key 1
        if {[catch {upper_row $lower $partner $originals} upper]} {
            continue
        }
        set width [expr {($last + 2) / 2}]
        foreach pfets [pfet_slots $latch $left $right $width] {
            set placement [dict create lower $lower upper $upper pfets $pfets width $width]
            lappend result [list [crossings $placement] [stretch $placement] $width $placement]
        }
    }
    # Least crowded first, since a crowded placement may take many tries and still not route;
    # then the shortest inner nodes and the narrowest.
    foreach index {2 1 0} {
        set result [lsort -integer -index $index $result]
    }
    return [lmap entry $result {lindex $entry 3}]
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
# turned either way.
proc ::asqual::layout::pfet_slots {latch left right width} {
    set slots {}
    set pfet_of {N1 P1 N2 P2}
    set right_column [expr {2 * $width - 4}]
    foreach flips {{0 0} {0 1} {1 0} {1 1}} {
        lassign $flips left_flip right_flip
        set left_device [dict get $latch [dict get $pfet_of $left]]
        set right_device [dict get $latch [dict get $pfet_of $right]]
        if {$left_flip} { set left_device [flip $left_device] }
        if {$right_flip} { set right_device [flip $right_device] }
        lappend slots [list [list 2 $left_device] [list $right_column $right_device]]
    }
    return $slots
}

# Grid
# owner(layer,column,row) is the net that holds a node: drawn when drawn() has it, else only held
# clear for a via or a router's pin access. layer is li or m1.

proc ::asqual::layout::reset {columns} {
    variable owner
    variable drawn
    variable mcon
    variable span
    array unset owner
    array unset drawn
    array unset mcon
    set span $columns
}

proc ::asqual::layout::hold {layer column row net {draw 1}} {
    variable owner
    variable drawn
    set key $layer,$column,$row
    if {[info exists owner($key)] && $owner($key) ne $net} {
        error "node $key of $owner($key) is wanted by $net"
    }
    set owner($key) $net
    if {$draw} {
        set drawn($key) 1
    }
}

# Whether net may use a node: free, and no other net within one step on the same layer.
proc ::asqual::layout::open_for {net layer column row} {
    variable owner
    variable span
    if {$column < 1 || $column > $span - 1 || $row < 0 || $row > 18} {
        return 0
    }
    for {set i [expr {$column - 1}]} {$i <= $column + 1} {incr i} {
        for {set j [expr {$row - 1}]} {$j <= $row + 1} {incr j} {
            if {[info exists owner($layer,$i,$j)] && $owner($layer,$i,$j) ne $net} {
                return 0
            }
        }
    }
    return 1
}

proc ::asqual::layout::mcon_open {net column row} {
    variable mcon
    for {set i [expr {$column - 1}]} {$i <= $column + 1} {incr i} {
        for {set j [expr {$row - 1}]} {$j <= $row + 1} {incr j} {
            if {[info exists mcon($i,$j)]} {
                return 0
            }
        }
    }
    return [expr {[open_for $net li $column $row] && [open_for $net m1 $column $row]}]
}

# Shortest path from the net's connected nodes to any target node; marks and returns it. In the
# negotiated mode other nets' routes are no obstacle but a price, and the path is marked as a route.
proc ::asqual::layout::connect {net sources targets {mode hard}} {
    variable cost
    variable mcon
    variable negotiation
    variable pressure
    set soft [expr {$mode eq "soft"}]
    if {$soft} {
        set weight [dict get $negotiation history]
    }
    set goal {}
    foreach node $targets {
        dict set goal $node 1
    }
    array set best {}
    array set from {}
    array set queue {}
    foreach node $sources {
        set best($node) 0
        lappend queue(0) $node
    }
    set li_along [dict get $cost li_along]
    set li_across [dict get $cost li_across]
    set met1_along [dict get $cost met1_along]
    set met1_across [dict get $cost met1_across]
    set via [dict get $cost mcon]
    set reached ""
    set level 0
    set pending [llength $sources]
    while {$pending && $reached eq ""} {
        if {![info exists queue($level)]} {
            set level [tcl::mathfunc::min {*}[array names queue]]
        }
        set nodes $queue($level)
        unset queue($level)
        incr pending -[llength $nodes]
        foreach node $nodes {
            if {$best($node) < $level} {
                continue
            }
            if {[dict exists $goal $node]} {
                set reached $node
                break
            }
            lassign [split $node ,] layer column row
            if {$layer eq "li"} {
                set steps [list li [expr {$column + 1}] $row $li_across li [expr {$column - 1}] $row $li_across \
                    li $column [expr {$row + 1}] $li_along li $column [expr {$row - 1}] $li_along]
                set other m1
            } else {
                set steps [list m1 [expr {$column + 1}] $row $met1_along m1 [expr {$column - 1}] $row $met1_along \
                    m1 $column [expr {$row + 1}] $met1_across m1 $column [expr {$row - 1}] $met1_across]
                set other li
            }
            # A pin's reserved via serves its own net, where an input's two pins must be joined.
            if {$soft} {
                set price [via_price $net $column $row $via $pressure]
                if {$price ne ""} {
                    lappend steps $other $column $row $price
                }
            } elseif {[info exists mcon($column,$row)] ? $mcon($column,$row) in [list $net pin:$net] : [mcon_open $net $column $row]} {
                lappend steps $other $column $row $via
            }
            foreach {next_layer i j price} $steps {
                set next $next_layer,$i,$j
                if {![open_for $net $next_layer $i $j]} {
                    continue
                }
                if {$soft} {
                    incr price [node_price $net $next $pressure $weight]
                }
                set total [expr {$level + $price}]
                if {[info exists best($next)] && $best($next) <= $total} {
                    continue
                }
                set best($next) $total
                set from($next) $node
                lappend queue($total) $next
                incr pending
            }
        }
    }
    if {$reached eq ""} {
        return {}
    }
    set path [list $reached]
    set node $reached
    while {[info exists from($node)]} {
        set node $from($node)
        lappend path $node
    }
    set previous ""
    foreach node $path {
        lassign [split $node ,] layer column row
        if {$soft} {
            take $net $node
        } else {
            hold $layer $column $row $net
        }
        if {$previous ne ""} {
            lassign [split $previous ,] previous_layer
            if {$previous_layer ne $layer} {
                if {$soft} {
                    take_via $net $column $row
                } else {
                    set mcon($column,$row) $net
                }
            }
        }
        set previous $node
    }
    return $path
}

# Negotiated routing
# Every net is routed as if alone, paying for nodes near other nets' routes, and all are routed
# again with the price raised until no two nets crowd one another. used(node) and vias(column,row)
# hold the nets routed there; history(node) counts the rounds that found it crowded.

proc ::asqual::layout::take {net node} {
    variable used
    variable routes
    if {![info exists used($node)] || $net ni $used($node)} {
        lappend used($node) $net
        lappend routes($net) $node
    }
}

proc ::asqual::layout::take_via {net column row} {
    variable vias
    variable via_routes
    if {![info exists vias($column,$row)] || $net ni $vias($column,$row)} {
        lappend vias($column,$row) $net
        lappend via_routes($net) $column,$row
    }
}

# Other nets routed within one step of a node on its layer.
proc ::asqual::layout::crowd {net node} {
    variable used
    lassign [split $node ,] layer column row
    set others {}
    for {set i [expr {$column - 1}]} {$i <= $column + 1} {incr i} {
        for {set j [expr {$row - 1}]} {$j <= $row + 1} {incr j} {
            if {[info exists used($layer,$i,$j)]} {
                foreach other $used($layer,$i,$j) {
                    if {$other ne $net && $other ni $others} {
                        lappend others $other
                    }
                }
            }
        }
    }
    return $others
}

proc ::asqual::layout::node_price {net node pressure weight} {
    variable history
    set price [expr {round($pressure * [llength [crowd $net $node]])}]
    if {[info exists history($node)]} {
        incr price [expr {$weight * $history($node)}]
    }
    return $price
}

# Price of a via, or empty where a fixed via or one of the net's own stands too close.
proc ::asqual::layout::via_price {net column row base pressure} {
    variable mcon
    variable vias
    if {[info exists mcon($column,$row)]} {
        return [expr {$mcon($column,$row) in [list $net pin:$net] ? $base : ""}]
    }
    set others 0
    for {set i [expr {$column - 1}]} {$i <= $column + 1} {incr i} {
        for {set j [expr {$row - 1}]} {$j <= $row + 1} {incr j} {
            if {[info exists mcon($i,$j)]} {
                return ""
            }
            if {![info exists vias($i,$j)]} {
                continue
            }
            foreach other $vias($i,$j) {
                if {$other ne $net} {
                    incr others
                } elseif {$i != $column || $j != $row} {
                    return ""
                }
            }
        }
    }
    return [expr {$base + round($pressure * $others)}]
}

proc ::asqual::layout::rip_up {net} {
    variable used
    variable vias
    variable routes
    variable via_routes
    foreach node [expr {[info exists routes($net)] ? $routes($net) : {}}] {
        set used($node) [lsearch -all -inline -not -exact $used($node) $net]
    }
    foreach site [expr {[info exists via_routes($net)] ? $via_routes($net) : {}}] {
        set vias($site) [lsearch -all -inline -not -exact $vias($site) $net]
    }
    set routes($net) {}
    set via_routes($net) {}
}

# Nodes and vias of a round's routes that crowd another net's; each node's history grows.
proc ::asqual::layout::crowded {} {
    variable routes
    variable via_routes
    variable vias
    variable history
    set count 0
    foreach net [array names routes] {
        foreach node $routes($net) {
            if {[llength [crowd $net $node]]} {
                incr history($node)
                incr count
            }
        }
        foreach site $via_routes($net) {
            lassign [split $site ,] column row
            for {set i [expr {$column - 1}]} {$i <= $column + 1} {incr i} {
                for {set j [expr {$row - 1}]} {$j <= $row + 1} {incr j} {
                    if {[info exists vias($i,$j)] && [llength [lsearch -all -inline -not -exact $vias($i,$j) $net]]} {
                        incr history(li,$column,$row)
                        incr history(m1,$column,$row)
                        incr count
                    }
                }
            }
        }
    }
    return $count
}

# Route the nets together; returns the empty string, or the first net left crowded after the
# last round. The routes are then held as drawn nodes and vias.
proc ::asqual::layout::negotiate {terminals order} {
    variable negotiation
    variable used
    variable vias
    variable routes
    variable via_routes
    variable history
    variable mcon
    variable pressure
    array unset used
    array unset vias
    array unset routes
    array unset via_routes
    array unset history
    set pressure [dict get $negotiation pressure]
    for {set round 0} {$round < [dict get $negotiation rounds]} {incr round} {
        foreach net $order {
            if {![dict exists $terminals $net]} {
                continue
            }
            rip_up $net
            if {![join_groups $net [dict get $terminals $net] soft]} {
                return $net
            }
        }
        if {![crowded]} {
            foreach net $order {
                foreach node [expr {[info exists routes($net)] ? $routes($net) : {}}] {
                    lassign [split $node ,] layer column row
                    hold $layer $column $row $net
                }
                foreach site [expr {[info exists via_routes($net)] ? $via_routes($net) : {}}] {
                    set mcon($site) $net
                }
            }
            return ""
        }
        set pressure [expr {$pressure + [dict get $negotiation growth]}]
    }
    foreach net $order {
        foreach node [expr {[info exists routes($net)] ? $routes($net) : {}}] {
            if {[llength [crowd $net $node]]} {
                return $net
            }
        }
    }
    return [lindex $order 0]
}

proc ::asqual::layout::nodes_of {net} {
    variable owner
    variable drawn
    set found {}
    foreach key [array names owner] {
        if {$owner($key) eq $net && [info exists drawn($key)]} {
            lappend found $key
        }
    }
    return [lsort $found]
}

# Terminals of every net: {net {{node ...} ...}}, the first group of each net already connected.
proc ::asqual::layout::route_nets {terminals order} {
    foreach net $order {
        if {[dict exists $terminals $net] && ![join_groups $net [dict get $terminals $net] hard]} {
            return $net
        }
    }
    return ""
}

# Join a net's groups of nodes to its first group, nearest first; returns whether all were joined.
proc ::asqual::layout::join_groups {net groups mode} {
    set tree [lindex $groups 0]
    set waiting [lrange $groups 1 end]
    while {[llength $waiting]} {
        set targets {}
        set owner_of {}
        set index 0
        foreach group $waiting {
            foreach node $group {
                lappend targets $node
                dict set owner_of $node $index
            }
            incr index
        }
        set path [connect $net $tree $targets $mode]
        if {![llength $path]} {
            return 0
        }
        set index [dict get $owner_of [lindex $path 0]]
        set tree [concat $tree $path [lindex $waiting $index]]
        set waiting [lreplace $waiting $index $index]
    }
    return 1
}

# Shapes
# A shape is {layer x1 y1 x2 y2} with Magic's layer names; a label is {text layer x1 y1 x2 y2}.

proc ::asqual::layout::box {layer cx cy half_x half_y} {
    return [list $layer [expr {$cx - $half_x}] [expr {$cy - $half_y}] [expr {$cx + $half_x}] [expr {$cy + $half_y}]]
}

proc ::asqual::layout::rails {width} {
    set height [::asqual::template::get height]
    set metal [expr {[::asqual::template::get rail_met1_width] / 2}]
    set local [expr {[::asqual::template::get rail_li1_width] / 2}]
    set cut [expr {[rule licon] / 2}]
    set shapes {}
    foreach level [list 0 $height] {
        lappend shapes [list metal1 0 [expr {$level - $metal}] $width [expr {$level + $metal}]]
        lappend shapes [list locali 0 [expr {$level - $local}] $width [expr {$level + $local}]]
        for {set column 1} {[x $column] < $width} {incr column 2} {
            lappend shapes [box viali [x $column] $level $cut $cut]
        }
    }
    return $shapes
}

proc ::asqual::layout::wells {width} {
    set edge [::asqual::template::get well_edge]
    set overhang [rule nwell_overhang]
    return [list \
        [list nwell [expr {-$overhang}] $edge [expr {$width + $overhang}] [::asqual::template::get nwell_top]] \
        [list pwell 0 0 $width $edge]]
}

proc ::asqual::layout::supply_labels {width} {
    set height [::asqual::template::get height]
    set metal [expr {[::asqual::template::get rail_met1_width] / 2}]
    set edge [::asqual::template::get well_edge]
    return [list \
        [list VGND metal1 0 [expr {-$metal}] $width $metal] \
        [list VPWR metal1 0 [expr {$height - $metal}] $width [expr {$height + $metal}]] \
        [list VPB nwell 0 [expr {$edge + 200}] $width [expr {$edge + 400}]] \
        [list VNB pwell 0 200 $width 400]]
}

# Join nodes of a net that touch only at a corner through one of the two other nodes of their
# square, so that the drawn metal has no notch. A corner that other nets crowd refuses the routing.
proc ::asqual::layout::close_nets {} {
    variable owner
    variable drawn
    foreach key [lsort [array names drawn]] {
        lassign [split $key ,] layer column row
        set net $owner($key)
        foreach dj {1 -1} {
            set other $layer,[expr {$column + 1}],[expr {$row + $dj}]
            if {![info exists drawn($other)] || $owner($other) ne $net} {
                continue
            }
            set corners [list $layer,[expr {$column + 1}],$row $layer,$column,[expr {$row + $dj}]]
            set joined 0
            foreach corner $corners {
                if {[info exists drawn($corner)] && $owner($corner) eq $net} {
                    set joined 1
                }
            }
            foreach corner $corners {
                if {$joined} {
                    break
                }
                lassign [split $corner ,] - i j
                if {![info exists owner($corner)] && [open_for $net $layer $i $j]} {
                    hold $layer $i $j $net
                    set joined 1
                }
            }
            if {!$joined} {
                return 0
            }
        }
    }
    return 1
}

# Routed nodes as shapes: a square per node, a bar between each two side by side, and the cuts.
proc ::asqual::layout::wiring {} {
    variable owner
    variable drawn
    variable mcon
    set shapes {}
    set half_li [expr {[rule li_width] / 2}]
    set half_metal [expr {[rule met1_width] / 2}]
    set long_metal [expr {[rule licon] / 2 + [rule met1_mcon_end]}]
    set cut [expr {[rule licon] / 2}]
    foreach key [lsort [array names drawn]] {
        lassign [split $key ,] layer column row
        set net $owner($key)
        set cx [x $column]
        set cy [y $row]
        if {$layer eq "li"} {
            lappend shapes [box locali $cx $cy $half_li $half_li]
        } else {
            set along [expr {[info exists mcon($column,$row)] ? $long_metal : $half_metal}]
            lappend shapes [box metal1 $cx $cy $along $half_metal]
        }
        foreach {di dj} {1 0 0 1} {
            set other $layer,[expr {$column + $di}],[expr {$row + $dj}]
            if {[info exists drawn($other)] && $owner($other) eq $net} {
                lassign [split $other ,] - i j
                set half [expr {$layer eq "li" ? $half_li : $half_metal}]
                set kind [expr {$layer eq "li" ? "locali" : "metal1"}]
                lappend shapes [list $kind [expr {$cx - $half}] [expr {$cy - $half}] [expr {[x $i] + $half}] [expr {[y $j] + $half}]]
            }
        }
    }
    foreach key [lsort [array names mcon]] {
        if {[string match pin:* $mcon($key)] || [string match rail:* $mcon($key)]} {
            continue
        }
        lassign [split $key ,] column row
        lappend shapes [box viali [x $column] [y $row] $cut $cut]
    }
    return $shapes
}

# EQUAL cells

# Device rows of a placement: {kind row_y strips contacts gates}, kind ndiff or pdiff.
proc ::asqual::layout::device_rows {placement} {
    set lower [dict get $placement lower]
    set upper [dict get $placement upper]
    set rows [list \
        [list ndiff [::asqual::template::get lower_row_y] [dict get $lower strips] [contacted $lower] [dict get $lower gates]] \
        [list ndiff [::asqual::template::get upper_row_y] [dict get $upper strips] [contacted $upper] [dict get $upper gates]]]
    set strips {}
    set contacts {}
    set gates {}
    foreach slot [dict get $placement pfets] {
        lassign $slot column device
        lappend strips [list $column [expr {$column + 2}]]
        dict set contacts $column [lindex $device 2]
        dict set contacts [expr {$column + 2}] [lindex $device 3]
        dict set gates [expr {$column + 1}] $device
    }
    lappend rows [list pdiff [::asqual::template::get pfet_row_y] $strips $contacts $gates]
    return $rows
}

# Grid rows of the device rows, the input pins' contacts and the latch gates' contacts.
proc ::asqual::layout::levels {} {
    set upper [grid_row [::asqual::template::get upper_row_y]]
    return [dict create \
        lower [grid_row [::asqual::template::get lower_row_y]] \
        upper $upper \
        pfet [grid_row [::asqual::template::get pfet_row_y]] \
        pin [grid_row [::asqual::template::get pin_y]] \
        latch $upper]
}

# Hold the pins, contacts and rails; returns {net {group ...}}, the rail first for VGND. Every cut
# gets li1 one row above and below, which the kit's enclosure rule wants on two opposite sides.
proc ::asqual::layout::terminals {placement} {
    variable mcon
    set last [expr {2 * [dict get $placement width]}]
    set groups {}
    set rail {}
    for {set column 0} {$column <= $last} {incr column} {
        hold li $column 0 VGND
        hold m1 $column 0 VGND
        hold m1 $column 1 VGND 0
        hold li $column 18 VPWR
        hold m1 $column 18 VPWR
        hold m1 $column 17 VPWR 0
        if {$column % 2} {
            set mcon($column,0) rail:VGND
            set mcon($column,18) rail:VPWR
        }
        lappend rail li,$column,0 m1,$column,0
    }
    dict lappend groups VGND $rail

    set levels [levels]
    set pin [dict get $levels pin]
    foreach device_row [device_rows $placement] {
        lassign $device_row kind level strips contacts gates
        set row [grid_row $level]
        dict for {column net} $contacts {
            dict lappend groups $net [stack $net $column $row]
        }
    }
    dict for {column device} [dict get $placement lower gates] {
        lassign $device name gate
        if {[string match N* $name]} {
            dict lappend groups $gate [stack $gate $column [dict get $levels latch]]
        } else {
            dict lappend groups $gate [stack $gate $column $pin]
            hold m1 $column $pin $gate 0
            set mcon($column,$pin) pin:$gate
        }
    }
    return $groups
}

# A cut's li1: its node and the nodes above and below.
proc ::asqual::layout::stack {net column row} {
    set group {}
    foreach j [list [expr {$row - 1}] $row [expr {$row + 1}]] {
        hold li $column $j $net
        lappend group li,$column,$j
    }
    return $group
}

# Nodes where PC's via to its met2 pin may sit: met1 on a met2 track, clear two rows up and down.
proc ::asqual::layout::via_sites {} {
    variable owner
    variable span
    set sites {}
    for {set column 1} {$column < $span} {incr column 2} {
        for {set row 3} {$row <= 15} {incr row} {
            set clear 1
            for {set i [expr {$column - 1}]} {$i <= $column + 1 && $clear} {incr i} {
                for {set j [expr {$row - 2}]} {$j <= $row + 2} {incr j} {
                    if {[info exists owner(m1,$i,$j)] && $owner(m1,$i,$j) ne "PC"} {
                        set clear 0
                        break
                    }
                }
            }
            if {$clear} {
                lappend sites m1,$column,$row
            }
        }
    }
    return $sites
}

proc ::asqual::layout::route_cell {placement order {mode greedy}} {
    reset [expr {2 * [dict get $placement width]}]
    set groups [terminals $placement]
    foreach key [lsort [array names ::asqual::layout::drawn]] {
        lassign [split $key ,] layer column row
        if {$row > 0 && $row < 18 && ![open_for $::asqual::layout::owner($key) $layer $column $row]} {
            return [list fail terminals]
        }
    }
    set failed [expr {$mode eq "greedy" ? [route_nets $groups $order] : [negotiate $groups $order]}]
    if {$failed ne ""} {
        return [list fail $failed]
    }
    set tree [nodes_of PC]
    set path [connect PC $tree [via_sites]]
    if {![llength $path]} {
        return [list fail PC]
    }
    lassign [split [lindex $path 0] ,] - column row
    foreach j [list [expr {$row - 1}] [expr {$row + 1}]] {
        hold m1 $column $j PC
    }
    foreach net {Y Y_N} {
        if {![reachable $net]} {
            return [list fail "$net pin"]
        }
    }
    if {![close_nets]} {
        return [list fail closing]
    }
    return [list ok [list $column $row]]
}

# Whether the flow's router can reach a net: it has met1, or an li1 node takes a via.
proc ::asqual::layout::reachable {net} {
    foreach key [nodes_of $net] {
        lassign [split $key ,] layer column row
        if {$layer eq "m1" || [mcon_open $net $column $row]} {
            return 1
        }
    }
    return 0
}

# Routing order: rip up everything and route the net that failed first. Where no order routes,
# the nets negotiate.
proc ::asqual::layout::route_placement {placement nets} {
    set order $nets
    for {set attempt 0} {$attempt <= [llength $nets]} {incr attempt} {
        lassign [route_cell $placement $order] status detail
        if {$status eq "ok"} {
            return $detail
        }
        if {$detail ni $order} {
            break
        }
        set order [concat [list $detail] [lsearch -all -inline -not -exact $order $detail]]
    }
    lassign [route_cell $placement $nets negotiated] status detail
    return [expr {$status eq "ok" ? $detail : ""}]
}

proc ::asqual::layout::nanometres {microns} {
    set value [expr {round($microns * 1000)}]
    if {$value % [::asqual::template::get grid]} {
        error "$microns um is off the [::asqual::template::get grid] nm grid"
    }
    return $value
}

# Device sizes in nm; one nfet size and one pfet size per cell, within a row's finger.
proc ::asqual::layout::sizes {devices} {
    set found {}
    foreach device $devices {
        set kind [expr {[dict get $device model] eq "pfet_01v8" ? "pfet_width" : "nfet_width"}]
        foreach {key value} [list $kind [nanometres [dict get $device w]] length [nanometres [dict get $device l]]] {
            if {[dict exists $found $key] && [dict get $found $key] != $value} {
                error "devices of one cell differ in $key: [dict get $found $key] and $value nm"
            }
            dict set found $key $value
        }
    }
    foreach key {nfet_width pfet_width} {
        if {[dict get $found $key] > [::asqual::template::get finger_width]} {
            error "$key [dict get $found $key] nm is wider than the row's finger of [::asqual::template::get finger_width] nm"
        }
    }
    if {[dict get $found length] % 10} {
        error "gate length [dict get $found length] nm is not centred on the 5 nm grid"
    }
    return $found
}

# Add capacitance to a net: met1 runs along free tracks, up to count nodes long in all, each
# reached from the net by the router; returns the nodes added. The tracks next to the VGND and
# VPWR rails (rows 3 and 15) come first, where a run of met1 couples most to a supply.
proc ::asqual::layout::grow {net count} {
    variable owner
    variable span
    set added 0
    set runs {}
    foreach row {3 15 5 13 7 11 9 4 14 6 12 8 10} {
        # A run of one node would fall under met1's least area: a run starts where two fit, and
        # a last single node lengthens a run already drawn.
        if {$count - $added < 2} {
            break
        }
        set targets {}
        for {set i 1} {$i < $span - 1} {incr i} {
            set pair 1
            foreach k [list $i [expr {$i + 1}]] {
                if {[info exists owner(m1,$k,$row)] || ![open_for $net m1 $k $row]} {
                    set pair 0
                }
            }
            if {$pair} {
                lappend targets m1,$i,$row
            }
        }
        if {![llength $targets]} {
            continue
        }
        set path [connect $net [nodes_of $net] $targets]
        if {![llength $path]} {
            continue
        }
        lassign [split [lindex $path 0] ,] - start
        set left $start
        set right $start
        incr added
        foreach direction {1 -1} {
            for {set i [expr {$start + $direction}]} {$added < $count} {incr i $direction} {
                if {[info exists owner(m1,$i,$row)] || ![open_for $net m1 $i $row]} {
                    break
                }
                hold m1 $i $row $net
                incr added
                set left [expr {min($left, $i)}]
                set right [expr {max($right, $i)}]
            }
        }
        lappend runs [list $row $left $right]
    }
    foreach run $runs {
        lassign $run row left right
        foreach i [list [expr {$right + 1}] [expr {$left - 1}]] {
            if {$added < $count && ![info exists owner(m1,$i,$row)] && [open_for $net m1 $i $row]} {
                hold m1 $i $row $net
                incr added
            }
        }
    }
    return $added
}

# extra: met1 nodes to add to each net, as {net count ...}.
proc ::asqual::layout::equal_cell {devices {extra {}}} {
    set nets {}
    foreach device $devices {
        foreach key {drain source gate} {
            set net [dict get $device $key]
            if {$net ni $nets && $net ni {VGND VPWR VPB VNB}} {
                lappend nets $net
            }
        }
    }
    set nets [concat VGND [lsort $nets]]
    set sizes [sizes $devices]
    foreach placement [placements $devices] {
        set placement [dict merge $placement $sizes]
        set via [route_placement $placement $nets]
        if {$via ne ""} {
            set grown {}
            dict for {net count} $extra {
                dict set grown $net [grow $net $count]
            }
            if {![close_nets]} {
                error "the grown nets crowd one another"
            }
            return [dict merge [equal_shapes $placement $via] [dict create grown $grown]]
        }
    }
    error "no placement of the devices could be routed"
}

proc ::asqual::layout::equal_shapes {placement via} {
    set width [expr {[dict get $placement width] * [::asqual::template::get site_width]}]
    set shapes [concat [rails $width] [wells $width] [wiring]]
    set labels [supply_labels $width]
    set cut [expr {[rule licon] / 2}]
    set endcap [rule poly_endcap]
    set pad_x [expr {[rule poly_pad_width] / 2}]
    set pad_y [expr {[rule poly_pad_height] / 2}]
    set half_gate [expr {[dict get $placement length] / 2}]
    set levels [levels]
    set pin_y [y [dict get $levels pin]]
    set latch_y [y [dict get $levels latch]]
    set nfet_half [expr {[dict get $placement nfet_width] / 2}]
    set pfet_half [expr {[dict get $placement pfet_width] / 2}]
    set gate_bottom [expr {[::asqual::template::get lower_row_y] - $nfet_half - $endcap}]
    set gate_top [expr {[::asqual::template::get pfet_row_y] + $pfet_half + $endcap}]

    foreach device_row [device_rows $placement] {
        lassign $device_row kind level strips contacts gates
        set half [expr {$kind eq "pdiff" ? $pfet_half : $nfet_half}]
        foreach strip $strips {
            lassign $strip first last
            lappend shapes [list $kind [expr {[x $first] - [rule diff_end]}] [expr {$level - $half}] \
                [expr {[x $last] + [rule diff_end]}] [expr {$level + $half}]]
        }
        dict for {column net} $contacts {
            lappend shapes [box ${kind}c [x $column] $level $cut $cut]
        }
    }

    dict for {column device} [dict get $placement lower gates] {
        lassign $device name gate
        set cx [x $column]
        if {[string match N* $name]} {
            set pad $latch_y
            lappend shapes [list poly [expr {$cx - $half_gate}] $gate_bottom [expr {$cx + $half_gate}] $gate_top]
        } else {
            set pad $pin_y
            lappend shapes [list poly [expr {$cx - $half_gate}] $gate_bottom [expr {$cx + $half_gate}] [expr {$pad + $pad_y}]]
            set half_li [expr {[rule li_width] / 2}]
            lappend labels [list $gate locali [expr {$cx - $half_li}] [expr {$pad - [rule row] - $half_li}] \
                [expr {$cx + $half_li}] [expr {$pad + [rule row] + $half_li}]]
        }
        lappend shapes [box poly $cx $pad $pad_x $pad_y] [box polycont $cx $pad $cut $cut]
    }

    lassign $via column row
    set cx [x $column]
    set cy [y $row]
    # The via is wider than a met1 node, so the met1 of its three rows is widened to the via.
    set half_via [expr {[rule via1] / 2}]
    set reach [expr {[rule row] + [rule met1_width] / 2}]
    lappend shapes [box via1 $cx $cy $half_via $half_via] [box metal1 $cx $cy $half_via $reach]
    set pin [box metal2 $cx $cy [expr {[::asqual::template::get pc_met2_width] / 2}] [expr {[::asqual::template::get pc_met2_length] / 2}]]
    lappend shapes $pin
    lappend labels [concat PC $pin]

    foreach net {Y Y_N} {
        set key [lindex [nodes_of $net] 0]
        lassign [split $key ,] layer column row
        set half [expr {$layer eq "li" ? [rule li_width] / 2 : [rule met1_width] / 2}]
        lappend labels [concat $net [box [expr {$layer eq "li" ? "locali" : "metal1"}] [x $column] [y $row] $half $half]]
    }
    return [dict create width $width shapes $shapes labels $labels]
}

# Tap and fill cells

proc ::asqual::layout::fill_cell {sites} {
    set width [expr {$sites * [::asqual::template::get site_width]}]
    return [dict create width $width shapes [concat [rails $width] [wells $width]] labels [supply_labels $width]]
}

# One site: a p+ tap tied to VGND and an n+ tap tied to VPWR in the n-well. The implants span the
# site, so that taps side by side merge, and keep half the implant spacing from the row's edges,
# so that taps in the rows above and below stay clear of them.
proc ::asqual::layout::tap_cell {} {
    set width [::asqual::template::get site_width]
    set height [::asqual::template::get height]
    set cx [expr {$width / 2}]
    set cut [expr {[rule licon] / 2}]
    set half_tap [expr {[rule tap_width] / 2}]
    set reach [expr {[rule tap_height] / 2}]
    set low [::asqual::template::get lower_row_y]
    set high [::asqual::template::get pfet_row_y]
    set rail [expr {[::asqual::template::get rail_li1_width] / 2}]
    set over [expr {$cut + [rule li_enclosure]}]
    set shapes [concat [rails $width] [wells $width] [list \
        [box psubdiff $cx $low $half_tap $reach] \
        [box psubdiffcont $cx $low $cut $cut] \
        [list locali [expr {$cx - $half_tap}] [expr {-$rail}] [expr {$cx + $half_tap}] [expr {$low + $over}]] \
        [box nsubdiff $cx $high $half_tap $reach] \
        [box nsubdiffcont $cx $high $cut $cut] \
        [list locali [expr {$cx - $half_tap}] [expr {$high - $over}] [expr {$cx + $half_tap}] [expr {$height + $rail}]]]]
    set labels [lrange [supply_labels $width] 0 1]
    set inset [expr {[rule implant_spacing] / 2}]
    set enclosure [rule implant_enclosure]
    set hints [dict create \
        PSDM [list 0 $inset $width [expr {$low + $reach + $enclosure}]] \
        NSDM [list 0 [expr {$high - $reach - $enclosure}] $width [expr {$height - $inset}]]]
    foreach {layer bottom top} [list PSDM [expr {$low - $reach}] [expr {$low + $reach}] NSDM [expr {$high - $reach}] [expr {$high + $reach}]] {
        lassign [dict get $hints $layer] - from - to
        if {$bottom - $from < $enclosure || $to - $top < $enclosure} {
            error "tap: $layer does not enclose its tap by $enclosure nm"
        }
    }
    return [dict create width $width shapes $shapes labels $labels hints $hints]
}
