namespace eval ::asqual::verilog {}

# Reading our own Liberty files
# A group is {kind name attributes groups}: attributes a dict of simple and complex attributes
# (values as written, quotes removed), groups a list of groups.

proc ::asqual::verilog::liberty_tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set rest [string range $text $position end]
        if {[regexp {^\s+} $rest space]} {
            incr position [string length $space]
        } elseif {[regexp {^"([^"]*)"} $rest whole inside]} {
            lappend tokens [list string $inside]
            incr position [string length $whole]
        } elseif {[regexp {^[-+A-Za-z0-9_.!&|^]+} $rest word]} {
            lappend tokens [list word $word]
            incr position [string length $word]
        } elseif {[regexp {^[(){}:;,]} $rest mark]} {
            lappend tokens [list $mark $mark]
            incr position
        } else {
            error "unexpected character '[string index $rest 0]' in Liberty at offset $position"
        }
    }
    return $tokens
}

proc ::asqual::verilog::read_liberty {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    variable tokens [liberty_tokens $text]
    variable at 0
    set group [parse_statement]
    if {$at != [llength $tokens]} {
        error "$path: text after the library group"
    }
    if {[lindex $group 0] ne "library"} {
        error "$path holds no library group"
    }
    return $group
}

proc ::asqual::verilog::expect {kind} {
    variable tokens
    variable at
    if {$at >= [llength $tokens]} {
        error "Liberty ends where '$kind' was expected"
    }
    set token [lindex $tokens $at]
    if {[lindex $token 0] ne $kind} {
        error "Liberty has '[lindex $token 1]' where '$kind' was expected (token $at)"
    }
    incr at
    return [lindex $token 1]
}

proc ::asqual::verilog::peek {} {
    variable tokens
    variable at
    return [lindex $tokens $at 0]
}

# One statement: a simple attribute (name : value ;), a complex one (name (values) ;) or a
# group (name (values) { ... }). Returns {attribute name value} or a group.
proc ::asqual::verilog::parse_statement {} {
    set name [expect word]
    if {[peek] eq ":"} {
        expect :
        set kind [peek]
        set value [expect [expr {$kind eq "string" ? "string" : "word"}]]
        expect ";"
        return [list attribute $name $value]
    }
    expect (
    set values {}
    while {[peek] ne ")"} {
        set kind [peek]
        lappend values [expect [expr {$kind eq "string" ? "string" : "word"}]]
        if {[peek] eq ","} {
            expect ,
        }
    }
    expect )
    if {[peek] eq ";"} {
        expect ";"
        return [list attribute $name $values]
    }
    expect "\{"
    set attributes {}
    set groups {}
    while {[peek] ne "\}"} {
        set statement [parse_statement]
        if {[lindex $statement 0] eq "attribute"} {
            dict set attributes [lindex $statement 1] [lindex $statement 2]
        } else {
            lappend groups $statement
        }
    }
    expect "\}"
    return [list $name [lindex $values 0] $attributes $groups]
}

proc ::asqual::verilog::child {group kind {name ""} {related ""}} {
    foreach one [lindex $group 3] {
        if {[lindex $one 0] ne $kind} {
            continue
        }
        if {$name ne "" && [lindex $one 1] ne $name} {
            continue
        }
        if {$related ne "" && (![dict exists [lindex $one 2] related_pin] || [dict get [lindex $one 2] related_pin] ne $related)} {
            continue
        }
        return $one
    }
    error "no $kind [string trim "$name $related"] in [lindex $group 0] [lindex $group 1]"
}

# The timing group of an arc, or of a constraint, of a pin.
proc ::asqual::verilog::timing {cell pin related {type ""}} {
    foreach one [lindex [child $cell pin $pin] 3] {
        if {[lindex $one 0] ne "timing"} {
            continue
        }
        set attributes [lindex $one 2]
        if {[dict exists $attributes related_pin] && [dict get $attributes related_pin] eq $related
                && ($type eq "" || ([dict exists $attributes timing_type] && [dict get $attributes timing_type] eq $type))} {
            return $one
        }
    }
    error "no timing of $pin from $related[expr {$type eq "" ? "" : " ($type)"}] in cell [lindex $cell 1]"
}

