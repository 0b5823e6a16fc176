namespace eval ::asqual::liberty {
    # Units of the file: ns, pF, V, mA, nW; energies in pJ.
    variable thresholds {input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 10 slew_lower_threshold_pct_fall 10
        slew_upper_threshold_pct_rise 90 slew_upper_threshold_pct_fall 90}
    # The power-clock's own transition and the load of two buffers: the table point that the
    # Verilog model's delays are read at.
    variable nominal [dict create transition 21.8 load 0.003]
}

proc ::asqual::liberty::number {value} {
    if {![string is double -strict $value]} {
        error "'$value' is not a number"
    }
    set text [format %.6g $value]
    if {[string match *e* $text]} {
        set text [format %.9f $value]
    }
    return $text
}

proc ::asqual::liberty::joined {values scale} {
    return [join [lmap value $values {number [expr {$value * $scale}]}] ", "]
}

# Index checks: strictly increasing positive values, at most eight, and a power-clock index that
# holds the real power-clock's transition between its ends.
proc ::asqual::liberty::check_index {name values {within ""}} {
    if {[llength $values] < 2 || [llength $values] > 8} {
        error "index $name has [llength $values] points, expected 2 to 8"
    }
    set previous 0
    foreach value $values {
        if {![string is double -strict $value] || $value <= $previous} {
            error "index $name is not a rising list of positive numbers: $values"
        }
        set previous $value
    }
    if {$within ne "" && ($within < [lindex $values 0] || $within > [lindex $values end])} {
        error "index $name ([lindex $values 0] to [lindex $values end]) does not hold $within"
    }
    return $values
}

proc ::asqual::liberty::table {group template first second rows scale} {
    if {[llength $rows] != [llength $first]} {
        error "$group has [llength $rows] rows for [llength $first] index points"
    }
    set lines [list "$group (\"$template\") {" \
        "  index_1 (\"[joined $first 1]\");"]
    if {$second ne ""} {
        lappend lines "  index_2 (\"[joined $second 1]\");"
        set values {}
        foreach row $rows {
            if {[llength $row] != [llength $second]} {
                error "$group has a row of [llength $row] values for [llength $second] index points"
            }
            lappend values "\"[joined $row $scale]\""
        }
        lappend lines "  values ([join $values ", \\\n    "]);"
    } else {
        lappend lines "  values (\"[joined $rows $scale]\");"
    }
    lappend lines "}"
    return $lines
}

proc ::asqual::liberty::indent {lines {depth 1}} {
    set pad [string repeat "  " $depth]
    return [lmap line $lines {expr {$line eq "" ? "" : "$pad$line"}}]
}

proc ::asqual::liberty::pg_pins {} {
    return [list \
        "pg_pin (\"VGND\") { pg_type : \"primary_ground\"; voltage_name : \"VGND\"; related_bias_pin : \"VNB\"; }" \
        "pg_pin (\"VNB\") { pg_type : \"pwell\"; physical_connection : \"device_layer\"; voltage_name : \"VNB\"; }" \
        "pg_pin (\"VPB\") { pg_type : \"nwell\"; physical_connection : \"device_layer\"; voltage_name : \"VPB\"; }" \
        "pg_pin (\"VPWR\") { pg_type : \"primary_power\"; voltage_name : \"VPWR\"; related_bias_pin : \"VPB\"; }"]
}

# A cell with no logic: a tap or a filler.
proc ::asqual::liberty::plain_cell {name area} {
    return [concat [list "cell (\"$name\") {" \
        "  area : [number $area];" \
        "  dont_touch : true;" \
        "  dont_use : true;"] [indent [pg_pins]] [list "}"]]
}

# A constraint's scalar tables by the constrained pin's edge ({rise S fall S}, seconds, either
# or both).
proc ::asqual::liberty::constraint_tables {values} {
    set lines {}
    dict for {edge value} $values {
        if {$edge ni {rise fall}} {
            error "a constraint of edge '$edge', not rise or fall"
        }
        lappend lines "    ${edge}_constraint (\"scalar\") { values (\"[number [expr {$value * 1e9}]]\"); }"
    }
    if {![llength $lines]} {
        error "a constraint with no edge"
    }
    return $lines
}

