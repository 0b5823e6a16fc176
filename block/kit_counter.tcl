set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char corners.tcl]
source [file join $root char char.tcl]
source [file join $root block sequence.tcl]
source [file join $root block spice.tcl]

namespace eval ::asqual::kit_counter {
    variable module kit_counter
    variable input_ports {CLK EN CLR}
    variable output_ports {Q0 Q1}
    # The kit has no Liberty file at 125 C and 1.8 V. Every corner is mapped on the tt one, so
    # that both corners simulate the same cells.
    variable liberty sky130_fd_sc_hd__tt_025C_1v80
    variable supply_pins {VPWR vpwr VPB vpwr VGND 0 VNB 0}
    variable reserved {0 gnd vpwr}
    variable sources {VPWR CLK}
    variable edge_ns 0.1
    variable max_step_ns 0.01
    variable tail_ns 1.0
    # A static output read well after its edge sits at a rail; between 20 and 80 % of the supply
    # it is taken as unknown.
    variable low_share 0.2
    variable high_share 0.8
}

# Timing

# Edge j rises at j T and takes EN and CLR of sample j: from count j it makes count j + 1.
proc ::asqual::kit_counter::edge_time {j} {
    return [expr {$j * [::asqual::sequence::period_ns]}]
}

# Count j + 1 is read a quarter period after edge j; count 1 a quarter period after the start,
# before the first edge.
proc ::asqual::kit_counter::read_time {j} {
    return [expr {($j - 0.75) * [::asqual::sequence::period_ns]}]
}

# Sources

# The clock stays low until edge 1 at T, then rises at j T and falls at (j + 1/2) T.
proc ::asqual::kit_counter::clock_source {} {
    variable edge_ns
    set period [::asqual::sequence::period_ns]
    return [format "Vclk CLK 0 PULSE(0 {vdd} %.6gn %gn %gn %.6gn %.6gn)" $period $edge_ns $edge_ns \
        [expr {$period / 2 - $edge_ns}] $period]
}


# Synthesis

# The RTL mapped by Yosys on the kit's cells; the script, its log and the netlist go to folder.
proc ::asqual::kit_counter::synthesise {source liberty folder} {
    variable module
    set netlist [file join $folder $module.v]
    set script [file join $folder synthesis.ys]
    set log [file join $folder synthesis.log]
    ::asqual::spice::write_text $script [join [list \
        "read_liberty -lib $liberty" \
        "read_verilog [file normalize $source]" \
        "synth -flatten -top $module" \
        "dfflibmap -liberty $liberty" \
        "abc -liberty $liberty" \
        "opt_clean -purge" \
        "check -assert" \
        "stat -liberty $liberty" \
        "write_verilog -noattr -noexpr [file normalize $netlist]"] \n]\n
    if {[catch {exec yosys -q -l $log -s $script >& [file join $folder synthesis.out]} problem]} {
        error "Yosys failed on $script (see $log): [string range $problem 0 200]"
    }
    return $netlist
}

# The area that Yosys's stat gives in its log, to check the sum of the Liberty areas against.
proc ::asqual::kit_counter::logged_area {log} {
    variable module
    if {![regexp "Chip area for module '\\\\?$module': (\\S+)" [::asqual::spice::read_file $log] -> area]} {
        error "$log gives no chip area for $module"
    }
    return $area
}


# Area of each cell from the area attribute of its own group in a Liberty file, {CELL AREA ...};
# an area inside a pin or any other group within the cell is not the cell's.
proc ::asqual::kit_counter::liberty_areas {path cells} {
    set text [::asqual::spice::read_file $path]
    set areas {}
    foreach cell $cells {
        if {![regexp {^\w+$} $cell]} {
            error "'$cell' is no cell name to look up"
        }
        if {![regexp -indices "\\mcell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\x7b" $text header]} {
            error "[file tail $path] has no cell $cell"
        }
        set position [expr {[lindex $header 1] + 1}]
        set depth 1
        set area ""
        while {$depth > 0 && $area eq ""} {
            if {![regexp -indices -start $position {[{}]|\marea\s*:\s*([^;]*);} $text found value]} {
                error "[file tail $path]: the group of cell $cell never ends"
            }
            set mark [string index $text [lindex $found 0]]
            if {$mark eq "\{"} {
                incr depth
            } elseif {$mark eq "\}"} {
                incr depth -1
            } elseif {$depth == 1} {
                set area [string trim [string range $text {*}$value]]
            }
            set position [expr {[lindex $found 1] + 1}]
        }
        if {$area eq ""} {
            error "[file tail $path]: cell $cell has no area"
        }
        if {![string is double -strict $area] || [regexp -nocase {nan|inf} $area] || $area <= 0} {
            error "[file tail $path]: cell $cell has the area '$area', not a positive number"
        }
        dict set areas $cell $area
    }
    return $areas
}