# A table's value at the index point nearest to the nominal one, in the file's units.
proc ::asqual::verilog::table_value {group kind first second} {
    set table [child $group $kind]
    set attributes [lindex $table 2]
    set rows [lmap row [dict get $attributes values] {split [string map {" " ""} $row] ,}]
    if {[lindex $table 1] eq "scalar"} {
        return [lindex $rows 0 0]
    }
    set index_1 [split [string map {" " ""} [lindex [dict get $attributes index_1] 0]] ,]
    if {[dict exists $attributes index_2]} {
        set index_2 [split [string map {" " ""} [lindex [dict get $attributes index_2] 0]] ,]
        set value [lindex $rows [nearest $index_1 $first] [nearest $index_2 $second]]
    } else {
        set value [lindex $rows 0 [nearest $index_1 $first]]
    }
    if {![string is double -strict $value]} {
        error "table $kind of [lindex $group 1] has no number at the nominal point"
    }
    return $value
}

proc ::asqual::verilog::nearest {index value} {
    set best 0
    set distance inf
    set position 0
    foreach point $index {
        if {abs($point - $value) < $distance} {
            set distance [expr {abs($point - $value)}]
            set best $position
        }
        incr position
    }
    return $best
}

# The model
# Outputs are low while PC is low. With PC high they follow the function while every pair is
# legal and hold while the inputs return to the spacer. An evaluation that starts from spacer or
# illegal inputs gives x, and so does the latch at power-up.

# The supply ports and the net that tells whether the cell is powered.
proc ::asqual::verilog::powered {} {
    return [list \
        "`ifdef USE_POWER_PINS" \
        "  inout VGND, VNB, VPB, VPWR;" \
        "  wire powered = (VPWR === 1'b1) && (VPB === 1'b1) && (VGND === 1'b0) && (VNB === 1'b0);" \
        "`else" \
        "  wire powered = 1'b1;" \
        "`endif"]
}

