# tclsh bench/spacer.tcl CELL CORNER FOLDER NETLIST...: three spacer cycles after a valid symbol.
# The four-phase bench runs a few valid symbols, then the phase-3 sources hold both rails low for
# three cycles; the outputs are read at each peak of PC1. Each symbol that raises Y and each that
# raises Y_N is followed by spacers in turn.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root asqual]
package require asqual
source [file join $root char corners.tcl]
source [file join $root char char.tcl]
source [file join $root bench bench.tcl]

lassign $argv cell corner folder
set netlists [lrange $argv 3 end]
set row [::asqual::table::find [::asqual::table::read [file join $root cells.tcl]] $cell]
set function [dict get $row function]
set inputs [::asqual::network::inputs [::asqual::network::expression $function]]
set networks [::asqual::network::outputs $function [dict get $row kind]]
set count [expr {1 << [llength $inputs]}]
set high_symbol [expr {$count - 1}]
# Symbols and whether each is valid: two valid warm-up cycles, the symbol, three spacers, twice.
set plan [list 0 1 0 1 $high_symbol 1 0 0 0 0 0 0 0 1 0 1 0 1 0 0 0 0 0 0]
set symbols {}
set valid {}
foreach {symbol flag} $plan {
    lappend symbols $symbol
    lappend valid $flag
}
set period [::asqual::bench::period_ns]
set ports [::asqual::char::ports_in $netlists $cell]
set buffer_ports [::asqual::char::ports_in $netlists asqual__buf_1]
set supplies {VGND 0 VNB 0 VPWR vpwr VPB vpwr}
set lines [concat [list "* spacer cycles of $cell"] [::asqual::char::models $corner] \
    [lmap netlist $netlists {format ".include %s" [file normalize $netlist]}] [list "Vvpwr vpwr 0 {vdd}"]]
foreach phase {1 2 3 4} {
    lappend lines [::asqual::bench::clock_source $phase]
}
lappend lines [::asqual::bench::bit_source valid $valid]
set nodes [dict merge $supplies {PC pc1 Y y Y_N yn}]
foreach name $inputs {
    set bits [lmap symbol $symbols {dict get [::asqual::bench::symbol_levels $inputs $symbol] $name}]
    lappend lines [::asqual::bench::bit_source bit$name $bits] \
        "Bsource$name s$name 0 V=v(valid)*v(bit$name)*v(pc3)" \
        "Bsourcen$name sn$name 0 V=v(valid)*(1-v(bit$name))*v(pc3)" \
        [::asqual::char::instance drive$name asqual__buf_1 $buffer_ports [dict merge $supplies [list A s$name A_N sn$name PC pc4 Y d$name Y_N dn$name]]]
    dict set nodes $name d$name
    dict set nodes ${name}_N dn$name
}
lappend lines [::asqual::char::instance test $cell $ports $nodes] \
    [::asqual::char::instance load2 asqual__buf_1 $buffer_ports [dict merge $supplies {A y A_N yn PC pc2 Y l2 Y_N l2n}]]
set measures {}
for {set cycle 1} {$cycle < [llength $symbols]} {incr cycle} {
    set peak [format %.6gn [expr {($cycle + 0.5) * $period}]]
    lappend measures [list $cycle y] "meas tran @ FIND v(y) AT=$peak" [list $cycle yn] "meas tran @ FIND v(yn) AT=$peak"
}
set deck [::asqual::char::assemble $lines [list [list {} [expr {([llength $symbols] + 0.5) * $period + 1}] $measures]] 0.1]
set values [::asqual::char::run $folder spacer $deck]
puts "| cycle | inputs | Y at the peak (V) | Y_N at the peak (V) |"
puts "|---|---|---|---|"
for {set cycle 1} {$cycle < [llength $symbols]} {incr cycle} {
    set what [expr {[lindex $valid $cycle] ? "symbol [lindex $symbols $cycle]" : "spacer"}]
    puts "| $cycle | $what | [format %.3f [dict get $values [list $cycle y]]] | [format %.3f [dict get $values [list $cycle yn]]] |"
}