# The kit cells' netlists from signoff's extraction, which runs first for the cells it has not
# yet written.
proc ::asqual::kit_counter::extracted {cells folder} {
    set missing {}
    foreach cell $cells {
        if {![file isfile [file join $folder $cell.spice]]} {
            lappend missing $cell
        }
    }
    if {[llength $missing]} {
        set here [pwd]
        cd $::root
        set status [catch {exec signoff extract signoff/asqual.toml {*}$missing >@ stdout 2>@ stderr} problem]
        cd $here
        if {$status} {
            error "signoff extract failed on [join $missing {, }]: $problem"
        }
    }
    set netlists {}
    foreach cell $cells {
        set path [file join $folder $cell.spice]
        if {![file isfile $path]} {
            error "signoff extract wrote no $path"
        }
        dict set netlists $cell $path
    }
    return $netlists
}

# The deck

# The module's ports against what the deck drives and reads.
proc ::asqual::kit_counter::check_ports {design} {
    variable input_ports
    variable output_ports
    set ports [dict get $design ports]
    set wanted {}
    foreach port $input_ports {
        dict set wanted $port input
    }
    foreach port $output_ports {
        dict set wanted $port output
    }
    dict for {port direction} $wanted {
        if {![dict exists $ports $port] || [dict get $ports $port] ne $direction} {
            error "module [dict get $design module] has no $direction $port"
        }
    }
    dict for {port direction} $ports {
        if {![dict exists $wanted $port]} {
            error "port $port of module [dict get $design module] has no place in the deck"
        }
    }
}

# Nets are the deck's nodes by their own names. ngspice folds case, so two nets that fold to one
# node, or a net that folds onto a node of the deck's own, are refused.
proc ::asqual::kit_counter::check_nets {design} {
    variable reserved
    set taken {}
    set nets [dict keys [dict get $design ports]]
    foreach instance [dict get $design instances] {
        lappend nets {*}[dict values [dict get $instance pins]]
    }
    foreach net [lsort -unique $nets] {
        set folded [string tolower $net]
        if {$folded in $reserved} {
            error "net $net would be the deck's own node $folded"
        }
        if {[dict exists $taken $folded] && [dict get $taken $folded] ne $net} {
            error "nets $net and [dict get $taken $folded] would be one SPICE node, $folded"
        }
        dict set taken $folded $net
    }
}

# The outputs read at each count and each source's energy between reads.
proc ::asqual::kit_counter::measures {count} {
    variable output_ports
    variable sources
    set measures {}
    for {set j 1} {$j <= $count + 1} {incr j} {
        set at [format %.6gn [read_time $j]]
        foreach port $output_ports {
            lappend measures [list level $port $j] "meas tran @ FIND v($port) AT=$at"
        }
    }
    for {set j 1} {$j <= $count} {incr j} {
        set from [format %.6gn [read_time $j]]
        set to [format %.6gn [read_time [expr {$j + 1}]]]
        foreach source $sources {
            set node [expr {$source eq "VPWR" ? "vpwr" : $source}]
            lappend measures [list energy $source $j] \
                [::asqual::char::energy @ v[string tolower $source] $node $from $to]
        }
    }
    return $measures
}

