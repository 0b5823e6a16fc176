package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root block views.tcl]
source [file join $root block sequence.tcl]
set cases [file join $root tests cases]

proc generated {case {folder ""}} {
    set rows [::asqual::table::read [file join $::root cells.tcl]]
    set path [file join [expr {$folder eq "" ? $::cases : $folder}] $case]
    ::asqual::stages::verilog [::asqual::stages::check [::asqual::stages::read_stages $path] $rows]
}

proc instances_of {text} {
    lmap {- line} [regexp -all -inline -line {^  (asqual__\S+ \S+ \(.*\));$} $text] {set line}
}

test stages-good "a good table gives its gates, the inverter of its port and the tie" -body {
    instances_of [generated stages_good.tcl]
} -result {{asqual__sinv_1 inv_EN (.A(EN), .Y(EN_N))} {asqual__conb_1 tie (.HI(tie_hi), .LO(tie_lo))} {asqual__buf_1 g_a (.PC(PC4), .A(EN), .A_N(EN_N), .Y(a), .Y_N(a_N))} {asqual__and2_1 g_b (.PC(PC1), .A(a), .A_N(a_N), .B(tie_hi), .B_N(tie_lo), .Y(b), .Y_N(b_N))} {asqual__sbuf_1 o_Q (.A(b_N), .X(Q))}}

test stages-swapped "a source read with its rails swapped is wired to the complement pins" -body {
    lindex [instances_of [generated stages_swapped.tcl]] 3
} -result {asqual__and2_1 g_b (.PC(PC1), .A(a_N), .A_N(a), .B(tie_hi), .B_N(tie_lo), .Y(b), .Y_N(b_N))}

test stages-swapped-phase "a swapped source is held to the phase rule like any other" -body {
    generated stages_swapped_late.tcl
} -returnCodes error -result "gate c of phase 2 reads a of phase 4, not of phase 1"

test stages-swapped-garbled "a mark other than one ! before a source is refused" -setup {
    set path [makeFile "block pipe\nport EN input static 4\ngate a 4 asqual__buf_1 {A port:EN}\ngate b 1 asqual__buf_1 {A !!a}\n" stages_bang.tcl]
} -body {
    generated stages_bang.tcl [temporaryDirectory]
} -cleanup {
    removeFile stages_bang.tcl
} -returnCodes error -result "gate b: pin A reads '!!a', which is no source"

test stages-schematic "the SPICE schematic has the instances of the Verilog, each in its cell's port order" -body {
    set rows [::asqual::table::read [file join $::root cells.tcl]]
    set stages [::asqual::stages::check [::asqual::stages::read_stages [file join $::cases stages_swapped.tcl]] $rows]
    set text [::asqual::stages::schematic $stages $rows]
    list [lindex [split $text \n] 1] [regexp -line -inline {^\.subckt .*$} $text] \
        [regexp -line -inline {^Xg_b .*$} $text] [regexp -line -inline {^Xo_Q .*$} $text]
} -result {{.include ../spice/asqual.spice} {{.subckt pipe PC1 PC2 PC3 PC4 EN Q VGND VPWR}} {{Xg_b a_N a tie_hi tie_lo PC1 VGND VGND VPWR VPWR b b_N asqual__and2_1}} {{Xo_Q b VGND VGND VPWR VPWR Q asqual__sbuf_1}}}

test stages-wrong-phase "a gate reading two phases back is refused by name" -body {
    generated stages_wrong_phase.tcl
} -returnCodes error -result "gate c of phase 2 reads a of phase 4, not of phase 1"

test stages-pair-rail "a rail pair joined to a single rail is refused by name" -body {
    generated stages_pair_rail.tcl
} -returnCodes error -result "gate b: the rail pair A is joined to the single rail a.Y"

test stages-static-pair "a static input joined to a rail pair is refused by name" -body {
    generated stages_static_pair.tcl
} -returnCodes error -result "gate Q: its single input A is joined to 'a', not to one rail of a gate"

