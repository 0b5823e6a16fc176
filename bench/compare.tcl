# tclsh bench/compare.tcl FOLDER CELL...: the cells side by side, as Markdown tables, from the
# specification benches of the signoff run in FOLDER (FOLDER/spec/NAME/CORNER/values.tcl, NAME
# the cell without asqual__), the committed Liberty files and LEF, and the table.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root asqual]
package require asqual
source [file join $root char corners.tcl]
source [file join $root bench bench.tcl]
source [file join $root asqual datasheet.tcl]

namespace eval ::asqual::compare {
    variable corners {tt ss_hot}
}

# The values a bench run wrote, as a dict; a missing file or a line that is not a key and a value fails.
proc ::asqual::compare::read_values {path} {
    if {![file exists $path]} {
        error "no bench values in $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "cannot read '$line' in $path"
        }
        dict set values {*}$line
    }
    return $values
}

# Figures of one cell: devices, area, and for each corner energy, NED, NSD, the PC pin's
# capacitance and the delay from PC to Y at 3 fF, rising and falling (the datasheets' figures).
proc ::asqual::compare::figures {folder cell} {
    variable corners
    set name [string range $cell [string length asqual__] end]
    set row [::asqual::table::find [::asqual::table::read [file join $::root cells.tcl]] $cell]
    set inputs [::asqual::network::inputs [::asqual::network::expression [dict get $row function]]]
    set figures [dict create devices [llength [::asqual::cells::devices $row]] \
        area [::asqual::liberty::lef_area [file join $::root lef $cell.lef]]]
    foreach corner $corners {
        set settings [::asqual::char::corner $corner]
        set values [read_values [file join $folder spec $name $corner values.tcl]]
        dict set figures $corner bench [::asqual::bench::figures $values [dict get $settings vdd]]
        dict set figures $corner transitions [::asqual::bench::transitions $inputs $values]
        set liberty [::asqual::datasheet::liberty_figures [::asqual::verilog::read_liberty \
            [::asqual::datasheet::liberty_path [file join $::root lib] $corner]] $row $corner]
        dict set figures $corner pc_ff [dict get $liberty [list $cell cap_PC $corner]]
        foreach edge {rise fall} {
            dict set figures $corner delay_$edge [dict get $liberty [list $cell delay_PC_Y_${edge}_3ff $corner]]
        }
    }
    return $figures
}

proc ::asqual::compare::tables {folder cells} {
    variable corners
    set all {}
    foreach cell $cells {
        dict set all $cell [figures $folder $cell]
    }
    set lines [list "| cell | devices | area (um2) | corner | energy (fJ) | NED | NSD | PC capacitance (fF) | PC to Y rise / fall at 3 fF (ps) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach cell $cells {
        set figures [dict get $all $cell]
        foreach corner $corners {
            set bench [dict get $figures $corner bench]
            lappend lines [format "| %s | %d | %.3f | %s | %.3f | %.3f | %.4f | %.2f | %.0f / %.0f |" $cell \
                [dict get $figures devices] [dict get $figures area] $corner [dict get $bench energy_fj] \
                [dict get $bench ned] [dict get $bench nsd] [dict get $figures $corner pc_ff] \
                [dict get $figures $corner delay_rise] [dict get $figures $corner delay_fall]]
        }
    }
    lappend lines ""
    set header "| inputs from, to |"
    set rule "|---|"
    foreach corner $corners {
        foreach cell $cells {
            append header " $cell $corner (fJ) |"
            append rule "---|"
        }
    }
    lappend lines $header $rule
    set first [dict get $all [lindex $cells 0] [lindex $corners 0] transitions]
    set index 0
    foreach {from to -} $first {
        set row "| $from, $to |"
        foreach corner $corners {
            foreach cell $cells {
                set transitions [dict get $all $cell $corner transitions]
                if {[lrange $transitions $index $index+1] ne [list $from $to]} {
                    error "$cell at $corner ran another sequence than [lindex $cells 0]"
                }
                append row [format " %.3f |" [expr {1e15 * [lindex $transitions $index+2]}]]
            }
        }
        lappend lines $row
        incr index 3
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh bench/compare.tcl FOLDER CELL..."
        exit 2
    }
    if {[catch {puts [::asqual::compare::tables [lindex $argv 0] [lrange $argv 1 end]]} problem]} {
        puts stderr "compare: $problem"
        exit 1
    }
}
