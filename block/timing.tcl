# sta -no_init -exit block/timing.tcl, with TIMING_CORNER, TIMING_LIBERTY, TIMING_NETLIST,
# TIMING_DESIGN, TIMING_SDC and TIMING_REPORT set: a block's static timing at one corner, as a
# short Markdown report.

proc fail {message} {
    puts stderr "timing: $message"
    exit 1
}

foreach name {TIMING_CORNER TIMING_LIBERTY TIMING_NETLIST TIMING_DESIGN TIMING_SDC TIMING_REPORT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
foreach name {TIMING_LIBERTY TIMING_NETLIST TIMING_SDC} {
    if {![file readable $::env($name)]} {
        fail "no file $::env($name)"
    }
}

read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
if {![link_design $::env(TIMING_DESIGN)]} {
    fail "the netlist does not link"
}
read_sdc $::env(TIMING_SDC)

set clocks {PC1 PC2 PC3 PC4}
set problems {}
set rows {}

proc ns {seconds} {
    return [format %.2f [expr {$seconds * 1e9}]]
}

# The worst path of a kind: {slack startpoint endpoint}, or empty where there is none.
proc worst {delay args} {
    set ends [find_timing_paths {*}$args -path_delay $delay -group_path_count 1000 -endpoint_path_count 1 -sort_by_slack]
    set found {}
    foreach end $ends {
        set slack [$end slack]
        if {![string is double -strict $slack]} {
            fail "a path to [get_full_name [$end pin]] has no slack"
        }
        if {$found eq "" || $slack < [lindex $found 0]} {
            set found [list $slack [get_full_name [get_property $end startpoint]] [get_full_name [$end pin]]]
        }
    }
    return $found
}

# The ports' groups as block/views.tcl writes them: {PHASE {PORT ...} ...} of the static inputs,
# the dual-rail inputs and the outputs.
set handle [open $::env(TIMING_SDC) r]
set sdc [read $handle]
close $handle
set groups {static {} dual {} output {}}
foreach line [regexp -all -inline -line {^set_(?:input|output)_delay.*$} $sdc] {
    if {![regexp {^(set_input_delay|set_output_delay) \S+ -clock PC([1-4])( -clock_fall)? \[get_ports (\{[^\}]*\}|\S+)\]$} $line -> command clock fall ports]} {
        fail "unread line of $::env(TIMING_SDC): $line"
    }
    set group [expr {$command eq "set_output_delay" ? "output" : ($fall eq "" ? "dual" : "static")}]
    set known [expr {[dict exists $groups $group $clock] ? [dict get $groups $group $clock] : {}}]
    dict set groups $group $clock [concat $known [string trim $ports "{}"]]
}
if {![dict size [dict get $groups output]]} {
    fail "$::env(TIMING_SDC) sets no output delay"
}

# Phase to phase, then the outputs from their phase's PC and the inputs to every PC they reach:
# a static input of phase k meets the gates of phase k, and through an s2e cell or the gate
# that reads it, those of phase k + 1; a dual-rail input meets those of phase k + 1.
set kinds {}
set outputs_at {}
foreach from $clocks to [concat [lrange $clocks 1 end] [lindex $clocks 0]] {
    lappend kinds "$from to $to" [list -from [get_clocks $from] -to [get_clocks $to]]
}
dict for {phase ports} [dict get $groups output] {
    lappend outputs_at PC$phase
    lappend kinds "PC$phase to PC$phase (outputs [join $ports {, }])" [list -from [get_clocks PC$phase] -to [get_ports $ports]]
}
foreach group {static dual} {
    dict for {phase ports} [dict get $groups $group] {
        set next [expr {$phase % 4 + 1}]
        set reached [expr {$group eq "static" ? [list $phase $next] : [list $next]}]
        foreach to $reached {
            set options [list -from [get_ports $ports] -to [get_clocks PC$to]]
            # A static input whose gates only drive outputs reaches no later phase.
            if {$to != [lindex $reached 0] && ![llength [find_timing_paths {*}$options -path_delay max]]} {
                continue
            }
            lappend kinds "[join $ports {, }] to PC$to" $options
        }
    }
}
# A phase that hands nothing to the next has no path to it, so a phase-to-phase row may be
# empty; every other row must have a path.
foreach {name options} $kinds {
    set setup [worst max {*}$options]
    set hold [worst min {*}$options]
    if {$setup eq "" && $hold eq "" && [regexp {^PC[1-4] to PC[1-4]$} $name]} {
        lappend rows "| $name | none | | none | |"
        continue
    }
    if {$setup eq "" || $hold eq ""} {
        lappend problems "no timed path from $name"
        lappend rows "| $name | not timed | | not timed | |"
        continue
    }
    foreach check [list $setup $hold] kind {setup hold} {
        if {[lindex $check 0] < 0} {
            lappend problems "$kind slack [ns [lindex $check 0]] ns from [lindex $check 1] to [lindex $check 2]"
        }
    }
    lappend rows "| $name | [ns [lindex $setup 0]] | [lindex $setup 2] | [ns [lindex $hold 0]] | [lindex $hold 2] |"
}

