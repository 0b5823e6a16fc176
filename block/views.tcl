# tclsh block/views.tcl STAGES VERILOG [SDC [SPICE]]: a block's structural Verilog, constraints and
# SPICE schematic from its stage table.
# tclsh block/views.tcl name STAGES: the block's module name.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root asqual]
package require asqual

namespace eval ::asqual::stages {
    variable clocks {PC1 PC2 PC3 PC4}
    variable supplies {VPWR VPWR VPB VPWR VGND VGND VNB VGND}
    variable reserved {PC1 PC2 PC3 PC4 VPWR VGND VPB VNB tie_hi tie_lo}
}

# The statements of a table or vector file, {NUMBER LINE ...}: each line trimmed, without the
# blank lines and the comments.
proc ::asqual::stages::statements {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend found $number $line
        }
    }
    return $found
}

# A stage table: {module NAME source PATH vectors PATH ports {NAME {direction kind phase line}
# ...} gates {NAME {phase cell inputs line} ...}}. Errors name the file and line.
proc ::asqual::stages::read_stages {path} {
    set module ""
    set vectors ""
    set ports {}
    set gates {}
    foreach {number line} [statements $path] {
        set where "[file tail $path]:$number"
        if {[catch {llength $line} count]} {
            error "$where: a line that is no list: $line"
        }
        switch -- [lindex $line 0] {
            block {
                if {$count != 2 || ![regexp {^[A-Za-z][A-Za-z0-9_]*$} [lindex $line 1]]} {
                    error "$where: expected 'block NAME', found: $line"
                }
                if {$module ne ""} {
                    error "$where: a second block line"
                }
                set module [lindex $line 1]
            }
            vectors {
                if {$count != 2} {
                    error "$where: expected 'vectors FILE', found: $line"
                }
                if {$vectors ne ""} {
                    error "$where: a second vectors line"
                }
                set vectors [file join [file dirname [file normalize $path]] [lindex $line 1]]
            }
            port {
                if {$count != 5} {
                    error "$where: expected 'port NAME input|output static|pair PHASE', found: $line"
                }
                lassign [lrange $line 1 end] name direction kind phase
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
                    error "$where: port '$name' has a bad name"
                }
                if {$direction ni {input output} || $kind ni {static pair} || $phase ni {1 2 3 4}} {
                    error "$where: port $name takes input or output, static or pair, and a phase from 1 to 4, not '$direction $kind $phase'"
                }
                if {[dict exists $ports $name]} {
                    error "$where: port $name is named twice"
                }
                dict set ports $name [dict create direction $direction kind $kind phase $phase line $number]
            }
            gate {
                if {$count != 5} {
                    error "$where: expected 'gate NAME PHASE CELL {PIN SOURCE ...}', found: $line"
                }
                lassign [lrange $line 1 end] name phase cell inputs
                if {[llength $inputs] % 2} {
                    error "$where: gate $name has an odd list of pins and sources"
                }
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
                    error "$where: gate '$name' has a bad name"
                }
                if {[dict exists $gates $name]} {
                    error "$where: gate $name is named twice"
                }
                dict set gates $name [dict create phase $phase cell $cell inputs $inputs line $number]
            }
            default {
                error "$where: expected 'gate NAME PHASE CELL {PIN SOURCE ...}', 'port ...', 'block NAME' or 'vectors FILE', found: $line"
            }
        }
    }
    if {$module eq ""} {
        error "[file tail $path]: no block line"
    }
    if {![dict size $gates]} {
        error "[file tail $path]: no gates"
    }
    return [dict create module $module source [shown_path $path] vectors $vectors ports $ports gates $gates]
}

# The table's path as the views name it: from the project's root where it lies inside.
proc ::asqual::stages::shown_path {path} {
    set path [file normalize $path]
    if {[string first $::root/ $path] == 0} {
        return [string range $path [string length $::root/] end]
    }
    return $path
}

# The phase before a phase: phase 1 reads phase 4 of the period before.
proc ::asqual::stages::previous {phase} {
    return [expr {$phase == 1 ? 4 : $phase - 1}]
}

