# tclsh bench/balance.tcl CELL [variant=N] TRIM...: the trim study. For each trim the cell is
# drawn under build/study/balance/CELL/vNtrimT, extracted by signoff and run on the four-phase
# bench at tt and ss_hot; the figures go to standard output as a table.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root asqual]
package require asqual
source [file join $root bench study.tcl]

lassign $argv cell
set row [::asqual::table::find [::asqual::table::read [file join $root cells.tcl]] $cell]
set variant [dict get $row variant]
set trims {}
foreach word [lrange $argv 1 end] {
    if {![regexp {^variant=([0-9]+)$} $word -> variant]} {
        lappend trims $word
    }
}
# A trim leaves the placement as it is, so the table's variant draws from its record; another
# variant is searched.
set records [::asqual::cells::read_records [file join $root placements.tcl]]
puts "| variant | trim | ned tt | nsd tt | energy tt (fJ) | ned ss_hot | nsd ss_hot | energy ss_hot (fJ) |"
puts "|---|---|---|---|---|---|---|---|"
foreach trim $trims {
    set folder [file join $root build study balance $cell v${variant}trim$trim]
    file delete -force $folder
    # A trim whose met1 finds too few free nodes is not drawn; the table says so and goes on.
    # Any other failure stops the study.
    if {[catch {::asqual::cells::draw [dict replace $row trim $trim variant $variant] $folder $records} problem options]} {
        if {![string match "*took only * of its trim of *" $problem]} {
            error $problem [dict get $options -errorinfo]
        }
        puts "| $variant | $trim | not drawn: [regsub {^asqual__[a-z0-9_]+: } $problem {}] | | | | | |"
        continue
    }
    set extracted [::asqual::bench::extract_variant $folder $cell [file join $root build netlist]]
    set netlists [list $extracted [file join $root build extracted asqual__buf_1.spice]]
    set cells [list $variant $trim]
    foreach corner {tt ss_hot} {
        set figures [::asqual::bench::study_figures $root $cell $corner $folder/$corner $netlists]
        foreach name {ned nsd energy_fj} {
            lappend cells [dict get $figures $name]
        }
    }
    puts "| [join $cells { | }] |"
}
