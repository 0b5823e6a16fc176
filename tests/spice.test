package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root block spice.tcl]
set cases [file join $root tests cases]

proc case_design {} {
    return [::asqual::spice::read_verilog [file join $::cases spice_counter.v]]
}

# What the runs drive and read on the case's counter: EN and CLR on phase 4, and each bit the
# pair on its ports and the state pair inside.
proc case_harness {} {
    return {module counter inputs {EN {kind static phase 4} CLR {kind static phase 4}} outputs {
        Q0 {kind static phase 4 nets {Q0 Q0_N} checks {{s0 s0_N}}}
        Q1 {kind static phase 4 nets {Q1 Q1_N} checks {{s1 s1_N}}}}}
}

# Vectors of {EN CLR} samples and the counts due, x where any count will do.
proc case_vectors {samples counts} {
    set rows {}
    foreach sample $samples count $counts {
        lassign $sample enable clear
        if {$count eq "x"} {
            set outputs {Q0 x Q1 x}
        } else {
            set outputs [list Q0 [expr {$count & 1}] Q1 [expr {($count >> 1) & 1}]]
        }
        lappend rows [dict create inputs [list EN $enable CLR $clear] outputs $outputs]
    }
    return [dict create inputs {EN CLR} outputs {Q0 Q1} rows $rows]
}

proc case_deck {design {corner tt}} {
    set netlists {}
    foreach cell [::asqual::spice::cells_of $design] {
        dict set netlists $cell [file join $::cases spice_cells.spice]
    }
    return [::asqual::spice::deck $design $corner $netlists [case_harness] \
        [case_vectors {{0 1} {1 0} {1 0} {0 0}} {x x x x}] "case"]
}

proc instance_of {design name} {
    foreach instance [dict get $design instances] {
        if {[dict get $instance name] eq $name} {
            return $instance
        }
    }
    error "no instance $name"
}

# Readings of a run whose counts are given, j = 1, 2, ...: every pair legal, x as the spacer,
# each source drawing 1 fJ a period.
proc readings {counts} {
    set values {}
    set j 0
    foreach count $counts {
        incr j
        foreach bit {0 1} {
            if {$count eq "x"} {
                set true 0.0
                set complement 0.0
            } else {
                set true [expr {($count >> $bit) & 1 ? 1.8 : 0.0}]
                set complement [expr {1.8 - $true}]
            }
            dict set values [list rail Q$bit $j] $true
            dict set values [list rail Q${bit}_N $j] $complement
            dict set values [list rail s$bit $j] $true
            dict set values [list rail s${bit}_N $j] $complement
        }
        if {$j > 1} {
            foreach source $::asqual::spice::sources {
                dict set values [list energy $source [expr {$j - 1}]] 1e-15
            }
        }
    }
    return $values
}

# The netlist reader

test spice-read-module "a routed netlist gives its module, its ports with their directions and every instance" -body {
    set design [case_design]
    list [dict get $design module] [dict get $design ports] [llength [dict get $design instances]]
} -result {counter {PC1 input PC2 input PC3 input PC4 input EN input CLR input Q0 output Q0_N output Q1 output Q1_N output} 11}

test spice-read-lines "an instance over several lines keeps every connection and the line it starts on" -body {
    set instance [instance_of [case_design] g_s0]
    list [dict get $instance pins] [dict get $instance line]
} -result {{Y_N s0_N Y s0 PC PC4 B1_N tie_lo B1 tie_hi A2_N tie_hi A2 tie_lo A1_N {m0_N[0]} A1 {m0[0]}} 47}

test spice-read-escaped "an escaped name loses its backslash, so \\s1 is s1, and keeps its other marks" -body {
    set design [case_design]
    list [dict get [instance_of $design g_s1] pins Y] [dict get [instance_of $design inv/EN] pins] \
        [dict get [instance_of $design g_n] pins Y]
} -result {s1 {A EN Y EN_N} {n[1]}}