# Input pins that a gate's table entry names: an EQUAL or e2s cell's true rails, a static cell's
# inputs.
proc ::asqual::stages::named_pins {row} {
    set pins {}
    foreach {port direction use} [::asqual::cells::ports $row] {
        if {$direction eq "input" && $use eq "signal" && !([dict get $row kind] ne "static" && [string match *_N $port])} {
            lappend pins $port
        }
    }
    return $pins
}

# Check the table against the cell table; returns the table with each gate's kind and row.
proc ::asqual::stages::check {table rows} {
    variable reserved
    set gates [dict get $table gates]
    dict for {name stage} $gates {
        set cell [dict get $stage cell]
        if {[catch {::asqual::table::find $rows $cell} row]} {
            error "gate $name: $row"
        }
        set kind [dict get $row kind]
        if {$kind ni {equal wcs s2e e2s static}} {
            error "gate $name: $cell is no logic cell"
        }
        dict set gates $name kind $kind
        dict set gates $name row $row
        set phase [dict get $stage phase]
        if {$kind in {static e2s}} {
            if {$phase ne "-"} {
                error "gate $name: [dict get {static {a static} e2s {an e2s}} $kind] cell takes phase -, not '$phase'"
            }
        } elseif {$phase ni {1 2 3 4}} {
            error "gate $name: a gate of $cell takes a phase from 1 to 4, not '$phase'"
        }
        set wanted [lsort [named_pins $row]]
        set given [lsort [dict keys [dict get $stage inputs]]]
        if {$given ne $wanted} {
            error "gate $name: $cell needs sources for [join $wanted {, }], not [join $given {, }]"
        }
    }
    dict set table gates $gates
    foreach name [concat [dict keys $gates] [dict keys [dict get $table ports]]] {
        if {$name in $reserved} {
            error "$name is a net of the block's own and can't name a gate or a port"
        }
    }
    dict for {port info} [dict get $table ports] {
        if {[dict get $info direction] eq "input" && [dict exists $gates $port]} {
            error "input port $port has the name of gate $port"
        }
    }
    dict for {name stage} $gates {
        dict for {pin source} [dict get $stage inputs] {
            source_of $table $name $pin $source
        }
    }
    dict for {name stage} $gates {
        if {[input_buffer $gates $name] && ![llength [readers $gates $name]]} {
            error "gate $name reads the port [port_read $stage], but no gate reads $name"
        }
    }
    check_ports $table
    nets_apart $table
    return $table
}

# Whether a gate is an input buffer: a static cell that reads a port.
proc ::asqual::stages::input_buffer {gates name} {
    return [expr {[dict get $gates $name kind] eq "static" && [port_read [dict get $gates $name]] ne ""}]
}

# The port that a gate reads, or nothing.
proc ::asqual::stages::port_read {stage} {
    foreach source [dict values [dict get $stage inputs]] {
        if {[regexp {^port:!?([A-Za-z][A-Za-z0-9_]*)$} $source -> port]} {
            return $port
        }
    }
    return ""
}

# Gates that read a gate, on a pair or on a rail.
proc ::asqual::stages::readers {gates gate} {
    set found {}
    dict for {name stage} $gates {
        foreach source [dict values [dict get $stage inputs]] {
            if {[regsub {^!} [regsub {\.(Y|Y_N)$} $source ""] ""] eq $gate} {
                lappend found $name
                break
            }
        }
    }
    return $found
}

# Gates that read a port.
proc ::asqual::stages::port_readers {gates port} {
    set found {}
    dict for {name stage} $gates {
        if {[port_read $stage] eq $port} {
            lappend found $name
        }
    }
    return $found
}

# The phase at which an output gate's port is read: that of the pair or rail it follows.
proc ::asqual::stages::output_phase {table name} {
    set stage [dict get $table gates $name]
    set found [source_of $table $name [lindex [dict get $stage inputs] 0] [lindex [dict get $stage inputs] 1]]
    switch -- [lindex $found 0] {
        dual {
            return [dict get $table ports [lindex $found 1] phase]
        }
        default {
            return [dict get $table gates [lindex $found 1] phase]
        }
    }
}

