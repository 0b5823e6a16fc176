# EQUAL cells have three device rows. The lower nfet row holds E3 and E4, the upper nfet row E1 over
# E3 and E2 over E4, so each input's poly crosses both rows and ends in a contact above the upper
# row. Each end of the cell is a latch column: one latch nfet in the lower row and the pfet with the
# same gate in the pfet row, on one poly. Columns are 240 nm apart: even ones are contact columns on
# the site edges, odd ones gate columns on the site centres (the li1 and met2 tracks). Rows are
# 185 nm apart, so the met1 tracks are the odd rows. Lengths are in nanometres.

namespace eval ::asqual::layout {
    variable rules [dict create \
        column 240 row 185 \
        licon 170 li_width 170 met1_width 230 met1_mcon_end 60 licon_gate 55 \
        diff_end 145 diff_spacing 270 poly_endcap 130 poly_pad_width 270 poly_pad_height 330 \
        via1 260 via1_end 30 nwell_overhang 190 \
        tap_width 170 tap_height 420 implant_enclosure 125 implant_spacing 380 li_enclosure 80]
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

# Hold the contacts and rails; returns {net {group ...}}, the rail first for VGND. Every cut gets
# li1 one row above and below, which the kit's enclosure rule wants on two opposite sides. Each
# input's gate keeps a via site clear above its contact. With pins first, the site of an input's
# first gate is its pin before any net is routed, so that no other net's met1 comes near it;
# otherwise every pin is placed once the nets are routed.
proc ::asqual::layout::terminals {placement pins} {
    variable mcon
    set last [expr {2 * [dict get $placement width]}]
    set groups {}
    set rail {}
    set power {}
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
        lappend power li,$column,18 m1,$column,18
    }
    dict lappend groups VGND $rail
    # An s2e cell's inverter takes VPWR from its rail.
    if {[dict exists $placement inverter]} {
        dict lappend groups VPWR $power
    }
    set hidden [hidden $placement]

    set levels [levels]
    set pin [dict get $levels pin]
    foreach device_row [device_rows $placement] {
        lassign $device_row kind level strips contacts gates
        set row [grid_row $level]
        dict for {column net} $contacts {
            dict lappend groups $net [stack $net $column $row]
        }
    }
    set joined [dict get [finger_runs [dict get $placement lower gates]] joined]
    dict for {column device} [dict get $placement lower gates] {
        lassign $device name gate
        if {$column in $joined} {
            continue
        }
        if {[string match N* $name]} {
            dict lappend groups $gate [stack $gate $column [dict get $levels latch]]
        } elseif {$gate in $hidden} {
            dict lappend groups $gate [stack $gate $column $pin]
        } elseif {$pins eq "first" && ![dict exists $::asqual::layout::pins $gate]} {
            dict lappend groups $gate [concat [stack $gate $column $pin] [pin_site $gate $column $pin 1]]
            set mcon($column,$pin) $gate
        } else {
            dict lappend groups $gate [stack $gate $column $pin]
            hold m1 $column $pin $gate 0
            set mcon($column,$pin) pin:$gate
        }
    }
    return $groups
}