# An s2e cell's complement comes from its own inverter, so its input is its only data pin, with a
# setup against PC's rise and a hold against its fall for each of its edges.
proc ::asqual::verilog::module {name function style liberty} {
    set cell [child $liberty cell $name]
    set nominal $::asqual::liberty::nominal
    set transition [dict get $nominal transition]
    set load [dict get $nominal load]
    set names [::asqual::network::inputs [::asqual::network::expression $function]]
    set networks [::asqual::network::outputs $function $style]
    set interface [expr {$style eq "s2e"}]
    set pins {}
    foreach input $names {
        lappend pins $input
        if {!$interface} {
            lappend pins ${input}_N
        }
    }
    set value [string map {& " & " | " | "} [::asqual::network::liberty_term [dict get $networks Y]]]
    set complement [string map {& " & " | " | "} [::asqual::network::liberty_term [dict get $networks Y_N]]]
    if {$interface} {
        set complement [regsub -all {([A-Z][A-Z0-9]*)_N\M} $complement {!\1}]
    }

    set lines [list \
        "// Generated by asqual/generate.tcl from cells.tcl and the tt Liberty file; do not edit." \
        "`timescale 1ns / 1ps" \
        "`celldefine" \
        "module $name ([join [concat $pins PC] {, }]," \
        "`ifdef USE_POWER_PINS" \
        "    VGND, VNB, VPB, VPWR," \
        "`endif" \
        "    Y, Y_N);" \
        "  input [join [concat $pins PC] {, }];" \
        "  output Y, Y_N;" \
        {*}[powered] \
        "" \
        "  // E1 raises Y and E2 raises Y_N. Where the known rails switch on one network and off the" \
        "  // other, the latch settles as they say, as the transistors do with an unknown pair elsewhere." \
        "  wire rise = $value;" \
        "  wire fall = $complement;" \
        "  reg held;" \
        "" \
        "  // Tested where it is used, since a wire of its own could still hold the last value when" \
        "  // rise and fall change in one time step." \
        "  function decided(input up, input down);" \
        "    decided = (up === 1'b1 && down === 1'b0) || (up === 1'b0 && down === 1'b1);" \
        "  endfunction" \
        "" \
        "  initial held = 1'bx;" \
        "  always @(posedge PC) held = decided(rise, fall) ? rise : 1'bx;" \
        "  always @(rise or fall) if (PC === 1'b1 && decided(rise, fall)) held = rise;" \
        "" \
        "  wire on = powered ? PC : 1'bx;" \
        "  assign Y = (on === 1'b0) ? 1'b0 : (on === 1'b1) ? held : 1'bx;" \
        "  assign Y_N = (on === 1'b0) ? 1'b0 : (on === 1'b1) ? !held : 1'bx;" \
        "" \
        "  specify"]
    foreach output {Y Y_N} {
        set group [timing $cell $output PC]
        lappend lines "    (PC => $output) = ([table_value $group cell_rise $transition $load], [table_value $group cell_fall $transition $load]);"
    }
    foreach output {Y Y_N} {
        foreach pin $pins {
            if {[catch {timing $cell $output $pin} group]} {
                continue
            }
            lappend lines "    ($pin => $output) = ([table_value $group cell_rise $transition $load], [table_value $group cell_fall $transition $load]);"
        }
    }
    foreach pin $pins {
        if {$interface} {
            foreach {edge event} {rise posedge fall negedge} {
                set setup [table_value [timing $cell $pin PC setup_rising] ${edge}_constraint $transition $transition]
                lappend lines "    \$setup($event $pin, posedge PC, $setup);"
            }
            foreach {edge event} {rise posedge fall negedge} {
                set hold [table_value [timing $cell $pin PC hold_falling] ${edge}_constraint $transition $transition]
                lappend lines "    \$hold(negedge PC, $event $pin, $hold);"
            }
        } else {
            set setup [table_value [timing $cell $pin PC setup_rising] rise_constraint $transition $transition]
            set hold [table_value [timing $cell $pin PC hold_rising] fall_constraint $transition $transition]
            lappend lines "    \$setuphold(posedge PC, $pin, $setup, $hold);"
        }
    }
    lappend lines "  endspecify" "endmodule" "`endcelldefine"
    return [join $lines \n]\n
}

# A cell with no logic: its supplies only, under USE_POWER_PINS.
proc ::asqual::verilog::plain_module {name ports} {
    return [join [list \
        "// Generated by asqual/generate.tcl from cells.tcl; do not edit." \
        "`timescale 1ns / 1ps" \
        "`celldefine" \
        "module $name (" \
        "`ifdef USE_POWER_PINS" \
        "    [join $ports {, }]" \
        "`endif" \
        ");" \
        "`ifdef USE_POWER_PINS" \
        "  inout [join $ports {, }];" \
        "`endif" \
        "endmodule" \
        "`endcelldefine"] \n]\n
}

