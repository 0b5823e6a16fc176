# tclsh asqual/datasheet.tcl figures CSV CI_FOLDER CORNERS_FOLDER LIBERTY_FOLDER
#     the figures table from the run folders of signoff/asqual.toml and signoff/corners.toml and
#     from the Liberty files, each named by the commit of the clone it lies in (make figures)
# tclsh asqual/datasheet.tcl pages CSV FOLDER
#     a page for each cell and the index, from the figures table (make datasheets)
# tclsh asqual/datasheet.tcl check CSV SIGNOFF_FOLDER LIBERTY_FOLDER
#     this run's tt and ss_hot figures against the table, within 1 %

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root asqual]
package require asqual
package require json
package require csv
source [file join $root char corners.tcl]

namespace eval ::asqual::datasheet {
    variable ci_corners {tt ss_hot}
    variable corners {tt ss_hot ss_cold ff_cold ff_hot}
    variable transition 21.8
    variable loads {3 10}
    variable tolerance 0.01
    variable bench_figures {energy_fj energy ned ned nsd nsd vpwr_fj vpwr flip_fj flip hold_fj hold driver_ned driver_ned}
}

# Reading the runs

proc ::asqual::datasheet::read_file {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A signoff spec/values.csv as a dict {row where} value; a line that is not four commas is an error.
proc ::asqual::datasheet::spec_values {path} {
    set values {}
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header of spec/values.csv"
    }
    foreach line [lrange $lines 1 end] {
        if {[catch {::csv::split $line} fields] || [llength $fields] != 5
                || ![string is double -strict [lindex $fields 2]]} {
            error "$path: cannot read '$line'"
        }
        dict set values [lrange $fields 0 1] [lindex $fields 2]
    }
    return $values
}

proc ::asqual::datasheet::report_figures {path} {
    if {[catch {::json::json2dict [read_file $path]} report]} {
        error "$path is not a signoff report: $report"
    }
    if {![dict exists $report figures]} {
        error "$path has no figures"
    }
    return [dict get $report figures]
}

proc ::asqual::datasheet::value_of {values key path} {
    if {![dict exists $values $key]} {
        error "$path has no [join $key { at }]"
    }
    return [dict get $values $key]
}

# The commit of the clone that a run folder lies in, and whether its tree differed from it.
proc ::asqual::datasheet::tree {folder} {
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    if {[catch {exec git -C $folder describe --always --dirty --abbrev=7} described]} {
        error "git cannot name the commit of $folder: $described"
    }
    if {[string match *-dirty $described]} {
        return "the working tree on [string range $described 0 end-6]"
    }
    return $described
}

# Figures of one run folder of signoff: area (corner -) and the bench's energy, NED and NSD at its
# nominal corners; with samples, the worst and the mean NED and NSD over them.
proc ::asqual::datasheet::run_figures {folder cells corners {samples 0}} {
    variable bench_figures
    set values [spec_values [file join $folder spec values.csv]]
    set areas [report_figures [file join $folder report.json]]
    set found {}
    foreach cell $cells {
        dict set found [list $cell area_um2 -] [value_of $areas $cell.area_um2 [file join $folder report.json]]
    }
    foreach cell $cells {
        set name [string range $cell [string length asqual__] end]
        foreach {figure row} $bench_figures {
            if {![dict exists $values [list ${name}_$row [lindex $corners 0]]]} {
                continue
            }
            foreach corner $corners {
                dict set found [list $cell $figure $corner] \
                    [value_of $values [list ${name}_$row $corner] [file join $folder spec values.csv]]
            }
        }
        if {!$samples || ![dict exists $values [list ${name}_ned tt]]} {
            continue
        }
        foreach row {ned nsd} {
            foreach corner {tt ss_hot} {
                set drawn {}
                for {set sample 1} {$sample <= $samples} {incr sample} {
                    lappend drawn [value_of $values [list ${name}_${row}_mismatch_worst "$corner sample $sample"] \
                        [file join $folder spec values.csv]]
                }
                dict set found [list $cell ${row}_worst $corner] [tcl::mathfunc::max {*}$drawn]
                dict set found [list $cell ${row}_mean $corner] [expr {[tcl::mathop::+ {*}$drawn] / double($samples)}]
            }
        }
    }
    return $found
}