# Every input port is read, every output port is driven by the gate of its name at its phase,
# and every output gate drives a port of the table.
proc ::asqual::stages::check_ports {table} {
    set gates [dict get $table gates]
    dict for {port info} [dict get $table ports] {
        dict with info {}
        if {$direction eq "input"} {
            if {![llength [port_readers $gates $port]]} {
                error "input port $port is read by no gate"
            }
            continue
        }
        if {![dict exists $gates $port]} {
            error "output port $port has no gate of its name to drive it"
        }
        set gate_kind [dict get $gates $port kind]
        if {$kind eq "pair"} {
            if {$gate_kind ni {equal wcs s2e}} {
                error "output port $port is a pair, but gate $port is no EQUAL gate"
            }
            set driven [dict get $gates $port phase]
        } else {
            if {$gate_kind ni {e2s static} || [input_buffer $gates $port]} {
                error "output port $port is static, but gate $port is no e2s cell or output buffer; read it through an e2s cell or declare the port a pair"
            }
            set driven [output_phase $table $port]
        }
        if {$driven != $phase} {
            error "output port $port is declared at phase $phase, but gate $port gives it at phase $driven"
        }
    }
    dict for {name stage} $gates {
        if {[dict get $stage kind] in {e2s static} && ![input_buffer $gates $name]} {
            if {![dict exists $table ports $name] || [dict get $table ports $name direction] ne "output"} {
                error "gate $name drives the port $name, which the table does not declare as an output"
            }
        }
    }
}

# SPICE, Magic and netgen take node names without case, so no two nets may differ only in it.
proc ::asqual::stages::nets_apart {table} {
    variable clocks
    set nets [concat $clocks tie_hi tie_lo]
    dict for {name stage} [dict get $table gates] {
        lappend nets $name ${name}_N
    }
    dict for {port info} [dict get $table ports] {
        lappend nets $port ${port}_N
    }
    set seen {}
    foreach net [lsort -unique $nets] {
        set key [string tolower $net]
        if {[dict exists $seen $key]} {
            error "nets [dict get $seen $key] and $net differ only in case"
        }
        dict set seen $key $net
    }
}