# The deck and its measures: each instance its cell's extracted netlist, joined by ideal nodes.
proc ::asqual::kit_counter::deck {design corner netlists samples title} {
    variable supply_pins
    variable max_step_ns
    variable tail_ns
    set vdd [dict get [::asqual::char::corner $corner] vdd]
    check_ports $design
    check_nets $design
    set lines [list "* $title"]
    lappend lines {*}[::asqual::char::models $corner]
    foreach cell [::asqual::spice::cells_of $design] {
        if {![dict exists $netlists $cell]} {
            error "no netlist for $cell"
        }
        lappend lines ".include [file normalize [dict get $netlists $cell]]"
    }
    # The EQUAL counter's deck puts nothing on its output ports, so neither does this one: Q0 and
    # Q1 carry only the gates that read them. EN and CLR change at the EQUAL counter's input
    # times, a quarter period before the edge that takes them: their path to D through two gates
    # and dfxtp_1's setup take well under a nanosecond, and they stay 55.3 ns after the edge before.
    lappend lines "Vvpwr vpwr 0 {vdd}" [clock_source] \
        [::asqual::spice::input_source EN [lmap sample $samples {lindex $sample 0}] $vdd 4] \
        [::asqual::spice::input_source CLR [lmap sample $samples {lindex $sample 1}] $vdd 4]
    set ports {}
    foreach instance [dict get $design instances] {
        set cell [dict get $instance cell]
        set name [dict get $instance name]
        if {![dict exists $ports $cell]} {
            dict set ports $cell [::asqual::char::ports_of [dict get $netlists $cell] $cell]
        }
        set bound $supply_pins
        dict for {pin net} [dict get $instance pins] {
            if {$pin ni [dict get $ports $cell] || [dict exists $supply_pins $pin]} {
                error "instance $name: $cell has no signal pin $pin"
            }
            dict set bound $pin $net
        }
        lappend lines [::asqual::char::instance $name $cell [dict get $ports $cell] $bound]
    }
    set count [llength $samples]
    set stop [expr {[read_time [expr {$count + 1}]] + $tail_ns}]
    return [::asqual::char::assemble $lines [list [list {} $stop [measures $count]]] $max_step_ns]
}

# Values of a run

proc ::asqual::kit_counter::write_values {path values} {
    ::asqual::spice::write_text $path "# Generated by block/kit_counter.tcl; do not edit.\n[join [lmap {key value} $values {list $key $value}] \n]\n"
}

# A values file as written above: one key and one value a line, each key once.
proc ::asqual::kit_counter::read_values {path} {
    set values {}
    set number 0
    foreach line [split [::asqual::spice::read_file $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![string is list $line] || [llength $line] != 2} {
            error "[file tail $path]:$number: no key and value: $line"
        }
        lassign $line key value
        if {[dict exists $values $key]} {
            error "[file tail $path]:$number: $key is given twice"
        }
        dict set values $key $value
    }
    return $values
}

# A source's energy in each period, {J JOULES ...}: a period without it, or with anything but a
# finite number, fails.
proc ::asqual::kit_counter::period_energies {values source periods} {
    if {![llength $periods]} {
        error "no periods to take the energy of $source over"
    }
    set table {}
    foreach j $periods {
        set key [list energy $source $j]
        if {![dict exists $values $key]} {
            error "the run has no energy of $source for period $j"
        }
        set value [dict get $values $key]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "the energy of $source for period $j is '$value', not a number"
        }
        dict set table $j $value
    }
    return $table
}

# Mean, least and most of a period table, least and most as {J VALUE}; of equal values the
# first is taken.
proc ::asqual::kit_counter::spread {table} {
    if {![dict size $table]} {
        error "no periods to spread"
    }
    set total 0.0
    set least {}
    set most {}
    dict for {j value} $table {
        set total [expr {$total + $value}]
        if {![llength $least] || $value < [lindex $least 1]} {
            set least [list $j $value]
        }
        if {![llength $most] || $value > [lindex $most 1]} {
            set most [list $j $value]
        }
    }
    return [dict create mean [expr {$total / [dict size $table]}] least $least most $most]
}

# Periods whose edge counts: EN 1 and CLR 0 in sample j, from a known count j.
proc ::asqual::kit_counter::counting_periods {samples expected} {
    if {[llength $expected] != [llength $samples] + 1} {
        error "[llength $samples] samples need [expr {[llength $samples] + 1}] expected counts, not [llength $expected]"
    }
    set found {}
    for {set j 1} {$j <= [llength $samples]} {incr j} {
        if {[lindex $samples $j-1] eq {1 0} && [lindex $expected $j-1] ne "x"} {
            lappend found $j
        }
    }
    return $found
}

proc ::asqual::kit_counter::level {volts vdd} {
    variable low_share
    variable high_share
    if {![string is double -strict $volts] || [regexp -nocase {nan|inf} $volts]} {
        error "an output read as '$volts', not a number"
    }
    if {$volts > $high_share * $vdd} {
        return 1
    }
    if {$volts < $low_share * $vdd} {
        return 0
    }
    return x
}

proc ::asqual::kit_counter::count_at {values j vdd} {
    set bits {}
    foreach port {Q0 Q1} {
        if {![dict exists $values [list level $port $j]]} {
            error "the run has no reading of $port for count $j"
        }
        lappend bits [level [dict get $values [list level $port $j]] $vdd]
    }
    if {"x" in $bits} {
        return x
    }
    lassign $bits low high
    return [expr {$low + 2 * $high}]
}

# The report