# Liberty figures of a cell at a corner: pin capacitances (fF), delays (ps) at 21.8 ns and each
# load, setup and hold (ns) of every data pin, and leakage (pW).
proc ::asqual::datasheet::liberty_figures {liberty row corner} {
    variable transition
    variable loads
    set cell [dict get $row name]
    if {[catch {::asqual::verilog::child $liberty cell $cell} group]} {
        error "$cell has no entry in the Liberty file of $corner"
    }
    set found {}
    set kind [dict get $row kind]
    if {$kind in {tap fill}} {
        return $found
    }
    set outputs {}
    foreach {port direction use} [::asqual::cells::ports $row] {
        if {$direction eq "input"} {
            set pin [lindex [::asqual::verilog::child $group pin $port] 2]
            dict set found [list $cell cap_$port $corner] [expr {1000.0 * [dict get $pin capacitance]}]
        } elseif {$direction eq "output"} {
            lappend outputs $port
        }
    }
    set arcs {}
    if {$kind eq "e2s"} {
        # Each output rises with one rail and falls with the other.
        foreach {from to edge} {A X rise A_N X fall A_N X_N rise A X_N fall} {
            set arc [::asqual::verilog::timing $group $to $from]
            foreach load $loads {
                dict set found [list $cell delay_${from}_${to}_${edge}_${load}ff $corner] \
                    [expr {1000.0 * [::asqual::verilog::table_value $arc cell_$edge $transition [expr {$load / 1000.0}]]}]
            }
        }
    } elseif {$kind eq "static"} {
        # The tie cell has no input and so no arc.
        if {[dict exists $found [list $cell cap_A $corner]]} {
            foreach output $outputs {
                lappend arcs A $output [::asqual::verilog::timing $group $output A]
            }
        }
    } else {
        foreach output $outputs {
            lappend arcs PC $output [::asqual::verilog::timing $group $output PC]
        }
        foreach {port direction use} [::asqual::cells::ports $row] {
            if {$direction ne "input" || $use ne "signal"} {
                continue
            }
            if {$kind eq "s2e"} {
                # A static D is constrained on both edges, its hold from PC's fall.
                foreach edge {rise fall} {
                    dict set found [list $cell setup_${port}_$edge $corner] [::asqual::verilog::table_value \
                        [::asqual::verilog::timing $group $port PC setup_rising] ${edge}_constraint 0 0]
                    dict set found [list $cell hold_${port}_$edge $corner] [::asqual::verilog::table_value \
                        [::asqual::verilog::timing $group $port PC hold_falling] ${edge}_constraint 0 0]
                }
            } else {
                dict set found [list $cell setup_$port $corner] [::asqual::verilog::table_value \
                    [::asqual::verilog::timing $group $port PC setup_rising] rise_constraint 0 0]
                dict set found [list $cell hold_$port $corner] [::asqual::verilog::table_value \
                    [::asqual::verilog::timing $group $port PC hold_rising] fall_constraint 0 0]
            }
        }
    }
    foreach {from to arc} $arcs {
        foreach load $loads {
            foreach edge {rise fall} {
                dict set found [list $cell delay_${from}_${to}_${edge}_${load}ff $corner] \
                    [expr {1000.0 * [::asqual::verilog::table_value $arc cell_$edge $transition [expr {$load / 1000.0}]]}]
            }
        }
    }
    if {![dict exists [lindex $group 2] cell_leakage_power]} {
        error "$cell has no cell_leakage_power in the Liberty file of $corner"
    }
    dict set found [list $cell leakage_pw $corner] [expr {1000.0 * [dict get [lindex $group 2] cell_leakage_power]}]
    return $found
}

proc ::asqual::datasheet::liberty_path {folder corner} {
    return [file join $folder asqual__[dict get [::asqual::char::corner $corner] library].lib]
}

# The figures of CI's corners: those of the run of signoff/asqual.toml in ci_folder, and those of
# the Liberty files in liberty_folder, each as {source figures}.
proc ::asqual::datasheet::ci_figures {rows ci_folder liberty_folder} {
    variable ci_corners
    set found [list signoff/asqual.toml [run_figures $ci_folder [lmap row $rows {dict get $row name}] $ci_corners]]
    foreach corner $ci_corners {
        set path [liberty_path $liberty_folder $corner]
        set liberty [::asqual::verilog::read_liberty $path]
        set figures {}
        foreach row $rows {
            set figures [dict merge $figures [liberty_figures $liberty $row $corner]]
        }
        lappend found [file tail $path] $figures
    }
    return $found
}