# Gate nets inside the cell that take no pin: an s2e cell's inverter output.
proc ::asqual::layout::hidden {placement} {
    return [expr {[dict exists $placement hidden] ? [dict get $placement hidden] : {}}]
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

# Pins
# Every signal pin is a via from met1 up to a met2 shape on a met2 track, one pin a track, so the
# flow's router reaches it on met2 or from met3 and never lands on the cell's li1 or met1. The
# via's met1 is taller than a node, so it takes the rows above and below.

# Whether a pin may stand at a node: on a met2 track that is not the cell's first or last, so that
# abutting cells' pins stay two tracks apart, with no other pin on its track, and with a met3
# track left for every pin's via when the pins on tracks side by side take different ones.
proc ::asqual::layout::pin_clear {net column row {long 0}} {
    variable pins
    variable span
    if {!($column % 2) || $column < 3 || $column > $span - 3} {
        return 0
    }
    set spans [list [concat [x $column] [pin_span [y $row] $long]]]
    dict for {other site} $pins {
        lassign $site i j wide
        if {$other eq $net} {
            continue
        }
        if {$i == $column} {
            return 0
        }
        lappend spans [concat [x $i] [pin_span [y $j] $wide]]
    }
    return [expr {[landing $spans] eq ""}]
}

# A pin's met2 for its via at y: it covers the met3 track nearest the via, or the two nearest
# where long, each with the template's reach.
proc ::asqual::layout::pin_span {y {long 0}} {
    set pitch [::asqual::template::get met3_pitch]
    set offset [::asqual::template::get met3_offset]
    set reach [::asqual::template::get pin_track_reach]
    set tracks [expr {([::asqual::template::get height] - $offset - 1) / $pitch + 1}]
    if {$long} {
        set first [expr {max(0, min($tracks - 2, ($y - $offset) / $pitch))}]
        set last [expr {$first + 1}]
    } else {
        set first [expr {max(0, min($tracks - 1, ($y - $offset + $pitch / 2) / $pitch))}]
        set last $first
    }
    set enclosure [expr {[rule via1] / 2 + [rule via1_end]}]
    set bottom [expr {min($offset + $first * $pitch - $reach, $y - $enclosure)}]
    set top [expr {max($offset + $last * $pitch + $reach, $y + $enclosure)}]
    return [list $bottom $top]
}

# The flow's router lands a via up to met3 on each pin, and two such vias on neighbouring met2
# tracks at one met3 track come too close. spans holds each pin's {x bottom top} in nm; the
# result is empty where every pin can take a met3 track that it covers with the template's reach
# and that differs from its neighbours', else the x of a pin that can't.
proc ::asqual::layout::landing {spans} {
    set pitch [::asqual::template::get met3_pitch]
    set offset [::asqual::template::get met3_offset]
    set reach [::asqual::template::get pin_track_reach]
    set height [::asqual::template::get height]
    set previous ""
    set open {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span x bottom top
        set covered {}
        for {set track $offset} {$track < $height} {incr track $pitch} {
            if {$bottom <= $track - $reach && $top >= $track + $reach} {
                lappend covered $track
            }
        }
        set choices {}
        foreach track $covered {
            if {$previous eq "" || $x - $previous != [::asqual::template::get met2_pitch]
                    || [llength [lsearch -all -inline -not -exact $open $track]]} {
                lappend choices $track
            }
        }
        if {![llength $choices]} {
            return $x
        }
        set previous $x
        set open $choices
    }
    return ""
}

# A pin at a node keeps the rows of its via's met1 for its net. An input's pin, placed before any
# net is routed, is long and keeps the rows under its met2 too, so that no other net's met1
# couples to it.
proc ::asqual::layout::pin_site {net column row {long 0}} {
    variable pins
    if {![pin_clear $net $column $row $long]} {
        error "pin $net at column $column, row $row is off the met2 tracks that the pin rules allow"
    }
    dict set pins $net [list $column $row $long]
    hold m1 $column $row $net
    lassign [pin_span [y $row] $long] bottom top
    for {set j 0} {$j <= 18} {incr j} {
        if {$j != $row && (abs($j - $row) == 1 || ($long && [y $j] >= $bottom && [y $j] <= $top))} {
            hold m1 $column $j $net 0
        }
    }
    return [list m1,$column,$row]
}

# The pin rules, on the finished shapes: each signal's label is one met2 rectangle of the
# template's width over a via1, centred on a met2 track inside the cell other than its first and
# last, alone on its track, with a met3 track to land on beside its neighbours (landing).
proc ::asqual::layout::check_pins {geometry signals} {
    set pitch [::asqual::template::get met2_pitch]
    set offset [::asqual::template::get met2_offset]
    set width [dict get $geometry width]
    set height [::asqual::template::get height]
    set pin_width [::asqual::template::get pin_met2_width]
    set placed {}
    set spans {}
    foreach signal $signals {
        set found [lsearch -all -inline -index 0 -exact [dict get $geometry labels] $signal]
        if {[llength $found] != 1} {
            error "pin $signal has [llength $found] labels, not one"
        }
        lassign [lindex $found 0] - layer x1 y1 x2 y2
        if {$layer ne "metal2"} {
            error "pin $signal is on $layer, not on met2, so the router has no clear access point"
        }
        if {$x2 - $x1 != $pin_width} {
            error "pin $signal is [expr {$x2 - $x1}] nm wide, not $pin_width"
        }
        set cx [expr {($x1 + $x2) / 2}]
        if {($cx - $offset) % $pitch} {
            error "pin $signal at x = $cx nm is off the met2 tracks"
        }
        if {$x1 < 0 || $x2 > $width || $y1 < 0 || $y2 > $height} {
            error "pin $signal reaches outside the cell"
        }
        if {$cx == $offset || $cx == $width - $offset} {
            error "pin $signal is on the cell's edge track at x = $cx nm, beside the next cell's pins"
        }
        foreach {other ox} $placed {
            if {$ox == $cx} {
                error "pins $other and $signal share the met2 track at x = $cx nm"
            }
        }
        lappend placed $signal $cx
        lappend spans [list $cx $y1 $y2]
        set vias 0
        foreach shape [dict get $geometry shapes] {
            lassign $shape kind a b c d
            if {$kind eq "via1" && ($a + $c) / 2 == $cx && $b >= $y1 && $d <= $y2} {
                incr vias
            }
        }
        if {$vias != 1} {
            error "pin $signal has no via1 under it"
        }
    }
    set stuck [landing $spans]
    if {$stuck ne ""} {
        set signal [lindex $placed [expr {[lsearch -exact $placed $stuck] - 1}]]
        error "pin $signal at x = $stuck nm has no met3 track of its own beside its neighbours"
    }
}

# Nodes where a net's pin may sit: met1 where the pin rules allow a pin, clear of other nets two
# rows up and down.
proc ::asqual::layout::pin_sites {net} {
    variable owner
    variable span
    set sites {}
    for {set column 1} {$column < $span} {incr column 2} {
        for {set row 3} {$row <= 15} {incr row} {
            if {![pin_clear $net $column $row]} {
                continue
            }
            set clear 1
            for {set i [expr {$column - 1}]} {$i <= $column + 1 && $clear} {incr i} {
                for {set j [expr {$row - 2}]} {$j <= $row + 2} {incr j} {
                    if {[info exists owner(m1,$i,$j)] && $owner(m1,$i,$j) ne $net} {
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

# Route a routed net on to the nearest site for its pin; returns whether one was reached.
proc ::asqual::layout::place_pin {net} {
    set path [connect $net [nodes_of $net] [pin_sites $net]]
    if {![llength $path]} {
        return 0
    }
    lassign [split [lindex $path 0] ,] - column row
    pin_site $net $column $row
    return 1
}

proc ::asqual::layout::route_cell {placement order {mode greedy} {pins first}} {
    variable drawn
    variable owner
    reset [expr {2 * [dict get $placement width]}]
    set groups [terminals $placement $pins]
    foreach key [lsort [array names drawn]] {
        lassign [split $key ,] layer column row
        if {$row > 0 && $row < 18 && ![open_for $owner($key) $layer $column $row]} {
            return [list fail terminals]
        }
    }
    set failed [expr {$mode eq "greedy" ? [route_nets $groups $order] : [negotiate $groups $order]}]
    if {$failed ne ""} {
        return [list fail $failed]
    }
    set inputs {}
    set hidden [hidden $placement]
    dict for {column device} [dict get $placement lower gates] {
        lassign $device name gate
        if {![string match N* $name] && $gate ni $inputs && $gate ni $hidden} {
            lappend inputs $gate
        }
    }
    foreach net [concat [lsort $inputs] PC Y Y_N] {
        if {![dict exists $::asqual::layout::pins $net] && ![place_pin $net]} {
            return [list fail "pin $net"]
        }
    }
    if {![close_nets]} {
        return [list fail closing]
    }
    return [list ok $::asqual::layout::pins]
}

# Routing order: rip up everything and route the net that failed first. Where no order routes,
# the nets negotiate. The input pins are placed first where that routes, and after the nets where
# it doesn't (xor2, whose inputs each gate two columns that their routes must join).
proc ::asqual::layout::route_placement {placement nets} {
    foreach pins {first after} {
        set order $nets
        for {set attempt 0} {$attempt <= [llength $nets]} {incr attempt} {
            lassign [route_cell $placement $order greedy $pins] status detail
            if {$status eq "ok"} {
                return $detail
            }
            if {$detail ni $order} {
                break
            }
            set order [concat [list $detail] [lsearch -all -inline -not -exact $order $detail]]
        }
        lassign [route_cell $placement $nets negotiated $pins] status detail
        if {$status eq "ok"} {
            return $detail
        }
    }
    return [list fail $detail]
}

proc ::asqual::layout::nanometres {microns} {
    set value [expr {round($microns * 1000)}]
    if {$value % [::asqual::template::get grid]} {
        error "$microns um is off the [::asqual::template::get grid] nm grid"
    }
    return $value
}

# Fingers of one device in neighbouring gate columns share one gate contact, on the first of
# them, and poly joins their pads: returns {joined {column ...} bars {{first last} ...}}.
proc ::asqual::layout::finger_runs {gates} {
    set by_device {}
    dict for {column device} $gates {
        if {[regexp {^(.*)f[0-9]+$} [lindex $device 0] -> base]} {
            dict lappend by_device $base $column
        }
    }
    set joined {}
    set bars {}
    dict for {base columns} $by_device {
        set run {}
        foreach column [concat [lsort -integer $columns] end] {
            if {[llength $run] && ($column eq "end" || $column != [lindex $run end] + 2)} {
                if {[llength $run] > 1} {
                    lappend bars [list [lindex $run 0] [lindex $run end]]
                    lappend joined {*}[lrange $run 1 end]
                }
                set run {}
            }
            lappend run $column
        }
    }
    return [dict create joined $joined bars $bars]
}

# Device sizes in nm; one nfet size and one pfet size per cell, within a row's finger. lengths one
# wants one gate length in the cell; lengths each lets every device keep its own, for a cell whose
# columns each carry their length (the converter).
proc ::asqual::layout::sizes {devices {lengths one}} {
    set found {}
    foreach device $devices {
        set kind [expr {[dict get $device model] eq "pfet_01v8" ? "pfet_width" : "nfet_width"}]
        set values [list $kind [nanometres [dict get $device w]]]
        if {$lengths eq "one"} {
            lappend values length [nanometres [dict get $device l]]
        } else {
            # Checked here; the columns keep each length.
            gate_length $device
        }
        foreach {key value} $values {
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
    if {$lengths eq "one" && [dict get $found length] % 10} {
        error "gate length [dict get $found length] nm is not centred on the 5 nm grid"
    }
    return $found
}

# A device's gate length in nm, whose half falls on the grid, since the gate stands midway between
# two contacts.
proc ::asqual::layout::gate_length {device} {
    if {[catch {nanometres [dict get $device l]} length]} {
        error "[dict get $device name]: $length"
    }
    if {$length % 10} {
        error "[dict get $device name]: gate length $length nm is not centred on the 5 nm grid"
    }
    return $length
}

# Columns from a device's one contact to its other: the gate stands midway, with the kit's
# licon-to-gate spacing to both. A gate of 150 nm takes two, as in the EQUAL cells.
proc ::asqual::layout::span {length} {
    set reach [expr {$length + [rule licon] + 2 * [rule licon_gate]}]
    return [expr {max(2, ($reach + [rule column] - 1) / [rule column])}]
}

# Fewest columns between the contacts of two diffusion strips in one row: the kit's diffusion
# spacing and both strips' ends past their contacts.
proc ::asqual::layout::break_columns {} {
    set reach [expr {[rule diff_spacing] + 2 * [rule diff_end]}]
    return [expr {($reach + [rule column] - 1) / [rule column]}]
}

# extra: met1 nodes to add to each net, as {net count ...}; skip: routed placements to pass over,
# taking the next one.
proc ::asqual::layout::equal_cell {devices {extra {}} {skip 0} {recorded {}}} {
    set nets {}
    set supplies VGND
    set hidden {}
    foreach device $devices {
        foreach key {drain source gate} {
            set net [dict get $device $key]
            if {$net ni $nets && $net ni {VGND VPWR VPB VNB}} {
                lappend nets $net
            }
            if {$net eq "VPWR" && $key ne "gate" && "VPWR" ni $supplies} {
                lappend supplies VPWR
            }
        }
        # The inverter's output is an inner net, a gate of the buffer with no pin.
        if {[dict get $device network] eq "inverter" && [dict get $device drain] ni $hidden} {
            lappend hidden [dict get $device drain]
        }
    }
    set nets [concat $supplies [lsort $nets]]
    set sizes [sizes $devices]
    if {[llength $recorded]} {
        set raw [dict get $recorded placement]
        check_recorded $raw $devices
        set placement [dict merge $raw $sizes [dict create hidden $hidden]]
        set pins [route_placement $placement $nets]
        if {[lindex $pins 0] eq "fail"} {
            error "the recorded placement no longer routes in the cell: it fails at [lindex $pins 1]"
        }
        return [equal_drawn $placement $pins $extra $recorded]
    }
    set reasons {}
    foreach raw [placements $devices] {
        set placement [dict merge $raw $sizes [dict create hidden $hidden]]
        set pins [route_placement $placement $nets]
        if {[lindex $pins 0] eq "fail"} {
            dict incr reasons [lindex $pins 1]
            continue
        }
        if {[incr skip -1] >= 0} {
            continue
        }
        return [equal_drawn $placement $pins $extra [dict create placement $raw]]
    }
    set counts [lmap {reason count} $reasons {format "%s (%d)" $reason $count}]
    error "no placement of the devices could be routed; tries failed at [join $counts {, }]"
}

# The shapes of a routed EQUAL placement, its outputs' trim grown, with the record that draws it
# again.
proc ::asqual::layout::equal_drawn {placement pins extra record} {
    set grown {}
    dict for {net count} $extra {
        dict set grown $net [grow $net $count]
    }
    if {![close_nets]} {
        error "the grown nets crowd one another"
    }
    return [dict merge [equal_shapes $placement $pins] [dict create grown $grown record $record]]
}

# The devices of a recorded placement as {ROW COLUMN NAME GATE {DRAIN SOURCE} ...}: an EQUAL
# placement's lower and upper rows and its pfets, where an s2e cell's inverter stands too, or a
# static placement's n and p rows.
proc ::asqual::layout::recorded_devices {placement} {
    set found {}
    if {[dict exists $placement devices]} {
        dict for {column pair} [dict get $placement devices] {
            foreach device $pair row {n p} {
                if {[llength $device]} {
                    lassign $device name drain source
                    lappend found $row $column $name [dict get $placement gates $column] [list $drain $source]
                }
            }
        }
        return $found
    }
    foreach row {lower upper} {
        dict for {column device} [dict get $placement $row gates] {
            lassign $device name gate drain source
            lappend found $row $column $name $gate [list $drain $source]
        }
    }
    foreach slot [dict get $placement pfets] {
        lassign $slot column device
        lassign $device name gate drain source
        lappend found pfets $column $name $gate [list $drain $source]
    }
    return $found
}

# The contacts of a recorded placement's rows, {ROW {COLUMN NET ...} ...}.
proc ::asqual::layout::recorded_contacts {placement} {
    if {[dict exists $placement devices]} {
        return [dict create n [dict get $placement rows n contacts] p [dict get $placement rows p contacts]]
    }
    return [dict create lower [dict get $placement lower contacts] upper [dict get $placement upper contacts]]
}

# A recorded placement must fit its width, the cell's last column being two before twice it, and
# name every device of the cell once and no other, each with the gate and the two diffusion nets
# of the cell's device of its name and no contact beside it holding another net.
proc ::asqual::layout::check_recorded {placement devices} {
    if {[catch {recorded_devices $placement} placed] || [catch {recorded_contacts $placement} contacts]
            || ![dict exists $placement width] || ![string is integer -strict [dict get $placement width]]} {
        error "the recorded placement can't be read"
    }
    set last [expr {2 * [dict get $placement width] - 2}]
    set columns [lmap {row column name gate diffusion} $placed {set column}]
    dict for {row row_contacts} $contacts {
        lappend columns {*}[dict keys $row_contacts]
    }
    foreach column $columns {
        if {![string is integer -strict $column] || $column > $last} {
            error "the recorded placement uses column $column, past the last of its width of [dict get $placement width] sites"
        }
    }
    set nets {}
    foreach device $devices {
        dict set nets [dict get $device name] [list [dict get $device gate] \
            [lsort [list [dict get $device drain] [dict get $device source]]]]
    }
    set names {}
    foreach {row column name gate diffusion} $placed {
        if {![dict exists $nets $name]} {
            error "the recorded placement names device $name, which the cell lacks"
        }
        if {$name in $names} {
            error "the recorded placement names device $name twice"
        }
        lappend names $name
        lassign [dict get $nets $name] wanted_gate wanted_diffusion
        if {$gate ne $wanted_gate || [lsort $diffusion] ne $wanted_diffusion} {
            error "the recorded placement gives device $name other nets than the cell's"
        }
        foreach side [list [expr {$column - 1}] [expr {$column + 1}]] {
            if {[dict exists $contacts $row $side] && [dict get $contacts $row $side] ni $diffusion} {
                error "the recorded placement puts [dict get $contacts $row $side] in column $side beside device $name, which joins [join $diffusion { and }]"
            }
        }
    }
    dict for {name -} $nets {
        if {$name ni $names} {
            error "the recorded placement leaves out device $name"
        }
    }
    # Neighbouring pfets share a contact, which they must hold on one net; a pfet's column is its
    # left contact.
    set pfet_contacts {}
    foreach {row column name gate diffusion} $placed {
        if {$row ne "pfets"} {
            continue
        }
        foreach side [list $column [expr {$column + 2}]] net $diffusion {
            if {[dict exists $pfet_contacts $side] && [dict get $pfet_contacts $side] ne $net} {
                error "the recorded placement puts [dict get $pfet_contacts $side] and $net on the pfet contact in column $side"
            }
            dict set pfet_contacts $side $net
        }
    }
}

# Static cells

# Rails, contacts and gate contacts of a static placement; returns {net {group ...}} with VGND and
# VPWR first. Every gate's contact stands at the latch level, between the device rows.
proc ::asqual::layout::static_terminals {placement} {
    variable mcon
    set last [expr {2 * [dict get $placement width]}]
    set groups {}
    foreach {net level inner} {VGND 0 1 VPWR 18 17} {
        set rail {}
        for {set column 0} {$column <= $last} {incr column} {
            hold li $column $level $net
            hold m1 $column $level $net
            hold m1 $column $inner $net 0
            if {$column % 2} {
                set mcon($column,$level) rail:$net
            }
            lappend rail li,$column,$level m1,$column,$level
        }
        dict lappend groups $net $rail
    }
    set levels [levels]
    foreach {row level} [list n [dict get $levels lower] p [dict get $levels pfet]] {
        dict for {column net} [dict get $placement rows $row contacts] {
            dict lappend groups $net [stack $net $column $level]
        }
    }
    dict for {column gate} [dict get $placement gates] {
        dict lappend groups $gate [stack $gate $column [dict get $levels latch]]
    }
    return $groups
}

# Route a static placement and place its pins once the nets are routed, with each of the router's
# modes in turn; returns the pins, or {fail reason}.
proc ::asqual::layout::route_static {placement signals {modes {greedy negotiated}}} {
    variable drawn
    variable owner
    set nets [concat VGND VPWR [lsort [lsearch -all -inline -not -regexp \
        [dict keys [static_terminals_nets $placement]] {^(VGND|VPWR)$}]]]
    foreach mode $modes {
        set order $nets
        for {set attempt 0} {$attempt <= [llength $nets]} {incr attempt} {
            reset [expr {2 * [dict get $placement width]}]
            set groups [static_terminals $placement]
            set failed [expr {$mode eq "greedy" ? [route_nets $groups $order] : [negotiate $groups $order]}]
            if {$failed eq ""} {
                foreach net $signals {
                    if {![place_pin $net]} {
                        set failed "pin $net"
                        break
                    }
                }
            }
            if {$failed eq "" && ![close_nets]} {
                set failed closing
            }
            if {$failed eq ""} {
                return $::asqual::layout::pins
            }
            if {$mode ne "greedy" || $failed ni $order} {
                break
            }
            set order [concat [list $failed] [lsearch -all -inline -not -exact $order $failed]]
        }
    }
    return [list fail $failed]
}

proc ::asqual::layout::static_terminals_nets {placement} {
    set nets {}
    foreach row {n p} {
        dict for {column net} [dict get $placement rows $row contacts] {
            dict set nets $net 1
        }
    }
    dict for {column gate} [dict get $placement gates] {
        dict set nets $gate 1
    }
    return $nets
}

# signals: the cell's input and output pins, each placed as a short pin once the nets are routed.
proc ::asqual::layout::static_cell {devices signals {recorded {}}} {
    set sizes [sizes $devices]
    if {[llength $recorded]} {
        return [replay_static $recorded $devices $sizes $signals]
    }
    return [first_routed [static_placements $devices] $sizes $signals]
}

# A static or e2s placement drawn from its record, routed with the modes it was first routed with.
proc ::asqual::layout::replay_static {recorded devices sizes signals} {
    set placement [dict get $recorded placement]
    check_recorded $placement $devices
    dict set placement width [expr {max([dict get $placement width], [llength $signals] + 2)}]
    set placement [dict merge $placement $sizes]
    set pins [route_static $placement $signals [dict get $recorded modes]]
    if {[lindex $pins 0] eq "fail"} {
        error "the recorded placement no longer routes in the cell: it fails at [lindex $pins 1]"
    }
    return [dict merge [static_shapes $placement $pins] [dict create record $recorded]]
}

# The EQUAL-to-static converter: gates of three lengths, the longest many sites wide, in more
# columns than static_placements can order (beam_placements). Its pins and latch nodes switch on
# every flip, so of placements of one width the one whose pins and latch nodes span least comes
# first. Each flip of the outputs kicks the input rails through the wiring that faces them, and the
# driver's energy stays the same from cycle to cycle only when both rails take the same kick, so of
# the routed placements of the narrowest width the one whose rails face the outputs most evenly is
# drawn (first_routed).
proc ::asqual::layout::converter_cell {devices signals {recorded {}}} {
    set sizes [sizes $devices each]
    if {[llength $recorded]} {
        return [replay_static $recorded $devices $sizes $signals]
    }
    set latch [latch_nets $devices $signals]
    set rails [input_rails $devices $signals]
    set outputs [lmap net $signals {expr {$net in $rails ? [continue] : $net}}]
    return [first_routed [beam_placements $devices [concat $signals $latch]] $sizes $signals $latch \
        [list $rails $outputs]]
}

# Signals that only gate devices: the inputs.
proc ::asqual::layout::input_rails {devices signals} {
    set driven {}
    foreach device $devices {
        lappend driven [dict get $device drain] [dict get $device source]
    }
    return [lmap net $signals {expr {$net in $driven ? [continue] : $net}}]
}

# Inner nets that gate a device: a latch's nodes.
proc ::asqual::layout::latch_nets {devices signals} {
    set found {}
    foreach device $devices {
        set net [dict get $device gate]
        if {$net ni $signals && $net ni {VGND VPWR VNB VPB} && $net ni $found} {
            lappend found $net
        }
    }
    return $found
}

# Draw the first of the placements that routes. A placement too narrow for a pin a track, the first
# and last tracks aside, is widened. quiet: nets whose wiring decides among the placements of the
# first routed one's width and span; of those, the one with the fewest grid nodes on them is drawn.
# even: {rails others}; the placements of the first routed one's width, whatever their span, are
# all routed, and the one whose rails face the others most evenly (unevenness) is drawn, then the
# one of least span, then quiet's choice.
proc ::asqual::layout::first_routed {placements sizes signals {quiet {}} {even {}}} {
    set reasons {}
    set chosen {}
    foreach placement $placements {
        set raw $placement
        set span [expr {[dict exists $placement span] ? [dict get $placement span] : 0}]
        set rank [expr {[llength $even] ? [dict get $placement width] : [list [dict get $placement width] $span]}]
        if {[llength $chosen] && (![llength $quiet] || $rank ne [dict get $chosen rank])} {
            break
        }
        dict set placement width [expr {max([dict get $placement width], [llength $signals] + 2)}]
        set placement [dict merge $placement $sizes]
        # Rivals of a routed placement get the greedy router alone: it settles in a second, where
        # a negotiation that fails takes up to twenty.
        set modes [expr {[llength $chosen] ? "greedy" : {greedy negotiated}}]
        set pins [route_static $placement $signals $modes]
        if {[lindex $pins 0] eq "fail"} {
            dict incr reasons [lindex $pins 1]
            continue
        }
        set order [list [routed_nodes $quiet]]
        if {[llength $even]} {
            set order [list [unevenness {*}$even] $span {*}$order]
        }
        if {![llength $chosen] || [fewer $order [dict get $chosen order]]} {
            set chosen [dict create rank $rank order $order shapes [static_shapes $placement $pins] \
                record [dict create placement $raw modes $modes]]
        }
    }
    if {[llength $chosen]} {
        return [dict merge [dict get $chosen shapes] [dict create record [dict get $chosen record]]]
    }
    set counts [lmap {reason count} $reasons {format "%s (%d)" $reason $count}]
    error "no placement of the devices could be routed; tries failed at [join $counts {, }]"
}

# How unevenly the rails face the other nets: the most facing nodes of one rail less the fewest.
proc ::asqual::layout::unevenness {rails others} {
    set counts [lmap rail $rails {facing [list $rail] $others}]
    return [expr {[tcl::mathfunc::max {*}$counts] - [tcl::mathfunc::min {*}$counts]}]
}

# Whether one list of counts comes before another, the first count deciding, then the next.
proc ::asqual::layout::fewer {counts others} {
    foreach count $counts other $others {
        if {$count != $other} {
            return [expr {$count < $other}]
        }
    }
    return 0
}

# Facing grid nodes between two groups of nets: pairs two steps apart on one layer, with nothing
# closer allowed (open_for), or one above the other in li1 and met1.
proc ::asqual::layout::facing {nets others} {
    variable owner
    variable drawn
    set count 0
    foreach net $nets {
        foreach node [nodes_of $net] {
            lassign [split $node ,] layer column row
            set across [expr {$layer eq "li" ? "m1" : "li"}]
            set near [list $across,$column,$row]
            foreach {i j} {2 0 -2 0 0 2 0 -2} {
                lappend near $layer,[expr {$column + $i}],[expr {$row + $j}]
            }
            foreach key $near {
                if {[info exists drawn($key)] && $owner($key) in $others} {
                    incr count
                }
            }
        }
    }
    return $count
}

# Grid nodes drawn on the nets, in li1 and met1 alike.
proc ::asqual::layout::routed_nodes {nets} {
    set count 0
    foreach net $nets {
        incr count [llength [nodes_of $net]]
    }
    return $count
}
