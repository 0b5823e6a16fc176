# tclsh bench/kit.tcl CORNER FOLDER NAND2_NETLIST BUFFER_NETLIST: the kit's static
# sky130_fd_sc_hd__nand2_1 on a DC supply, driven through the same de Bruijn sequence at the
# same 13.56 MHz symbol rate and loaded by the same asqual buffer input. Prints the mean energy
# per cycle drawn from VPWR, with the least and greatest cycle.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root asqual]
package require asqual
source [file join $root char corners.tcl]
source [file join $root char char.tcl]
source [file join $root bench bench.tcl]

lassign $argv corner folder nand2 buffer
set cell sky130_fd_sc_hd__nand2_1
# The static inputs switch in 0.1 ns, as a kit cell's driver would.
set edge_ns 0.1
set period [::asqual::bench::period_ns]
set symbols [::asqual::bench::schedule 4 0]
set lines [concat [list "* $cell on the four-phase rate"] [::asqual::char::models $corner] \
    [list ".include [file normalize $nand2]" ".include [file normalize $buffer]" "Vvpwr vpwr 0 {vdd}" \
    [::asqual::bench::clock_source 2]]]
foreach name {A B} shift {1 0} {
    set points {}
    set index 0
    foreach symbol $symbols {
        set level [expr {(($symbol >> $shift) & 1) ? "{vdd}" : 0}]
        set at [expr {$index * $period}]
        if {$index} {
            lappend points [format %.6gn $at] $previous [format %.6gn [expr {$at + $edge_ns}]] $level
        } else {
            lappend points 0 $level
        }
        set previous $level
        incr index
    }
    lappend lines "V$name [string tolower $name] 0 PWL([join $points { }])"
}
lappend lines \
    "X$cell [join [lmap port [::asqual::char::ports_of $nand2 $cell] {dict get {A a B b VGND 0 VNB 0 VPB vpwr VPWR vpwr Y y} $port}] { }] $cell" \
    [::asqual::char::instance load asqual__buf_1 [::asqual::char::ports_of $buffer asqual__buf_1] \
        {A y A_N 0 PC pc2 VGND 0 VNB 0 VPWR vpwr VPB vpwr Y l Y_N ln}]
set measures {}
for {set cycle 2} {$cycle < [llength $symbols]} {incr cycle} {
    lappend measures [list energy $cycle] [::asqual::char::energy @ vvpwr vpwr \
        [format %.6gn [expr {$cycle * $period - 1}]] [format %.6gn [expr {($cycle + 1) * $period - 1}]]]
}
set deck [::asqual::char::assemble $lines [list [list {} [expr {[llength $symbols] * $period}] $measures]] 0.01]
set energies [dict values [::asqual::char::run $folder kit $deck]]
lassign [::asqual::bench::spread $energies] mean greatest least
puts "energy_fj = [format %.6g [expr {$mean * 1e15}]]"
puts "least_fj = [format %.6g [expr {$least * 1e15}]]"
puts "greatest_fj = [format %.6g [expr {$greatest * 1e15}]]"