# Every figure of the pages as rows {cell figure corner value run}; a run is its source and the
# commit of its clone. The corners run gives its three corners and the mismatch score.
proc ::asqual::datasheet::collect {rows ci_folder corners_folder liberty_folder} {
    set corners_figures [run_figures $corners_folder [lmap row $rows {dict get $row name}] {ss_cold ff_cold ff_hot} 30]
    set runs {}
    foreach {source figures} [ci_figures $rows $ci_folder $liberty_folder] {
        lappend runs "$source, [tree [expr {[string match *.lib $source] ? $liberty_folder : $ci_folder}]]" $figures
        if {$source eq "signoff/asqual.toml"} {
            lappend runs "signoff/corners.toml, [tree $corners_folder]" \
                [dict filter $corners_figures script {key -} {expr {[lindex $key 1] ne "area_um2"}}]
        }
    }
    set table {}
    foreach {run figures} $runs {
        dict for {key value} $figures {
            lappend table [concat $key [list $value $run]]
        }
    }
    return $table
}

# The table as CSV

proc ::asqual::datasheet::csv_text {table} {
    set lines [list "# Generated by asqual/datasheet.tcl (make figures) from the last runs of signoff and the Liberty files; do not edit." \
        "cell,figure,corner,value,run"]
    foreach entry $table {
        lassign $entry cell figure corner value run
        lappend lines [join [list $cell $figure $corner [format %.6g $value] "\"$run\""] ,]
    }
    return [join $lines \n]\n
}

# The figures table as a dict {cell figure corner} {value run}; a garbled line is an error.
proc ::asqual::datasheet::read_table {path} {
    set lines [split [string trim [read_file $path]] \n]
    if {![string match "# Generated by asqual/datasheet.tcl*" [lindex $lines 0]] || [lindex $lines 1] ne "cell,figure,corner,value,run"} {
        error "$path does not start as a figures table"
    }
    set table {}
    foreach line [lrange $lines 2 end] {
        if {![regexp {^([A-Za-z0-9_]+),([A-Za-z0-9_]+),([A-Za-z0-9_-]+),([^,]+),"([^"]+)"$} $line -> cell figure corner value run]
                || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$path: cannot read '$line'"
        }
        dict set table [list $cell $figure $corner] [list $value $run]
    }
    return $table
}

# The staleness check: problems where a figure of this run differs from the table by more than
# the tolerance, or is missing from either; the table's figures of the corners run are not
# judged here.
proc ::asqual::datasheet::compare {table current} {
    variable tolerance
    set problems {}
    dict for {key entry} $table {
        if {![string match signoff/corners.toml* [lindex $entry 1]] && ![dict exists $current $key]} {
            lappend problems "[join $key { }] is in the figures table but not in this run"
        }
    }
    dict for {key value} $current {
        if {![dict exists $table $key]} {
            lappend problems "[join $key { }] is not in the figures table"
            continue
        }
        set recorded [lindex [dict get $table $key] 0]
        if {abs($value - $recorded) > $tolerance * abs($recorded)} {
            lappend problems "[join $key { }]: this run gives [format %.6g $value], the table [format %.6g $recorded]"
        }
    }
    return $problems
}

# Pages

proc ::asqual::datasheet::figure {table cell figure corner} {
    if {![dict exists $table [list $cell $figure $corner]]} {
        error "$cell: the figures table has no $figure at $corner"
    }
    return [lindex [dict get $table [list $cell $figure $corner]] 0]
}

proc ::asqual::datasheet::run_of {table cell figure corner} {
    figure $table $cell $figure $corner
    return [lindex [dict get $table [list $cell $figure $corner]] 1]
}

proc ::asqual::datasheet::number {value digits} {
    return [format %.${digits}f $value]
}

proc ::asqual::datasheet::generated {} {
    return "<!-- Generated by asqual/datasheet.tcl from doc/cells/figures.csv (make datasheets); do not edit. -->"
}