test stages-garbled "a line that is no gate is refused with its place" -body {
    generated stages_garbled.tcl
} -returnCodes error -match glob -result "stages_garbled.tcl:3: expected 'gate NAME PHASE CELL*"

test stages-missing-pin "a gate without a source for every input is refused" -body {
    generated stages_missing_pin.tcl
} -returnCodes error -result "gate b: asqual__and2_1 needs sources for A, B, not A"

test stages-case "two nets that differ only in case are refused" -body {
    generated stages_case.tcl
} -returnCodes error -result "nets Q and q differ only in case"

test stages-missing-table "a missing table fails" -body {
    generated stages_that_is_not_there.tcl
} -returnCodes error -match glob -result "couldn't open*"

test stages-phase-wrap "phase 1 reads phase 4" -body {
    list [::asqual::stages::previous 1] [::asqual::stages::previous 4]
} -result {4 3}

test stages-every-cell "the counter holds every logic cell of the table" -body {
    set text [generated stages.tcl [file join $::root block]]
    set missing {}
    foreach row [::asqual::table::read [file join $::root cells.tcl]] {
        if {[dict get $row kind] in {equal wcs static} && ![regexp "\n  [dict get $row name] " $text]} {
            lappend missing [dict get $row name]
        }
    }
    set missing
} -result {}

test stages-sdc-arcs "the data arcs of gates fed by gates are disabled, and only those the Liberty has" -body {
    set rows [::asqual::table::read [file join $::root cells.tcl]]
    set text [::asqual::stages::sdc [::asqual::stages::check [::asqual::stages::read_stages [file join $::cases stages_good.tcl]] $rows]]
    regexp -all -inline -line {^set_disable_timing .*$} $text
} -result {{set_disable_timing -from A -to Y [get_cells g_b]} {set_disable_timing -from A_N -to Y_N [get_cells g_b]}}

test stages-sdc-clocks "PC of phase k rises through half its swing at k quarter periods" -body {
    set rows [::asqual::table::read [file join $::root cells.tcl]]
    set text [::asqual::stages::sdc [::asqual::stages::check [::asqual::stages::read_stages [file join $::cases stages_good.tcl]] $rows]]
    regexp -all -inline -line {^create_clock .*$} $text
} -result {{create_clock -name PC1 -period 73.75 -waveform {18.4375 55.3125} [get_ports PC1]} {create_clock -name PC2 -period 73.75 -waveform {36.875 73.75} [get_ports PC2]} {create_clock -name PC3 -period 73.75 -waveform {55.3125 92.1875} [get_ports PC3]} {create_clock -name PC4 -period 73.75 -waveform {0 36.875} [get_ports PC4]}}

# The sequence's reference

test stages-expected "one count more than the inputs, x until a clear decides it" -body {
    ::asqual::counter::expected {{1 0} {0 1} {1 0} {1 0} {0 0}}
} -result {x x 0 1 2 2}

test stages-expected-wrap "the count wraps from 3 to 0 and a clear wins over EN" -body {
    ::asqual::counter::expected {{0 1} {1 0} {1 0} {1 0} {1 0} {1 1}}
} -result {x 0 1 2 3 0 0}

test stages-expected-garbled "an input that is no level fails" -body {
    ::asqual::counter::expected {{0 1} {1 z}}
} -returnCodes error -result "no count follows count '0' with EN '1' and CLR 'z'"

test stages-times "inputs are set at their PC's minimum and outputs read at its peak, phase 4 as the counter" -body {
    lmap {phase j} {4 1 4 2 4 3 1 1 1 2 2 2} {
        format "%.4f %.4f" [::asqual::sequence::input_time $phase $j] [::asqual::sequence::read_time $phase $j]
    }
} -result {{0.0000 92.1829} {129.0560 165.9292} {202.8024 239.6755} {0.0000 36.8732} {73.7463 110.6195} {92.1829 129.0560}}

