package require tcltest 2
namespace import ::tcltest::*
package require asqual

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root block stress_run.tcl]
set cases [file join $root tests cases]

proc names_of {args} {
    exec tclsh [file join $::root asqual generate.tcl] sky130A [file join $::root build views] names {*}$args
}

proc width_of {master} {
    set handle [open [file join $::root lef $master.lef] r]
    set text [read $handle]
    close $handle
    regexp {\n\s*SIZE ([0-9.]+) BY} $text -> width
    expr {round($width * 1000) / [::asqual::template::get site_width]}
}

# Placed instances {instance master row site orientation}, sorted by row and site.
proc placement_of {folder} {
    set handle [open [file join $folder stress.place] r]
    set places {}
    foreach line [split [read $handle] \n] {
        if {[lindex $line 0] eq "place"} {
            lappend places [lrange $line 1 end]
        }
    }
    close $handle
    lsort -integer -index 2 [lsort -integer -index 3 $places]
}

proc size_of {folder} {
    set handle [open [file join $folder stress.place] r]
    set text [read $handle]
    close $handle
    regexp -line {^size (\d+) (\d+)$} $text -> rows sites
    list $rows $sites
}

# Instances of the netlist as {instance {master {pin net ...}}}.
proc netlist_of {folder} {
    set handle [open [file join $folder stress.v] r]
    set text [read $handle]
    close $handle
    set instances {}
    foreach {- master instance terms} [regexp -all -inline -line {^  (\S+) (\S+) \((.*)\);$} $text] {
        set pins {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\((\w+)\)} $terms] {
            lappend pins $pin $net
        }
        dict set instances $instance [list $master $pins]
    }
    return $instances
}

# Pairs {left right} of instances that abut in a row.
proc abutting {places} {
    set pairs {}
    foreach left [lrange $places 0 end-1] right [lrange $places 1 end] {
        lassign $left - master row site
        if {[lindex $right 2] == $row && [lindex $right 3] == $site + [width_of $master]} {
            lappend pairs [list $left $right]
        }
    }
    return $pairs
}

# The block of every logic cell needs every cell's LEF. Where one is missing, the test below fails
# with the generator's message and the tests that read the block are skipped.
set block [makeDirectory block]
set stress_problem ""
if {[catch {::asqual::block::stress $block {}} stress_problem]} {
    set places {}
} else {
    set places [placement_of $block]
}
testConstraint stress [expr {$stress_problem eq ""}]

# The generator

test block-written "the block of every logic cell is written" -body {
    set stress_problem
} -result {}

proc logic_cells {} {
    set found {}
    foreach row [::asqual::table::read [file join $::root cells.tcl]] {
        if {[dict get $row kind] in {equal wcs s2e e2s static}} {
            lappend found [dict get $row name]
        }
    }
    return $found
}

test block-pairs "every ordered pair of logic cells, EQUAL, interface and static, abuts at least once" -constraints stress -body {
    set logic [logic_cells]
    set found {}
    foreach pair [abutting $places] {
        lassign $pair left right
        if {[lindex $left 1] in $logic && [lindex $right 1] in $logic} {
            lappend found [list [lindex $left 1] [lindex $right 1]]
        }
    }
    set missing {}
    foreach first $logic {
        foreach second $logic {
            if {[list $first $second] ni $found} {
                lappend missing [list $first $second]
            }
        }
    }
    set missing
} -result {}

test block-several "every drawn cell stands in the block at least three times" -constraints stress -body {
    set few {}
    foreach name [names_of] {
        set count [llength [lsearch -all -index 1 $places $name]]
        if {$count < 3} {
            lappend few $name $count
        }
    }
    set few
} -result {}

test block-orientations "every drawn cell stands in all four orientations" -constraints stress -body {
    set missing {}
    foreach name [names_of] {
        foreach orientation {N FN FS S} {
            set found 0
            foreach place $places {
                if {[lindex $place 1] eq $name && [lindex $place 4] eq $orientation} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                lappend missing "$name $orientation"
            }
        }
    }
    set missing
} -result {}

