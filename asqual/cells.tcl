# Cells of every kind from their table rows: ports, devices and drawing.

namespace eval ::asqual::cells {}

# Ports as {name direction use ...}, in the order of the schematic, layout and LEF.
proc ::asqual::cells::ports {row} {
    set found {}
    switch -- [dict get $row kind] {
        s2e {
            foreach name [::asqual::network::inputs [::asqual::network::expression [dict get $row function]]] {
                lappend found $name input signal
            }
            lappend found PC input clock VGND inout ground VNB inout ground VPB inout power VPWR inout power \
                Y output signal Y_N output signal
        }
        equal - wcs {
            foreach name [::asqual::network::ports [dict get $row function]] {
                switch -glob -- $name {
                    PC { lappend found $name input clock }
                    VGND - VNB { lappend found $name inout ground }
                    VPWR - VPB { lappend found $name inout power }
                    Y - Y_N { lappend found $name output signal }
                    default { lappend found $name input signal }
                }
            }
        }
        e2s {
            set outputs [lrange [::asqual::static::converter_ports [dict get $row function]] end-1 end]
            foreach name [::asqual::static::converter_ports [dict get $row function]] {
                switch -glob -- $name {
                    VGND - VNB { lappend found $name inout ground }
                    VPWR - VPB { lappend found $name inout power }
                    default {
                        lappend found $name [expr {$name in $outputs ? "output" : "input"}] signal
                    }
                }
            }
        }
        static {
            set outputs [dict keys [::asqual::static::outputs [dict get $row function]]]
            foreach name [::asqual::static::ports [dict get $row function]] {
                switch -glob -- $name {
                    VGND - VNB { lappend found $name inout ground }
                    VPWR - VPB { lappend found $name inout power }
                    default {
                        lappend found $name [expr {$name in $outputs ? "output" : "input"}] signal
                    }
                }
            }
        }
        tap { set found {VGND inout ground VPWR inout power} }
        fill { set found {VGND inout ground VNB inout ground VPB inout power VPWR inout power} }
    }
    return $found
}

# Output ports, in the order of ports.
proc ::asqual::cells::outputs {row} {
    set found {}
    foreach {port direction use} [ports $row] {
        if {$direction eq "output"} {
            lappend found $port
        }
    }
    return $found
}

# Pins of the power-clock and the signals, in the order of ports.
proc ::asqual::cells::signals {row} {
    set found {}
    foreach {port direction use} [ports $row] {
        if {$use in {clock signal}} {
            lappend found $port
        }
    }
    return $found
}

# A row may carry order (rule or copied) for the series-order study; the table never sets it.
proc ::asqual::cells::devices {row} {
    set order [expr {[dict exists $row order] ? [dict get $row order] : "rule"}]
    switch -- [dict get $row kind] {
        equal - wcs {
            return [::asqual::network::fingers [::asqual::network::build [dict get $row function] [dict get $row kind] \
                [dict get $row nfet_w] [dict get $row pfet_w] [dict get $row length] $order] \
                [expr {[::asqual::template::get finger_width] / 1000.0}]]
        }
        s2e {
            return [::asqual::network::interface [dict get $row function] [dict get $row nfet_w] \
                [dict get $row pfet_w] [dict get $row length]]
        }
        e2s {
            return [::asqual::static::converter [dict get $row function] [dict get $row nfet_w] \
                [dict get $row pfet_w] [dict get $row length]]
        }
        static {
            return [::asqual::static::build [dict get $row function] [dict get $row nfet_w] \
                [dict get $row pfet_w] [dict get $row length] [expr {[::asqual::template::get finger_width] / 1000.0}]]
        }
        default { return {} }
    }
}

# What a cell's placement search reads, as a digest: its devices, its pins and its variant. A
# record searched for another digest is stale.
proc ::asqual::cells::search_digest {row} {
    package require sha256
    set variant [expr {[dict exists $row variant] ? [dict get $row variant] : "-"}]
    return [::sha2::sha256 -hex [list [devices $row] [signals $row] $variant]]
}

# The recorded placements, {CELL {DIGEST RECORD} ...}, from a file of "record CELL DIGEST RECORD"
# lines; a missing file has none.
proc ::asqual::cells::read_records {path} {
    set records {}
    if {![file exists $path]} {
        return $records
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 4 || [lindex $line 0] ne "record"} {
            error "[file tail $path]:$number: expected 'record CELL DIGEST RECORD'"
        }
        dict set records [lindex $line 1] [lrange $line 2 3]
    }
    return $records
}

# The records file's text, the cells in the table's order.
proc ::asqual::cells::records_text {records rows} {
    set lines [list "# Generated by asqual/generate.tcl (make placements): each cell's placement as its search chose it; do not edit."]
    foreach row $rows {
        set name [dict get $row name]
        if {[dict exists $records $name]} {
            lappend lines [list record $name {*}[dict get $records $name]]
        }
    }
    return [join $lines \n]\n
}

