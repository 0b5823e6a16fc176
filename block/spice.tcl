# tclsh block/spice.tcl STAGES NETLIST CORNER FOLDER [CELLS]: a block at transistor level on the
# cells' netlists in CELLS, build/extracted unless given, driven and read by its table's vectors.
# tclsh block/spice.tcl signoff: the counter bench under signoff, on the routed layout extracted whole.
# tclsh block/spice.tcl capacitance NETLIST FOLDER: the worst pair's capacitance checked in ngspice.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char corners.tcl]
source [file join $root char char.tcl]
source [file join $root bench bench.tcl]
source [file join $root block sequence.tcl]
source [file join $root block views.tcl]

namespace eval ::asqual::spice {
    variable clocks {PC1 PC2 PC3 PC4}
    variable supply_pins {VPWR vpwr VPB vpwr VGND 0 VNB 0}
    variable supply_nets {VPWR vpwr VGND 0}
    variable reserved {0 gnd vpwr}
    variable sources {PC1 PC2 PC3 PC4 VPWR}
    variable edge_ns 0.1
    variable tail_ns 1.0
}

# Reading structural Verilog

# Tokens of a Verilog text as {kind text line}, kind being name, escaped, number or mark. Comments
# are dropped and an escaped name loses its backslash and the space that ends it.
proc ::asqual::spice::tokens {text where} {
    set found {}
    set line 1
    set index 0
    set length [string length $text]
    while {$index < $length} {
        if {[regexp -start $index {\A\s+} $text match]} {
            set kind space
        } elseif {[regexp -start $index {\A//[^\n]*} $text match]} {
            set kind space
        } elseif {[string range $text $index $index+1] eq "/*"} {
            set close [string first */ $text $index+2]
            if {$close < 0} {
                error "$where:$line: a comment that never ends"
            }
            set match [string range $text $index $close+1]
            set kind space
        } elseif {[regexp -start $index {\A\\(\S+)} $text match name]} {
            lappend found [list escaped $name $line]
            set kind escaped
        } elseif {[regexp -start $index {\A[A-Za-z_][A-Za-z0-9_$]*} $text match]} {
            set kind name
        } elseif {[regexp -start $index {\A[0-9]+('[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)?} $text match]} {
            set kind number
        } elseif {[regexp -start $index {\A[()\[\]{}:;,.#=]} $text match]} {
            set kind mark
        } else {
            error "$where:$line: unexpected character '[string index $text $index]'"
        }
        if {$kind in {name number mark}} {
            lappend found [list $kind $match $line]
        }
        incr line [regexp -all \n $match]
        incr index [string length $match]
    }
    return $found
}

# Parser state: the tokens, the position in them and the file's name for messages.
proc ::asqual::spice::peek {} {
    variable tokens
    variable position
    return [lindex $tokens $position]
}

proc ::asqual::spice::take {what} {
    variable tokens
    variable position
    variable where
    if {$position >= [llength $tokens]} {
        error "$where: the file ends $what"
    }
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc ::asqual::spice::fail {token message} {
    variable where
    error "$where:[lindex $token 2]: $message, found '[lindex $token 1]'"
}

proc ::asqual::spice::expect {text what} {
    set token [take $what]
    if {[lindex $token 0] ni {mark name} || [lindex $token 1] ne $text} {
        fail $token "expected '$text' $what"
    }
    return $token
}

proc ::asqual::spice::take_name {what} {
    set token [take $what]
    if {[lindex $token 0] ni {name escaped}} {
        fail $token "expected a name $what"
    }
    return [lindex $token 1]
}

proc ::asqual::spice::next_is {text} {
    set token [peek]
    return [expr {[llength $token] && [lindex $token 0] eq "mark" && [lindex $token 1] eq $text}]
}

# Skip a bracketed group whose opening mark is next, nested groups included.
proc ::asqual::spice::skip_group {open close what} {
    expect $open $what
    set depth 1
    while {$depth} {
        set token [take "inside $what"]
        if {[lindex $token 0] eq "mark"} {
            if {[lindex $token 1] eq $open} {
                incr depth
            } elseif {[lindex $token 1] eq $close} {
                incr depth -1
            }
        }
    }
}

# A net in a connection: a name with an optional bit select.
proc ::asqual::spice::net {what} {
    set token [take $what]
    if {[lindex $token 0] ni {name escaped}} {
        fail $token "expected a net $what"
    }
    set name [lindex $token 1]
    if {[next_is \[]} {
        take $what
        set bit [take $what]
        if {[lindex $bit 0] ne "number" || ![string is digit -strict [lindex $bit 1]]} {
            fail $bit "expected a bit number $what"
        }
        expect \] $what
        append name \[[lindex $bit 1]\]
    }
    return $name
}

# One module of structural Verilog: {module NAME ports {NAME DIRECTION ...} instances {{cell
# CELL name NAME pins {PIN NET ...} line N} ...}}. Only named connections are read.
proc ::asqual::spice::read_verilog {path} {
    variable tokens
    variable position
    variable where
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set where [file tail $path]
    set tokens [tokens $text $where]
    set position 0

    # Header
    expect module "at the start"
    set module [take_name "after module"]
    if {[next_is #]} {
        take "in the parameters of $module"
        skip_group ( ) "in the parameters of $module"
    }
    set ports {}
    if {[next_is (]} {
        take "in the ports of $module"
        while {![next_is )]} {
            set token [peek]
            if {[lindex $token 1] in {input output inout}} {
                take "in the ports of $module"
                set direction [lindex $token 1]
                if {[lindex [peek] 1] eq "wire"} {
                    take "in the ports of $module"
                }
                if {[next_is \[]} {
                    skip_group \[ \] "in the ports of $module"
                }
            } else {
                set direction ""
            }
            dict set ports [take_name "in the ports of $module"] $direction
            if {[next_is ,]} {
                take "in the ports of $module"
            } elseif {![next_is )]} {
                fail [take "in the ports of $module"] "expected ',' or ')' in the ports of $module"
            }
        }
        take "in the ports of $module"
    }
    expect \; "after the ports of $module"

    # Declarations and instances
    set instances {}
    set names {}
    while 1 {
        set token [take "before endmodule"]
        lassign $token kind word
        if {$kind ni {name escaped}} {
            fail $token "expected a declaration or an instance"
        }
        if {$kind eq "name" && $word eq "endmodule"} {
            break
        }
        if {$kind eq "name" && $word eq "assign"} {
            fail $token "assignments are not read; join the nets or place a buffer"
        }
        if {$kind eq "name" && $word in {input output inout wire supply0 supply1 tri}} {
            if {[lindex [peek] 1] eq "wire"} {
                take "in a declaration"
            }
            if {[next_is \[]} {
                skip_group \[ \] "in a declaration"
            }
            while 1 {
                set name [take_name "in a declaration"]
                if {$word in {input output inout}} {
                    if {![dict exists $ports $name]} {
                        error "$where:[lindex $token 2]: $word $name is no port of $module"
                    }
                    dict set ports $name $word
                }
                if {[next_is ,]} {
                    take "in a declaration"
                    continue
                }
                expect \; "after a declaration"
                break
            }
            continue
        }

        set cell $word
        set line [lindex $token 2]
        if {[next_is #]} {
            take "in the parameters of $cell"
            skip_group ( ) "in the parameters of $cell"
        }
        set name [take_name "for the instance of $cell"]
        if {[dict exists $names $name]} {
            fail $token "instance $name is named twice"
        }
        dict set names $name 1
        if {[next_is \[]} {
            fail [peek] "instance arrays are not read"
        }
        expect ( "after instance $name"
        set pins {}
        if {[next_is )]} {
            take "in instance $name"
        } else {
            while 1 {
                set mark [take "in instance $name"]
                if {[lindex $mark 1] ne "."} {
                    fail $mark "instance $name: expected a named connection .PIN(NET)"
                }
                set pin [take_name "in instance $name"]
                expect ( "after pin $pin of instance $name"
                if {[next_is )]} {
                    fail [peek] "instance $name leaves pin $pin open"
                }
                if {[dict exists $pins $pin]} {
                    fail $mark "instance $name joins pin $pin twice"
                }
                dict set pins $pin [net "on pin $pin of instance $name"]
                expect ) "after the net of pin $pin of instance $name"
                set after [take "in instance $name"]
                if {[lindex $after 1] eq ")"} {
                    break
                }
                if {[lindex $after 1] ne ","} {
                    fail $after "instance $name: expected ',' or ')' after pin $pin"
                }
            }
        }
        expect \; "after instance $name"
        lappend instances [dict create cell $cell name $name pins $pins line $line]
    }
    if {[llength [peek]]} {
        fail [peek] "expected the end of the file after endmodule"
    }
    dict for {name direction} $ports {
        if {$direction eq ""} {
            error "$where: port $name of $module has no direction"
        }
    }
    return [dict create module $module ports $ports instances $instances]
}

# The deck

# SPICE nodes of the design's nets, each mark other than a letter, digit or _ made _. ngspice
# folds case, so two nets that fold to one node are refused rather than joined.
proc ::asqual::spice::nodes_of {design} {
    variable supply_nets
    variable reserved
    set nodes $supply_nets
    set taken {}
    foreach net [nets_of $design] {
        if {[dict exists $supply_nets $net]} {
            continue
        }
        set node [regsub -all {[^A-Za-z0-9_]} $net _]
        set folded [string tolower $node]
        if {$folded in $reserved} {
            error "net $net would be the deck's own node $folded"
        }
        if {[dict exists $taken $folded]} {
            error "nets $net and [dict get $taken $folded] would be one SPICE node, $folded"
        }
        dict set taken $folded $net
        dict set nodes $net $node
    }
    return $nodes
}

proc ::asqual::spice::nets_of {design} {
    set nets [dict keys [dict get $design ports]]
    foreach instance [dict get $design instances] {
        dict for {pin net} [dict get $instance pins] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

proc ::asqual::spice::cells_of {design} {
    return [lsort -unique [lmap instance [dict get $design instances] {dict get $instance cell}]]
}

# The extracted netlist of every cell, from signoff's extraction.
proc ::asqual::spice::extracted {cells folder} {
    set netlists {}
    set missing {}
    foreach cell $cells {
        set path [file join $folder $cell.spice]
        if {[file isfile $path]} {
            dict set netlists $cell $path
        } else {
            lappend missing $cell
        }
    }
    if {[llength $missing]} {
        error "no extracted netlist in $folder for [join $missing {, }]; run signoff extract signoff/asqual.toml on them"
    }
    return $netlists
}

# The module's ports against what the harness drives and reads.
proc ::asqual::spice::check_ports {design harness} {
    variable clocks
    set ports [dict get $design ports]
    set module [dict get $design module]
    set inputs [concat $clocks [input_nets $harness]]
    foreach port $inputs {
        if {![dict exists $ports $port] || [dict get $ports $port] ne "input"} {
            error "module $module has no input $port"
        }
    }
    dict for {port direction} $ports {
        if {$direction eq "input" && $port ni $inputs} {
            error "input $port of module $module has no source in the deck"
        }
    }
    dict for {port output} [dict get $harness outputs] {
        foreach net [dict get $output nets] {
            if {![dict exists $ports $net] || [dict get $ports $net] ne "output"} {
                error "module $module has no output $net"
            }
        }
    }
    set nets [nets_of $design]
    foreach net [read_nets $harness] {
        if {$net ni $nets} {
            error "module $module has no net $net"
        }
    }
}

# The nets of the harness's inputs: a dual-rail input's two rails, a static input's one.
proc ::asqual::spice::input_nets {harness} {
    set nets {}
    dict for {port input} [dict get $harness inputs] {
        lappend nets $port
        if {[dict get $input kind] eq "pair"} {
            lappend nets ${port}_N
        }
    }
    return $nets
}

# Every net that the runs read: the outputs' nets, then their check pairs.
proc ::asqual::spice::read_nets {harness} {
    set nets {}
    dict for {port output} [dict get $harness outputs] {
        foreach net [concat [dict get $output nets] {*}[dict get $output checks]] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# The phase at which each read net is read, {NET PHASE ...}.
proc ::asqual::spice::read_phases {harness} {
    set phases {}
    dict for {port output} [dict get $harness outputs] {
        foreach net [concat [dict get $output nets] {*}[dict get $output checks]] {
            dict set phases $net [dict get $output phase]
        }
    }
    return $phases
}

# A step source from the values of j = 1, 2, ..., each set at its input time at the given phase.
# The edges take 0.1 ns: they fall at that PC's minimum, where the gates that read the input are in
# the spacer, so their shape reaches only the static inverters.
proc ::asqual::spice::input_source {port samples vdd phase {node ""}} {
    variable edge_ns
    if {$node eq ""} {
        set node $port
    }
    set level [format %g [expr {[lindex $samples 0] * $vdd}]]
    set points [list 0 $level]
    for {set j 2} {$j <= [llength $samples]} {incr j} {
        set next [format %g [expr {[lindex $samples $j-1] * $vdd}]]
        if {$next == $level} {
            continue
        }
        set at [::asqual::sequence::input_time $phase $j]
        lappend points [format %.6gn $at] $level [format %.6gn [expr {$at + $edge_ns}]] $next
        set level $next
    }
    return "V[string tolower $node] $node 0 PWL([join $points { }])"
}

# The block's supply and the sources of its inputs: a static input steps between its levels, and
# a dual-rail input is its phase's PC on the rail of its value and 0 on the other, as a
# neighbouring gate gives it, from a step source of 0 or 1 on the node value_PORT.
proc ::asqual::spice::stimulus {harness vectors vdd} {
    set lines [list "Vvpwr vpwr 0 {vdd}"]
    foreach phase {1 2 3 4} {
        lappend lines [::asqual::bench::clock_source $phase]
    }
    dict for {port input} [dict get $harness inputs] {
        set phase [dict get $input phase]
        set values [::asqual::sequence::input_values $vectors $port]
        if {[dict get $input kind] eq "static"} {
            lappend lines [input_source $port $values $vdd $phase]
            continue
        }
        set value value_$port
        lappend lines [input_source $port $values 1 $phase $value] \
            "B[string tolower $port] $port 0 V=v(pc$phase)*v($value)" \
            "B[string tolower $port]_n ${port}_N 0 V=v(pc$phase)*(1-v($value))"
    }
    return $lines
}

# The nets read at each period's read time and the energy of each source from one PC4 peak to
# the next, probes giving the node of each read net.
proc ::asqual::spice::measures {probes harness periods} {
    variable sources
    set phases [read_phases $harness]
    set measures {}
    for {set j 1} {$j <= $periods} {incr j} {
        dict for {net phase} $phases {
            set at [format %.6gn [::asqual::sequence::read_time $phase $j]]
            lappend measures [list rail $net $j] "meas tran @ FIND v([dict get $probes $net]) AT=$at"
        }
    }
    for {set j 1} {$j < $periods} {incr j} {
        set from [format %.6gn [::asqual::sequence::read_time 4 $j]]
        set to [format %.6gn [::asqual::sequence::read_time 4 [expr {$j + 1}]]]
        foreach source $sources {
            set node [string tolower $source]
            lappend measures [list energy $source $j] [::asqual::char::energy @ v$node $node $from $to]
        }
    }
    return $measures
}

# The last reading, or the last PC4 peak that closes an energy period, and a tail.
proc ::asqual::spice::stop_ns {harness periods} {
    variable tail_ns
    set last [::asqual::sequence::read_time 4 $periods]
    dict for {port output} [dict get $harness outputs] {
        set last [expr {max($last, [::asqual::sequence::read_time [dict get $output phase] $periods])}]
    }
    return [expr {$last + $tail_ns}]
}

# Deck lines, measures and stop time for the design at a corner, each instance its cell's
# extracted netlist joined by ideal nodes.
proc ::asqual::spice::deck {design corner netlists harness vectors title} {
    variable supply_pins
    set vdd [dict get [::asqual::char::corner $corner] vdd]
    check_ports $design $harness
    set nodes [nodes_of $design]
    foreach port [dict keys [dict get $harness inputs]] {
        if {[dict exists $nodes value_$port]} {
            error "net value_$port would be the node of the source of port $port"
        }
    }

    set lines [list "* $title"]
    lappend lines {*}[::asqual::char::models $corner]
    set included {}
    foreach cell [cells_of $design] {
        if {![dict exists $netlists $cell]} {
            error "no netlist for $cell"
        }
        set path [file normalize [dict get $netlists $cell]]
        if {$path ni $included} {
            lappend included $path
            lappend lines ".include $path"
        }
    }
    lappend lines {*}[stimulus $harness $vectors $vdd]

    # Instances
    set ports {}
    set names {}
    foreach instance [dict get $design instances] {
        set cell [dict get $instance cell]
        set name [dict get $instance name]
        set where "line [dict get $instance line], instance $name"
        if {![dict exists $ports $cell]} {
            dict set ports $cell [::asqual::char::ports_in [list [dict get $netlists $cell]] $cell]
        }
        set bound $supply_pins
        dict for {pin net} [dict get $instance pins] {
            if {$pin ni [dict get $ports $cell]} {
                error "$where: $cell has no pin $pin"
            }
            set node [dict get $nodes $net]
            if {[dict exists $supply_pins $pin] && $node ne [dict get $supply_pins $pin]} {
                error "$where: supply pin $pin is joined to $net, not to the block's supply"
            }
            dict set bound $pin $node
        }
        set spice_name [regsub -all {[^A-Za-z0-9_]} $name _]
        if {[dict exists $names [string tolower $spice_name]]} {
            error "$where: instances $name and [dict get $names [string tolower $spice_name]] would be one SPICE instance"
        }
        dict set names [string tolower $spice_name] $name
        if {[catch {::asqual::char::instance $spice_name $cell [dict get $ports $cell] $bound} text]} {
            error "$where: $text"
        }
        lappend lines $text
    }
    set periods [llength [dict get $vectors rows]]
    return [dict create lines $lines measures [measures $nodes $harness $periods] stop [stop_ns $harness $periods]]
}

# Deck lines, measures and stop time for the block extracted whole, its wires included: one
# instance of the block's subcircuit, whose inner nets are read through the instance.
proc ::asqual::spice::block_deck {block ports header netlist harness vectors vdd title} {
    variable clocks
    set outer [concat $clocks [input_nets $harness]]
    dict for {port output} [dict get $harness outputs] {
        lappend outer {*}[dict get $output nets]
    }
    set bound {}
    foreach port $ports {
        if {$port in $outer} {
            lappend bound $port
        } elseif {$port eq "VPWR"} {
            lappend bound vpwr
        } elseif {$port eq "VGND"} {
            lappend bound 0
        } else {
            error "port $port of $block has no node in the deck"
        }
    }
    foreach port [concat $outer VPWR VGND] {
        if {$port ni $ports} {
            error "$block has no port $port"
        }
    }
    set probes {}
    foreach net [read_nets $harness] {
        dict set probes $net [expr {$net in $ports ? $net : "xblock.$net"}]
    }
    set periods [llength [dict get $vectors rows]]
    set lines [concat [list "* $title"] $header [list ".include [file normalize $netlist]"] \
        [stimulus $harness $vectors $vdd] [list "Xblock [join $bound { }] $block"]]
    return [dict create lines $lines measures [measures $probes $harness $periods] stop [stop_ns $harness $periods]]
}

# Reading the run

# The value of a rail pair: 1 with the true rail above half the supply and the complement
# below, 0 the other way, x otherwise.
proc ::asqual::spice::level {true complement vdd} {
    set middle [expr {$vdd / 2.0}]
    if {$true > $middle && $complement < $middle} {
        return 1
    }
    if {$true < $middle && $complement > $middle} {
        return 0
    }
    return x
}

# The value of a single static net: 1 above 80 % of the supply, 0 below 20 %, x between.
proc ::asqual::spice::single_level {value vdd} {
    if {$value > 0.8 * $vdd} {
        return 1
    }
    if {$value < 0.2 * $vdd} {
        return 0
    }
    return x
}

proc ::asqual::spice::rail {values net j} {
    if {![dict exists $values [list rail $net $j]]} {
        error "the run has no reading of $net in period $j"
    }
    return [dict get $values [list rail $net $j]]
}

# An output's value in period j: known where its nets and every check pair are legal and agree.
proc ::asqual::spice::output_value {values output j vdd} {
    set nets [dict get $output nets]
    if {[llength $nets] == 2} {
        set found [list [level [rail $values [lindex $nets 0] $j] [rail $values [lindex $nets 1] $j] $vdd]]
    } else {
        set found [list [single_level [rail $values [lindex $nets 0] $j] $vdd]]
    }
    foreach pair [dict get $output checks] {
        lassign $pair true complement
        lappend found [level [rail $values $true $j] [rail $values $complement $j] $vdd]
    }
    set value [lindex $found 0]
    if {$value eq "x" || [lsort -unique $found] ne $value} {
        return x
    }
    return $value
}

# The readings of every period, a {PORT VALUE ...} each.
proc ::asqual::spice::readings {values harness periods vdd} {
    set reads {}
    for {set j 1} {$j <= $periods} {incr j} {
        set read {}
        dict for {port output} [dict get $harness outputs] {
            dict set read $port [output_value $values $output $j $vdd]
        }
        lappend reads $read
    }
    return $reads
}

# The EQUAL pairs that an output reads: its check pairs, and its own nets where it is a pair.
proc ::asqual::spice::equal_pairs {output} {
    set pairs [dict get $output checks]
    if {[dict get $output kind] eq "pair"} {
        lappend pairs [dict get $output nets]
    }
    return $pairs
}

# The lowest EQUAL rail that should be high and the highest that should be low, at the read
# times from j = first on where an output is due: {high {VOLTS NET J} low {VOLTS NET J}}.
proc ::asqual::spice::worst_rails {values harness vectors first} {
    set high {inf {} {}}
    set low {-inf {} {}}
    set rows [dict get $vectors rows]
    for {set j $first} {$j <= [llength $rows]} {incr j} {
        dict for {port output} [dict get $harness outputs] {
            set due [dict get [lindex $rows $j-1] outputs $port]
            if {$due eq "x"} {
                continue
            }
            foreach pair [equal_pairs $output] {
                lassign [expr {$due ? $pair : [lreverse $pair]}] up down
                set value [rail $values $up $j]
                if {$value < [lindex $high 0]} {
                    set high [list $value $up $j]
                }
                set value [rail $values $down $j]
                if {$value > [lindex $low 0]} {
                    set low [list $value $down $j]
                }
            }
        }
    }
    if {[lindex $high 1] eq ""} {
        error "no EQUAL pair is due from j = $first on to judge the rails by"
    }
    return [dict create high $high low $low]
}

# Energy of every source in each of the periods, {J {SOURCE JOULES ...} ...}; a period that lacks
# a source's energy fails.
proc ::asqual::spice::period_energies {values periods} {
    variable sources
    if {![llength $periods]} {
        error "no periods to take the energy over"
    }
    set table {}
    foreach j $periods {
        foreach source $sources {
            if {![dict exists $values [list energy $source $j]]} {
                error "the run has no energy of $source for period $j"
            }
            dict set table $j $source [dict get $values [list energy $source $j]]
        }
    }
    return $table
}

# Mean energy of each source over the given periods.
proc ::asqual::spice::mean_energy {values periods} {
    variable sources
    set table [period_energies $values $periods]
    set means {}
    foreach source $sources {
        set total 0.0
        foreach j $periods {
            set total [expr {$total + [dict get $table $j $source]}]
        }
        dict set means $source [expr {$total / [llength $periods]}]
    }
    return $means
}

# The counter's counting periods: j from 2 on, before the last, whose count is due and whose
# samples are EN 1 and CLR 0.
proc ::asqual::spice::counting_periods {vectors} {
    set rows [dict get $vectors rows]
    set found {}
    for {set j 2} {$j < [llength $rows]} {incr j} {
        set row [lindex $rows $j-1]
        if {[dict get $row inputs EN] == 1 && [dict get $row inputs CLR] == 0 && "x" ni [dict values [dict get $row outputs]]} {
            lappend found $j
        }
    }
    return $found
}

# (Emax - Emin) / Emax of the power-clocks' energy a period, VPWR left out.
proc ::asqual::spice::clock_ned {values periods} {
    variable clocks
    set table [period_energies $values $periods]
    set sums {}
    foreach j $periods {
        set sum 0.0
        foreach clock $clocks {
            set sum [expr {$sum + [dict get $table $j $clock]}]
        }
        lappend sums $sum
    }
    set most [::tcl::mathfunc::max {*}$sums]
    set least [::tcl::mathfunc::min {*}$sums]
    if {$most <= 0} {
        error "the power-clocks gave no energy to take a NED of"
    }
    return [expr {($most - $least) / $most}]
}

# The counter bench's figures: errors, energy_fj and vpwr_fj over the counting periods, pc_ned.
proc ::asqual::spice::figures {values harness vectors vdd} {
    variable sources
    set reads [readings $values $harness [llength [dict get $vectors rows]] $vdd]
    set periods [counting_periods $vectors]
    set means [mean_energy $values $periods]
    set total 0.0
    foreach source $sources {
        set total [expr {$total + [dict get $means $source]}]
    }
    return [dict create errors [llength [::asqual::sequence::mismatches $reads $vectors]] energy_fj [expr {$total * 1e15}] \
        vpwr_fj [expr {[dict get $means VPWR] * 1e15}] pc_ned [clock_ned $values $periods]]
}

# Capacitance of the extracted wires

# Total capacitance of each net of an extracted netlist, from its capacitors, by the net's name
# in lower case (SPICE takes names without case). A capacitor counts on both its nets.
proc ::asqual::spice::net_capacitances {text where} {
    set totals {}
    set number 0
    set previous ""
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\+} $line] && [regexp -nocase {^c} $previous]} {
            error "$where:$number: a capacitor continued on a second line is not read"
        }
        set previous $line
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]] || [regexp -nocase {nan|inf} [lindex $line 3]]} {
            error "$where:$number: a capacitor that can't be read: $line"
        }
        lassign $line - first second value
        if {$value < 0} {
            error "$where:$number: a negative capacitance: $line"
        }
        foreach net [lsort -unique [list [string tolower $first] [string tolower $second]]] {
            dict set totals $net [expr {[dict exists $totals $net] ? [dict get $totals $net] + $value : $value}]
        }
    }
    return $totals
}

# The pair whose rails differ most in capacitance, as {MISMATCH TRUE COMPLEMENT C_TRUE C_COMPLEMENT},
# the mismatch |C_TRUE - C_COMPLEMENT| over the larger of the two; the first of equal ones wins.
proc ::asqual::spice::pair_mismatch {totals pairs} {
    set worst {}
    foreach {true complement} $pairs {
        set values {}
        foreach net [list $true $complement] {
            if {![dict exists $totals [string tolower $net]]} {
                error "the extracted netlist has no capacitance on $net"
            }
            lappend values [dict get $totals [string tolower $net]]
        }
        lassign $values first second
        set larger [expr {max($first, $second)}]
        if {$larger <= 0} {
            error "the pair $true and $complement has no capacitance"
        }
        set mismatch [expr {abs($first - $second) / $larger}]
        if {![llength $worst] || $mismatch > [lindex $worst 0]} {
            set worst [list $mismatch $true $complement $first $second]
        }
    }
    if {![llength $worst]} {
        error "no rail pairs to compare"
    }
    return $worst
}

# The rail pairs of a stage table: every EQUAL gate's Y and Y_N. The e2s cells' static outputs are
# no rail pair.
proc ::asqual::spice::pairs_of {stages} {
    set pairs {}
    dict for {name stage} $stages {
        if {[dict get $stage kind] in {equal wcs s2e}} {
            lappend pairs $name ${name}_N
        }
    }
    return $pairs
}

# The report's text and the failures found.
proc ::asqual::spice::report {values harness vectors vdd title} {
    variable sources
    set rows [dict get $vectors rows]
    set periods [llength $rows]
    set reads [readings $values $harness $periods $vdd]
    set failures [::asqual::sequence::mismatches $reads $vectors]
    set inputs [dict get $vectors inputs]
    set outputs [dict get $vectors outputs]

    set lines [list "# Generated by block/spice.tcl; do not edit." $title ""]
    set width [expr {max(4, [::tcl::mathfunc::max {*}[lmap name [concat $inputs $outputs] {string length $name}]])}]
    set column "%${width}s"
    lappend lines "Outputs at their phase's PC peak, read (expected)" \
        [string trimright [format "%4s [join [lrepeat [llength $inputs] $column] { }] | [join [lrepeat [llength $outputs] "$column    "] { }]" \
            j {*}$inputs {*}$outputs]]
    set j 0
    foreach row $rows read $reads {
        incr j
        set cells {}
        set mark ""
        foreach port $outputs {
            set due [dict get $row outputs $port]
            lappend cells [format "$column (%s)" [dict get $read $port] $due]
            if {$due ne "x" && [dict get $read $port] ne $due} {
                set mark "  wrong"
            }
        }
        lappend lines [format "%4d [join [lrepeat [llength $inputs] $column] { }] | %s%s" $j \
            {*}[lmap port $inputs {dict get $row inputs $port}] [join $cells { }] $mark]
    }
    lappend lines "Inputs are those set for period j, outputs those read in it." ""

    set worst [worst_rails $values $harness $vectors 2]
    lassign [dict get $worst high] value net j
    lappend lines "EQUAL rails read from j = 2 on (V)" [format "worst high %.4f  %s at j = %d" $value $net $j]
    lassign [dict get $worst low] value net j
    lappend lines [format "worst low  %.4f  %s at j = %d" $value $net $j] ""

    lappend lines "Energy from each PC4 peak to the next, with its sign (fJ)" \
        [format "%4s [join [lrepeat [llength $sources] %9s] { }]" j {*}$sources]
    set all {}
    for {set j 1} {$j < $periods} {incr j} {
        lappend lines [format "%4d [join [lrepeat [llength $sources] %9.3f] { }]" $j \
            {*}[lmap source $sources {expr {[dict get $values [list energy $source $j]] * 1e15}}]]
        if {$j >= 2} {
            lappend all $j
        }
    }
    set means [mean_energy $values $all]
    lappend lines "mean of the [llength $all] periods from j = 2: [join [lmap source $sources {format {%s %.3f} $source [expr {[dict get $means $source] * 1e15}]}] {, }]" \
        "Period j runs from PC4's peak in period j to its peak in period j + 1." ""

    if {[llength $failures]} {
        lappend lines "FAIL" {*}$failures
    } else {
        lappend lines "PASS: every output as its vector asks"
    }
    return [list [join $lines \n]\n $failures]
}

proc ::asqual::spice::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run a deck of a block in folder, keep its values there and return them.
proc ::asqual::spice::simulate {folder name bench} {
    if {[::asqual::sequence::period_ns] != [::asqual::bench::period_ns]} {
        error "the sequence's period ([::asqual::sequence::period_ns] ns) is not the bench's ([::asqual::bench::period_ns] ns)"
    }
    set deck [::asqual::char::assemble [dict get $bench lines] \
        [list [list {} [dict get $bench stop] [dict get $bench measures]]] $::asqual::bench::max_step_ns]
    set values [::asqual::char::run $folder $name $deck]
    write_text [file join $folder values.tcl] \
        "# Generated by block/spice.tcl; do not edit.\n[join [lmap {key value} $values {list $key $value}] \n]\n"
    return $values
}

proc ::asqual::spice::main {stages netlist corner folder {cells ""}} {
    lassign [::asqual::sequence::plan $stages] table harness vectors
    set vdd [dict get [::asqual::char::corner $corner] vdd]
    set design [read_verilog $netlist]
    set module [dict get $design module]
    if {$module ne [dict get $table module]} {
        error "[file tail $netlist] holds module $module, but the stage table's block is [dict get $table module]"
    }
    set title "$module from [file tail $netlist] at $corner"
    if {$cells eq ""} {
        set netlists [extracted [cells_of $design] [file join $::root build extracted]]
        append title ", extracted cells"
    } else {
        set netlists [extracted [cells_of $design] $cells]
        append title ", cells from $cells"
    }
    set values [simulate $folder $module [deck $design $corner $netlists $harness $vectors \
        "Generated by block/spice.tcl: $title; do not edit."]]
    lassign [report $values $harness $vectors $vdd $title] text failures
    write_text [file join $folder report.txt] $text
    puts -nonewline $text
    if {[llength $failures]} {
        error "the block $module failed at [llength $failures] readings, the first: [lindex $failures 0]"
    }
}

# The counter bench under signoff, on the netlist of the routed layout that signoff extracts: the
# vectors of the ideal-wire run, and the figures of the counter's specification rows.
proc ::asqual::spice::signoff_bench {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            error "$name is not set; this mode runs under signoff"
        }
    }
    set netlist $::env(SIGNOFF_NETLIST)
    set folder $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    lassign [::asqual::sequence::plan [file join $::root block stages.tcl]] table harness vectors
    set block [dict get $table module]

    set title "$block extracted from its routed layout at $::env(SIGNOFF_CORNER)"
    set values [simulate $folder $block [block_deck $block [::asqual::char::ports_of $netlist $block] \
        [list ".include $::env(SIGNOFF_HEADER)"] $netlist $harness $vectors $vdd \
        "Generated by block/spice.tcl: $title; do not edit."]]
    lassign [report $values $harness $vectors $vdd $title] text failures
    set figures [figures $values $harness $vectors $vdd]
    set counting [counting_periods $vectors]
    set means [mean_energy $values $counting]
    append text "mean of the [llength $counting] counting periods (EN 1, CLR 0): [join [lmap source $::asqual::spice::sources {format {%s %.3f} $source [expr {[dict get $means $source] * 1e15}]}] {, }]\n"

    set totals [net_capacitances [read_file $netlist] [file tail $netlist]]
    lassign [pair_mismatch $totals [pairs_of [dict get $table gates]]] mismatch true complement first second
    append text [format "Largest capacitance mismatch of a rail pair: %s %.3f fF, %s %.3f fF, %.4f\n" \
        $true [expr {$first * 1e15}] $complement [expr {$second * 1e15}] $mismatch]
    write_text [file join $folder report.txt] $text
    puts -nonewline $text
    dict set figures pair_mismatch $mismatch
    foreach name {errors energy_fj vpwr_fj pc_ned pair_mismatch} {
        puts "$name = [format %.6g [dict get $figures $name]]"
    }
}

proc ::asqual::spice::read_file {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A second measure of a net's capacitance: ngspice ramps the net by 1 V with every other net of the
# netlist's capacitors held at ground, and the charge that its source gives is the capacitance.
proc ::asqual::spice::measured_capacitance {netlist net folder} {
    set lines [list "* Generated by block/spice.tcl: the capacitance of $net in [file tail $netlist]; do not edit."]
    set count 0
    foreach line [split [read_file $netlist] \n] {
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        lassign $line name first second value
        set nodes [lmap node [list $first $second] {expr {[string equal -nocase $node $net] ? "probe" : "0"}}]
        if {"probe" ni $nodes || [lindex $nodes 0] eq [lindex $nodes 1]} {
            continue
        }
        lappend lines "C[incr count] [join $nodes { }] $value"
    }
    if {!$count} {
        error "[file tail $netlist] has no capacitor on $net"
    }
    lappend lines "Vprobe probe 0 PWL(0 0 1n 1)"
    set deck [::asqual::char::assemble $lines [list [list {} 2 [list charge [::asqual::char::charge @ vprobe 0 2n]]]] 0.01]
    return [dict get [::asqual::char::run $folder capacitance $deck] charge]
}

# The capacitance of both rails of the worst pair, from the netlist's capacitors and from ngspice,
# must agree within 5 %.
proc ::asqual::spice::capacitance_check {netlist folder} {
    set table [::asqual::stages::load [file join $::root block stages.tcl]]
    set totals [net_capacitances [read_file $netlist] [file tail $netlist]]
    lassign [pair_mismatch $totals [pairs_of [dict get $table gates]]] mismatch true complement
    set problems {}
    foreach net [list $true $complement] {
        set summed [dict get $totals [string tolower $net]]
        set measured [measured_capacitance $netlist $net [file join $folder $net]]
        set error [expr {abs($measured - $summed) / $summed}]
        puts [format "capacitance of %s: %.3f fF from the capacitors, %.3f fF from ngspice, %.2f %%" \
            $net [expr {$summed * 1e15}] [expr {$measured * 1e15}] [expr {100 * $error}]]
        if {$error > 0.05} {
            lappend problems "$net differs by [format %.1f [expr {100 * $error}]] %"
        }
    }
    if {[llength $problems]} {
        error "the capacitances disagree: [join $problems {; }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            signoff {
                ::asqual::spice::signoff_bench
            }
            capacitance {
                if {[llength $argv] != 3} {
                    error "usage: tclsh block/spice.tcl capacitance NETLIST FOLDER"
                }
                ::asqual::spice::capacitance_check [lindex $argv 1] [lindex $argv 2]
            }
            default {
                if {[llength $argv] ni {4 5}} {
                    error "usage: tclsh block/spice.tcl STAGES NETLIST CORNER FOLDER \[CELLS\] | signoff | capacitance NETLIST FOLDER"
                }
                ::asqual::spice::main {*}$argv
            }
        }
    } problem]} {
        puts stderr "spice: $problem"
        exit 1
    }
}