# What a source is: {pair GATE SWAPPED}, {rail GATE OUTPUT}, {constant 0|1}, {port NAME INVERTED}
# of a static port, {dual NAME SWAPPED} of a dual-rail port, or {level GATE}, an input buffer's
# output, checked against the gate that reads it.
proc ::asqual::stages::source_of {table name pin source} {
    set gates [dict get $table gates]
    set ports [dict get $table ports]
    set reader [dict get $gates $name kind]
    if {$source in {0 1}} {
        set found [list constant $source]
    } elseif {[regexp {^port:(!?)([A-Za-z][A-Za-z0-9_]*)$} $source -> bang port]} {
        if {![dict exists $ports $port] || [dict get $ports $port direction] ne "input"} {
            error "gate $name: pin $pin reads the port $port, which the table does not declare as an input"
        }
        set found [list [expr {[dict get $ports $port kind] eq "pair" ? "dual" : "port"}] $port [expr {$bang eq "!"}]]
    } elseif {[regexp {^([A-Za-z][A-Za-z0-9_]*)\.(Y|Y_N)$} $source -> gate output]} {
        set found [list rail $gate $output]
    } elseif {[regexp {^(!?)([A-Za-z][A-Za-z0-9_]*)$} $source -> bang gate]} {
        set found [list pair $gate [expr {$bang eq "!"}]]
    } else {
        error "gate $name: pin $pin reads '$source', which is no source"
    }
    set kind [lindex $found 0]
    if {$kind in {pair rail}} {
        set gate [lindex $found 1]
        if {![dict exists $gates $gate]} {
            error "gate $name: pin $pin reads $gate, which is no gate"
        }
        switch -- [dict get $gates $gate kind] {
            e2s {
                error "gate $name: pin $pin reads the e2s gate $gate, whose outputs are ports"
            }
            static {
                # An s2e cell reads an input buffer by its name, as a static level.
                if {$reader ne "s2e" || $kind ne "pair" || [lindex $found 2]} {
                    error "gate $name: pin $pin reads the static gate $gate"
                }
                if {![input_buffer $gates $gate]} {
                    error "gate $name: its static input $pin reads $gate, which buffers no port"
                }
                set port [port_read [dict get $gates $gate]]
                static_phase $table $name $port
                return [list level $gate]
            }
        }
    }
    switch -- $reader {
        static {
            if {$kind eq "dual"} {
                error "gate $name: its single input $pin reads the dual-rail port [lindex $found 1]"
            }
            if {$kind ni {rail port}} {
                error "gate $name: its single input $pin is joined to '$source', not to one rail of a gate"
            }
            return $found
        }
        e2s {
            switch -- $kind {
                port {
                    error "gate $name: its input pair $pin reads the port [lindex $found 1], not the rail pair of an EQUAL gate"
                }
                constant {
                    error "gate $name: its input pair $pin reads the constant $source, not the rail pair of an EQUAL gate"
                }
                rail {
                    error "gate $name: its input pair $pin reads the single rail $source, not the rail pair of an EQUAL gate"
                }
            }
            return $found
        }
        s2e {
            if {$kind eq "dual"} {
                error "gate $name: its static input $pin reads the dual-rail port [lindex $found 1]"
            }
            if {$kind ni {port constant}} {
                error "gate $name: its static input $pin reads '$source', which is no static port, input buffer or constant"
            }
            if {$kind eq "port"} {
                static_phase $table $name [lindex $found 1]
            }
            return $found
        }
    }
    set phase [dict get $gates $name phase]
    switch -- $kind {
        rail {
            error "gate $name: the rail pair $pin is joined to the single rail $source"
        }
        pair {
            set other [dict get $gates [lindex $found 1] phase]
            if {$other != [previous $phase]} {
                error "gate $name of phase $phase reads [lindex $found 1] of phase $other, not of phase [previous $phase]"
            }
        }
        dual {
            set other [dict get $ports [lindex $found 1] phase]
            if {$other != [previous $phase]} {
                error "gate $name of phase $phase reads the port [lindex $found 1] of phase $other, not of phase [previous $phase]"
            }
        }
        port {
            static_phase $table $name [lindex $found 1]
        }
    }
    return $found
}

# A static port changes at the minimum of its phase's PC, so only gates of that phase may read it.
proc ::asqual::stages::static_phase {table name port} {
    set phase [dict get $table gates $name phase]
    set other [dict get $table ports $port phase]
    if {$phase != $other} {
        error "gate $name of phase $phase reads the static port $port, which is set for phase $other"
    }
}

# Nets of a gate's outputs.
proc ::asqual::stages::rail_net {gate output} {
    return [expr {$output eq "Y" ? $gate : "${gate}_N"}]
}

# Nets of a pair source, {pair GATE SWAPPED} or {dual PORT SWAPPED}, as {true complement}.
proc ::asqual::stages::pair_nets {found} {
    lassign $found - gate swapped
    set nets [list $gate ${gate}_N]
    return [expr {$swapped ? [lreverse $nets] : $nets}]
}

# Nets of a static port read as it is or inverted, as {true complement}.
proc ::asqual::stages::port_nets {port inverted} {
    set nets [list $port ${port}_N]
    return [expr {$inverted ? [lreverse $nets] : $nets}]
}

# Nets of a port: a pair's two rails, an e2s cell's two outputs, or one net.
proc ::asqual::stages::port_net_list {table port} {
    if {[dict get $table ports $port kind] eq "pair" ||
        ([dict get $table ports $port direction] eq "output" && [dict get $table gates $port kind] eq "e2s")} {
        return [list $port ${port}_N]
    }
    return [list $port]
}