# A static cell: the function on its outputs while powered, x otherwise.
# A path delay in Verilog cannot be negative, so a table value below zero (the output crossing
# half the supply before a slow input does) is written as 0.
proc ::asqual::verilog::static_module {name function liberty} {
    set cell [child $liberty cell $name]
    set nominal $::asqual::liberty::nominal
    set outputs [::asqual::static::outputs $function]
    set inputs [::asqual::static::inputs $function]
    set lines [list \
        "// Generated by asqual/generate.tcl from cells.tcl and the tt Liberty file; do not edit." \
        "`timescale 1ns / 1ps" \
        "`celldefine" \
        "module $name ([join [lmap input $inputs {string cat $input ,}] { }]" \
        "`ifdef USE_POWER_PINS" \
        "    VGND, VNB, VPB, VPWR," \
        "`endif" \
        "    [join [dict keys $outputs] {, }]);"]
    if {[llength $inputs]} {
        lappend lines "  input [join $inputs {, }];"
    }
    lappend lines "  output [join [dict keys $outputs] {, }];" \
        {*}[powered] \
        ""
    dict for {output entry} $outputs {
        lassign $entry kind input
        switch -- $kind {
            invert { set value "!$input" }
            buffer { set value "($input ? 1'b1 : 1'b0)" }
            constant { set value "1'b$input" }
        }
        lappend lines "  assign $output = powered ? $value : 1'bx;"
    }
    if {[llength $inputs]} {
        lappend lines "" "  specify"
        dict for {output entry} $outputs {
            lassign $entry kind input
            set group [timing $cell $output $input]
            set delays {}
            foreach table {cell_rise cell_fall} {
                set value [table_value $group $table [dict get $nominal transition] [dict get $nominal load]]
                lappend delays [expr {$value < 0 ? 0 : $value}]
            }
            lappend lines "    ($input => $output) = ([join $delays {, }]);"
        }
        lappend lines "  endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return [join $lines \n]\n
}

# An e2s cell: a latch that a rail at 1 sets while the other is at 0, and that both rails at 0
# hold. It is x until the first legal pair, and goes x on both rails at 1 or while unpowered.
# A rail's rise moves each output one way only, so each path has the one delay of that edge,
# written as 0 where the table's value is below zero.
proc ::asqual::verilog::converter_module {name function liberty} {
    set cell [child $liberty cell $name]
    set nominal $::asqual::liberty::nominal
    set ports [::asqual::static::converter_ports $function]
    lassign [lrange $ports 0 1] input complement
    lassign [lrange $ports end-1 end] output output_n
    set lines [list \
        "// Generated by asqual/generate.tcl from cells.tcl and the tt Liberty file; do not edit." \
        "`timescale 1ns / 1ps" \
        "`celldefine" \
        "module $name ($input, $complement," \
        "`ifdef USE_POWER_PINS" \
        "    VGND, VNB, VPB, VPWR," \
        "`endif" \
        "    $output, $output_n);" \
        "  input $input, $complement;" \
        "  output $output, $output_n;" \
        {*}[powered] \
        "" \
        "  // An unknown rail beside a 0 keeps the latch only where it already holds what that rail" \
        "  // would set." \
        "  reg held;" \
        "  initial held = 1'bx;" \
        "  always @($input or $complement or powered)" \
        "    if (powered !== 1'b1)" \
        "      held = 1'bx;" \
        "    else" \
        "      case ({$input, $complement})" \
        "        2'b10: held = 1'b1;" \
        "        2'b01: held = 1'b0;" \
        "        2'b00: ;" \
        "        2'bx0, 2'bz0: if (held !== 1'b1) held = 1'bx;" \
        "        2'b0x, 2'b0z: if (held !== 1'b0) held = 1'bx;" \
        "        default: held = 1'bx;" \
        "      endcase" \
        "" \
        "  assign $output = powered ? held : 1'bx;" \
        "  assign $output_n = powered ? !held : 1'bx;" \
        "" \
        "  specify"]
    foreach {pin out table} [list $input $output cell_rise $complement $output cell_fall \
            $input $output_n cell_fall $complement $output_n cell_rise] {
        set value [table_value [timing $cell $out $pin] $table [dict get $nominal transition] [dict get $nominal load]]
        lappend lines "    ($pin => $out) = [expr {$value < 0 ? 0 : $value}];"
    }
    lappend lines "  endspecify" "endmodule" "`endcelldefine"
    return [join $lines \n]\n
}