# An EQUAL cell from its characterised results (seconds, farads, joules, watts). An s2e cell has
# its input's complement inside, so it has the input alone as a pin, arcs from it to both outputs,
# and a setup against PC's rise with a hold against its fall, each for D rising and falling.
proc ::asqual::liberty::equal_cell {name area function style results} {
    set grid [dict get $results grid]
    set pc_index [check_index pc_transitions [dict get $grid pc_transitions] [dict get $::asqual::liberty::nominal transition]]
    set data_index [check_index data_transitions [dict get $grid data_transitions]]
    set loads [check_index loads [dict get $grid loads]]
    set networks [::asqual::network::outputs $function [expr {$style eq "s2e" ? "equal" : $style}]]
    set names [::asqual::network::inputs [::asqual::network::expression $function]]
    set interface [expr {$style eq "s2e"}]

    set body [list "area : [number $area];"]
    set leakage [dict get $results leakage]
    set powers {}
    foreach {state power} $leakage {
        set terms {PC}
        dict for {pin level} $state {
            if {$interface && [string match *_N $pin]} {
                continue
            }
            lappend terms [expr {$level ? $pin : "!$pin"}]
        }
        lappend body "leakage_power () { when : \"[join $terms &]\"; value : [number [expr {$power * 1e9}]]; }"
        lappend powers $power
    }
    lappend body "cell_leakage_power : [number [expr {[tcl::mathop::+ {*}$powers] / [llength $powers] * 1e9}]];"
    lappend body {*}[pg_pins]

    set capacitance [dict get $results capacitance]
    set constraints [dict get $results constraints]
    foreach input $names {
        foreach pin [expr {$interface ? [list $input] : [list $input ${input}_N]}] {
            set rise [dict get $capacitance $pin rise]
            set fall [dict get $capacitance $pin fall]
            # An EQUAL rail rises to arrive and falls to leave; a static D changes either way.
            if {$interface} {
                set setup [dict get $constraints setup $input]
                set hold [dict get $constraints hold $input]
            } else {
                set setup [dict create rise [dict get $constraints setup $input]]
                set hold [dict create fall [dict get $constraints hold $input]]
            }
            lappend body {*}[concat [list "pin (\"$pin\") {" \
                "  direction : \"input\";" \
                "  related_power_pin : \"VPWR\";" \
                "  related_ground_pin : \"VGND\";" \
                "  capacitance : [number [expr {($rise + $fall) / 2 * 1e12}]];" \
                "  rise_capacitance : [number [expr {$rise * 1e12}]];" \
                "  fall_capacitance : [number [expr {$fall * 1e12}]];" \
                "  max_transition : [number [lindex $data_index end]];" \
                "  timing () {" \
                "    related_pin : \"PC\";" \
                "    timing_type : \"setup_rising\";"] \
                [constraint_tables $setup] \
                [list "  }" \
                "  timing () {" \
                "    related_pin : \"PC\";" \
                "    timing_type : \"[expr {$interface ? "hold_falling" : "hold_rising"}]\";"] \
                [constraint_tables $hold] \
                [list "  }" \
                "}"]]
        }
    }

    set rise [dict get $capacitance PC rise]
    set fall [dict get $capacitance PC fall]
    set energy [dict get $results energy]
    lappend body {*}[concat [list "pin (\"PC\") {" \
        "  direction : \"input\";" \
        "  clock : true;" \
        "  related_power_pin : \"VPWR\";" \
        "  related_ground_pin : \"VGND\";" \
        "  capacitance : [number [expr {($rise + $fall) / 2 * 1e12}]];" \
        "  rise_capacitance : [number [expr {$rise * 1e12}]];" \
        "  fall_capacitance : [number [expr {$fall * 1e12}]];" \
        "  max_transition : [number [lindex $pc_index end]];" \
        "  internal_power () {"] \
        [indent [table rise_power pc_energy $pc_index "" [dict get $energy rise] 1e12] 2] \
        [indent [table fall_power pc_energy $pc_index "" [dict get $energy fall] 1e12] 2] \
        [list "  }" "}"]]

    foreach output {Y Y_N} {
        set timing {}
        set clock [dict get $results clock $output]
        lappend timing "timing () {" "  related_pin : \"PC\";" "  timing_sense : \"positive_unate\";" "  timing_type : \"combinational\";"
        foreach {group quantity} {cell_rise rise_delay rise_transition rise_slew cell_fall fall_delay fall_transition fall_slew} {
            lappend timing {*}[indent [table $group pc_delay $pc_index $loads [dict get $clock $quantity] 1e9]]
        }
        lappend timing "}"
        dict for {arc tables} [dict get $results data] {
            lassign $arc arc_output pin
            if {$arc_output ne $output} {
                continue
            }
            # The complement's arc of an s2e cell was measured from the complement of its input's
            # edge, which is the input's opposite edge.
            set sense positive_unate
            if {$interface && [string match *_N $pin]} {
                set pin [string range $pin 0 end-2]
                set sense negative_unate
            }
            lappend timing "timing () {" "  related_pin : \"$pin\";" "  timing_sense : \"$sense\";" "  timing_type : \"combinational\";"
            foreach {group quantity} {cell_rise rise_delay rise_transition rise_slew cell_fall fall_delay fall_transition fall_slew} {
                lappend timing {*}[indent [table $group data_delay $data_index $loads [dict get $tables $quantity] 1e9]]
            }
            lappend timing "}"
        }
        set function_text [::asqual::network::liberty_function [dict get $networks $output]]
        if {$interface} {
            set function_text [regsub -all {([A-Z][A-Z0-9]*)_N\M} $function_text {!\1}]
        }
        lappend body {*}[concat [list "pin (\"$output\") {" \
            "  direction : \"output\";" \
            "  function : \"$function_text\";" \
            "  related_power_pin : \"VPWR\";" \
            "  related_ground_pin : \"VGND\";" \
            "  max_capacitance : [number [lindex $loads end]];"] [indent $timing] [list "}"]]
    }
    return [concat [list "cell (\"$name\") {"] [indent $body] [list "}"]]
}