# The block's instances and ports: {instances {{CELL NAME {PIN NET ...}} ...} inputs {...} outputs
# {...} wires {...}}, each instance's pins in the order the table names them.
proc ::asqual::stages::netlist {table} {
    variable clocks
    set gates [dict get $table gates]
    set instances {}
    set constants 0
    set inverters {}

    # Ports in the table's order
    set inputs $clocks
    set outputs {}
    set statics {}
    dict for {port info} [dict get $table ports] {
        if {[dict get $info direction] eq "input"} {
            lappend inputs {*}[port_net_list $table $port]
            if {[dict get $info kind] eq "static"} {
                lappend statics $port
            }
        } else {
            lappend outputs {*}[port_net_list $table $port]
        }
    }

    # EQUAL gates
    dict for {name stage} $gates {
        if {[dict get $stage kind] in {static e2s}} {
            continue
        }
        set terms [list PC PC[dict get $stage phase]]
        dict for {pin source} [dict get $stage inputs] {
            set found [source_of $table $name $pin $source]
            switch -- [lindex $found 0] {
                pair - dual {
                    lassign [pair_nets $found] true complement
                }
                constant {
                    set constants 1
                    lassign [expr {[lindex $found 1] ? {tie_hi tie_lo} : {tie_lo tie_hi}}] true complement
                }
                port {
                    lassign $found - port inverted
                    lassign [port_nets $port $inverted] true complement
                    if {$inverted || [dict get $stage kind] ne "s2e"} {
                        dict set inverters $port 1
                    }
                }
                level {
                    set true [lindex $found 1]
                }
            }
            # An s2e cell makes its input's complement itself.
            if {[dict get $stage kind] eq "s2e"} {
                lappend terms $pin $true
                continue
            }
            lappend terms $pin $true ${pin}_N $complement
        }
        lappend terms Y [rail_net $name Y] Y_N [rail_net $name Y_N]
        lappend instances [list [dict get $stage cell] g_$name $terms]
    }

    # Static and e2s gates: an input buffer drives the net of its name, an output buffer the port
    # of its name, an e2s gate the ports of its name and of its complement.
    dict for {name stage} $gates {
        set kind [dict get $stage kind]
        if {$kind ni {static e2s}} {
            continue
        }
        set terms {}
        dict for {pin source} [dict get $stage inputs] {
            set found [source_of $table $name $pin $source]
            switch -- [lindex $found 0] {
                rail {
                    lassign $found - gate output
                    lappend terms $pin [rail_net $gate $output]
                }
                port {
                    lassign $found - port inverted
                    if {$inverted} {
                        dict set inverters $port 1
                    }
                    lappend terms $pin [lindex [port_nets $port $inverted] 0]
                }
                pair - dual {
                    lassign [pair_nets $found] true complement
                    lappend terms $pin $true ${pin}_N $complement
                }
            }
        }
        set driven [::asqual::cells::outputs [dict get $stage row]]
        if {$kind eq "e2s"} {
            lappend terms [lindex $driven 0] $name [lindex $driven 1] ${name}_N
            set prefix o
        } else {
            lappend terms [lindex $driven 0] $name
            set prefix [expr {[input_buffer $gates $name] ? "i" : "o"}]
        }
        lappend instances [list [dict get $stage cell] ${prefix}_$name $terms]
    }

    # Inverters of the static ports whose complement is read, and the tie cell
    set extra {}
    foreach port $statics {
        if {[dict exists $inverters $port]} {
            lappend extra [list asqual__sinv_1 inv_$port [list A $port Y ${port}_N]]
        }
    }
    if {$constants} {
        lappend extra [list asqual__conb_1 tie [list HI tie_hi LO tie_lo]]
    }
    set instances [concat $extra $instances]

    # Nets
    set wires {}
    foreach instance $instances {
        foreach {pin net} [lindex $instance 2] {
            if {$net ni $inputs && $net ni $outputs && $net ni $wires} {
                lappend wires $net
            }
        }
    }
    return [dict create instances $instances inputs $inputs outputs $outputs wires [lsort $wires]]
}

# The module text.
proc ::asqual::stages::verilog {table} {
    set netlist [netlist $table]
    set inputs [dict get $netlist inputs]
    set outputs [dict get $netlist outputs]
    set lines [list "// Generated by block/views.tcl from [dict get $table source]; do not edit." \
        "module [dict get $table module] ([join [concat $inputs $outputs] {, }]);"]
    foreach net $inputs {
        lappend lines "  input $net;"
    }
    foreach net $outputs {
        lappend lines "  output $net;"
    }
    foreach net [dict get $netlist wires] {
        lappend lines "  wire $net;"
    }
    lappend lines ""
    foreach instance [dict get $netlist instances] {
        lassign $instance cell name terms
        lappend lines "  $cell $name ([join [lmap {pin net} $terms {format ".%s(%s)" $pin $net}] {, }]);"
    }
    lappend lines endmodule
    return [join $lines \n]\n
}

