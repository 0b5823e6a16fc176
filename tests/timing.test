package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root asqual datasheet.tcl]

# Run the timing script at tt; returns {status report-text message}.
proc timing {sdc {netlist ""} {design counter}} {
    set folder [makeDirectory timing_run]
    set report [file join $folder report.md]
    file delete $report
    set saved [array get ::env TIMING_*]
    array set ::env [list TIMING_CORNER tt TIMING_LIBERTY [file join $::root lib asqual__tt_027C_1v80.lib] \
        TIMING_NETLIST [expr {$netlist eq "" ? [file join $::root block counter.v] : $netlist}] \
        TIMING_DESIGN $design TIMING_SDC $sdc TIMING_REPORT $report]
    set status [catch {exec sta -no_init -exit [file join $::root block timing.tcl] 2>@1} message]
    foreach name [array names ::env TIMING_*] {
        unset ::env($name)
    }
    array set ::env $saved
    set text ""
    if {[file exists $report]} {
        set handle [open $report r]
        set text [read $handle]
        close $handle
    }
    return [list $status $text $message]
}

test timing-counter "the counter's constraints give no negative slack and no loop left" -body {
    lassign [timing [file join $::root block counter.sdc]] status text
    list $status [regexp {Unconstrained endpoints: none} $text] [regexp {Problems:} $text]
} -cleanup {
    removeDirectory timing_run
} -result {0 1 0}

test timing-no-disable "without the disabled data arcs, the loops and a path two phases long fail" -body {
    lassign [timing [file join $::cases timing_no_disable.sdc]] status text
    list $status [regexp {has no disabled arc} $text] [regexp {a path runs from PC\d to PC\d, which the pipeline never has} $text]
} -cleanup {
    removeDirectory timing_run
} -result {1 1 1}

test timing-late-read "outputs read just before they settle give a negative setup slack, which fails" -body {
    lassign [timing [file join $::cases timing_late.sdc]] status text
    list $status [regexp -line {setup slack -0\.[0-9]+ ns from PC4 to Q0_N$} $text]
} -cleanup {
    removeDirectory timing_run
} -result {1 1}

test timing-input-window "EN set inside the s2e cell's window, before PC4 has fallen through half its swing, fails its hold" -body {
    lassign [timing [file join $::cases timing_input_window.sdc]] status text
    list $status [regexp -line {^- hold slack -[0-9.]+ ns from EN to g_enable/D$} $text]
} -cleanup {
    removeDirectory timing_run
} -result {1 1}

test timing-missing "a missing netlist fails" -body {
    lassign [timing [file join $::root block counter.sdc] [file join $::cases no_such_counter.v]] status text message
    list $status [string match "*no file*no_such_counter.v*" $message]
} -cleanup {
    removeDirectory timing_run
} -result {1 1}

test timing-bridge "the bridge's dual-rail input, its inputs of two phases and its outputs of two phases are timed" -setup {
    set views [makeDirectory timing_bridge]
    exec tclsh [file join $::root block views.tcl] [file join $::cases bridge_stages.tcl] \
        [file join $views bridge.v] [file join $views bridge.sdc]
} -body {
    lassign [timing [file join $views bridge.sdc] [file join $views bridge.v] bridge] status text
    list $status [regexp -all -line {^\| (D, D_N to PC1|F to PC2|E to PC4|E to PC1|PC1 to PC1 \(outputs Q, Q_N\)|PC2 to PC2 \(outputs y, y_N\)) \| [0-9.]+ } $text] \
        [regexp -line {^\| PC2 to PC3 \| none } $text]
} -cleanup {
    removeDirectory timing_run
    removeDirectory timing_bridge
} -result {0 6 1}

test timing-unread-constraint "a port delay the script can't read fails" -setup {
    set handle [open [file join $::root block counter.sdc] r]
    set text [read $handle]
    close $handle
    makeFile [string map {"-clock PC4 -clock_fall \[get_ports {EN CLR}\]" "-clock_fall -clock PC4 \[get_ports {EN CLR}\]"} $text] timing_unread.sdc
} -body {
    lassign [timing [file join [temporaryDirectory] timing_unread.sdc]] status text message
    list $status [string match "*unread line of *timing_unread.sdc: set_input_delay 18.4375 -clock_fall -clock PC4*" $message]
} -cleanup {
    removeFile timing_unread.sdc
    removeDirectory timing_run
} -result {1 1}

# OpenSTA's setup and hold checks of a lone s2e cell's D, one for each edge of D, on a corner's
# file: {DELAY EDGE CHECK ...}, CHECK none where OpenSTA finds no path.
proc checks_of_d {corner} {
    set script [makeFile [join [list \
        "read_liberty [::asqual::datasheet::liberty_path [file join $::root lib] $corner]" \
        "read_verilog [file join $::cases s2e_alone.v]" \
        "link_design s2e_alone" \
        "create_clock -name PC1 -period 73.75 -waveform {18.4375 55.3125} \[get_ports PC1\]" \
        "set_input_delay 0 -clock PC1 \[get_ports D\]" \
        "set_input_transition 0.1 \[get_ports D\]" \
        "foreach delay {max min} { foreach edge {rise fall} { puts \"== \$delay \$edge\"; report_checks -path_delay \$delay -\${edge}_to \[get_pins g_in/D\] } }"] \n] checks_of_d.tcl]
    set text [exec sta -no_init -exit $script 2>@1]
    removeFile checks_of_d.tcl
    set found {}
    foreach part [lrange [split [string map [list "== " \x01] $text] \x01] 1 end] {
        lassign $part delay edge
        lappend found $delay $edge [expr {[regexp {library (setup|hold) time} $part -> check] ? $check : "none"}]
    }
    return $found
}

test timing-d-edges "OpenSTA checks the setup and the hold of the s2e cell's D for either edge" -body {
    list [checks_of_d tt] [checks_of_d ff_cold]
} -result [lrepeat 2 {max rise setup max fall setup min rise hold min fall hold}]

cleanupTests
