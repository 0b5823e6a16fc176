package require tcltest 2
namespace import ::tcltest::*
package require asqual

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char corners.tcl]
source [file join $root char char.tcl]
source [file join $root char static.tcl]

set inverter {Y = !A}
set buffer {X = A}
set tie {HI = 1, LO = 0}

# Raw values of a one-input cell as both decks give them: every table point of both input edges,
# leakage and output levels in both states. by_edge holds each quantity for the input's rise and
# fall.
proc static_raw {function by_edge {leakage {2e-12 3e-11}}} {
    set vdd 1.8
    set raw {}
    lassign [lindex [::asqual::char::static_arcs $function] 0] input output
    foreach transition {8 14 21.8 30} {
        foreach load {0.001 0.003 0.01 0.03} {
            foreach edge {rise fall} {
                dict for {quantity values} $by_edge {
                    set value [dict get $values $edge]
                    if {$quantity eq "energy"} {
                        set value [expr {$value + 0.5 * $load * 1e-12 * $vdd ** 2}]
                    }
                    dict set raw [list switching $input $output $transition $load $edge $quantity] $value
                }
            }
        }
    }
    foreach state {{A 0} {A 1}} power $leakage {
        dict set raw [list leakage $state] $power
        dict set raw [list level $state $output] [expr {[::asqual::char::static_level $function $output $state] ? $vdd : 0.0}]
    }
    return $raw
}

proc usual {} {
    return {delay {rise 1e-10 fall 2e-10} slew {rise 3e-10 fall 4e-10} energy {rise 1e-14 fall 2e-14}
        charge {rise 2e-15 fall -2.2e-15}}
}

proc table_values {result arc group} {
    lsort -unique [join [dict get $result arcs $arc $group]]
}

# Sessions, states and levels

test static-char-kinds "a cell with an input has both sessions, the tie cell only the leakage" -body {
    list [::asqual::char::static_kinds $inverter] [::asqual::char::static_kinds $buffer] [::asqual::char::static_kinds $tie]
} -result {{switching leakage} {switching leakage} leakage}

test static-char-states "states of one input, and the one empty state of the tie cell" -body {
    list [::asqual::char::static_states $inverter] [::asqual::char::static_states $tie]
} -result {{{A 0} {A 1}} {{}}}

test static-char-arcs-sense "the inverter's arc is negative and the buffer's positive" -body {
    list [::asqual::char::static_arcs $inverter] [::asqual::char::static_arcs $buffer] [::asqual::char::static_arcs $tie]
} -result {{{A Y negative}} {{A X positive}} {}}

# The drawn pulse's 10 % point lies between its points 3 and 4 (shares 0.084265 and 0.146447),
# at 3.25305 sixteenths of the edge, and its 90 % point as far from the end.
test static-char-drawn-edge "a drawn edge is as long as its straight-line 10 to 90 % time says" -body {
    set hand [expr {21.8 / (1 - 2 * 3.25305 / 16)}]
    list [expr {abs([::asqual::char::drawn_edge_of 21.8] / $hand - 1) < 1e-5}] \
        [format %.4f [::asqual::char::drawn_edge_of 21.8]] [format %.4f [::asqual::char::edge_of 21.8]]
} -result {1 36.7394 36.9282}

# Decks, built on the port lists of tests/cases and not simulated

# The measure line of a key, its name replaced by @.
proc deck_line {deck key} {
    lassign $deck text keys
    set name [dict get $keys $key]
    regexp -line "^meas tran $name .*$" $text line
    return [string map [list " $name " " @ "] $line]
}

test static-char-deck-inverter "the inverter's delay from A rising is measured to Y falling" -body {
    set deck [::asqual::char::switching_deck asqual__sinv_1 $inverter tt [file join $::root tests cases static_cells.spice]]
    list [deck_line $deck {switching A Y 21.8 0.003 rise delay}] [deck_line $deck {switching A Y 21.8 0.003 fall slew}]
} -result {{meas tran @ TRIG v(in1) VAL=0.9 RISE=1 TARG v(y_1) VAL=0.9 FALL=1} {meas tran @ TRIG v(y_1) VAL=0.18 RISE=1 TARG v(y_1) VAL=1.62 RISE=1}}

