package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root block gatesim.tcl]

set cases [file join $root tests cases]

proc bridge {} {
    lindex [::asqual::sequence::plan [file join $::cases bridge_stages.tcl]] 2
}

# Simulator output for the bridge's vectors, with the readings given, a {Q V y V} a period, and
# every other line as it should be.
proc output_with {reads {tail done}} {
    set lines {}
    set j 0
    foreach read $reads {
        incr j
        dict for {port value} $read {
            lappend lines "period $j $port $value"
        }
    }
    return [join [concat $lines [list $tail "testbench.v:1: \$finish called at 1 (1ps)"]] \n]
}

set good [lmap row [dict get [bridge] rows] {dict map {port due} [dict get $row outputs] {expr {$due eq "x" ? 0 : $due}}}]

test gatesim-check-good "readings as due pass, and x is allowed where nothing is due" -body {
    ::asqual::gatesim::check [output_with [lreplace $good 0 0 {Q x y x}]] [bridge]
} -result [lreplace $good 0 0 {Q x y x}]

test gatesim-check-wrong "a wrong reading fails with its period and port, in either output" -body {
    list [catch {::asqual::gatesim::check [output_with [lreplace $good 3 3 {Q 0 y 0}]] [bridge]} first] $first \
        [catch {::asqual::gatesim::check [output_with [lreplace $good 3 3 {Q 1 y 1}]] [bridge]} second] $second
} -result {1 {period 4: Q is 0 where 1 is due (1 readings wrong)} 1 {period 4: y is 1 where 0 is due (1 readings wrong)}}

test gatesim-check-x "x where a value is due fails" -body {
    ::asqual::gatesim::check [output_with [lreplace $good 1 1 {Q x y 1}]] [bridge]
} -returnCodes error -result "period 2: Q is x where 0 is due (1 readings wrong)"

test gatesim-check-missing "a missing period fails" -body {
    ::asqual::gatesim::check [output_with [lrange $good 0 end-1]] [bridge]
} -returnCodes error -result "the simulation gave no reading of Q in period 10"

test gatesim-check-twice "a port read twice in a period fails" -body {
    ::asqual::gatesim::check [string map {"period 3 Q 1" "period 3 Q 1\nperiod 3 Q 0"} [output_with $good]] [bridge]
} -returnCodes error -result "period 3: Q is read twice"

test gatesim-check-stranger "a reading of a port or period that no vector has fails" -body {
    ::asqual::gatesim::check "[output_with $good]\nperiod 11 Q 0" [bridge]
} -returnCodes error -result "a reading that no vector asks for: period 11 Q 0"

test gatesim-check-garbled "a garbled period line fails" -body {
    ::asqual::gatesim::check [string map {"period 3 Q 1" "period 3 Q one"} [output_with $good]] [bridge]
} -returnCodes error -match glob -result "unreadable line: period 3 Q one*"

test gatesim-check-unfinished "output without the closing line fails" -body {
    ::asqual::gatesim::check [output_with $good ""] [bridge]
} -returnCodes error -result "the simulation did not finish"

test gatesim-clock-start "at t = 0 PC3 is high and PC4 rises, the others low" -body {
    lmap phase {1 2 3 4} {lindex [::asqual::gatesim::clock_lines $phase 1] 0}
} -result {{    PC1 = 1'b0;} {    PC2 = 1'b0;} {    PC3 = 1'b1;} {    PC4 = 1'b1;}}

test gatesim-counter "the counter counts in Icarus Verilog with the cells' models" -setup {
    set folder [makeDirectory gatesim_run]
} -body {
    llength [::asqual::gatesim::run [file join $::root block stages.tcl] [file join $::root block counter.v] $folder]
} -cleanup {
    removeDirectory gatesim_run
} -result 16

test gatesim-module "a netlist of another module than the table's fails to elaborate" -setup {
    set folder [makeDirectory gatesim_other]
} -body {
    ::asqual::gatesim::run [file join $::cases bridge_stages.tcl] [file join $::root block counter.v] $folder
} -cleanup {
    removeDirectory gatesim_other
} -returnCodes error -match glob -result "*Unknown module type: bridge*"

# The models

# An and2 driven through one evaluation: B a legal 0 and A unknown, then the spacer while PC holds,
# then an evaluation that starts from the spacer. Prints Y and Y_N after each.
test gatesim-model-decided "an and2 with a legal 0 on B gives 0 whatever A is, holds through the spacer, and gives x from it" -setup {
    set folder [makeDirectory model_run]
    set handle [open [file join $folder bench.v] w]
    puts $handle {`timescale 1ns / 1ps
module bench;
  reg A, A_N, B, B_N, PC;
  wire Y, Y_N;
  asqual__and2_1 dut (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .PC(PC), .Y(Y), .Y_N(Y_N));
  initial begin
    PC = 0; A = 1'bx; A_N = 1'bx; B = 0; B_N = 1;
    #10 PC = 1;
    #10 $display("%b%b", Y, Y_N);
    A = 0; A_N = 0; B = 0; B_N = 0;
    #10 $display("%b%b", Y, Y_N);
    PC = 0;
    #10 $display("%b%b", Y, Y_N);
    PC = 1;
    #10 $display("%b%b", Y, Y_N);
    $finish;
  end
endmodule}
    close $handle
} -body {
    exec iverilog -g2005 -o [file join $folder bench.vvp] [file join $folder bench.v] [file join $::root verilog asqual__and2_1.v]
    lrange [split [exec vvp -n [file join $folder bench.vvp]] \n] 0 3
} -cleanup {
    removeDirectory model_run
} -result {01 01 00 xx}

cleanupTests