# A static cell from its characterised results: a combinational cell on VPWR and VGND.
proc ::asqual::liberty::static_cell {name area function results} {
    set outputs [::asqual::static::outputs $function]
    set arcs [dict get $results arcs]
    set body [list "area : [number $area];"]
    set powers {}
    foreach {state power} [dict get $results leakage] {
        if {[dict size $state]} {
            set terms [lmap {pin level} $state {expr {$level ? $pin : "!$pin"}}]
            lappend body "leakage_power () { when : \"[join $terms &]\"; value : [number [expr {$power * 1e9}]]; }"
        }
        lappend powers $power
    }
    lappend body "cell_leakage_power : [number [expr {[tcl::mathop::+ {*}$powers] / [llength $powers] * 1e9}]];"
    lappend body {*}[pg_pins]

    set grid [dict get $results grid]
    set transitions [check_index data_transitions [dict get $grid data_transitions]]
    set loads [check_index loads [dict get $grid loads]]
    foreach input [::asqual::static::inputs $function] {
        set rise [dict get $results capacitance $input rise]
        set fall [dict get $results capacitance $input fall]
        lappend body "pin (\"$input\") {" \
            "  direction : \"input\";" \
            "  related_power_pin : \"VPWR\";" \
            "  related_ground_pin : \"VGND\";" \
            "  capacitance : [number [expr {($rise + $fall) / 2 * 1e12}]];" \
            "  rise_capacitance : [number [expr {$rise * 1e12}]];" \
            "  fall_capacitance : [number [expr {$fall * 1e12}]];" \
            "  max_transition : [number [lindex $transitions end]];" \
            "}"
    }

    dict for {output entry} $outputs {
        lassign $entry kind input
        switch -- $kind {
            invert { set value "(!$input)" }
            buffer { set value "($input)" }
            constant { set value $input }
        }
        set pin [list "direction : \"output\";" "function : \"$value\";" \
            "related_power_pin : \"VPWR\";" "related_ground_pin : \"VGND\";"]
        if {$kind ne "constant"} {
            set tables [dict get $arcs [list $input $output]]
            lappend pin "max_capacitance : [number [lindex $loads end]];" \
                "internal_power () {" "  related_pin : \"$input\";"
            foreach group {rise_power fall_power} {
                lappend pin {*}[indent [table $group static_energy $transitions $loads [dict get $tables $group] 1e12]]
            }
            lappend pin "}" "timing () {" "  related_pin : \"$input\";" \
                "  timing_sense : \"[dict get $tables sense]_unate\";" \
                "  timing_type : \"combinational\";"
            foreach group {cell_rise rise_transition cell_fall fall_transition} {
                lappend pin {*}[indent [table $group data_delay $transitions $loads [dict get $tables $group] 1e9]]
            }
            lappend pin "}"
        }
        lappend body "pin (\"$output\") {" {*}[indent $pin] "}"
    }
    return [concat [list "cell (\"$name\") {"] [indent $body] [list "}"]]
}