test block-rows "rows alternate N and FS and are filled without gap or overlap" -constraints stress -body {
    lassign [size_of $block] rows sites
    set problems {}
    for {set row 0} {$row < $rows} {incr row} {
        set next 0
        foreach place [lsearch -all -inline -index 2 -integer $places $row] {
            lassign $place instance master - site orientation
            if {$site != $next} {
                lappend problems "$instance at $site, expected $next"
            }
            if {$orientation ni [lindex {{N FN} {FS S}} [expr {$row % 2}]]} {
                lappend problems "$instance $orientation in row $row"
            }
            set next [expr {$site + [width_of $master]}]
        }
        if {$next != $sites} {
            lappend problems "row $row ends at $next of $sites"
        }
    }
    set problems
} -result {}

test block-taps "each row starts and ends with a tap, and taps stand at most a tap pitch apart" -constraints stress -body {
    set pitch [::asqual::template::get tap_pitch_sites]
    lassign [size_of $block] rows sites
    set problems {}
    for {set row 0} {$row < $rows} {incr row} {
        set taps [lsearch -all -inline -index 1 [lsearch -all -inline -index 2 -integer $places $row] asqual__tap_1]
        set at [lmap tap $taps {lindex $tap 3}]
        if {[lindex $at 0] != 0 || [lindex $at end] != $sites - [width_of asqual__tap_1]} {
            lappend problems "row $row has taps at $at"
        }
        foreach left [lrange $at 0 end-1] right [lrange $at 1 end] {
            if {$right - $left > $pitch} {
                lappend problems "row $row has taps $left and $right, [expr {$right - $left}] sites apart"
            }
        }
    }
    set problems
} -result {}

test block-own-nets "no net joins two pins of one instance" -constraints stress -body {
    set shared {}
    dict for {instance cell} [netlist_of $block] {
        set nets [dict values [lindex $cell 1]]
        if {[llength $nets] != [llength [lsort -unique $nets]]} {
            lappend shared $instance
        }
    }
    set shared
} -result {}

test block-every-pin "every signal pin of every logic instance is connected" -constraints stress -body {
    set rows [::asqual::table::read [file join $::root cells.tcl]]
    set problems {}
    dict for {instance cell} [netlist_of $block] {
        lassign $cell master pins
        set row [::asqual::table::find $rows $master]
        if {[dict get $row kind] ni {equal wcs s2e e2s static}} {
            if {[llength $pins]} {
                lappend problems "$instance has signal pins"
            }
            continue
        }
        set wanted {}
        foreach {port direction use} [::asqual::cells::ports $row] {
            if {$use in {signal clock}} {
                lappend wanted $port
            }
        }
        if {[lsort [dict keys $pins]] ne [lsort $wanted]} {
            lappend problems "$instance connects [lsort [dict keys $pins]]"
        }
    }
    set problems
} -result {}

test block-drivers "every net has one driver, an output or a block input" -constraints stress -body {
    set handle [open [file join $block stress.v] r]
    set inputs [regexp -all -inline -line {^  input (\S+);$} [read $handle]]
    close $handle
    set inputs [lmap {- name} $inputs {set name}]
    set drivers {}
    set loads {}
    dict for {instance cell} [netlist_of $block] {
        foreach {pin net} [lindex $cell 1] {
            if {$pin in {Y Y_N X X_N HI LO}} {
                dict lappend drivers $net $instance
            } else {
                dict lappend loads $net $instance
            }
        }
    }
    set problems {}
    dict for {net members} $loads {
        set count [expr {[dict exists $drivers $net] ? [llength [dict get $drivers $net]] : 0}]
        if {$count + ($net in $inputs) != 1} {
            lappend problems $net
        }
    }
    set problems
} -result {}

test block-clocks "PC pins go to PC1 to PC4 in turn, each shared by many instances" -constraints stress -body {
    set users {}
    dict for {instance cell} [netlist_of $block] {
        set pins [lindex $cell 1]
        if {[dict exists $pins PC]} {
            dict lappend users [dict get $pins PC] $instance
        }
    }
    list [lsort [dict keys $users]] [expr {min([llength [dict get $users PC1]], [llength [dict get $users PC4]]) > 10}]
} -result {{PC1 PC2 PC3 PC4} 1}

