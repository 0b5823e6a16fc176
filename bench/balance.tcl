# tclsh bench/balance.tcl CELL TRIM...: the trim study. For each trim the cell is drawn under
# build/study/balance/CELL/trimN, extracted by signoff and run on the four-phase bench at tt and
# ss_hot; the figures go to standard output as a table.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root asqual]
package require asqual

lassign $argv cell
set trims [lrange $argv 1 end]
set row [::asqual::table::find [::asqual::table::read [file join $root cells.tcl]] $cell]
puts "| trim | ned tt | nsd tt | energy tt (fJ) | ned ss_hot | nsd ss_hot | energy ss_hot (fJ) |"
puts "|---|---|---|---|---|---|---|"
foreach trim $trims {
    set folder [file join $root build study balance $cell trim$trim]
    file delete -force $folder
    ::asqual::cells::draw [dict replace $row trim $trim] $folder
    set handle [open $folder/study.toml w]
    puts $handle "kind = \"cells\"\nkit = \"sky130\"\n\[library\]\ncells = \[\"$cell\"\]"
    puts $handle "layout = \"$folder/mag/{cell}.mag\"\nschematic = \"[file join $root build netlist]/{cell}.spice\""
    close $handle
    # Each trim keeps its own work folder, so that several trims may run at once.
    exec signoff extract $folder/study.toml $cell --out $folder/signoff --to $folder/extracted 2>@1
    set netlists [list $folder/extracted/$cell.spice [file join $root build extracted asqual__buf_1.spice]]
    set cells [list $trim]
    foreach corner {tt ss_hot} {
        set text [exec tclsh [file join $root bench run.tcl] study $cell $corner $folder/$corner {*}$netlists]
        foreach name {ned nsd energy_fj} {
            regexp -line "^$name = (\\S+)$" $text -> value
            lappend cells $value
        }
    }
    puts "| [join $cells { | }] |"
}
