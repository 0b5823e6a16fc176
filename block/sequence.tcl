# Times of the phases and the vector files that the gate-level and transistor-level runs share.
# Period j is the pipeline's j-th trip: PC of phase k rises through half its swing at
# (j - 1 + k / 4) T, T = 73.75 ns. An input of phase k for period j is set at its PC's minimum
# before that rise (from t = 0 for j = 1); an output of phase k is read at its PC's peak after it.

source [file join [file dirname [file normalize [info script]]] views.tcl]

namespace eval ::asqual::sequence {
    variable frequency 13.56e6
}

proc ::asqual::sequence::period_ns {} {
    variable frequency
    return [expr {1e9 / $frequency}]
}

# When PC of a phase rises through half its swing in period j (ns).
proc ::asqual::sequence::rise_time {phase j} {
    return [expr {($j - 1 + $phase / 4.0) * [period_ns]}]
}

# When the inputs of a phase are set for period j (ns).
proc ::asqual::sequence::input_time {phase j} {
    return [expr {$j <= 1 ? 0.0 : [rise_time $phase $j] - [period_ns] / 4}]
}

# When the outputs of a phase are read in period j (ns).
proc ::asqual::sequence::read_time {phase j} {
    return [expr {[rise_time $phase $j] + [period_ns] / 4}]
}

# A vector file: a ports line, the inputs then a / then the outputs, and a vector line a period
# with their values, 0 or 1 for an input and 0, 1 or x for an output, x where it may be
# anything. Returns {inputs {PORT ...} outputs {PORT ...} rows {{inputs {PORT V ...} outputs
# {PORT V ...}} ...}}, checked against the ports of the block's harness.
proc ::asqual::sequence::read_vectors {path harness} {
    if {$path eq ""} {
        error "the stage table names no vectors file"
    }
    if {![file isfile $path]} {
        error "no vectors file $path"
    }
    set where [file tail $path]
    set header {}
    set rows {}
    foreach {number line} [::asqual::stages::statements $path] {
        set words [regexp -all -inline {\S+} $line]
        set slash [lsearch -exact $words /]
        if {$slash < 0 || [lsearch -exact [lrange $words $slash+1 end] /] >= 0} {
            error "$where:$number: expected 'ports INPUT ... / OUTPUT ...' or 'vector VALUE ... / VALUE ...', found: $line"
        }
        set left [lrange $words 1 $slash-1]
        set right [lrange $words $slash+1 end]
        switch -- [lindex $words 0] {
            ports {
                if {[llength $header]} {
                    error "$where:$number: a second ports line"
                }
                set header [list $left $right]
                foreach {names direction} [list $left inputs $right outputs] {
                    set wanted [lsort [dict keys [dict get $harness $direction]]]
                    if {[lsort $names] ne $wanted} {
                        error "$where:$number: the ports line names the $direction [join $names {, }], but the block has [join $wanted {, }]"
                    }
                }
            }
            vector {
                if {![llength $header]} {
                    error "$where:$number: a vector before the ports line"
                }
                lassign $header inputs outputs
                if {[llength $left] != [llength $inputs] || [llength $right] != [llength $outputs]} {
                    error "$where:$number: expected [llength $inputs] input and [llength $outputs] output values, found: $line"
                }
                set row [dict create inputs {} outputs {}]
                foreach port $inputs value $left {
                    if {$value ni {0 1}} {
                        error "$where:$number: input $port takes 0 or 1, not '$value'"
                    }
                    dict set row inputs $port $value
                }
                foreach port $outputs value $right {
                    if {$value ni {0 1 x}} {
                        error "$where:$number: output $port takes 0, 1 or x, not '$value'"
                    }
                    dict set row outputs $port $value
                }
                lappend rows $row
            }
            default {
                error "$where:$number: expected 'ports INPUT ... / OUTPUT ...' or 'vector VALUE ... / VALUE ...', found: $line"
            }
        }
    }
    if {![llength $header]} {
        error "$where: no ports line"
    }
    if {[llength $rows] < 2} {
        error "$where: [llength $rows] vectors; a run takes two at least"
    }
    lassign $header inputs outputs
    return [dict create inputs $inputs outputs $outputs rows $rows]
}

# A stage table's checked table, what its runs drive and read, and its vectors, as {TABLE HARNESS
# VECTORS}.
proc ::asqual::sequence::plan {stages} {
    set table [::asqual::stages::load $stages]
    set harness [::asqual::stages::harness $table]
    return [list $table $harness [read_vectors [dict get $table vectors] $harness]]
}

# An input's values, one a period.
proc ::asqual::sequence::input_values {vectors port} {
    return [lmap row [dict get $vectors rows] {dict get $row inputs $port}]
}

# Messages for the periods whose reading breaks a vector: reads is a list of {PORT VALUE ...} a
# period; a 0 or 1 due must be met exactly, an x due allows anything.
proc ::asqual::sequence::mismatches {reads vectors} {
    set rows [dict get $vectors rows]
    if {[llength $reads] != [llength $rows]} {
        error "[llength $reads] periods were read where [llength $rows] are due"
    }
    set found {}
    set j 0
    foreach read $reads row $rows {
        incr j
        foreach port [dict get $vectors outputs] {
            set due [dict get $row outputs $port]
            if {![dict exists $read $port]} {
                error "period $j: no reading of $port"
            }
            set value [dict get $read $port]
            if {$due ne "x" && $value ne $due} {
                lappend found "period $j: $port is $value where $due is due"
            }
        }
    }
    return $found
}

# The counter's own model: the vectors of block/counter.vectors follow its equations.
namespace eval ::asqual::counter {
    variable vectors [file join [file dirname [file normalize [info script]]] counter.vectors]
}

# The counter's samples {EN CLR} that decide a count that the vectors read: every period's but
# the last.
proc ::asqual::counter::samples {} {
    variable vectors
    set harness [dict create inputs {EN {} CLR {}} outputs {Q0 {} Q1 {}}]
    set rows [dict get [::asqual::sequence::read_vectors $vectors $harness] rows]
    return [lmap row [lrange $rows 0 end-1] {list [dict get $row inputs EN] [dict get $row inputs CLR]}]
}

# The count read at j = 1 .. n, one more than the inputs: x where power-up leaves it unknown.
# Count j follows from count j - 1 and the inputs sampled at j - 1; nothing is sampled before
# j = 1, so counts 1 and 2 are unknown unless a clear decides count 2.
proc ::asqual::counter::expected {inputs} {
    set counts [list x]
    set count x
    set sampled [concat [list {x x}] $inputs]
    for {set j 1} {$j <= [llength $sampled]} {incr j} {
        lassign [lindex $sampled [expr {$j - 1}]] enable clear
        set count [next_count $count $enable $clear]
        lappend counts $count
    }
    return [lrange $counts 1 end]
}

# Q0' = !CLR & (Q0 ^ EN), Q1' = !CLR & (Q1 ^ (Q0 & EN)), with x for unknown.
proc ::asqual::counter::next_count {count enable clear} {
    if {$clear eq "1"} {
        return 0
    }
    if {$clear eq "x" || $count eq "x" || $enable eq "x"} {
        return x
    }
    if {$clear ni {0 1} || $enable ni {0 1} || ![string is integer -strict $count] || $count < 0 || $count > 3} {
        error "no count follows count '$count' with EN '$enable' and CLR '$clear'"
    }
    return [expr {$enable ? ($count + 1) % 4 : $count}]
}
