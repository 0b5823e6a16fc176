# tclsh bench/order.tcl: the series-order study of and2. Both orders of E3 and E4 are drawn under
# build/study/order/ORDER, netlisted by xschem, extracted by signoff and run on the four-phase
# bench at tt and ss_hot, schematic and extracted; the figures go to standard output as a table.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root asqual]
package require asqual
source [file join $root bench study.tcl]

set cell asqual__and2_1
set row [::asqual::table::find [::asqual::table::read [file join $root cells.tcl]] $cell]
set xschemrc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
set buffer [file join $root build extracted asqual__buf_1.spice]
puts "| order | netlist | corner | energy (fJ) | ned | nsd |"
puts "|---|---|---|---|---|---|"
foreach order {rule copied} {
    set folder [file join $root build study order $order]
    file delete -force $folder
    set variant [dict replace $row order $order]
    ::asqual::cells::draw_schematic $variant $folder
    file mkdir $folder/netlist $::env(HOME)/.xschem
    exec xschem -n -s -q -x --rcfile $xschemrc --tcl "set top_is_subckt 1; set undo_type memory; set bespice_listen_port {}" \
        -o $folder/netlist $folder/xschem/$cell.sch 2>@1
    ::asqual::cells::draw $variant $folder
    set extracted [::asqual::bench::extract_variant $folder $cell $folder/netlist]
    foreach {kind netlists} [list schematic [list $folder/netlist/$cell.spice [file join $root build netlist asqual__buf_1.spice]] \
            extracted [list $extracted $buffer]] {
        foreach corner {tt ss_hot} {
            set figures [::asqual::bench::study_figures $root $cell $corner $folder/$kind-$corner $netlists]
            set cells [list $order $kind $corner]
            foreach name {energy_fj ned nsd} {
                lappend cells [format %.3g [dict get $figures $name]]
            }
            puts "| [join $cells { | }] |"
        }
    }
}