proc ::asqual::datasheet::truth_table {row} {
    set function [dict get $row function]
    set inputs [::asqual::network::inputs [::asqual::network::expression $function]]
    set networks [::asqual::network::outputs $function [dict get $row kind]]
    set lines [list "| [join $inputs { | }] | Y | Y_N |" "|[string repeat ---| [expr {[llength $inputs] + 2}]]"]
    foreach state [::asqual::network::states $function] {
        set high [::asqual::network::conducts [dict get $networks Y] $state]
        lappend lines "| [join [lmap name $inputs {dict get $state $name}] { | }] | $high | [expr {!$high}] |"
    }
    return $lines
}

proc ::asqual::datasheet::description {row} {
    set name [dict get $row name]
    switch -- [dict get $row kind] {
        equal { return "An EQUAL gate of drive [dict get $row drive]: Y = PC & ([dict get $row function]) and Y_N its complement while PC is high, both low while PC is low." }
        s2e { return "The static-to-EQUAL cell: an EQUAL buffer of the static input D, whose complement comes from a static inverter inside the cell on VPWR. Y = PC & D and Y_N = PC & !D while PC is high, both low while PC is low. D must be stable from PC's minimum until PC has fallen through half its swing (specification, \"Interface cells\")." }
        wcs { return "The WCS-QuAL and2, the reference that the EQUAL cells are compared with (study \"WCS-QuAL against EQUAL\"): Y = PC & ([dict get $row function]) and Y_N its complement while PC is high, both low while PC is low." }
        e2s { return "The EQUAL-to-static cell: a latch on VPWR that the rising rail of its input pair sets, X = A and X_N = A_N once a rail has risen, both held while the rails return to the spacer. VPWR is drawn when the outputs flip and hardly at all otherwise (study \"Interface cells\")." }
        static { return "A static CMOS cell on VPWR and VGND: [dict get $row function]. Its input comes from an EQUAL rail, whose edges are slow, so an output can cross half its swing before the input does, which Liberty gives as a negative delay." }
        tap { return "A well tap: it ties VPB to VPWR and VNB to VGND." }
        fill { return "A filler of [dict get $row drive] sites, with rails and wells only." }
    }
}

# The page names the digest of the layout that its picture shows, so that a layout drawn again
# leaves the committed page unlike the rebuilt one until `make datasheets` draws the picture too.
proc ::asqual::datasheet::layout_digest {path} {
    package require sha256
    if {![file isfile $path]} {
        error "no layout $path for the picture"
    }
    return [::sha2::sha256 -hex -filename $path]
}