test block-distances "some nets join abutting instances and some join instances of different rows" -constraints stress -body {
    set row_of {}
    foreach place $places {
        dict set row_of [lindex $place 0] [lindex $place 2]
    }
    set members {}
    dict for {instance cell} [netlist_of $block] {
        foreach {pin net} [lindex $cell 1] {
            if {$pin ne "PC"} {
                dict lappend members $net $instance
            }
        }
    }
    set near 0
    set far 0
    set neighbours [lmap pair [abutting $places] {list [lindex $pair 0 0] [lindex $pair 1 0]}]
    dict for {net instances} $members {
        foreach first $instances {
            foreach second $instances {
                if {[list $first $second] in $neighbours} {
                    incr near
                }
                if {[dict get $row_of $first] != [dict get $row_of $second]} {
                    incr far
                }
            }
        }
    }
    list [expr {$near > 10}] [expr {$far > 10}]
} -result {1 1}

test block-repeat "a second run writes the same bytes" -constraints stress -body {
    set outputs {}
    foreach run {first second} {
        set folder [file join [temporaryDirectory] repeat $run]
        exec tclsh [file join $::root block stress.tcl] $folder
        foreach name {stress.v stress.place} {
            set handle [open [file join $folder $name] rb]
            dict lappend outputs $name [read $handle]
            close $handle
        }
    }
    lmap name {stress.v stress.place} {expr {[lindex [dict get $outputs $name] 0] eq [lindex [dict get $outputs $name] 1]}}
} -cleanup {
    file delete -force [file join [temporaryDirectory] repeat]
} -result {1 1}

test block-seed "another seed draws other far drivers on the same placement" -constraints stress -setup {
    set other [makeDirectory other_seed]
} -body {
    ::asqual::block::stress $other {seed 2}
    list [expr {[placement_of $other] eq $places}] [expr {[netlist_of $other] eq [netlist_of $block]}]
} -cleanup {
    removeDirectory other_seed
} -result {1 0}

test block-pair-drivers "both rails of an input pair come from one driver or both from ports" -constraints stress -body {
    set problems {}
    dict for {instance cell} [netlist_of $block] {
        lassign $cell master pins
        dict for {pin net} $pins {
            if {[string match *_N $pin] || ![dict exists $pins ${pin}_N]} {
                continue
            }
            set complement [dict get $pins ${pin}_N]
            set driver [regsub {_[A-Z_]+$} $net ""]
            set other [regsub {_[A-Z_]+$} $complement ""]
            if {$driver ne $other || ($driver eq $instance) != ($other eq $instance)} {
                lappend problems "$instance $pin from $net and $complement"
            }
        }
    }
    set problems
} -result {}

test block-runs-wide "two cells too wide for the room with fills stand beside each other without them, and one site more does not fit" -body {
    set widths {a 28 b 28 c 29}
    list [::asqual::block::runs {a b a} $widths 54 57] \
        [catch {::asqual::block::runs {c c} $widths 54 57} problem] $problem
} -result {{{a b} {b a}} 1 {c does not fit beside another cell between two taps}}

test block-fills-short "a room too short for every fill cell takes the widest that fit" -body {
    list [::asqual::block::fills {f1 f2} {f1 1 f2 2} 4] [::asqual::block::fills {f1 f2} {f1 1 f2 2} 1] \
        [::asqual::block::fills {f1 f2} {f1 1 f2 2} 0]
} -result {{f1 f2 f1} f1 {}}

test block-not-equal "a cell that is no logic cell is refused" -body {
    ::asqual::block::stress [file join [temporaryDirectory] refused] {cells asqual__tap_1}
} -returnCodes error -result "asqual__tap_1 is no logic cell of the table"

test block-bad-copies "a count of copies that is no whole number from 1 is refused" -body {
    ::asqual::block::stress [file join [temporaryDirectory] refused] {copies 0}
} -returnCodes error -result "-copies takes a whole number, not '0'"

test block-unknown-option "an unknown option is refused" -body {
    ::asqual::block::stress [file join [temporaryDirectory] refused] {rows 3}
} -returnCodes error -match glob -result "unknown option -rows *"

# The report reader

proc case {name} {
    file join $::cases $name
}

# Two buffers of a routed block, as write_def gives them
set placed_design [makeFile {VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN stress ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 50880 20640 ) ;
COMPONENTS 2 ;
    - gate_0 asqual__buf_1 + FIXED ( 5280 6660 ) N ;
    - gate_1 asqual__buf_1 + FIXED ( 9120 6660 ) FN ;
END COMPONENTS
PINS 1 ;
    - gate_0_A + NET gate_0_A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -150 -150 ) ( 150 150 )
        + PLACED ( 480 9250 ) N ;
