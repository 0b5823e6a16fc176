package require tcltest 2
namespace import ::tcltest::*
package require asqual

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char corners.tcl]
source [file join $root char char.tcl]

# The input capacitance of A in the tt Liberty, against a second simulation: A is charged from a
# fast step through a resistor, with PC low as in the characterisation, and the charge is the
# resistor's current integrated until the pin has settled.
test models-capacitance-second "A's Liberty capacitance agrees with a step through a resistor within 5 %" -setup {
    set folder [makeDirectory capacitance_step]
} -body {
    set netlist [file join $::root build extracted asqual__buf_1.spice]
    set liberty [::asqual::verilog::read_liberty [file join $::root lib asqual__tt_027C_1v80.lib]]
    set pin [::asqual::verilog::child [::asqual::verilog::child $liberty cell asqual__buf_1] pin A]
    set stated [expr {[dict get [lindex $pin 2] rise_capacitance] * 1e-12}]
    set resistance 10e3
    set lines [::asqual::char::header "buf_1: charge of A through a resistor" tt $netlist]
    lappend lines "Vstep step 0 PWL(0 0 1n 0 1.1n {vdd})" "Rstep step a $resistance" \
        "Van an 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)" \
        [::asqual::char::instance probe asqual__buf_1 [::asqual::char::ports_of $netlist asqual__buf_1] \
            {A a A_N an PC 0 VGND 0 VNB 0 VPWR vpwr VPB vpwr Y y Y_N yn}]
    set measure "let @v = (v(step)-v(a))/$resistance\nmeas tran @ INTEG @v from=1n to=3n"
    set deck [::asqual::char::assemble $lines [list [list {} 3 [list charge $measure]]] 0.005]
    set charge [dict get [::asqual::char::run $folder step $deck] charge]
    set second [expr {$charge / 1.8}]
    list [expr {abs($second / $stated - 1) < 0.05}] [format %.3g $stated] [format %.3g $second]
} -cleanup {
    removeDirectory capacitance_step
} -match glob -result {1 * *}

cleanupTests
