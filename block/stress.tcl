# tclsh block/stress.tcl FOLDER [-copies N] [-segments N] [-seed N] [-cells {NAME ...}] [-lef FOLDER]

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root asqual]
package require asqual
source [file join $root bench bench.tcl]

namespace eval ::asqual::block {
    variable defaults [dict create copies 3 segments 4 seed 1 cells {} lef {}]
    # Each output drives its neighbour's first input and at most this many inputs farther away.
    variable far_loads 2
}

# Cell widths in sites
proc ::asqual::block::widths {names folder} {
    set site [::asqual::template::get site_width]
    set height [::asqual::template::get height]
    set widths {}
    foreach name $names {
        set path [file join $folder $name.lef]
        if {![file exists $path]} {
            error "no LEF for $name in $folder"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        if {![regexp {\n\s*SIZE ([0-9.]+) BY ([0-9.]+) ;} $text -> width tall]} {
            error "$path has no SIZE"
        }
        set width [expr {round($width * 1000)}]
        if {$width % $site != 0 || round($tall * 1000) != $height} {
            error "$path: $name is not a whole number of sites wide and one row high"
        }
        dict set widths $name [expr {$width / $site}]
    }
    return $widths
}

# Input groups of a cell: {true complement} pairs of an EQUAL or e2s cell, single inputs of a
# static or s2e one.
proc ::asqual::block::input_groups {row} {
    set inputs {}
    foreach {port direction use} [::asqual::cells::ports $row] {
        if {$direction eq "input" && $use eq "signal"} {
            lappend inputs $port
        }
    }
    if {[dict get $row kind] in {static s2e}} {
        return [lmap port $inputs {list $port}]
    }
    set pairs {}
    foreach port $inputs {
        if {[string match *_N $port]} {
            continue
        }
        if {"${port}_N" ni $inputs} {
            error "[dict get $row name]: input $port has no complement ${port}_N"
        }
        lappend pairs [list $port ${port}_N]
    }
    return $pairs
}

# The logic cells in an order in which every ordered pair of them follows once: the de Bruijn
# cycle, laid out copies times and closed by its first cell.
proc ::asqual::block::sequence {cells copies} {
    set cycle [lmap symbol [::asqual::bench::de_bruijn [llength $cells]] {lindex $cells $symbol}]
    set order {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        lappend order {*}$cycle
    }
    lappend order [lindex $cycle 0]
    return $order
}

# Cut the sequence into runs that fit between two taps with room for one of every fill cell, or
# without it where two cells would not fit beside each other otherwise (two X4 cells). Each run
# starts with the cell that ended the run before, so the pair across a tap still abuts.
proc ::asqual::block::runs {order widths room {bare ""}} {
    if {$bare eq ""} {
        set bare $room
    }
    set runs {}
    set run {}
    set used 0
    set index 0
    while {$index < [llength $order]} {
        set cell [lindex $order $index]
        set width [dict get $widths $cell]
        if {$used + $width <= $room || ([llength $run] == 1 && $used + $width <= $bare)} {
            lappend run $cell
            incr used $width
            incr index
            continue
        }
        if {[llength $run] < 2} {
            error "$cell does not fit beside another cell between two taps"
        }
        lappend runs $run
        set run [list [lindex $run end]]
        set used [dict get $widths [lindex $run 0]]
    }
    if {[llength $run] > 1 || ![llength $runs]} {
        lappend runs $run
    }
    return $runs
}

# One of every fill cell where the room takes them all, then the widest that fit
proc ::asqual::block::fills {fill_cells widths sites} {
    set found {}
    set total 0
    foreach cell $fill_cells {
        incr total [dict get $widths $cell]
    }
    if {$sites >= $total} {
        foreach cell $fill_cells {
            lappend found $cell
            incr sites -[dict get $widths $cell]
        }
    }
    set widest [lsort -command [list ::asqual::block::wider $widths] $fill_cells]
    while {$sites > 0} {
        set placed 0
        foreach cell $widest {
            if {[dict get $widths $cell] <= $sites} {
                lappend found $cell
                incr sites -[dict get $widths $cell]
                set placed 1
                break
            }
        }
        if {!$placed} {
            error "no fill cell fits a room of $sites sites"
        }
    }
    if {$sites < 0} {
        error "the run is wider than the room between two taps"
    }
    return $found
}

proc ::asqual::block::wider {widths first second} {
    expr {[dict get $widths $second] - [dict get $widths $first]}
}

# Rows of {instance master site orientation}. Each row starts and ends with a tap, with taps one
# tap pitch apart; rows alternate N and FS, and every second instance of a master in rows of one
# orientation is mirrored (FN, S), so each master shows both flips.
proc ::asqual::block::place {runs tap fill_cells widths segments} {
    set pitch [::asqual::template::get tap_pitch_sites]
    set room [expr {$pitch - [dict get $widths $tap]}]
    set segment_count [llength $runs]
    set row_count [expr {($segment_count + $segments - 1) / $segments}]
    set counts {}
    set numbers {}
    set rows {}
    for {set row 0} {$row < $row_count} {incr row} {
        set parity [expr {$row % 2}]
        set placed {}
        set site 0
        for {set segment 0} {$segment <= $segments} {incr segment} {

            # Tap, run and fills of a segment
            set cells [list $tap]
            set run_index [expr {$row * $segments + $segment}]
            if {$segment < $segments} {
                set run [expr {$run_index < $segment_count ? [lindex $runs $run_index] : {}}]
                set used 0
                foreach cell $run {
                    incr used [dict get $widths $cell]
                }
                set filling [fills $fill_cells $widths [expr {$room - $used}]]
                if {$run_index % 2} {
                    set filling [lreverse $filling]
                }
                lappend cells {*}$run {*}$filling
            }

            # Orientation and name
            foreach cell $cells {
                dict incr counts [list $cell $parity]
                set mirrored [expr {[dict get $counts [list $cell $parity]] % 2 == 0}]
                set orientation [lindex {{N FN} {FS S}} $parity $mirrored]
                set kind [expr {$cell eq $tap ? "tap" : $cell in $fill_cells ? "fill" : "gate"}]
                dict incr numbers $kind
                set instance ${kind}_[expr {[dict get $numbers $kind] - 1}]
                lappend placed [list $instance $cell $site $orientation]
                incr site [dict get $widths $cell]
            }
        }
        lappend rows $placed
    }
    return $rows
}

# Nets of the logic instances, in sequence order. Each input group is driven by an instance's
# outputs, a pair by an EQUAL cell's Y and Y_N, an e2s cell's X and X_N or a tie's two outputs, a
# single input by a first output: the first group by the instance before it, the second by one
# drawn at random from farther away. The rest, and every output that drives nothing, are block
# ports. PC takes PC1 to PC4 in turn, as a four-phase pipeline would.
proc ::asqual::block::connect {gates groups outputs seed} {
    variable far_loads
    expr {srand($seed)}
    set count [llength $gates]
    set loads [lrepeat $count 0]
    set pins {}
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $gates $index] instance master
        set connections {}
        if {"PC" in [dict get $groups $master PC]} {
            lappend connections PC PC[expr {$index % 4 + 1}]
        }
        set group_index 0
        foreach group [dict get $groups $master inputs] {
            # Near and far drivers
            set driver ""
            if {$group_index == 0 && $index > 0} {
                set driver [expr {$index - 1}]
            } elseif {$group_index == 1} {
                set candidates {}
                for {set other 0} {$other < $count} {incr other} {
                    if {abs($other - $index) > 1 && [lindex $loads $other] < $far_loads
                            && [fits $group [dict get $outputs [lindex $gates $other 1]]]} {
                        lappend candidates $other
                    }
                }
                if {[llength $candidates]} {
                    set driver [lindex $candidates [expr {int(rand() * [llength $candidates])}]]
                    lset loads $driver [expr {[lindex $loads $driver] + 1}]
                }
            }
            if {$driver ne "" && ![fits $group [dict get $outputs [lindex $gates $driver 1]]]} {
                set driver ""
            }
            if {$driver eq ""} {
                foreach pin $group {
                    lappend connections $pin ${instance}_$pin
                }
            } else {
                set source [lindex $gates $driver 0]
                foreach pin $group output [dict get $outputs [lindex $gates $driver 1]] {
                    if {$pin ne ""} {
                        lappend connections $pin ${source}_$output
                    }
                }
            }
            incr group_index
        }
        foreach pin [dict get $outputs $master] {
            lappend connections $pin ${instance}_$pin
        }
        dict set pins $instance $connections
    }
    return $pins
}