test stages-counter-vectors "the counter's vectors read the counts that its equations give" -body {
    set harness [dict create inputs {EN {} CLR {}} outputs {Q0 {} Q1 {}}]
    set rows [dict get [::asqual::sequence::read_vectors $::asqual::counter::vectors $harness] rows]
    set counts [lmap row $rows {
        lassign [list [dict get $row outputs Q0] [dict get $row outputs Q1]] q0 q1
        expr {$q0 eq "x" || $q1 eq "x" ? "x" : $q0 + 2 * $q1}
    }]
    expr {$counts eq [::asqual::counter::expected [::asqual::counter::samples]]}
} -result 1

# Ports of a block

test stages-module "the module and its ports come from the table, a pair port as two rails" -body {
    regexp -inline -line {^module .*$} [generated bridge_stages.tcl]
} -result {{module bridge (PC1, PC2, PC3, PC4, D, D_N, E, F, Q, Q_N, y, y_N);}}

test stages-dual-swapped "a dual-rail port read swapped is wired to the complement pins, with no inverter" -body {
    set instances [instances_of [generated bridge_stages.tcl]]
    list [lsearch -inline $instances {*g_a *}] [lsearch -all -inline $instances {*inv_D*}]
} -result {{asqual__and2_1 g_a (.PC(PC1), .A(D_N), .A_N(D), .B(held), .B_N(held_N), .Y(a), .Y_N(a_N))} {}}

test stages-dual-late "a dual-rail port read a phase late is refused" -body {
    generated stages_dual_late.tcl
} -returnCodes error -result "gate y of phase 2 reads the port D of phase 4, not of phase 1"

test stages-port-garbled "a port line without its phase is refused with its place" -body {
    generated stages_port_garbled.tcl
} -returnCodes error -result "stages_port_garbled.tcl:3: expected 'port NAME input|output static|pair PHASE', found: port   EN    input      static"

test stages-harness "the runs drive each input at its phase and read each output with the pair it follows" -body {
    set rows [::asqual::table::read [file join $::root cells.tcl]]
    ::asqual::stages::harness [::asqual::stages::check [::asqual::stages::read_stages [file join $::cases bridge_stages.tcl]] $rows]
} -result {module bridge inputs {D {kind pair phase 4} E {kind static phase 4} F {kind static phase 2}} outputs {Q {kind static phase 1 nets {Q Q_N} checks {{x x_N}}} y {kind pair phase 2 nets {y y_N} checks {}}}}

test stages-harness-rail "an output buffer on the complement rail is checked against the swapped pair" -body {
    set rows [::asqual::table::read [file join $::root cells.tcl]]
    dict get [::asqual::stages::harness [::asqual::stages::check [::asqual::stages::read_stages [file join $::cases stages_good.tcl]] $rows]] outputs
} -result {Q {kind static phase 1 nets Q checks {{b_N b}}}}