END PINS
NETS 4 ;
    - gate_0_A ( PIN gate_0_A ) ( gate_0 A ) + USE SIGNAL
      + ROUTED met3 ( 480 9250 0 ) ( 6960 * )
      NEW met2 ( 6960 9250 ) M2M3_PR ;
    - gate_0_Y ( gate_1 A ) ( gate_0 Y ) + USE SIGNAL
      + ROUTED met1 ( 11120 9255 ) ( 11440 * ) ;
    - gate_0_Y_N ( gate_1 A_N ) ( gate_0 Y_N ) + USE SIGNAL ;
    - gate_1_Y ( gate_1 Y ) + USE SIGNAL ;
END NETS
END DESIGN} placed_design.def]

test block-report-good "a report is counted, listed and tallied, with the pins it names" -setup {
    set out [makeFile {} report.txt]
} -body {
    ::asqual::block::violations [case drc_good.rpt] [case route_good.out] $out $placed_design
    set handle [open $out r]
    set text [read $handle]
    close $handle
    set text
} -cleanup {
    removeFile report.txt
} -result {# Generated by block/violations.tcl from drc_good.rpt; do not edit.
3 violations
Short on met1 at (6.8150, 8.5650) - (7.1050, 8.6250): net:gate_0_A inst:gate_0; gate_0/A (asqual__buf_1 N)
Metal Spacing on met1 at (11.1200, 9.1950) - (11.4400, 9.3200): net:gate_0_Y net:gate_1_Y
Metal Spacing on met1 at (9.4300, 8.3950) - (9.4850, 8.6250): net:gate_0_Y_N inst:gate_1; gate_1/A_N (asqual__buf_1 FN)

By type and layer
     2 Metal Spacing on met1
     1 Short on met1

By cell pin
     1 asqual__buf_1 A
     1 asqual__buf_1 A_N
     1 no pin near
}

test block-report-near "a violation between two nets lies at the pins of theirs within reach" -body {
    set violations [::asqual::block::read_report [case drc_good.rpt]]
    set design [::asqual::block::read_def $placed_design]
    set macros [::asqual::block::read_lef_pins [case drc_cells]]
    lmap violation $violations {::asqual::block::pins_of $violation $design $macros}
} -result {{{gate_0 A asqual__buf_1 N}} {{gate_1 A asqual__buf_1 FN} {gate_1 Y asqual__buf_1 FN}} {{gate_1 A_N asqual__buf_1 FN}}}

test block-report-no-access "pins without an access point are listed, and the run fails" -setup {
    set out [makeFile {} report.txt]
} -body {
    set stopped [catch {::asqual::block::violations [case drc_missing.rpt] [case route_no_access.out] $out} problem]
    set handle [open $out r]
    set text [read $handle]
    close $handle
    list $stopped $problem $text
} -cleanup {
    removeFile report.txt
} -result {1 {the router found no access point for gate_2/B (asqual__and2_1), gate_3/B (asqual__and2_1)} {# Generated by block/violations.tcl from route_no_access.out; do not edit.
2 pins without an access point; the router stopped before routing
No access point at gate_2/B (asqual__and2_1)
No access point at gate_3/B (asqual__and2_1)
}}

test block-report-empty "an empty report agrees with a log that counts no violation" -setup {
    set report [makeFile {} empty.rpt]
    set handle [open [case route_good.out] r]
    set log [makeFile [string map {"= 3." "= 0."} [read $handle]] empty.out]
    close $handle
    set out [makeFile {} report.txt]
} -body {
    ::asqual::block::violations $report $log $out
} -cleanup {
    removeFile empty.rpt
    removeFile empty.out
    removeFile report.txt
} -result 0

test block-report-garbled "a garbled line fails with its place" -body {
    ::asqual::block::read_report [case drc_garbled.rpt]
} -returnCodes error -result "drc_garbled.rpt:9: unreadable line: \tbbox = (9.4300, 8.3950) - (9.4850 on Layer met1"