# Whether a driver's outputs can drive an input group: a pair takes two outputs, a single input one.
proc ::asqual::block::fits {group outputs} {
    return [expr {[llength $group] == 1 || [llength $outputs] == 2}]
}

proc ::asqual::block::verilog {module rows pins directions} {

    # Ports and wires
    set inputs {PC1 PC2 PC3 PC4}
    set outputs {}
    set wires {}
    set driven {}
    set used {}
    dict for {instance connections} $pins {
        foreach {pin net} $connections {
            if {$pin eq "PC"} {
                continue
            }
            if {[dict get $directions $pin] eq "output"} {
                dict set driven $net $instance
            } else {
                dict lappend used $net $instance
            }
        }
    }
    dict for {instance connections} $pins {
        foreach {pin net} $connections {
            if {$pin eq "PC"} {
                continue
            }
            if {[dict get $directions $pin] eq "output"} {
                if {[dict exists $used $net]} {
                    lappend wires $net
                } else {
                    lappend outputs $net
                }
            } elseif {![dict exists $driven $net] && $net ni $inputs} {
                lappend inputs $net
            }
        }
    }

    # Module
    set lines [list "// Generated by block/stress.tcl; do not edit." "module $module ("]
    set ports [concat $inputs $outputs]
    for {set index 0} {$index < [llength $ports]} {incr index 4} {
        set last [expr {$index + 4 >= [llength $ports]}]
        lappend lines "    [join [lrange $ports $index [expr {$index + 3}]] {, }][expr {$last ? ");" : ","}]"
    }
    foreach {kind nets} [list input $inputs output $outputs wire $wires] {
        foreach net $nets {
            lappend lines "  $kind $net;"
        }
    }
    lappend lines ""

    # Instances in placement order
    foreach row $rows {
        foreach cell $row {
            lassign $cell instance master
            if {[dict exists $pins $instance]} {
                set terms [lmap {pin net} [dict get $pins $instance] {format ".%s(%s)" $pin $net}]
                lappend lines "  $master $instance ([join $terms {, }]);"
            } else {
                lappend lines "  $master $instance ();"
            }
        }
    }
    lappend lines endmodule
    return [join $lines \n]\n
}