# The SPICE schematic that LVS holds the routed layout to: the same instances on the library's
# subcircuits, each cell's ports in its own order, and the wells on the rails as the taps join them.
proc ::asqual::stages::schematic {table rows} {
    variable supplies
    set netlist [netlist $table]
    set lines [list "* Generated by block/views.tcl from [dict get $table source]; do not edit." \
        ".include ../spice/asqual.spice" "" \
        ".subckt [dict get $table module] [join [concat [dict get $netlist inputs] [dict get $netlist outputs] VGND VPWR] { }]"]
    foreach instance [dict get $netlist instances] {
        lassign $instance cell name terms
        set bound [dict merge $supplies $terms]
        set nets {}
        foreach {port direction use} [::asqual::cells::ports [::asqual::table::find $rows $cell]] {
            if {![dict exists $bound $port]} {
                error "instance $name leaves port $port of $cell open"
            }
            lappend nets [dict get $bound $port]
        }
        lappend lines "X$name [join $nets { }] $cell"
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}

# Ports of one direction and kind, grouped by phase in phase order: {PHASE {NET ...} ...}.
proc ::asqual::stages::ports_by_phase {table direction kinds} {
    set groups {}
    foreach phase {1 2 3 4} {
        set nets {}
        dict for {port info} [dict get $table ports] {
            if {[dict get $info direction] eq $direction && [dict get $info kind] in $kinds && [dict get $info phase] == $phase} {
                lappend nets {*}[port_net_list $table $port]
            }
        }
        if {[llength $nets]} {
            lappend groups $phase $nets
        }
    }
    return $groups
}

# The constraints: a clock on each PC port, each static input against the fall of its phase's PC,
# each dual-rail input against the rise of its phase's PC, and each output against the fall of its
# phase's PC, read at its peak.
proc ::asqual::stages::sdc {table} {
    variable clocks
    set period 73.75
    set quarter [expr {$period / 4}]
    set lines [list "# Generated by block/views.tcl from [dict get $table source]; do not edit." \
        "" "# Power-clocks: phase k rises through half its swing at k quarter periods."]
    foreach clock $clocks phase {1 2 3 4} {
        set rise [expr {fmod($phase * $quarter, $period)}]
        lappend lines [format "create_clock -name %s -period %g -waveform {%g %g} \[get_ports %s\]" \
            $clock $period $rise [expr {$rise + $period / 2}] $clock]
    }
    lappend lines "set_clock_transition 21.8 \[all_clocks\]"
    set statics [ports_by_phase $table input static]
    if {[llength $statics]} {
        lappend lines "" \
            "# Static inputs are set at their phase's PC minimum, a quarter period after it falls, and" \
            "# pass the gates of that phase once it rises again. They must then hold until that PC has" \
            "# fallen through half its swing, which the s2e cells' hold against PC's fall checks."
        foreach {phase nets} $statics {
            lappend lines "set_input_delay $quarter -clock PC$phase -clock_fall \[get_ports {$nets}\]"
        }
        lappend lines "set_input_transition 0.1 \[get_ports {[concat {*}[dict values $statics]]}\]"
    }
    set duals [ports_by_phase $table input pair]
    if {[llength $duals]} {
        lappend lines "" "# A dual-rail input is the pair of a neighbouring block's gate, which evaluates as its" \
            "# phase's PC rises."
        foreach {phase nets} $duals {
            lappend lines "set_input_delay 0 -clock PC$phase \[get_ports {$nets}\]"
        }
    }
    lappend lines "" "# Outputs are read at their phase's PC peak, a quarter period before it falls."
    foreach {phase nets} [ports_by_phase $table output {static pair}] {
        lappend lines "set_output_delay $quarter -clock PC$phase -clock_fall \[get_ports {$nets}\]"
    }
    lappend lines "set_load 0.003 \[all_outputs\]" "" \
        "# A gate fed by another EQUAL gate holds while its inputs return to the spacer, so its" \
        "# data-to-output arcs never fire in the pipeline. Left in, they give a false hold path from" \
        "# the PC two phases back and a combinational loop round any state. The s2e input cells keep" \
        "# theirs, since static inputs pass through them while their PC is high, and so do the e2s" \
        "# output cells, which their gates set while that PC rises."
    dict for {name stage} [dict get $table gates] {
        if {[dict get $stage kind] in {static e2s}} {
            continue
        }
        set row [dict get $stage row]
        set networks [::asqual::network::outputs [dict get $row function] [dict get $row kind]]
        dict for {pin source} [dict get $stage inputs] {
            if {[lindex [source_of $table $name $pin $source] 0] ni {pair dual}} {
                continue
            }
            foreach to {Y Y_N} {
                foreach from [list $pin ${pin}_N] {
                    if {$from in [literals [dict get $networks $to]]} {
                        lappend lines "set_disable_timing -from $from -to $to \[get_cells g_$name\]"
                    }
                }
            }
        }
    }
    return [join $lines \n]\n
}

# Rails that a switch network reads.
proc ::asqual::stages::literals {network} {
    if {[lindex $network 0] eq "lit"} {
        return [list [lindex $network 1]]
    }
    return [lsort -unique [concat [literals [lindex $network 1]] [literals [lindex $network 2]]]]
}

# What the simulations drive and read: {module NAME inputs {PORT {kind KIND phase PHASE} ...}
# outputs {PORT {phase PHASE nets {NET ...} checks {{TRUE COMPLEMENT} ...}} ...}}. An output's
# checks are the EQUAL pairs inside the block that must give the port's value as it is read: the
# pair an e2s cell or an output buffer follows, as that cell reads it, so that a gate that failed
# to evaluate is caught even where the output cell holds.
proc ::asqual::stages::harness {table} {
    set inputs {}
    set outputs {}
    dict for {port info} [dict get $table ports] {
        dict with info {}
        if {$direction eq "input"} {
            dict set inputs $port [dict create kind $kind phase $phase]
            continue
        }
        set checks {}
        if {$kind eq "static"} {
            set stage [dict get $table gates $port]
            lassign [dict get $stage inputs] pin source
            set found [source_of $table $port $pin $source]
            switch -- [lindex $found 0] {
                pair - dual {
                    lappend checks [pair_nets $found]
                }
                rail {
                    lassign $found - gate output
                    lappend checks [expr {$output eq "Y" ? [list $gate ${gate}_N] : [list ${gate}_N $gate]}]
                }
            }
        }
        dict set outputs $port [dict create kind $kind phase $phase nets [port_net_list $table $port] checks $checks]
    }
    return [dict create module [dict get $table module] inputs $inputs outputs $outputs]
}

# The checked table at a path.
proc ::asqual::stages::load {path} {
    return [check [read_stages $path] [::asqual::table::read [file join $::root cells.tcl]]]
}

proc ::asqual::stages::generate {stages_path verilog_path {sdc_path ""} {spice_path ""}} {
    set rows [::asqual::table::read [file join $::root cells.tcl]]
    set table [check [read_stages $stages_path] $rows]
    foreach {path view} [list $verilog_path [list verilog $table] $sdc_path [list sdc $table] \
            $spice_path [list schematic $table $rows]] {
        if {$path eq ""} {
            continue
        }
        set text [{*}$view]
        file mkdir [file dirname $path]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[lindex $argv 0] eq "name" && [llength $argv] == 2} {
            puts [dict get [::asqual::stages::read_stages [lindex $argv 1]] module]
        } elseif {[llength $argv] in {2 3 4}} {
            ::asqual::stages::generate {*}$argv
        } else {
            error "usage: tclsh block/views.tcl STAGES VERILOG \[SDC \[SPICE\]\] | name STAGES"
        }
    } problem]} {
        puts stderr "views: $problem"
        exit 1
    }
}