# Smaller refusals, each a table of its own after a block line
foreach {name title table message} {
    no-block "a table without a block line is refused"
    "port EN input static 4\ngate a 4 asqual__buf_1 {A port:EN}\n"
    "stages_no-block.tcl: no block line"
    undeclared "a port that the table does not declare is refused"
    "block pipe\ngate a 4 asqual__buf_1 {A port:EN}\n"
    "gate a: pin A reads the port EN, which the table does not declare as an input"
    static-phase "a static port read by a gate of another phase is refused"
    "block pipe\nport EN input static 4\ngate a 1 asqual__buf_1 {A port:EN}\n"
    "gate a of phase 1 reads the static port EN, which is set for phase 4"
    s2e-phase "an s2e cell of another phase than its static port is refused"
    "block pipe\nport EN input static 3\ngate a 4 asqual__s2e_1 {D port:EN}\n"
    "gate a of phase 4 reads the static port EN, which is set for phase 3"
    buffer-phase "an s2e cell that reads an input buffer of a port of another phase is refused"
    "block pipe\nport EN input static 3\ngate en_in - asqual__sbuf_1 {A port:EN}\ngate a 4 asqual__s2e_1 {D en_in}\n"
    "gate a of phase 4 reads the static port EN, which is set for phase 3"
    unread "an input port that no gate reads is refused"
    "block pipe\nport EN input static 4\nport CLR input static 4\ngate a 4 asqual__buf_1 {A port:EN}\n"
    "input port CLR is read by no gate"
    dual-static "a static cell that reads a dual-rail port is refused"
    "block pipe\nport D input pair 4\nport Q output static 4\ngate Q - asqual__sbuf_1 {A port:D}\n"
    "gate Q: its single input A reads the dual-rail port D"
    dual-s2e "an s2e cell that reads a dual-rail port is refused"
    "block pipe\nport D input pair 3\ngate a 4 asqual__s2e_1 {D port:D}\n"
    "gate a: its static input D reads the dual-rail port D"
    undriven "an output port without a gate of its name is refused"
    "block pipe\nport EN input static 4\nport y output pair 4\ngate a 4 asqual__buf_1 {A port:EN}\n"
    "output port y has no gate of its name to drive it"
    static-equal "a static output port on an EQUAL gate is refused"
    "block pipe\nport EN input static 4\nport a output static 4\ngate a 4 asqual__buf_1 {A port:EN}\n"
    "output port a is static, but gate a is no e2s cell or output buffer; read it through an e2s cell or declare the port a pair"
    pair-e2s "a pair output port on an e2s cell is refused"
    "block pipe\nport EN input static 4\nport Q output pair 4\ngate a 4 asqual__buf_1 {A port:EN}\ngate Q - asqual__e2s_1 {A a}\n"
    "output port Q is a pair, but gate Q is no EQUAL gate"
    output-phase "an output port declared at another phase than its gate's is refused"
    "block pipe\nport EN input static 4\nport Q output static 1\ngate a 4 asqual__buf_1 {A port:EN}\ngate Q - asqual__e2s_1 {A a}\n"
    "output port Q is declared at phase 1, but gate Q gives it at phase 4"
    undeclared-output "an e2s cell whose port the table does not declare is refused"
    "block pipe\nport EN input static 4\ngate a 4 asqual__buf_1 {A port:EN}\ngate Q - asqual__e2s_1 {A a}\n"
    "gate Q drives the port Q, which the table does not declare as an output"
    input-gate "an input port with a gate's name is refused"
    "block pipe\nport a input static 4\ngate a 4 asqual__buf_1 {A port:a}\n"
    "input port a has the name of gate a"
    reserved "a gate named as a power-clock is refused"
    "block pipe\nport EN input static 4\ngate PC1 4 asqual__buf_1 {A port:EN}\n"
    "PC1 is a net of the block's own and can't name a gate or a port"
} {
    test stages-$name $title -setup {
        makeFile [subst -nocommands -novariables $table] stages_$name.tcl
    } -body {
        generated stages_$name.tcl [temporaryDirectory]
    } -cleanup {
        removeFile stages_$name.tcl
    } -returnCodes error -result $message
}

# Vector files

proc bridge_harness {} {
    set rows [::asqual::table::read [file join $::root cells.tcl]]
    ::asqual::stages::harness [::asqual::stages::check [::asqual::stages::read_stages [file join $::cases bridge_stages.tcl]] $rows]
}

test stages-vectors-good "the bridge's vectors give every period's inputs and outputs by port" -body {
    set vectors [::asqual::sequence::read_vectors [file join $::cases bridge.vectors] [bridge_harness]]
    list [dict get $vectors inputs] [dict get $vectors outputs] [llength [dict get $vectors rows]] [lindex [dict get $vectors rows] 3]
} -result {{D E F} {Q y} 10 {inputs {D 1 E 1 F 1} outputs {Q 1 y 0}}}