# Placement lines: size ROWS SITES, then place INSTANCE MASTER ROW SITE ORIENTATION
proc ::asqual::block::placement {rows widths} {
    lassign [lindex $rows 0 end] instance master site
    set lines [list "# Generated by block/stress.tcl; do not edit." \
        [list size [llength $rows] [expr {$site + [dict get $widths $master]}]]]
    set row_index 0
    foreach row $rows {
        foreach cell $row {
            lassign $cell instance master site orientation
            lappend lines [list place $instance $master $row_index $site $orientation]
        }
        incr row_index
    }
    return $lines
}

proc ::asqual::block::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc ::asqual::block::stress {folder options} {
    variable defaults

    # Options
    set settings $defaults
    dict for {key value} $options {
        if {![dict exists $defaults $key]} {
            error "unknown option -$key (one of -[join [dict keys $defaults] {, -}])"
        }
        if {$key in {copies segments seed} && (![string is integer -strict $value] || $value < ($key eq "seed" ? 0 : 1))} {
            error "-$key takes a whole number, not '$value'"
        }
        dict set settings $key $value
    }
    set lef [dict get $settings lef]
    if {$lef eq ""} {
        set lef [file join $::root lef]
    }

    # Cells from the table
    set table [::asqual::table::read [file join $::root cells.tcl]]
    set logic {}
    set taps {}
    set fill_cells {}
    set groups {}
    set outputs {}
    set directions {}
    foreach row $table {
        set name [dict get $row name]
        switch -- [dict get $row kind] {
            equal - wcs - s2e - e2s - static {
                lappend logic $name
                set ports [lmap {port direction use} [::asqual::cells::ports $row] {set port}]
                dict set groups $name [dict create inputs [input_groups $row] PC [lsearch -all -inline $ports PC]]
                dict set outputs $name [::asqual::cells::outputs $row]
                foreach {port direction use} [::asqual::cells::ports $row] {
                    dict set directions $port $direction
                }
            }
            tap { lappend taps $name }
            fill { lappend fill_cells $name }
        }
    }
    set cells [dict get $settings cells]
    if {![llength $cells]} {
        set cells $logic
    }
    foreach cell $cells {
        if {$cell ni $logic} {
            error "$cell is no logic cell of the table"
        }
    }
    if {[llength [lsort -unique $cells]] != [llength $cells]} {
        error "-cells names a cell twice: $cells"
    }
    if {![llength $taps] || ![llength $fill_cells]} {
        error "the table has no tap or no fill cell"
    }
    set tap [lindex $taps 0]
    set widths [widths [concat $cells $tap $fill_cells] $lef]

    # Rows and nets
    set bare [expr {[::asqual::template::get tap_pitch_sites] - [dict get $widths $tap]}]
    set room $bare
    foreach cell $fill_cells {
        incr room -[dict get $widths $cell]
    }
    set runs [runs [sequence $cells [dict get $settings copies]] $widths $room $bare]
    set rows [place $runs $tap $fill_cells $widths [dict get $settings segments]]
    set gates {}
    foreach row $rows {
        foreach cell $row {
            if {[lindex $cell 1] in $cells} {
                lappend gates $cell
            }
        }
    }
    set pins [connect $gates $groups $outputs [dict get $settings seed]]

    # Netlist and placement
    write [file join $folder stress.v] [verilog stress $rows $pins $directions]
    write [file join $folder stress.place] [join [placement $rows $widths] \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set arguments [lassign $argv folder]
        if {$folder eq "" || [llength $arguments] % 2} {
            error "usage: tclsh block/stress.tcl FOLDER \[-copies N\] \[-segments N\] \[-seed N\] \[-cells {NAME ...}\] \[-lef FOLDER\]"
        }
        set options {}
        foreach {key value} $arguments {
            dict set options [string range $key 1 end] $value
        }
        ::asqual::block::stress $folder $options
    } problem]} {
        puts stderr "stress: $problem"
        exit 1
    }
}