test spice-read-empty "an instance without connections is read" -body {
    dict get [instance_of [case_design] tap_0] pins
} -result {}

test spice-read-garbled "a connection without its comma fails with the file and line" -body {
    ::asqual::spice::read_verilog [file join $cases spice_garbled.v]
} -returnCodes error -result {spice_garbled.v:8: instance g_a: expected ',' or ')' after pin A, found '.'}

test spice-read-positional "connections by position fail" -body {
    ::asqual::spice::read_verilog [file join $cases spice_positional.v]
} -returnCodes error -result {spice_positional.v:6: instance g_a: expected a named connection .PIN(NET), found 'EN'}

test spice-read-missing "a missing netlist fails" -body {
    ::asqual::spice::read_verilog [file join $cases nothere.v]
} -returnCodes error -result "no netlist [file join $cases nothere.v]"

# The deck

test spice-deck-order "each instance takes its nets in the subcircuit's port order and the block's supplies" -body {
    set lines [dict get [case_deck [case_design]] lines]
    concat [lsearch -all -inline -glob $lines {Xg_s0 *}] [lsearch -all -inline -glob $lines {Xo_Q1 *}] \
        [lsearch -all -inline -glob $lines {Xtap_0 *}] [lsearch -all -inline -glob $lines {Xinv_EN *}]
} -result {{Xg_s0 m0_0_ m0_N_0_ tie_lo tie_hi tie_hi tie_lo PC4 0 0 vpwr vpwr s0 s0_N asqual__oa3_1} {Xo_Q1 s1 0 0 vpwr vpwr Q1 asqual__sbuf_1} {Xtap_0 0 vpwr asqual__tap_1} {Xinv_EN EN 0 0 vpwr vpwr EN_N asqual__sinv_1}}

test spice-deck-once "the kit's models and a netlist of several cells are loaded once" -body {
    set lines [dict get [case_deck [case_design]] lines]
    list [llength [lsearch -all -glob $lines {.lib *}]] [llength [lsearch -all -glob $lines {.include *}]]
} -result {1 1}

test spice-deck-inputs "EN and CLR step in 0.1 ns at the input time of each sample that changes them" -body {
    set lines [dict get [case_deck [case_design]] lines]
    concat [lsearch -all -inline -glob $lines {Ven *}] [lsearch -all -inline -glob $lines {Vclr *}]
} -result {{Ven EN 0 PWL(0 0 129.056n 0 129.156n 1.8 276.549n 1.8 276.649n 0)} {Vclr CLR 0 PWL(0 1.8 129.056n 1.8 129.156n 0)}}

test spice-deck-measures "every rail read at each PC4 peak, every source's energy between peaks, a stop just past the last" -body {
    set deck [case_deck [case_design]]
    set measures [dict get $deck measures]
    list [expr {[llength $measures] / 2}] [lrange $measures 0 1] [lrange $measures end-1 end] \
        [format %.3f [dict get $deck stop]]
} -result {47 {{rail Q0 1} {meas tran @ FIND v(Q0) AT=92.1829n}} {{energy VPWR 3} {let @v = -v(vpwr)*i(vvpwr)
meas tran @ INTEG @v from=239.676n to=313.422n}} 314.422}