test static-char-deck-buffer "the buffer's delay from A rising is measured to X rising" -body {
    set deck [::asqual::char::switching_deck asqual__sbuf_1 $buffer tt [file join $::root tests cases static_cells.spice]]
    deck_line $deck {switching A X 21.8 0.003 rise delay}
} -result {meas tran @ TRIG v(in1) VAL=0.9 RISE=1 TARG v(x_1) VAL=0.9 RISE=1}

test static-char-deck-instance "the instance binds the supply, input, load and rails by the netlist's ports" -body {
    lassign [::asqual::char::switching_deck asqual__sinv_1 $inverter tt [file join $::root tests cases static_cells.spice]] text
    list [regexp -line {^Xa1 in1 0 0 s1 s1 y_1 asqual__sinv_1$} $text] [regexp -line {^Cy1 y_1 0 \{cl\}$} $text] \
        [regexp -line {^Vs1 s1 0 \{vdd\}$} $text]
} -result {1 1 1}

test static-char-deck-tie "the tie cell has no switching deck" -body {
    ::asqual::char::switching_deck asqual__conb_1 $tie tt [file join $::root tests cases static_cells.spice]
} -returnCodes error -result "asqual__conb_1 has no arc from an input, so it has no switching deck"

test static-char-deck-tie-leakage "the tie cell's leakage deck reads its supply and both outputs" -body {
    lassign [::asqual::char::leakage_deck asqual__conb_1 $tie tt [file join $::root tests cases static_cells.spice]] text keys
    list [dict keys $keys] [regexp -line {^Xl1 0 0 s1 s1 hi_1 lo_1 asqual__conb_1$} $text]
} -result {{{leakage {}} {level {} HI} {level {} LO}} 1}

test static-char-deck-leakage-inputs "the inverter's leakage counts its input source beside its supply" -body {
    set deck [::asqual::char::leakage_deck asqual__sinv_1 $inverter tt [file join $::root tests cases static_cells.spice]]
    lassign $deck text
    list [regexp -line {^let m3v = -v\(s2\)\*i\(vs2\) \+ -v\(i2_a\)\*i\(vi2_a\)$} $text] [regexp -line {^Vi2_a i2_a 0 \{vdd\}$} $text]
} -result {1 1}

# Reduction: senses, energy and the limits

test static-char-reduce-inverter-sense "the inverter's rise tables come from A falling, in either order of values" -body {
    set found {}
    foreach delays {{rise 1e-10 fall 2e-10} {rise 2e-10 fall 1e-10}} {
        set result [::asqual::char::static_reduce $inverter tt [static_raw $inverter [dict replace [usual] delay $delays]]]
        lappend found [table_values $result {A Y} cell_rise] [table_values $result {A Y} cell_fall]
    }
    set found
} -result {2e-10 1e-10 1e-10 2e-10}

test static-char-reduce-buffer-sense "the buffer's rise tables come from A rising, in either order of values" -body {
    set found {}
    foreach slews {{rise 3e-10 fall 4e-10} {rise 4e-10 fall 3e-10}} {
        set result [::asqual::char::static_reduce $buffer tt [static_raw $buffer [dict replace [usual] slew $slews]]]
        lappend found [table_values $result {A X} rise_transition] [table_values $result {A X} fall_transition] \
            [dict get $result arcs {A X} sense]
    }
    set found
} -result {3e-10 4e-10 positive 4e-10 3e-10 positive}

# The rising output of the inverter follows A falling: its energy is the supply's over the falling
# window, less the leakage of state A = 0 over that window and half the load's C V^2.
test static-char-reduce-energy "an edge's energy takes out the leakage of the state it leaves and half of C V^2" -body {
    set found {}
    foreach leakage {{2e-12 3e-11} {3e-11 2e-12}} {
        set result [::asqual::char::static_reduce $inverter tt [static_raw $inverter [usual] $leakage]]
        set seconds [expr {([::asqual::char::drawn_edge_of 21.8] + 10.0) * 1e-9}]
        set rise [lindex [dict get $result arcs {A Y} rise_power] 2 1]
        set fall [lindex [dict get $result arcs {A Y} fall_power] 2 1]
        lappend found [expr {abs($rise - (2e-14 - [lindex $leakage 0] * $seconds)) < 1e-24}] \
            [expr {abs($fall - (1e-14 - [lindex $leakage 1] * $seconds)) < 1e-24}]
    }
    set found
} -result {1 1 1 1}