# Paths between phases that the pipeline never has: any slack there means an arc too many. A
# static input is set against the PC of its phase, so its paths to the gates of that phase
# start and end on one clock.
set statics [concat {*}[dict values [dict get $groups static]]]
foreach from $clocks {
    foreach to $clocks {
        set index [expr {([lsearch $clocks $to] - [lsearch $clocks $from] + 4) % 4}]
        if {$index == 1 || ($from eq $to && $from in $outputs_at)} {
            continue
        }
        foreach end [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] -path_delay max -group_path_count 1000 -endpoint_path_count 100 -unique_paths_to_endpoint] {
            if {$index != 0 || [get_full_name [get_property $end startpoint]] ni $statics} {
                lappend problems "a path runs from $from to $to, which the pipeline never has"
                break
            }
        }
    }
}

# Unconstrained endpoints and loops
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -no_clock
set unconstrained [string trim [sta::redirect_string_end]]
if {$unconstrained ne ""} {
    lappend problems "check_setup: [join [split $unconstrained \n] {; }]"
}

# OpenSTA's loop check lists loops through arcs that the constraints disable; each loop must
# run through one at least.
sta::redirect_string_begin
report_disabled_edges
set disabled_text [sta::redirect_string_end]
set disabled {}
foreach line [split $disabled_text \n] {
    if {[regexp {^(\S+) (\S+) (\S+) constraint} $line -> instance from to]} {
        dict set disabled $instance/$from $instance/$to 1
    }
}
sta::redirect_string_begin
check_setup -verbose -loops
set loop_text [sta::redirect_string_end]
set loops 0
set path {}
foreach line [split $loop_text \n] {
    set line [string trim $line]
    if {[regexp {^-+$} $line]} {
        if {[llength $path]} {
            incr loops
            set cut 0
            foreach from [lrange $path 0 end-1] to [lrange $path 1 end] {
                if {[dict exists $disabled $from $to]} {
                    set cut 1
                }
            }
            if {!$cut} {
                lappend problems "a loop through [join $path { }] has no disabled arc"
            }
        }
        set path {}
    } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*/[A-Za-z0-9_]+$} $line]} {
        lappend path $line
    } elseif {$line ne "" && $line ne "| loop cut point" && ![regexp {^Warning: There are \d+ combinational loops} $line]} {
        fail "unread line of the loop check: $line"
    }
}

# Report
set lines [list "### $::env(TIMING_CORNER)" "" \
    "| paths | setup slack (ns) | worst setup endpoint | hold slack (ns) | worst hold endpoint |" \
    "|---|---|---|---|---|" {*}$rows "" \
    "Unconstrained endpoints: [expr {$unconstrained eq "" ? "none" : $unconstrained}]. OpenSTA's loop check lists $loops loops, each through a data arc that the constraints disable."]
if {[llength $problems]} {
    lappend lines "" "Problems:" {*}[lmap problem $problems {format "- %s" $problem}]
}
set handle [open $::env(TIMING_REPORT) w]
puts $handle [join $lines \n]
close $handle
if {[llength $problems]} {
    fail "[llength $problems] problem[expr {[llength $problems] == 1 ? "" : "s"}], the first: [lindex $problems 0]; all are listed in $::env(TIMING_REPORT)"
}