# Messages for the periods whose count breaks the expected one: a number must be met exactly,
# an x expected allows anything.
proc ::asqual::kit_counter::mismatches {counts expected} {
    if {[llength $counts] != [llength $expected]} {
        error "[llength $counts] counts were read where [llength $expected] are expected"
    }
    set found {}
    set j 0
    foreach count $counts wanted $expected {
        incr j
        if {$wanted ne "x" && $count ne $wanted} {
            lappend found "period $j: the count is $count where $wanted is expected"
        }
    }
    return $found
}

proc ::asqual::kit_counter::femtojoules {joules} {
    return [format %.3f [expr {$joules * 1e15}]]
}

proc ::asqual::kit_counter::table_row {cells} {
    return "| [join $cells { | }] |"
}

# The report's text and the failures: run holds corner, vdd, areas, design, versions, model
# section, liberty and seconds.
proc ::asqual::kit_counter::report {values samples expected run} {
    variable module
    variable edge_ns
    variable max_step_ns
    set vdd [dict get $run vdd]
    set period [::asqual::sequence::period_ns]
    set count [llength $samples]
    set counts {}
    for {set j 1} {$j <= $count + 1} {incr j} {
        lappend counts [count_at $values $j $vdd]
    }
    set failures [mismatches $counts $expected]
    set all {}
    for {set j 1} {$j <= $count} {incr j} {
        lappend all $j
    }
    set counting [counting_periods $samples $expected]
    set vpwr [period_energies $values VPWR $all]
    set clock [period_energies $values CLK $all]

    set lines [list "# The counter on the kit's cells at [dict get $run corner]" "" "## Design" ""]
    lappend lines "The EQUAL counter's next state, Q0' = !CLR & (Q0 ^ EN) and Q1' = !CLR & (Q1 ^ (Q0 & EN)),\
        written as the RTL module $module, mapped by Yosys on the kit's sky130_fd_sc_hd cells of\
        [dict get $run liberty].lib (dfflibmap, then abc) and simulated in ngspice on the cells as\
        signoff extracts them, joined by ideal wires. The kit has no Liberty file at 125 C and 1.8 V,\
        so every corner is mapped on this one and simulates the same cells. Areas are the Liberty\
        file's." ""
    lappend lines [table_row {cell count {area each (um^2)} {area (um^2)}}] [table_row {--- ---: ---: ---:}]
    set instances [lmap instance [dict get [dict get $run design] instances] {dict get $instance cell}]
    set total 0.0
    foreach cell [::asqual::spice::cells_of [dict get $run design]] {
        set many [llength [lsearch -all -exact $instances $cell]]
        set area [dict get [dict get $run areas] $cell]
        set total [expr {$total + $many * $area}]
        lappend lines [table_row [list $cell $many [format %.4f $area] [format %.4f [expr {$many * $area}]]]]
    }
    lappend lines [table_row [list all [llength $instances] "" [format %.4f $total]]] ""
    lappend lines "VPWR is a DC source of $vdd V. The clock is square at [format %.2f [expr {1e3 / $period}]] MHz\
        (T = [format %.2f $period] ns): low until edge 1 at T, it rises at j T and falls at (j + 1/2) T.\
        EN and CLR follow the EQUAL counter's sequence, each sample set a quarter period\
        ([format %.2f [expr {$period / 4}]] ns) before the edge that takes it, as the EQUAL counter's\
        are set before PC4 rises. All sources are ideal, with $edge_ns ns edges. Q0 and Q1 carry no\
        load besides the gates that read them, as the EQUAL counter's output ports carry none." ""

    lappend lines "## Count and energy a period" "" \
        [table_row {{edge j} {edge at (ns)} EN CLR {count after} expected {VPWR (fJ)} {clock source (fJ)}}] \
        [table_row {---: ---: ---: ---: ---: ---: ---: ---:}]
    for {set j 1} {$j <= $count} {incr j} {
        lassign [lindex $samples $j-1] enable clear
        set read [lindex $counts $j]
        set wanted [lindex $expected $j]
        set mark [expr {$wanted eq "x" || $read eq $wanted ? "" : " (wrong)"}]
        lappend lines [table_row [list $j [format %.2f [edge_time $j]] $enable $clear $read$mark $wanted \
            [femtojoules [dict get $vpwr $j]] [femtojoules [dict get $clock $j]]]]
    }
    lappend lines "" "Each count is read a quarter period after its edge; the read before edge 1, where power-up\
        leaves the count unknown, gave [lindex $counts 0]. Period j runs from the read before edge j to\
        the read after it, so period 1, with the clock low until edge 1, has no falling edge. Energies\
        are taken with their sign. The clock source is the ideal source on the flip-flops' CLK pins: it\
        takes back on each fall most of what it gives on the rise, where a clock buffer would draw the\
        pins' charge from its supply on every rise. It is not in the VPWR figures." ""

    lappend lines "## Energy from VPWR a period" "" \
        [table_row {periods j {mean (fJ)} {least (fJ)} {most (fJ)}}] [table_row {--- --- ---: ---: ---:}]
    foreach {label periods} [list "counting (EN 1, CLR 0)" $counting "all" $all] {
        set which [expr {$periods eq $all ? "1 to $count" : [join $periods {, }]}]
        set figures [spread [period_energies $values VPWR $periods]]
        lassign [dict get $figures least] least_period least
        lassign [dict get $figures most] most_period most
        lappend lines [table_row [list $label $which [femtojoules [dict get $figures mean]] \
            "[femtojoules $least] (j = $least_period)" "[femtojoules $most] (j = $most_period)"]]
    }
    lappend lines ""

    lappend lines "## Run" "" [table_row {item value}] [table_row {--- ---}] \
        [table_row [list ngspice [dict get $run ngspice]]] \
        [table_row [list Yosys [dict get $run yosys]]] \
        [table_row [list models "[dict get $run library], section [dict get $run section],\
            [dict get [::asqual::char::corner [dict get $run corner]] temperature] C"]] \
        [table_row [list "maximum step" "$max_step_ns ns"]] \
        [table_row [list "ngspice wall time" "[format %.1f [dict get $run seconds]] s"]] ""

    if {[llength $failures]} {
        lappend lines "FAIL:" "" {*}[lmap failure $failures {set failure "- $failure"}]
    } else {
        lappend lines "PASS: every known count as expected."
    }
    return [list [join $lines \n]\n $failures]
}