# An e2s cell from its characterised results: a latch on VPWR and VGND that a rail's rise sets.
# A rail's rise gives each output one edge, so each timing group holds the tables of that edge
# alone, and each output's function is the one it has for legal inputs. The leakage of a held
# state names both rails at 0 and the level of the true output.
proc ::asqual::liberty::converter_cell {name area function results} {
    set ports [::asqual::static::converter_ports $function]
    set inputs [lrange $ports 0 1]
    set outputs [lrange $ports end-1 end]
    set arcs [dict get $results arcs]
    set body [list "area : [number $area];"]
    set powers {}
    foreach {state power} [dict get $results leakage] {
        set terms [lmap {pin level} $state {expr {$level ? $pin : "!$pin"}}]
        lappend body "leakage_power () { when : \"[join $terms &]\"; value : [number [expr {$power * 1e9}]]; }"
        lappend powers $power
    }
    lappend body "cell_leakage_power : [number [expr {[tcl::mathop::+ {*}$powers] / [llength $powers] * 1e9}]];"
    lappend body {*}[pg_pins]

    set grid [dict get $results grid]
    set transitions [check_index data_transitions [dict get $grid data_transitions]]
    set loads [check_index loads [dict get $grid loads]]
    foreach input $inputs {
        set rise [dict get $results capacitance $input rise]
        set fall [dict get $results capacitance $input fall]
        lappend body "pin (\"$input\") {" \
            "  direction : \"input\";" \
            "  related_power_pin : \"VPWR\";" \
            "  related_ground_pin : \"VGND\";" \
            "  capacitance : [number [expr {($rise + $fall) / 2 * 1e12}]];" \
            "  rise_capacitance : [number [expr {$rise * 1e12}]];" \
            "  fall_capacitance : [number [expr {$fall * 1e12}]];" \
            "  max_transition : [number [lindex $transitions end]];" \
            "}"
    }

    # Each output follows the rail on its own side: X the input, X_N its complement.
    foreach output $outputs own $inputs other [lreverse $inputs] {
        set pin [list "direction : \"output\";" "function : \"$own\";" \
            "related_power_pin : \"VPWR\";" "related_ground_pin : \"VGND\";" \
            "max_capacitance : [number [lindex $loads end]];"]
        foreach {input sense edge} [list $own positive rise $other negative fall] {
            if {![dict exists $arcs [list $input $output]]} {
                error "$name has no arc from $input to $output in its results"
            }
            set tables [dict get $arcs [list $input $output]]
            if {[dict get $tables sense] ne $sense} {
                error "$name's arc from $input to $output is [dict get $tables sense], where a converter's is $sense"
            }
            lappend pin "timing () {" "  related_pin : \"$input\";" \
                "  timing_sense : \"${sense}_unate\";" \
                "  timing_type : \"combinational\";"
            foreach group [list cell_$edge ${edge}_transition] {
                lappend pin {*}[indent [table $group data_delay $transitions $loads [dict get $tables $group] 1e9]]
            }
            lappend pin "}"
        }
        lappend body "pin (\"$output\") {" {*}[indent $pin] "}"
    }
    return [concat [list "cell (\"$name\") {"] [indent $body] [list "}"]]
}

# The library text. cells is a list of {name area kind function style results}.
proc ::asqual::liberty::library {library corner_settings grid cells digest} {
    variable thresholds
    set process [dict get {tt 1 ss 1 ff 1} [dict get $corner_settings process]]
    set header [list \
        "library (\"asqual__$library\") {" \
        "  technology (cmos);" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  current_unit : \"1mA\";" \
        "  leakage_power_unit : \"1nW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  capacitive_load_unit (1, pf);" \
        "  nom_process : $process;" \
        "  nom_temperature : [number [dict get $corner_settings temperature]];" \
        "  nom_voltage : [number [dict get $corner_settings vdd]];" \
        "  default_operating_conditions : \"$library\";" \
        "  operating_conditions (\"$library\") {" \
        "    process : $process;" \
        "    temperature : [number [dict get $corner_settings temperature]];" \
        "    voltage : [number [dict get $corner_settings vdd]];" \
        "  }" \
        "  voltage_map (\"VPWR\", [number [dict get $corner_settings vdd]]);" \
        "  voltage_map (\"VPB\", [number [dict get $corner_settings vdd]]);" \
        "  voltage_map (\"VGND\", 0);" \
        "  voltage_map (\"VNB\", 0);" \
        "  slew_derate_from_library : 1;"]
    foreach {key value} $thresholds {
        lappend header "  $key : $value;"
    }
    foreach {template first_variable index} [list \
            pc_delay input_net_transition pc_transitions \
            data_delay input_net_transition data_transitions] {
        lappend header "  lu_table_template (\"$template\") {" \
            "    variable_1 : $first_variable;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 (\"[joined [dict get $grid $index] 1]\");" \
            "    index_2 (\"[joined [dict get $grid loads] 1]\");" \
            "  }"
    }
    lappend header "  power_lut_template (\"pc_energy\") {" \
        "    variable_1 : input_transition_time;" \
        "    index_1 (\"[joined [dict get $grid pc_transitions] 1]\");" \
        "  }" \
        "  power_lut_template (\"static_energy\") {" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[joined [dict get $grid data_transitions] 1]\");" \
        "    index_2 (\"[joined [dict get $grid loads] 1]\");" \
        "  }"
    set body {}
    foreach cell $cells {
        lassign $cell name area kind function style results
        if {$kind in {equal wcs s2e}} {
            lappend body "" {*}[indent [equal_cell $name $area $function $style $results]]
        } elseif {$kind eq "static"} {
            lappend body "" {*}[indent [static_cell $name $area $function $results]]
        } elseif {$kind eq "e2s"} {
            lappend body "" {*}[indent [converter_cell $name $area $function $results]]
        } else {
            lappend body "" {*}[indent [plain_cell $name $area]]
        }
    }
    return [join [concat [list "/* Generated by asqual/generate.tcl from the characterisation in build/char; do not edit. */" \
        [digest_line $digest]] $header $body [list "}"]] \n]\n
}