proc ::asqual::datasheet::page {row table layout} {
    variable ci_corners
    variable corners
    variable loads
    set cell [dict get $row name]
    set kind [dict get $row kind]
    set lines [list [generated] "# $cell" "" [description $row] ""]
    if {$kind in {equal wcs s2e}} {
        lappend lines {*}[truth_table $row] ""
    }
    set devices [llength [::asqual::cells::devices $row]]
    set area [figure $table $cell area_um2 -]
    lappend lines "| devices | area (um2) | width (sites) |" "|---|---|---|" \
        "| $devices | [number $area 3] | [expr {round($area / 3.33 / 0.48)}] |" "" \
        "!\[layout of $cell\]($cell.png)" "" \
        "The picture shows mag/$cell.mag with sha256 [layout_digest $layout]. Area from [run_of $table $cell area_um2 -]." ""
    set ports [::asqual::cells::ports $row]
    set outputs {}
    foreach {port direction use} $ports {
        if {$direction eq "output"} {
            lappend outputs $port
        }
    }
    lappend lines "## Pins" "" "| pin | direction | use | capacitance [join $ci_corners { / }] (fF) |" "|---|---|---|---|"
    foreach {port direction use} $ports {
        set capacitance ""
        if {$direction eq "input"} {
            set capacitance [join [lmap corner $ci_corners {number [figure $table $cell cap_$port $corner] 3}] " / "]
        }
        lappend lines "| $port | $direction | $use | $capacitance |"
    }
    lappend lines ""
    if {$kind in {tap fill}} {
        return [join $lines \n]\n
    }
    set liberty_run [run_of $table $cell leakage_pw tt]
    lappend lines "## Timing and leakage" "" "| figure | [join $ci_corners { | }] |" "|---|---|---|"
    set from [expr {$kind eq "static" ? "A" : "PC"}]
    if {$kind eq "e2s"} {
        foreach {from to edge} {A X rise A_N X fall A_N X_N rise A X_N fall} {
            foreach load $loads {
                lappend lines "| $from to $to $edge at $load fF (ps) | [join [lmap corner $ci_corners {number [figure $table $cell delay_${from}_${to}_${edge}_${load}ff $corner] 0}] { | }] |"
            }
        }
        set from A
    }
    foreach {port direction use} $ports {
        if {$kind eq "e2s" || $direction ne "output" || ![dict exists $table [list $cell delay_${from}_${port}_rise_3ff tt]]} {
            continue
        }
        foreach load $loads {
            set cells {}
            foreach corner $ci_corners {
                lappend cells "[number [figure $table $cell delay_${from}_${port}_rise_${load}ff $corner] 0] / [number [figure $table $cell delay_${from}_${port}_fall_${load}ff $corner] 0]"
            }
            lappend lines "| $from to $port rise / fall at $load fF (ps) | [join $cells { | }] |"
        }
    }
    foreach {port direction use} $ports {
        if {$direction ne "input" || $use ne "signal" || $kind in {static e2s}} {
            continue
        }
        if {$kind eq "s2e"} {
            foreach {name figure} {"setup to PC's rise" setup "hold from PC's fall" hold} {
                lappend lines "| $name of $port rising / falling (ns) | [join [lmap corner $ci_corners {format "%s / %s" [number [figure $table $cell ${figure}_${port}_rise $corner] 1] [number [figure $table $cell ${figure}_${port}_fall $corner] 1]}] { | }] |"
            }
        } else {
            lappend lines "| setup / hold of $port (ns) | [join [lmap corner $ci_corners {format "%s / %s" [number [figure $table $cell setup_$port $corner] 0] [number [figure $table $cell hold_$port $corner] 0]}] { | }] |"
        }
    }
    lappend lines "| leakage (pW) | [join [lmap corner $ci_corners {number [figure $table $cell leakage_pw $corner] 1}] { | }] |" ""
    if {[dict exists $table [list $cell delay_${from}_[lindex $outputs 0]_rise_3ff tt]] || $kind eq "e2s"} {
        lappend lines "Delays at an input transition of 21.8 ns. From $liberty_run (tt) and the ss_hot file beside it." ""
    } else {
        lappend lines "From $liberty_run (tt) and the ss_hot file beside it." ""
    }
    if {$kind eq "static"} {
        return [join $lines \n]\n
    }
    if {$kind eq "e2s"} {
        lappend lines "## Energy" "" "| corner | VPWR a flip (fJ) | VPWR in a period without a flip (fJ) | NED of the driving buffer's PC energy |" "|---|---|---|---|"
        foreach corner $corners {
            lappend lines "| $corner | [number [figure $table $cell flip_fj $corner] 1] | [number [figure $table $cell hold_fj $corner] 3] | [number [figure $table $cell driver_ned $corner] 3] |"
        }
        lappend lines "" "On the e2s bench after extraction, driven by an EQUAL buffer on PC4 through the de Bruijn sequence, 2 fF on each output; tt and ss_hot from [run_of $table $cell flip_fj tt], the others from [run_of $table $cell flip_fj ff_hot]. The specification's limits are 60 fJ a flip and 2 fJ either way in a period without one."
        return [join $lines \n]\n
    }
    # An s2e cell's own PC energy is negative (specification, "Interface cells"), where NED and NSD
    # have no meaning and the mismatch score has no figure.
    if {$kind eq "s2e"} {
        lappend lines "## Energy" "" "| corner | PC energy per cycle (fJ) | VPWR energy per cycle (fJ) |" "|---|---|---|"
        foreach corner $corners {
            lappend lines "| $corner | [number [figure $table $cell energy_fj $corner] 3] | [number [figure $table $cell vpwr_fj $corner] 3] |"
        }
        lappend lines "" "On the four-phase bench after extraction, with a static source on D; tt and ss_hot from [run_of $table $cell energy_fj tt], the others from [run_of $table $cell energy_fj ff_hot]. The cell's own power-clock energy is negative: the load gates hand back more charge than the cell loses, so NED and NSD have no meaning and the specification's energy, NED and NSD rows stand in signoff/pending (specification, \"Interface cells\")."
        return [join $lines \n]\n
    } else {
        lappend lines "## Energy, NED and NSD" "" "| corner | energy per cycle (fJ) | NED | NSD |" "|---|---|---|---|"
        foreach corner $corners {
            lappend lines "| $corner | [number [figure $table $cell energy_fj $corner] 3] | [number [figure $table $cell ned $corner] 3] | [number [figure $table $cell nsd $corner] 4] |"
        }
    }
    lappend lines "" "On the four-phase bench after extraction; tt and ss_hot from [run_of $table $cell ned tt], the others from [run_of $table $cell ned ff_hot]. The specification's limits are NED 0.30 and NSD 0.12." "" \
        "## Mismatch score" "" "| corner | NED worst / mean | NSD worst / mean |" "|---|---|---|"
    foreach corner $ci_corners {
        lappend lines "| $corner | [number [figure $table $cell ned_worst $corner] 3] / [number [figure $table $cell ned_mean $corner] 3] | [number [figure $table $cell nsd_worst $corner] 3] / [number [figure $table $cell nsd_mean $corner] 3] |"
    }
    lappend lines "" "30 mismatch samples with seeds 1 to 30, from [run_of $table $cell ned_worst tt]."
    return [join $lines \n]\n
}

