# tclsh bench/window.tcl CELL CORNER...: the input window of an s2e cell from its characterisation
# sessions (build/char/CELL/CORNER/window), as a table of its edges and constraints at each corner.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root asqual]
package require asqual
source [file join $root char corners.tcl]
source [file join $root char char.tcl]
source [file join $root bench bench.tcl]
source [file join $root char interface.tcl]
source [file join $root bench compare.tcl]

if {[catch {
    lassign $argv cell
    set transitions [dict get $::asqual::char::window transitions_ns]
    set at [join $transitions " / "]
    set lines [list "| corner | D | last offset taking the new value at $at ns (ns) | first offset keeping the old value at $at ns (ns) | setup (ns) | hold (ns) |" \
        "|---|---|---|---|---|---|"]
    foreach corner [lrange $argv 1 end] {
        set vdd [dict get [::asqual::char::corner $corner] vdd]
        set values [::asqual::compare::read_values [file join $root build char $cell $corner window values.tcl]]
        set readings [::asqual::char::window_readings $values $vdd]
        set constraints [::asqual::char::window_constraints $values $vdd]
        foreach direction {rise fall} {
            set setups {}
            set holds {}
            foreach transition $transitions {
                if {![dict exists $readings $direction $transition]} {
                    error "$corner has no $direction sweep at $transition ns"
                }
                set edges [::asqual::char::window_edges [dict get $readings $direction $transition]]
                lappend setups [dict get $edges setup]
                lappend holds [dict get $edges hold]
            }
            lappend lines [format "| %s | %s | %s | %s | %.3f | %.3f |" $corner ${direction}s [join $setups " / "] \
                [join $holds " / "] [expr {[dict get $constraints setup $direction] * 1e9}] \
                [expr {[dict get $constraints hold $direction] * 1e9}]]
        }
    }
    puts [join $lines \n]
} problem]} {
    puts stderr "window: $problem"
    exit 1
}