test block-report-truncated "a violation without its bbox fails" -body {
    ::asqual::block::read_report [case drc_truncated.rpt]
} -returnCodes error -result "drc_truncated.rpt: violation at line 4 has no bbox"

test block-report-missing "a missing report fails" -body {
    ::asqual::block::read_report [case drc_missing.rpt]
} -returnCodes error -result "no DRC report at [case drc_missing.rpt]"

test block-report-mismatch "a count other than the log's fails" -body {
    ::asqual::block::violations [case drc_good.rpt] [case route_mismatch.out] [file join [temporaryDirectory] report.txt]
} -returnCodes error -result "the report holds 3 violations, but the router's log says 4"

test block-report-no-count "a log without the router's count fails" -body {
    ::asqual::block::logged_count [case route_no_count.out]
} -returnCodes error -result "route_no_count.out prints no number of violations"

test block-report-unfinished "a log of a router that did not finish fails" -body {
    ::asqual::block::logged_count [case route_unfinished.out]
} -returnCodes error -result "route_unfinished.out does not say that detailed routing completed"

test block-report-unknown-net "a net that the DEF does not have fails" -body {
    ::asqual::block::violations [case drc_unknown_net.rpt] [case route_good.out] [file join [temporaryDirectory] report.txt] $placed_design
} -returnCodes error -result "the report names net gate_9_Y, which the DEF does not have"

# Runs through the flow, on a block of buf_1 and and2_1 in one row

set small {-cells {asqual__buf_1 asqual__and2_1} -copies 1 -segments 2 -iterations 3}

proc pins_in {folder} {
    set handle [open [file join $folder violations.txt] r]
    set text [read $handle]
    close $handle
    regexp -all -inline {[a-z_0-9]+/[A-Z_0-9]+ \(asqual__\w+ \w+\)} $text
}

# A pin wholly under its own obstruction gives the router no access point, so it stops before
# routing; the run must name the pin and fail.
test block-run-fault "a pin moved under its own obstruction is named, and the run fails" -setup {
    set copy [makeDirectory fault_lef]
    file copy [file join $::root lef] $copy
    exec patch -s -p1 -d $copy < [file join $::root tests faults and2_pin_under_obs.patch]
    set folder [file join [temporaryDirectory] fault_run]
} -body {
    set stopped [catch {exec tclsh [file join $::root block stress_run.tcl] $folder -lef [file join $copy lef] {*}$small} problem]
    set handle [open [file join $folder violations.txt] r]
    set text [read $handle]
    close $handle
    list $stopped [string match "*no access point for *gate_*/B (asqual__and2_1)*" $problem] \
        [regexp -line {^No access point at gate_\d+/B \(asqual__and2_1\)$} $text]
} -cleanup {
    removeDirectory fault_lef
    file delete -force $folder
} -result {1 1 1}