test static-char-reduce-capacitance "capacitance is the input's charge over the supply, rise and fall apart" -body {
    set result [::asqual::char::static_reduce $inverter tt [static_raw $inverter [usual]]]
    list [format %.4g [dict get $result capacitance A rise]] [format %.4g [dict get $result capacitance A fall]]
} -result {1.111e-15 1.222e-15}

test static-char-reduce-slew-zero "a slew of zero fails, the least positive one passes" -body {
    set raw [static_raw $inverter [usual]]
    dict set raw {switching A Y 14 0.01 fall slew} 0
    set refused [catch {::asqual::char::static_reduce $inverter tt $raw} problem]
    dict set raw {switching A Y 14 0.01 fall slew} 1e-15
    list $refused $problem [catch {::asqual::char::static_reduce $inverter tt $raw}]
} -result {1 {Y's rise slew from A at 14 ns and 0.01 pF is 0 s} 0}

proc cycle_raw {function total} {
    set raw [static_raw $function [usual] {0 0}]
    dict set raw {leakage {A 0}} 1e-30
    dict set raw {leakage {A 1}} 1e-30
    set base [expr {0.5 * 0.003e-12 * 1.8 ** 2}]
    dict set raw {switching A Y 8 0.003 rise energy} [expr {$base + 1e-14}]
    dict set raw {switching A Y 8 0.003 fall energy} [expr {$base - 1e-14 + $total}]
    return $raw
}

test static-char-reduce-cycle-negative "energy a cycle just below zero fails, just above passes" -body {
    list [catch {::asqual::char::static_reduce $inverter tt [cycle_raw $inverter -1e-18]} problem] $problem \
        [catch {::asqual::char::static_reduce $inverter tt [cycle_raw $inverter 1e-18]}]
} -match glob -result {1 {the energy of A to Y at 8 ns and 0.003 pF is -* J a cycle, below zero} 0}

test static-char-reduce-leakage-floor "leakage just beyond 1 fW below zero fails; within 1 fW of zero is zero" -body {
    set refused [catch {::asqual::char::static_reduce $inverter tt [static_raw $inverter [usual] {-1.001e-15 3e-11}]} problem]
    set found {}
    foreach power {-0.999e-15 0.999e-15 1.001e-15} {
        lappend found [lindex [dict get [::asqual::char::static_reduce $inverter tt [static_raw $inverter [usual] [list $power 3e-11]]] leakage] 1]
    }
    list $refused $problem $found
} -result {1 {the sources deliver -1.001e-15 W at rest in state {A 0}; leakage is drawn, so a sign is wrong} {0.0 0.0 1.001e-15}}

test static-char-reduce-level-high "an output 1 just under 90 % of the supply fails, just over passes" -body {
    set raw [static_raw $inverter [usual]]
    dict set raw {level {A 0} Y} 1.619
    set refused [catch {::asqual::char::static_reduce $inverter tt $raw} problem]
    dict set raw {level {A 0} Y} 1.621
    list $refused $problem [catch {::asqual::char::static_reduce $inverter tt $raw}]
} -result {1 {Y is at 1.619 V in state {A 0}, where the function gives 1} 0}

test static-char-reduce-level-low "an output 0 just over 10 % of the supply fails, just under passes" -body {
    set raw [static_raw $buffer [usual]]
    dict set raw {level {A 0} X} 0.181
    set refused [catch {::asqual::char::static_reduce $buffer tt $raw} problem]
    dict set raw {level {A 0} X} 0.179
    list $refused $problem [catch {::asqual::char::static_reduce $buffer tt $raw}]
} -result {1 {X is at 0.181 V in state {A 0}, where the function gives 0} 0}

test static-char-reduce-charge-sign "input charge of the wrong sign on either edge fails" -body {
    set found {}
    foreach charges {{rise -2e-15 fall -2.2e-15} {rise 2e-15 fall 2.2e-15}} {
        lappend found [catch {::asqual::char::static_reduce $inverter tt [static_raw $inverter [dict replace [usual] charge $charges]]} problem] $problem
    }
    set found
} -match glob -result {1 {A takes -2e-15 C as it rises*} 1 {A takes 2e-15 C as it rises and 2.2e-15 C as it falls*}}

test static-char-reduce-missing "a missing measure fails" -body {
    set raw [static_raw $inverter [usual]]
    dict unset raw {switching A Y 30 0.03 fall delay}
    ::asqual::char::static_reduce $inverter tt $raw
} -returnCodes error -result "no measure 'switching A Y 30 0.03 fall delay' in the values"

test static-char-reduce-garbled "a garbled or nan measure fails" -body {
    set found {}
    foreach value {1.2O5E-09 nan} {
        set raw [static_raw $inverter [usual]]
        dict set raw {switching A Y 8 0.001 rise delay} $value
        catch {::asqual::char::static_reduce $inverter tt $raw} problem
        lappend found $problem
    }
    set found
} -result {{measure 'switching A Y 8 0.001 rise delay' is '1.2O5E-09', not a number} {measure 'switching A Y 8 0.001 rise delay' is 'nan', not a number}}

test static-char-reduce-tie "the tie cell gives its leakage and no arc" -body {
    set result [::asqual::char::static_reduce $tie tt {{leakage {}} 4e-12 {level {} HI} 1.8 {level {} LO} 0.0}]
    list [dict get $result leakage] [dict get $result arcs] [dict get $result capacitance]
} -result {{{} 4e-12} {} {}}

test static-char-reduce-tie-level "a tie cell whose LO sits at a fifth of the supply fails" -body {
    ::asqual::char::static_reduce $tie tt {{leakage {}} 4e-12 {level {} HI} 1.8 {level {} LO} 0.36}
} -returnCodes error -result "LO is at 0.36 V in state {}, where the function gives 0"

# The command line

proc run_char {args} {
    set here [pwd]
    cd $::root
    try {
        return [exec tclsh char/run.tcl {*}$args 2>@1]
    } finally {
        cd $here
    }
}

test static-char-run-kinds "the command line prints a static cell's sessions" -body {
    list [run_char asqual__sinv_1 kinds] [run_char asqual__conb_1 kinds]
} -result {{switching leakage} leakage}

test static-char-run-tie-switching "the command line refuses a switching session of the tie cell" -body {
    run_char asqual__conb_1 tt switching
} -returnCodes error -match glob -result "char: asqual__conb_1 tt switching: unknown kind 'switching' for asqual__conb_1 (leakage or reduce)\nchild process exited abnormally"

test static-char-run-tap "the command line refuses a tap cell" -body {
    run_char asqual__tap_1 kinds
} -returnCodes error -match glob -result "char: asqual__tap_1 kinds: asqual__tap_1 is a tap cell and has nothing to characterise\nchild process exited abnormally"

# Liberty text of a static cell from a results case

proc case_results {name} {
    ::asqual::liberty::read_results [file join $::root tests cases $name] {grid vdd arcs capacitance leakage}
}

test static-char-liberty-inverter "the inverter's Liberty text from a results case" -body {
    set lines [::asqual::liberty::static_cell asqual__sinv_1 3.1968 $inverter [case_results static_results_sinv.tcl]]
    set text [join $lines \n]
    set timing [lsearch -exact $lines "    timing () \{"]
    list [lindex $lines 1] [lrange $lines 2 4] \
        [regexp {pin \("A"\) \{\n *direction : "input";\n *related_power_pin : "VPWR";\n *related_ground_pin : "VGND";\n *capacitance : 0.0012;\n *rise_capacitance : 0.0011;\n *fall_capacitance : 0.0013;\n *max_transition : 30;} $text] \
        [regexp {function : "\(!A\)";} $text] [lrange $lines $timing+1 $timing+3] \
        [regexp {cell_rise \("data_delay"\) \{\n *index_1 \("8, 14, 21.8, 30"\);\n *index_2 \("0.001, 0.003, 0.01, 0.03"\);\n *values \("1, 1.1, 1.2, 1.3", \\\n *"2, 2.1, 2.2, 2.3", \\\n *"3, 3.1, 3.2, 3.3"} $text] \
        [regexp {cell_fall \("data_delay"\) \{\n[^\n]*\n[^\n]*\n *values \("-0.1, -0.09, -0.08, -0.07",} $text] \
        [regexp {internal_power \(\) \{\n *related_pin : "A";\n *rise_power \("static_energy"\) \{\n[^\n]*\n[^\n]*\n *values \("0.01, 0.02, 0.03, 0.04",} $text] \
        [regexp {fall_power \("static_energy"\) \{\n[^\n]*\n[^\n]*\n *values \("0.005, -0.005, -0.02, -0.04",} $text] \
        [regexp {max_capacitance : 0.03;} $text] [llength [regexp -all -inline {pg_pin} $text]]
} -result {{  area : 3.1968;} {{  leakage_power () { when : "!A"; value : 0.002; }} {  leakage_power () { when : "A"; value : 0.03; }} {  cell_leakage_power : 0.016;}} 1 1 {{      related_pin : "A";} {      timing_sense : "negative_unate";} {      timing_type : "combinational";}} 1 1 1 1 1 4}

test static-char-liberty-tie "the tie cell's Liberty text: constant outputs, leakage without a condition, no arc" -body {
    set text [join [::asqual::liberty::static_cell asqual__conb_1 2.3976 $tie [case_results static_results_conb.tcl]] \n]
    list [regexp -all {function : "1";} $text] [regexp -all {function : "0";} $text] [regexp -all {when} $text] \
        [regexp -all {timing|internal_power|pin \("A"\)} $text] [regexp {cell_leakage_power : 0.004;} $text] \
        [regexp {pin \("HI"\) \{\n *direction : "output";\n *function : "1";\n *related_power_pin : "VPWR";\n *related_ground_pin : "VGND";\n *\}} $text]
} -result {1 1 0 0 1 1}

test static-char-liberty-results-key "static results without leakage are refused" -setup {
    set folder [makeDirectory static_results]
    set path [file join $folder results.tcl]
    set handle [open [file join $::root tests cases static_results_conb.tcl] r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub -line {^leakage .*$} $text ""]
    close $handle
} -body {
    ::asqual::liberty::read_results $path {grid vdd arcs capacitance leakage}
} -cleanup {
    removeDirectory static_results
} -returnCodes error -match glob -result "*results.tcl has no leakage"

test static-char-liberty-library "a library with a static cell declares the energy template" -body {
    set cells [list [list asqual__sinv_1 3.1968 static $inverter static [case_results static_results_sinv.tcl]]]
    set text [::asqual::liberty::library tt_027C_1v80 [::asqual::char::corner tt] [dict get [case_results static_results_sinv.tcl] grid] $cells \
        [string repeat 0 64]]
    list [regexp {power_lut_template \("static_energy"\) \{\n *variable_1 : input_transition_time;\n *variable_2 : total_output_net_capacitance;\n *index_1 \("8, 14, 21.8, 30"\);\n *index_2 \("0.001, 0.003, 0.01, 0.03"\);} $text] \
        [string match "/\* Generated*" $text]
} -result {1 1}

# Verilog models from a Liberty case

proc case_module {name function} {
    set liberty [::asqual::verilog::read_liberty [file join $::root tests cases liberty_static.lib]]
    ::asqual::verilog::static_module $name $function $liberty
}

test static-char-verilog-inverter "the inverter's specify is the table value at 21.8 ns and 3 fF, a negative fall as 0" -body {
    set text [case_module asqual__sinv_1 $inverter]
    list [lindex [regexp -line -inline {^ *\(A => Y\).*$} $text] 0] [lindex [regexp -line -inline {^ *assign .*$} $text] 0] \
        [string match "// Generated*" $text]
} -result {{    (A => Y) = (1.485, 0);} {  assign Y = powered ? !A : 1'bx;} 1}

test static-char-verilog-buffer "the buffer's specify writes a negative rise as 0 and keeps its fall" -body {
    set text [case_module asqual__sbuf_1 $buffer]
    list [lindex [regexp -line -inline {^ *\(A => X\).*$} $text] 0] [lindex [regexp -line -inline {^ *assign .*$} $text] 0]
} -result {{    (A => X) = (0, 1.475);} {  assign X = powered ? (A ? 1'b1 : 1'b0) : 1'bx;}}

test static-char-verilog-tie "the tie cell drives 1 and 0 while powered and has no specify" -body {
    set text [case_module asqual__conb_1 $tie]
    list {*}[regexp -all -line -inline {^ *assign .*$} $text] [regexp {specify|input} $text] \
        [regexp {module asqual__conb_1 \(\n`ifdef USE_POWER_PINS\n    VGND, VNB, VPB, VPWR,\n`endif\n    HI, LO\);} $text]
} -result {{  assign HI = powered ? 1'b1 : 1'bx;} {  assign LO = powered ? 1'b0 : 1'bx;} 0 1}

test static-char-verilog-no-arc "a cell whose Liberty lacks the arc is refused" -body {
    case_module asqual__sinv_1 {Y = !B}
} -returnCodes error -result "no timing of Y from B in cell asqual__sinv_1"

# The energy of sinv_1 in the tt Liberty file against a second simulation: the charge that VPWR
# delivers over each input edge, times the supply, less the leakage of the state left behind and
# half the load's C V^2. The heaviest load makes a swapped edge or a factor of 2 stand out.
test static-char-energy-hand "sinv_1's Liberty energy at 21.8 ns and 30 fF agrees with VPWR's charge within 0.1 fJ" -setup {
    set folder [makeDirectory static_energy]
} -body {
    set netlist [file join $::root build extracted asqual__sinv_1.spice]
    set liberty [::asqual::verilog::read_liberty [file join $::root lib asqual__tt_027C_1v80.lib]]
    set cell [::asqual::verilog::child $liberty cell asqual__sinv_1]
    set power [::asqual::verilog::child [::asqual::verilog::child $cell pin Y] internal_power]
    set stated {}
    foreach group {rise_power fall_power} {
        dict set stated $group [expr {[::asqual::verilog::table_value $power $group 21.8 0.03] * 1e-12}]
    }
    set leakage {}
    foreach group [lindex $cell 3] {
        if {[lindex $group 0] eq "leakage_power"} {
            dict set leakage [dict get [lindex $group 2] when] [expr {[dict get [lindex $group 2] value] * 1e-9}]
        }
    }

    set vdd 1.8
    set load 30e-15
    set edge [::asqual::char::drawn_edge_of 21.8]
    set length [expr {$edge + 10.0}]
    set lines [::asqual::char::header "sinv_1: VPWR's charge over each edge of A" tt $netlist]
    lappend lines ".param te=[format %.6g $edge]n t0=1n th=10n" "Vsupply supply 0 {vdd}" "Va a 0 [::asqual::char::pulse 0 $vdd t0 te th]" \
        [::asqual::char::instance probe asqual__sinv_1 [::asqual::char::ports_of $netlist asqual__sinv_1] \
            {A a VGND 0 VNB 0 VPWR supply VPB supply Y y}] \
        "Cload y 0 $load"
    set measures [list \
        up [::asqual::char::charge @ vsupply 1n [format %.6g [expr {1 + $length}]]n] \
        down [::asqual::char::charge @ vsupply [format %.6g [expr {1 + $length}]]n [format %.6g [expr {1 + 2 * $length}]]n]]
    set deck [::asqual::char::assemble $lines [list [list {} [expr {1 + 2 * $length}] $measures]] 0.005]
    set charges [::asqual::char::run $folder charge $deck]
    set half [expr {0.5 * $load * $vdd ** 2}]
    set seconds [expr {$length * 1e-9}]
    set rising [expr {[dict get $charges down] * $vdd - [dict get $leakage !A] * $seconds - $half}]
    set falling [expr {[dict get $charges up] * $vdd - [dict get $leakage A] * $seconds - $half}]
    list [expr {abs([dict get $stated rise_power] - $rising) < 1e-16}] [expr {abs([dict get $stated fall_power] - $falling) < 1e-16}] \
        [format %.3g [dict get $stated rise_power]] [format %.3g $rising] [format %.3g [dict get $stated fall_power]] [format %.3g $falling]
} -cleanup {
    removeDirectory static_energy
} -match glob -result {1 1 * * * *}

cleanupTests