test spice-deck-supply "a supply pin joined to a signal net fails" -body {
    set design [case_design]
    set instances [dict get $design instances]
    set last [lindex $instances end]
    dict set last pins VPWR s0
    lset instances end $last
    dict set design instances $instances
    case_deck $design
} -returnCodes error -result {line 63, instance o_Q1_N: supply pin VPWR is joined to s0, not to the block's supply}

test spice-deck-port "a module without the EN input fails" -body {
    set design [case_design]
    dict unset design ports EN
    case_deck $design
} -returnCodes error -result {module counter has no input EN}

test spice-deck-corner "an unknown corner fails" -body {
    case_deck [case_design] nokit
} -returnCodes error -match glob -result {unknown corner 'nokit'*}

test spice-command-corner "the command with an unknown corner exits with an error before any run" -body {
    list [catch {exec tclsh [file join $root block spice.tcl] [file join $root block stages.tcl] [file join $cases spice_counter.v] nokit \
        [file join [temporaryDirectory] spice_nokit]} problem] [string match "spice: unknown corner 'nokit'*" $problem] \
        [file exists [file join [temporaryDirectory] spice_nokit]]
} -result {1 1 0}

test spice-command-cells "the command takes the cells' netlists from the folder given after the run's folder" -body {
    list [catch {exec tclsh [file join $root block spice.tcl] [file join $root block stages.tcl] [file join $cases spice_counter.v] tt \
        [file join [temporaryDirectory] spice_cells] $cases} problem] \
        [string match "spice: no extracted netlist in $cases for asqual__buf_1, *" $problem]
} -result {1 1}

test spice-nodes-case "nets that differ only in case fail, since SPICE would join them" -body {
    ::asqual::spice::nodes_of {module m ports {} instances {
        {cell asqual__buf_1 name a pins {Y q1} line 1} {cell asqual__sbuf_1 name b pins {X Q1} line 2}}}
} -returnCodes error -result {nets Q1 and q1 would be one SPICE node, q1}

test spice-nodes-supply "VPWR and VGND are the block's supplies, and a signal net that folds to one fails" -body {
    set design {module m ports {} instances {{cell asqual__sbuf_1 name a pins {A s0 VPWR VPWR VGND VGND} line 1}}}
    list [::asqual::spice::nodes_of $design] \
        [catch {::asqual::spice::nodes_of [string map {s0 vpwr} $design]} problem] $problem
} -result {{VPWR vpwr VGND 0 s0 s0} 1 {net vpwr would be the deck's own node vpwr}}

test spice-extracted-missing "a cell without its extracted netlist fails" -body {
    ::asqual::spice::extracted {asqual__buf_1} $cases
} -returnCodes error -result "no extracted netlist in $cases for asqual__buf_1; run signoff extract signoff/asqual.toml on them"

# Reading the count

test spice-level-middle "a pair just either side of half the supply reads in both orders" -body {
    lmap pair {{0.9001 0.8999} {0.8999 0.9001} {1.8 0} {0 1.8}} {::asqual::spice::level {*}$pair 1.8}
} -result {1 0 1 0}

test spice-level-illegal "both rails on one side, or one at half the supply, read x" -body {
    lmap pair {{0.9001 0.9001} {0.8999 0.8999} {0.9 0} {1.8 1.8}} {::asqual::spice::level {*}$pair 1.8}
} -result {x x x x}

test spice-output "Q1 high and Q0 low with the state rails agreeing read 1 and 0" -body {
    set harness [case_harness]
    lmap port {Q0 Q1} {::asqual::spice::output_value [readings {2}] [dict get $harness outputs $port] 1 1.8}
} -result {0 1}

test spice-output-disagree "a state pair that disagrees with its output pair reads x" -body {
    set values [readings {2}]
    dict set values {rail s0 1} 1.8
    dict set values {rail s0_N 1} 0.0
    ::asqual::spice::output_value $values [dict get [case_harness] outputs Q0] 1 1.8
} -result x

test spice-output-illegal "an output pair with both rails low reads x" -body {
    set values [readings {3}]
    dict set values {rail Q1 1} 0.5
    ::asqual::spice::output_value $values [dict get [case_harness] outputs Q1] 1 1.8
} -result x

test spice-output-single "a single static output reads 1 above 80 % of the supply and 0 below 20 %, x between" -body {
    set output {kind static phase 1 nets Q checks {}}
    lmap volts {1.4401 1.4399 0.3601 0.3599} {::asqual::spice::output_value [list {rail Q 1} $volts] $output 1 1.8}
} -result {1 x x 0}

test spice-output-missing "a net that the run did not read fails" -body {
    ::asqual::spice::output_value {{rail Q0 1} 1.8} [dict get [case_harness] outputs Q0] 1 1.8
} -returnCodes error -result "the run has no reading of Q0_N in period 1"

test spice-readings "every period's readings by port" -body {
    ::asqual::spice::readings [readings {x 1 2}] [case_harness] 3 1.8
} -result {{Q0 x Q1 x} {Q0 1 Q1 0} {Q0 0 Q1 1}}

# Figures of the report

test spice-worst-rails "the worst state rails from j = 2 on are judged by the expected count" -body {
    set values [readings {x 1 2}]
    dict set values {rail s1_N 2} 1.79
    dict set values {rail s1_N 3} 0.02
    ::asqual::spice::worst_rails $values [case_harness] [case_vectors {{0 1} {1 0} {1 0}} {x 1 2}] 2
} -result {high {1.79 s1_N 2} low {0.02 s1_N 3}}

test spice-worst-rails-order "the worst rail wins in either period order" -body {
    set values [readings {x 1 1}]
    dict set values {rail s0 2} 1.70
    dict set values {rail s0 3} 1.75
    set first [dict get [::asqual::spice::worst_rails $values [case_harness] [case_vectors {{0 1} {1 0} {1 0}} {x 1 1}] 2] high]
    set values [readings {x 1 1}]
    dict set values {rail s0 2} 1.75
    dict set values {rail s0 3} 1.70
    list $first [dict get [::asqual::spice::worst_rails $values [case_harness] [case_vectors {{0 1} {1 0} {1 0}} {x 1 1}] 2] high]
} -result {{1.70 s0 2} {1.70 s0 3}}

test spice-worst-rails-unknown "no output due to judge the rails by fails" -body {
    ::asqual::spice::worst_rails [readings {x x}] [case_harness] [case_vectors {{0 1} {1 0}} {x x}] 2
} -returnCodes error -result {no EQUAL pair is due from j = 2 on to judge the rails by}

test spice-mean-energy "each source's mean over the periods named" -body {
    set values [readings {x 0 1 2}]
    dict set values {energy PC1 3} 4e-15
    dict map {source value} [::asqual::spice::mean_energy $values {2 3}] {format %.3g [expr {$value * 1e15}]}
} -result {PC1 2.5 PC2 1 PC3 1 PC4 1 VPWR 1}

test spice-report-fail "a wrong count is marked in the report and named among the failures" -body {
    lassign [::asqual::spice::report [readings {x 0 0}] [case_harness] [case_vectors {{0 1} {1 0} {1 0}} {x 0 1}] 1.8 "case"] text failures
    list $failures [llength [regexp -all -inline -line {^.*wrong$} $text]] [regexp -line {^FAIL$} $text] \
        [string match "# Generated by block/spice.tcl*" $text]
} -result {{{period 3: Q0 is 0 where 1 is due}} 1 1 1}

test spice-report-sections "a passing report has the counts, the worst rails and the energy means" -body {
    lassign [::asqual::spice::report [readings {x 0 1}] [case_harness] [case_vectors {{0 1} {1 0} {1 0}} {x 0 1}] 1.8 "case"] text failures
    list $failures [regexp -all -line {^(Outputs at|EQUAL rails|Energy from|mean of the|PASS)} $text]
} -result {{} 5}

# The counter bench's figures

test spice-counting-periods "periods from 2 on that count and whose count is known" -body {
    ::asqual::spice::counting_periods [case_vectors {{0 1} {1 0} {1 0} {0 0} {1 0} {1 0}} {x 0 1 2 2 3}]
} -result {2 3 5}

test spice-figures "errors, the mean energy of every source and of VPWR, and the NED of the power-clocks" -body {
    set values [readings {x 0 1 2 3}]
    dict set values {energy PC1 3} 3e-15
    dict set values {energy VPWR 4} 5e-15
    set figures [::asqual::spice::figures $values [case_harness] [case_vectors {{0 1} {1 0} {1 0} {1 0} {1 0}} {x 0 1 2 3}] 1.8]
    dict map {name value} $figures {format %.4g $value}
} -result {errors 0 energy_fj 7 vpwr_fj 2.333 pc_ned 0.3333}

test spice-figures-errors "each wrong reading is an error, and so is an unknown one where a value is due" -body {
    set vectors [case_vectors {{0 1} {1 0} {1 0} {1 0} {1 0}} {x 0 1 2 3}]
    list [dict get [::asqual::spice::figures [readings {x 0 1 x 3}] [case_harness] $vectors 1.8] errors] \
        [dict get [::asqual::spice::figures [readings {x 0 2 2 3}] [case_harness] $vectors 1.8] errors]
} -result {2 2}

test spice-energy-missing-period "an energy table with a period missing fails with the period" -body {
    set values [readings {x 0 1 2 3}]
    dict unset values {energy PC3 3}
    ::asqual::spice::figures $values [case_harness] [case_vectors {{0 1} {1 0} {1 0} {1 0} {1 0}} {x 0 1 2 3}] 1.8
} -returnCodes error -result "the run has no energy of PC3 for period 3"

test spice-clock-ned-order "the NED of the power-clocks takes the greatest and least period in either order" -body {
    set values [readings {x 0 1 2}]
    dict set values {energy PC2 2} 3e-15
    set first [::asqual::spice::clock_ned $values {2 3}]
    set values [readings {x 0 1 2}]
    dict set values {energy PC2 3} 3e-15
    list [format %.4f $first] [format %.4f [::asqual::spice::clock_ned $values {2 3}]]
} -result {0.3333 0.3333}

proc case_capacitances {} {
    ::asqual::spice::net_capacitances [::asqual::spice::read_file [file join $::cases counter_capacitance.spice]] counter_capacitance.spice
}

test spice-capacitances "each capacitor counts on both nets, names without case" -body {
    dict map {net value} [case_capacitances] {format %.3g [expr {$value * 1e15}]}
} -result {a 10 vgnd 34.5 a_n 8 pc1 2 b 13.5 b_n 10 c 3.5 c_n 3.5 vpwr 1}

test spice-pair-mismatch "the pair whose rails differ most is picked, over the larger rail" -body {
    lassign [::asqual::spice::pair_mismatch [case_capacitances] {c c_N a a_N b b_N}] mismatch true complement
    list [format %.4f $mismatch] $true $complement
} -result {0.2593 b b_N}

test spice-pair-mismatch-order "the largest wins whichever pair comes first" -body {
    set totals {a 10e-15 a_n 8e-15 b 9e-15 b_n 10e-15}
    list [lrange [::asqual::spice::pair_mismatch $totals {a a_N b b_N}] 1 2] \
        [lrange [::asqual::spice::pair_mismatch $totals {b b_N a a_N}] 1 2]
} -result {{a a_N} {a a_N}}

test spice-pair-mismatch-rails "the larger rail may be either one of the pair" -body {
    list [format %.2f [lindex [::asqual::spice::pair_mismatch {x 8e-15 x_n 10e-15} {x x_N}] 0]] \
        [format %.2f [lindex [::asqual::spice::pair_mismatch {x 10e-15 x_n 8e-15} {x x_N}] 0]]
} -result {0.20 0.20}

test spice-pair-missing "a rail with no capacitor fails with its name" -body {
    ::asqual::spice::pair_mismatch [case_capacitances] {a a_N d d_N}
} -returnCodes error -result "the extracted netlist has no capacitance on d"

test spice-pairs-equal "the rail pairs of the counter's table are its EQUAL gates', not the e2s cells' static outputs" -body {
    ::asqual::spice::pairs_of [dict get [::asqual::stages::load [file join $::root block stages.tcl]] gates]
} -result {enable enable_N keep keep_N x0 x0_N c c_N d1 d1_N keep1 keep1_N x1 x1_N n0 n0_N keep2 keep2_N n1 n1_N m0 m0_N s1 s1_N s0 s0_N}

test spice-read-nets "the run reads each output's pair on the ports and the state pair inside" -body {
    ::asqual::spice::read_nets [case_harness]
} -result {Q0 Q0_N s0 s0_N Q1 Q1_N s1 s1_N}

test spice-dual-source "a dual-rail input is its PC on the rail of its value, from a step of 0 or 1" -body {
    set harness {module m inputs {D {kind pair phase 4}} outputs {}}
    set vectors {inputs D outputs {} rows {{inputs {D 0} outputs {}} {inputs {D 1} outputs {}}}}
    lrange [::asqual::spice::stimulus $harness $vectors 1.8] 5 end
} -result {{Vvalue_d value_D 0 PWL(0 0 129.056n 0 129.156n 1)} {Bd D 0 V=v(pc4)*v(value_D)} {Bd_n D_N 0 V=v(pc4)*(1-v(value_D))}}

test spice-static-phase "a static input of phase 2 steps at PC2's minimum" -body {
    ::asqual::spice::input_source F {1 0} 1.8 2
} -result {Vf F 0 PWL(0 1.8 92.1829n 1.8 92.2829n 0)}

test spice-capacitance-garbled "a capacitor whose value can't be read fails with its line" -body {
    ::asqual::spice::net_capacitances "* block\nC0 a VGND 6e-15\nC1 a a_N 2f\n" case.spice
} -returnCodes error -result "case.spice:3: a capacitor that can't be read: C1 a a_N 2f"

test spice-capacitance-short "a capacitor with a node missing fails" -body {
    ::asqual::spice::net_capacitances "C0 a 6e-15\n" case.spice
} -returnCodes error -result "case.spice:1: a capacitor that can't be read: C0 a 6e-15"

test spice-capacitance-continued "a capacitor continued on a second line fails" -body {
    ::asqual::spice::net_capacitances "C0 a VGND 6e-15\n+ m=2\n" case.spice
} -returnCodes error -result "case.spice:2: a capacitor continued on a second line is not read"

test spice-capacitance-second "ngspice's charge on a and on b agrees with the summed capacitors within 0.1 %" -setup {
    set folder [file join [temporaryDirectory] capacitance]
} -body {
    set totals [case_capacitances]
    lmap net {a b} {
        set measured [::asqual::spice::measured_capacitance [file join $::cases counter_capacitance.spice] $net \
            [file join $folder $net]]
        expr {abs($measured / [dict get $totals $net] - 1) < 0.001}
    }
} -cleanup {
    file delete -force $folder
} -result {1 1}

test spice-block-deck "the block is one instance, its inner nets read through it" -body {
    set bench [::asqual::spice::block_deck counter {PC1 PC2 PC3 PC4 EN CLR Q0 Q0_N Q1 Q1_N VGND VPWR} \
        {".include header.spice"} [file join $::cases counter_capacitance.spice] [case_harness] \
        [case_vectors {{0 1} {1 0} {1 0}} {x x x}] 1.8 case]
    list [lindex [dict get $bench lines] end] \
        [llength [lsearch -all -inline [dict get $bench measures] "*v(xblock.s0_N)*"]] \
        [llength [lsearch -all -inline [dict get $bench measures] "*v(Q0_N)*"]]
} -result {{Xblock PC1 PC2 PC3 PC4 EN CLR Q0 Q0_N Q1 Q1_N 0 vpwr counter} 3 3}

test spice-block-deck-port "a block without one of the ports the deck drives fails" -body {
    ::asqual::spice::block_deck counter {PC1 PC2 PC3 PC4 EN Q0 Q0_N Q1 Q1_N VGND VPWR} {} \
        [file join $::cases counter_capacitance.spice] [case_harness] [case_vectors {{0 1} {1 0} {1 0}} {x x x}] 1.8 case
} -returnCodes error -result "counter has no port CLR"

cleanupTests