foreach {name title text message} {
    value "an input value other than 0 or 1 is refused with its place"
    "ports D E F / Q y\nvector 0 0 1 / x x\nvector 0 x 1 / 0 1\n"
    "vectors_value.txt:3: input E takes 0 or 1, not 'x'"
    output "an output value other than 0, 1 or x is refused"
    "ports D E F / Q y\nvector 0 0 1 / x x\nvector 0 1 1 / 0 z\n"
    "vectors_output.txt:3: output y takes 0, 1 or x, not 'z'"
    ports "a ports line that misses a port of the block is refused"
    "ports D E / Q y\nvector 0 0 / x x\nvector 0 1 / 0 1\n"
    "vectors_ports.txt:1: the ports line names the inputs D, E, but the block has D, E, F"
    count "a vector with a value too few is refused"
    "ports D E F / Q y\nvector 0 0 1 / x x\nvector 0 1 / 0 1\n"
    "vectors_count.txt:3: expected 3 input and 2 output values, found: vector 0 1 / 0 1"
    slash "a vector without its / is refused"
    "ports D E F / Q y\nvector 0 0 1 x x\n"
    "vectors_slash.txt:2: expected 'ports INPUT ... / OUTPUT ...' or 'vector VALUE ... / VALUE ...', found: vector 0 0 1 x x"
    short "a file of one vector is refused"
    "ports D E F / Q y\nvector 0 0 1 / x x\n"
    "vectors_short.txt: 1 vectors; a run takes two at least"
    header "a file without a ports line is refused"
    "# nothing\n"
    "vectors_header.txt: no ports line"
} {
    test stages-vectors-$name $title -setup {
        makeFile [subst -nocommands -novariables $text] vectors_$name.txt
    } -body {
        ::asqual::sequence::read_vectors [file join [temporaryDirectory] vectors_$name.txt] [bridge_harness]
    } -cleanup {
        removeFile vectors_$name.txt
    } -returnCodes error -result $message
}

test stages-vectors-missing "a missing vectors file fails" -body {
    ::asqual::sequence::read_vectors [file join $::cases no_such.vectors] [bridge_harness]
} -returnCodes error -match glob -result "no vectors file *no_such.vectors"

test stages-vectors-unnamed "a table that names no vectors file can't be simulated" -body {
    ::asqual::sequence::read_vectors "" [bridge_harness]
} -returnCodes error -result "the stage table names no vectors file"

test stages-mismatches "a wrong value is named, an x due allows anything, in either output" -body {
    set vectors [::asqual::sequence::read_vectors [file join $::cases bridge.vectors] [bridge_harness]]
    set reads [lmap row [dict get $vectors rows] {dict get $row outputs}]
    set good [::asqual::sequence::mismatches [lreplace $reads 0 0 {Q 1 y 0}] $vectors]
    set first [::asqual::sequence::mismatches [lreplace $reads 2 2 {Q 0 y 1}] $vectors]
    set second [::asqual::sequence::mismatches [lreplace $reads 2 2 {Q 1 y 0}] $vectors]
    set unknown [::asqual::sequence::mismatches [lreplace $reads 4 4 {Q x y 0}] $vectors]
    list $good $first $second $unknown
} -result {{} {{period 3: Q is 0 where 1 is due}} {{period 3: y is 0 where 1 is due}} {{period 5: Q is x where 0 is due}}}

test stages-mismatches-short "fewer readings than vectors fail" -body {
    set vectors [::asqual::sequence::read_vectors [file join $::cases bridge.vectors] [bridge_harness]]
    ::asqual::sequence::mismatches [lrange [lmap row [dict get $vectors rows] {dict get $row outputs}] 0 end-1] $vectors
} -returnCodes error -result "9 periods were read where 10 are due"

cleanupTests