proc ::asqual::datasheet::index {rows table} {
    set lines [list [generated] "# Cells" "" "One page a cell, with the figures of its sign-off runs and a picture of its layout." "" \
        "| cell | function | drive | area (um2) | energy tt (fJ) | NED tt |" "|---|---|---|---|---|---|"]
    foreach row $rows {
        set cell [dict get $row name]
        set energy ""
        set ned ""
        if {[dict get $row kind] in {equal wcs s2e}} {
            set energy [number [figure $table $cell energy_fj tt] 3]
        } elseif {[dict get $row kind] eq "e2s"} {
            set energy "[number [figure $table $cell flip_fj tt] 1] a flip"
        }
        if {[dict get $row kind] in {equal wcs}} {
            set ned [number [figure $table $cell ned tt] 3]
        }
        set function [string map {| \\|} [dict get $row function]]
        if {[dict get $row kind] eq "wcs"} {
            append function " (WCS-QuAL reference)"
        }
        lappend lines "| \[$cell\]($cell.md) | $function | [dict get $row drive] | [number [figure $table $cell area_um2 -] 3] | $energy | $ned |"
    }
    return [join $lines \n]\n
}

proc ::asqual::datasheet::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set rows [::asqual::table::read [file join $root cells.tcl]]
        lassign $argv mode
        switch -- $mode {
            figures {
                lassign $argv - path ci_folder corners_folder liberty_folder
                ::asqual::datasheet::write $path [::asqual::datasheet::csv_text [::asqual::datasheet::collect $rows \
                    $ci_folder $corners_folder $liberty_folder]]
            }
            pages {
                lassign $argv - path folder
                set table [::asqual::datasheet::read_table $path]
                foreach row $rows {
                    set name [dict get $row name]
                    ::asqual::datasheet::write [file join $folder $name.md] \
                        [::asqual::datasheet::page $row $table [file join $root mag $name.mag]]
                }
                ::asqual::datasheet::write [file join $folder README.md] [::asqual::datasheet::index $rows $table]
            }
            check {
                lassign $argv - path folder liberty_folder
                set table [::asqual::datasheet::read_table $path]
                set current {}
                foreach {source figures} [::asqual::datasheet::ci_figures $rows $folder $liberty_folder] {
                    set current [dict merge $current $figures]
                }
                set problems [::asqual::datasheet::compare $table $current]
                if {[llength $problems]} {
                    error "the figures table is stale (make figures writes it again):\n[join $problems \n]"
                }
                puts "datasheet: [dict size $current] figures of this run agree with $path within 1 %"
            }
            default {
                error "unknown mode '$mode' (figures, pages or check)"
            }
        }
    } problem]} {
        puts stderr "datasheet: $problem"
        exit 1
    }
}