# Versions of the tools as they name themselves.
proc ::asqual::kit_counter::versions {} {
    if {[catch {exec ngspice -v} text] && ![regexp {ngspice-\S+} $text]} {
        error "ngspice -v failed: $text"
    }
    if {![regexp {ngspice-(\S+)} $text -> ngspice]} {
        error "ngspice -v names no version"
    }
    set yosys [regsub {^Yosys } [string trim [lindex [split [exec yosys -V] \n] 0]] {}]
    return [dict create ngspice $ngspice yosys $yosys]
}

proc ::asqual::kit_counter::main {corner folder} {
    variable module
    variable liberty
    set vdd [dict get [::asqual::char::corner $corner] vdd]
    file mkdir $folder
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib $liberty.lib]
    set netlist [synthesise [file join $::root block $module.v] $library $folder]
    set design [::asqual::spice::read_verilog $netlist]
    set cells [::asqual::spice::cells_of $design]
    set areas [liberty_areas $library $cells]
    set total 0.0
    foreach instance [dict get $design instances] {
        set total [expr {$total + [dict get $areas [dict get $instance cell]]}]
    }
    set logged [logged_area [file join $folder synthesis.log]]
    if {abs($total - $logged) > 1e-3} {
        error "the cells' areas add up to $total um^2 where Yosys gives $logged um^2"
    }
    set netlists [extracted $cells [file join $::root build extracted]]

    set samples [::asqual::counter::samples]
    set expected [::asqual::counter::expected $samples]
    set title "$module from Yosys on sky130_fd_sc_hd at $corner, extracted cells"
    set deck [deck $design $corner $netlists $samples "Generated by block/kit_counter.tcl: $title; do not edit."]
    set started [clock milliseconds]
    set values [::asqual::char::run $folder counter $deck]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set path [file join $folder values.tcl]
    write_values $path $values

    regexp {^\.lib (\S+) (\S+)$} [lindex [::asqual::char::models $corner] 0] -> models section
    set run [dict merge [versions] [dict create corner $corner vdd $vdd areas $areas design $design \
        library [file tail $models] section $section liberty $liberty seconds $seconds]]
    lassign [report [read_values $path] $samples $expected $run] text failures
    ::asqual::spice::write_text [file join $folder report.md] $text
    puts -nonewline $text
    if {[llength $failures]} {
        error "the kit's counter failed at [llength $failures] counts, the first: [lindex $failures 0]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 2} {
            error "usage: tclsh block/kit_counter.tcl CORNER FOLDER"
        }
        ::asqual::kit_counter::main {*}$argv
    } problem]} {
        puts stderr "kit counter: $problem"
        exit 1
    }
}