# Results of char/run.tcl: a dict written as one key and value a line. An EQUAL cell's results
# hold every key of the default list; a static or e2s cell's take {grid vdd arcs capacitance leakage}.
proc ::asqual::liberty::read_results {path {keys {grid vdd clock data energy capacitance leakage constraints}}} {
    if {![file exists $path]} {
        error "no characterisation results $path (char/run.tcl writes them)"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set value {}
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "$path: a line is not a key and a value: [string range $line 0 80]"
        }
        dict set value {*}$line
    }
    foreach key $keys {
        if {![dict exists $value $key]} {
            error "$path has no $key"
        }
    }
    return $value
}

# A LEF macro's area from its SIZE line.
proc ::asqual::liberty::lef_area {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {\n\s*SIZE ([0-9.]+) BY ([0-9.]+) ;} $text -> width height]} {
        error "$path has no SIZE"
    }
    return [expr {$width * $height}]
}

# Inputs digest
# A Liberty file records a digest of what it was characterised from, so that a corner file that
# CI does not rebuild can't go stale unseen (design review, finding 15).

# Characteriser sources, relative to the project's root. The Makefile's rules and the digest both
# take them from here: an EQUAL cell's sessions, a static cell's, and the Liberty file's whole.
proc ::asqual::liberty::sources {use} {
    set equal {cells.tcl char/char.tcl char/corners.tcl char/run.tcl asqual/network.tcl asqual/table.tcl}
    set static [concat $equal char/static.tcl asqual/static.tcl]
    set interface [concat $equal char/interface.tcl bench/bench.tcl]
    switch -- $use {
        equal {return $equal}
        static {return $static}
        interface {return $interface}
        liberty {return [lsort -unique [concat $static $interface asqual/liberty.tcl]]}
    }
    error "no characteriser sources for '$use' (equal, static, interface or liberty)"
}

# The inputs, relative to the project's root: every cell's LEF (its area), the extracted netlist
# of every characterised cell, and the table, characteriser and writer.
proc ::asqual::liberty::inputs {rows} {
    set paths [sources liberty]
    foreach row $rows {
        set name [dict get $row name]
        lappend paths lef/$name.lef
        if {[dict get $row kind] in {equal wcs s2e static e2s}} {
            lappend paths build/extracted/$name.spice
        }
    }
    return [lsort -unique $paths]
}

# sha256 over the lines "PATH SHA256" of the inputs in order of their paths; a missing input fails.
proc ::asqual::liberty::digest {root paths} {
    package require sha256
    set lines {}
    foreach path [lsort -unique $paths] {
        set full [file join $root $path]
        if {![file isfile $full]} {
            error "no input $path for the Liberty digest"
        }
        lappend lines "$path [::sha2::sha256 -hex -filename $full]"
    }
    return [::sha2::sha256 -hex -- [join $lines \n]]
}

proc ::asqual::liberty::digest_line {digest} {
    return "/* Inputs digest (sha256): $digest */"
}

# The digest on a Liberty file's second line.
proc ::asqual::liberty::recorded_digest {path} {
    if {![file isfile $path]} {
        error "no Liberty file $path"
    }
    set handle [open $path r]
    gets $handle
    set line [gets $handle]
    close $handle
    if {![string match "/\\* Inputs digest*" $line]} {
        error "$path has no inputs digest on its second line"
    }
    if {![regexp {^/\* Inputs digest \(sha256\): ([0-9a-f]{64}) \*/$} $line -> digest]} {
        error "$path has a garbled inputs digest: $line"
    }
    return $digest
}