test block-run-clean "the block on the committed LEF routes the same twice, with no violation at and2's B" -setup {
    set folders [lmap run {first second} {file join [temporaryDirectory] clean_run_$run}]
} -body {
    set outputs {}
    foreach folder $folders {
        exec tclsh [file join $::root block stress_run.tcl] $folder {*}$small
        foreach name {stress.def route.drc} {
            set handle [open [file join $folder $name] rb]
            dict lappend outputs $name [read $handle]
            close $handle
        }
    }
    list [lsearch -all -glob [pins_in [lindex $folders 0]] {*/B (asqual__and2_1 *}] \
        {*}[lmap name {stress.def route.drc} {expr {[lindex [dict get $outputs $name] 0] eq [lindex [dict get $outputs $name] 1]}}]
} -cleanup {
    foreach folder $folders {
        file delete -force $folder
    }
} -result {{} 1 1}

test block-run-automatic "without a placement the flow places taps, cells and fillers itself" -setup {
    set folder [file join [temporaryDirectory] automatic_run]
    ::asqual::block::stress $folder {cells {asqual__buf_1 asqual__and2_1} copies 1 segments 2}
    ::asqual::block::write_settings [file join $folder flow.settings] [dict create design stress \
        verilog [file join $folder stress.v] folder $folder droute_end_iter 3]
    set saved [expr {[info exists ::env(FLOW_SETTINGS)] ? $::env(FLOW_SETTINGS) : ""}]
    set ::env(FLOW_SETTINGS) [file join $folder flow.settings]
} -body {
    exec openroad -exit -no_init [file join $::root block flow.tcl] >& [file join $folder flow.log]
    ::asqual::block::violations [file join $folder route.drc] [file join $folder flow.log] \
        [file join $folder violations.txt] [file join $folder stress.def]
    set handle [open [file join $folder stress.def] r]
    set def [read $handle]
    close $handle
    list [regexp {\n    - TAP_\S+ asqual__tap_1 } $def] [regexp {\n    - FILLER_\S+ asqual__fill_[12] } $def] \
        [regexp {\n    - gate_0 asqual__buf_1 \+ PLACED } $def]
} -cleanup {
    set ::env(FLOW_SETTINGS) $saved
    file delete -force $folder
} -result {1 1 1}

test block-run-failed "a flow that cannot run makes the driver fail" -setup {
    set folder [file join [temporaryDirectory] failed_run]
    set saved $::env(FLOW_HOME)
    set ::env(FLOW_HOME) [file join [temporaryDirectory] noflow]
} -body {
    exec tclsh [file join $::root block stress_run.tcl] $folder {*}$small
} -cleanup {
    set ::env(FLOW_HOME) $saved
    file delete -force $folder
} -returnCodes error -match glob -result "stress: the flow failed *ORD-0001*"

removeDirectory block
removeFile placed_design.def
# The counter's figures from the flow's log
source [file join $root block route.tcl]

test block-wire-lengths "the wire length of every layer is read" -body {
    ::asqual::route::wire_lengths "Total wire length = 18 um.\nTotal wire length on LAYER li1 = 0 um.\nTotal wire length on LAYER met2 = 12 um.\nTotal wire length on LAYER met1 = 6 um.\n"
} -result {li1 0 met2 12 met1 6}

test block-wire-lengths-missing "a log without wire lengths fails" -body {
    ::asqual::route::wire_lengths "Total wire length = 18 um.\n"
} -returnCodes error -result "the router's log gives no wire length"

test block-wire-lengths-garbled "a wire length that can't be read fails" -body {
    ::asqual::route::wire_lengths "Total wire length on LAYER met1 = 6 um.\nTotal wire length on LAYER met2 = twelve um.\n"
} -returnCodes error -match glob -result "*can't be read: Total wire length on LAYER met2 = twelve um."

test block-die "the die is read from the floorplan's line" -body {
    ::asqual::route::die_size "\[INFO IFP-0100\] Die BBox:  (  0.000  0.000 ) ( 36.860 40.580 ) um\n"
} -result {36.86 40.58}

test block-die-missing "a log without the die fails" -body {
    ::asqual::route::die_size "\[INFO IFP-0100\] Die BBox:  (  0.000  0.000 ) ( 36.860 ) um\n"
} -returnCodes error -result "the flow's log gives no die area"

# A clean log of the GDS step has Magic's notes on the LEF keywords it skips.
set magic_clean "Processing system .magicrc file\nReading LEF data from file sky130_fd_sc_hs.tlef.\nLEF read, Line 12: NOTE: LEF keyword PROPERTYDEFINITIONS skipped.\nReading DEF data from file counter.def.\n   Processed 162 subcell instances total.\nDEF read: Processed 1342 lines.\nGenerating output for cell counter\n"

test block-magic-clean "a log with Magic's notes only passes" -body {
    ::asqual::route::magic_problem $magic_clean
} -result {}

foreach {name line} {
    parenthesis "DEF read, Line 88: (Error) Cell asqual__xor2_1 has no LEF or layout."
    start "Error while reading cell \"asqual__buf_1\" (byte position 0): Unknown layer."
    colon "gds write: error: cell counter has no bounding box"
    could "Could not find file 'asqual__and2_1.mag' in any of the search paths."
    couldnt "Couldn't open output file counter.gds"
} {
    test block-magic-$name "a log with an error line ($name) names that line" -body {
        ::asqual::route::magic_problem "$magic_clean$line\nGenerating output for cell counter\n"
    } -result $line
}

test block-magic-first "the first of two error lines is named" -body {
    ::asqual::route::magic_problem "Couldn't open output file counter.gds\n(Error) second\n"
} -result "Couldn't open output file counter.gds"

# The counter's stage table
source [file join $root block views.tcl]
source [file join $root block gatesim.tcl]

proc stages_of {path} {
    ::asqual::stages::check [::asqual::stages::read_stages $path] [::asqual::table::read [file join $::root cells.tcl]]
}

proc instances_in {text} {
    lmap {- line} [regexp -all -inline -line {^  (asqual__\S+ \S+ \(.*\));$} $text] {set line}
}

test block-stages-counter "the counter's table reads each state pair through an e2s cell and EN through an input buffer" -body {
    set text [::asqual::stages::verilog [stages_of [file join $::root block stages.tcl]]]
    list [regexp -inline -line {^module .*$} $text] [regexp -inline -line {^  wire en_in;$} $text] \
        [lsearch -all -inline -regexp [instances_in $text] { (i_|o_|g_enable )}]
} -result {{{module counter (PC1, PC2, PC3, PC4, EN, CLR, Q0, Q0_N, Q1, Q1_N);}} {{  wire en_in;}} {{asqual__s2e_1 g_enable (.PC(PC4), .D(en_in), .Y(enable), .Y_N(enable_N))} {asqual__sbuf_1 i_en_in (.A(EN), .X(en_in))} {asqual__e2s_1 o_Q0 (.A(s0), .A_N(s0_N), .X(Q0), .X_N(Q0_N))} {asqual__e2s_1 o_Q1 (.A(s1), .A_N(s1_N), .X(Q1), .X_N(Q1_N))}}}

test block-stages-every-cell "the counter holds every logic cell of the table, the s2e and e2s cells too" -body {
    set text [::asqual::stages::verilog [stages_of [file join $::root block stages.tcl]]]
    set missing {}
    foreach row [::asqual::table::read [file join $::root cells.tcl]] {
        if {[dict get $row kind] in {equal wcs s2e e2s static} && ![regexp "\n  [dict get $row name] " $text]} {
            lappend missing [dict get $row name]
        }
    }
    set missing
} -result {}

test block-stages-sdc "the counter's outputs are the e2s outputs, and the e2s and input buffer keep their arcs" -body {
    set text [::asqual::stages::sdc [stages_of [file join $::root block stages.tcl]]]
    list [regexp -inline -line {^set_output_delay .*$} $text] [regexp -inline -line {^set_input_delay .*$} $text] \
        [regexp -all -line {^set_disable_timing .*get_cells (o_|i_)} $text]
} -result {{{set_output_delay 18.4375 -clock PC4 -clock_fall [get_ports {Q0 Q0_N Q1 Q1_N}]}} {{set_input_delay 18.4375 -clock PC4 -clock_fall [get_ports {EN CLR}]}} 0}

test block-stages-schematic "the e2s cell takes its pair and its two outputs in its subcircuit's port order" -body {
    set rows [::asqual::table::read [file join $::root cells.tcl]]
    set text [::asqual::stages::schematic [stages_of [file join $::root block stages.tcl]] $rows]
    list [regexp -inline -line {^Xo_Q1 .*$} $text] [regexp -inline -line {^Xi_en_in .*$} $text]
} -result {{{Xo_Q1 s1 s1_N VGND VGND VPWR VPWR Q1 Q1_N asqual__e2s_1}} {{Xi_en_in EN VGND VGND VPWR VPWR en_in asqual__sbuf_1}}}

test block-stages-swapped "an e2s cell reads a pair of any phase, swapped too, and an s2e cell reads an input buffer" -body {
    instances_in [::asqual::stages::verilog [stages_of [file join $cases stages_e2s_good.tcl]]]
} -result {{asqual__s2e_1 g_a (.PC(PC4), .D(en_in), .Y(a), .Y_N(a_N))} {asqual__buf_1 g_b (.PC(PC1), .A(a), .A_N(a_N), .Y(b), .Y_N(b_N))} {asqual__sbuf_1 i_en_in (.A(EN), .X(en_in))} {asqual__e2s_1 o_Q (.A(b_N), .A_N(b), .X(Q), .X_N(Q_N))}}

test block-stages-e2s-port "an e2s cell that reads a static port is refused" -body {
    stages_of [file join $cases stages_e2s_port.tcl]
} -returnCodes error -result "gate Q: its input pair A reads the port EN, not the rail pair of an EQUAL gate"

test block-stages-e2s-constant "an e2s cell that reads a constant is refused" -body {
    stages_of [file join $cases stages_e2s_constant.tcl]
} -returnCodes error -result "gate Q: its input pair A reads the constant 1, not the rail pair of an EQUAL gate"

test block-stages-e2s-rail "an e2s cell that reads a single rail is refused" -body {
    stages_of [file join $cases stages_e2s_rail.tcl]
} -returnCodes error -result "gate Q: its input pair A reads the single rail a.Y, not the rail pair of an EQUAL gate"

test block-stages-unread-buffer "a static gate that reads a port and that no gate reads is refused" -body {
    stages_of [file join $cases stages_unread_buffer.tcl]
} -returnCodes error -result "gate en_in reads the port EN, but no gate reads en_in"

# Smaller refusals, each a table of its own
foreach {name title table message} {
    e2s-phase "an e2s cell with a phase is refused"
    "gate a 4 asqual__s2e_1 {D port:EN}\ngate Q 1 asqual__e2s_1 {A a}\n"
    "gate Q: an e2s cell takes phase -, not '1'"
    read-e2s "a gate that reads an e2s cell is refused"
    "gate a 4 asqual__s2e_1 {D port:EN}\ngate Q - asqual__e2s_1 {A a}\ngate b 1 asqual__buf_1 {A Q}\n"
    "gate b: pin A reads the e2s gate Q, whose outputs are ports"
    level-rail "an s2e cell that reads an output buffer, whose level follows a rail, is refused"
    "gate a 4 asqual__s2e_1 {D port:EN}\ngate Q - asqual__sbuf_1 {A a.Y}\ngate b 4 asqual__s2e_1 {D Q}\n"
    "gate b: its static input D reads Q, which buffers no port"
    buffer-pair "an EQUAL gate that reads an input buffer is refused"
    "gate en_in - asqual__sbuf_1 {A port:EN}\ngate a 4 asqual__s2e_1 {D en_in}\ngate b 1 asqual__buf_1 {A en_in}\n"
    "gate b: pin A reads the static gate en_in"
} {
    test block-stages-$name $title -setup {
        makeFile "block pipe\nport EN input static 4\n[subst -nocommands -novariables $table]" stages_$name.tcl
    } -body {
        stages_of [file join [temporaryDirectory] stages_$name.tcl]
    } -cleanup {
        removeFile stages_$name.tcl
    } -returnCodes error -result $message
}

# The runs' reading of the counter

test block-harness "the runs read each output of the counter with the state pair that its e2s cell follows" -body {
    dict get [::asqual::stages::harness [stages_of [file join $::root block stages.tcl]]] outputs
} -result {Q0 {kind static phase 4 nets {Q0 Q0_N} checks {{s0 s0_N}}} Q1 {kind static phase 4 nets {Q1 Q1_N} checks {{s1 s1_N}}}}

test block-gatesim-both-pairs "the gate-level run reads an output only where its e2s pair and state pair are legal and agree" -body {
    set harness [::asqual::stages::harness [stages_of [file join $::root block stages.tcl]]]
    set vectors [::asqual::sequence::read_vectors $::asqual::counter::vectors $harness]
    regexp -all -inline -line {^  wire legal_.*$} [::asqual::gatesim::testbench $harness $vectors case]
} -result {{  wire legal_Q0 = ((Q0 ^ Q0_N) === 1'b1) && ((dut.s0 ^ dut.s0_N) === 1'b1) && (dut.s0 === Q0);} {  wire legal_Q1 = ((Q1 ^ Q1_N) === 1'b1) && ((dut.s1 ^ dut.s1_N) === 1'b1) && (dut.s1 === Q1);}}

test block-gatesim-dual "the gate-level run drives a dual-rail input as its PC on the rail of its value" -body {
    set harness [::asqual::stages::harness [stages_of [file join $::cases bridge_stages.tcl]]]
    set vectors [::asqual::sequence::read_vectors [file join $::cases bridge.vectors] $harness]
    regexp -all -inline -line {^  assign .*$} [::asqual::gatesim::testbench $harness $vectors case]
} -result {{  assign D = PC4 & D_value;} {  assign D_N = PC4 & ~D_value;}}

cleanupTests