# The trim of a row is met1 grown on Y_N where positive and on Y where negative, and its variant
# the routed placements passed over before the one drawn. A cell whose placement is searched is
# drawn from its record: mode record needs one that matches, search draws from a matching record
# and searches where there is none, and fresh always searches. The geometry carries the record
# that draws it again. Errors name the cell.
proc ::asqual::cells::geometry {row {records {}} {mode search}} {
    set signals [signals $row]
    set name [dict get $row name]
    try {
        set recorded {}
        set wide [expr {[dict get $row kind] in {equal wcs s2e} && [dict get $row drive] > 1}]
        if {[dict get $row kind] in {equal wcs s2e static e2s} && $mode ne "fresh"} {
            if {[dict exists $records $name]} {
                if {[lindex [dict get $records $name] 0] eq [search_digest $row]} {
                    set recorded [lindex [dict get $records $name] 1]
                } elseif {$wide} {
                    error "its recorded placement was made for other devices, pins or variant; take its record out of placements.tcl to tile it from its X1 cell"
                } elseif {$mode eq "record"} {
                    error "its recorded placement was searched for other devices, pins or variant; run `make placements PLACED=$name`"
                }
            } elseif {$mode eq "record" && !$wide} {
                error "it has no recorded placement; run `make placements PLACED=$name`"
            }
        }
        # A wider cell without a record of its own is its X1 cell's record tiled, never searched.
        if {![llength $recorded] && $wide} {
            set single [regsub {_[0-9]+$} $name _1]
            if {![dict exists $records $single]} {
                error "the placement search takes X1 networks only, and $single has no record to tile"
            }
            set recorded [dict create placement [::asqual::layout::tiled \
                [dict get [lindex [dict get $records $single] 1] placement] [dict get $row drive]]]
        }
        switch -- [dict get $row kind] {
            equal - wcs - s2e {
                set trim [dict get $row trim]
                set extra [expr {$trim > 0 ? [list Y_N $trim] : $trim < 0 ? [list Y [expr {-$trim}]] : {}}]
                set geometry [::asqual::layout::equal_cell [devices $row] $extra [dict get $row variant] $recorded]
                dict for {net count} [dict get $geometry grown] {
                    if {$count != abs($trim)} {
                        error "$net took only $count of its trim of [expr {abs($trim)}] met1 nodes"
                    }
                }
            }
            static { set geometry [::asqual::layout::static_cell [devices $row] $signals $recorded] }
            e2s { set geometry [::asqual::layout::converter_cell [devices $row] $signals $recorded] }
            tap { set geometry [::asqual::layout::tap_cell] }
            fill { set geometry [::asqual::layout::fill_cell [dict get $row drive]] }
        }
        ::asqual::layout::check_pins $geometry $signals
    } on error problem {
        error "$name: $problem"
    }
    return $geometry
}

# Paint a cell in Magic and write its .mag under out/mag and its LEF under out/lef; Magic works in
# out/work/CELL.
proc ::asqual::cells::draw {row out {records {}} {mode search}} {
    set name [dict get $row name]
    set ports {}
    foreach {port direction use} [ports $row] {
        lappend ports $port $use [dict get {input input output output inout bidirectional} $direction]
    }
    set signals [signals $row]
    set folder [file normalize [file join $out work $name]]
    set mag [file normalize [file join $out mag]]
    set lef [file normalize [file join $out lef]]
    file mkdir $folder $mag $lef
    set geometry [geometry $row $records $mode]
    set handle [open $folder/paint.tcl w]
    puts -nonewline $handle [::asqual::magic::script $name $geometry $ports $mag/$name $lef/$name.lef]
    close $handle
    set here [pwd]
    cd $folder
    try {
        ::asqual::magic::run $folder/paint.tcl $folder/magic.log
    } finally {
        cd $here
    }
    ::asqual::magic::finish_mag $mag/$name.mag [expr {[dict exists $geometry hints] ? [dict get $geometry hints] : {}}]
    ::asqual::magic::finish_lef $lef/$name.lef $signals
    return $geometry
}

# Write a cell's xschem schematic and symbol under out/xschem.
proc ::asqual::cells::draw_schematic {row out} {
    set name [dict get $row name]
    set pairs {}
    foreach {port direction use} [ports $row] {
        lappend pairs $port $direction
    }
    file mkdir [file join $out xschem]
    foreach {suffix text} [list sch [::asqual::schematic::sch [devices $row] $pairs] sym [::asqual::schematic::sym $name $pairs]] {
        set handle [open [file join $out xschem $name.$suffix] w]
        puts -nonewline $handle $text
        close $handle
    }
}
