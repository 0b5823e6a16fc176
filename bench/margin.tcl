# tclsh bench/margin.tcl loads FOLDER CELL...
#     the load study's table from the runs of `make bench CELL=... CORNER=... LOADS=N` under
#     FOLDER (FOLDER/CELL/CORNER/loadsN/values.tcl), at tt and ss_hot with 1, 2 and 4 chains.
# tclsh bench/margin.tcl candidate FOLDER EDIT...
#     a candidate of the margin study: the project copied to FOLDER/tree, each EDIT
#     (CELL:length=L, CELL:trim=T or CELL:variant=V) made to its table row, the changed cells drawn,
#     extracted, run through the mismatch score of signoff/corners.toml at tt and ss_hot and
#     characterised there; the figures go to FOLDER/figures.tcl.
# tclsh bench/margin.tcl candidates FOLDER...
#     the table of the candidates' figures.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root asqual]
package require asqual
source [file join $root char corners.tcl]
source [file join $root char char.tcl]
source [file join $root bench compare.tcl]

namespace eval ::asqual::margin {
    variable corners {tt ss_hot}
    variable nominal_corners {ss_cold ff_cold ff_hot}
    variable loads {1 2 4}
    variable samples 30
}

# Each measured cycle's own-PC energy and the rail that its cell drove high, as {ENERGY RAIL ...},
# RAIL y or yn, from the bench's schedule and the cell's networks.
proc ::asqual::margin::cycles {row values} {
    set function [dict get $row function]
    set inputs [::asqual::network::inputs [::asqual::network::expression $function]]
    set networks [::asqual::network::outputs $function [dict get $row kind]]
    set symbols [::asqual::bench::schedule [expr {1 << [llength $inputs]}] 0]
    set found {}
    for {set cycle $::asqual::bench::lead_cycles} {$cycle < [llength $symbols]} {incr cycle} {
        if {![dict exists $values [list energy $cycle]]} {
            error "cycle $cycle has no energy"
        }
        set levels [::asqual::bench::symbol_levels $inputs [lindex $symbols $cycle]]
        foreach name $inputs {
            dict set levels ${name}_N [expr {![dict get $levels $name]}]
        }
        lappend found [dict get $values [list energy $cycle]] \
            [expr {[::asqual::network::conducts [dict get $networks Y] $levels] ? "y" : "yn"}]
    }
    return $found
}

# The mean own-PC energy of the cycles that drive each rail high, {y JOULES yn JOULES}.
proc ::asqual::margin::rail_means {cycles} {
    set sums {y 0.0 yn 0.0}
    set counts {y 0 yn 0}
    foreach {energy rail} $cycles {
        dict set sums $rail [expr {[dict get $sums $rail] + $energy}]
        dict incr counts $rail
    }
    set means {}
    foreach rail {y yn} {
        if {![dict get $counts $rail]} {
            error "no cycle drives $rail high"
        }
        dict set means $rail [expr {[dict get $sums $rail] / [dict get $counts $rail]}]
    }
    return $means
}

# A run's figures: the bench's own, the spread of the own-PC energy in fJ and each rail's mean.
proc ::asqual::margin::run_figures {row folder vdd} {
    set values [::asqual::compare::read_values [file join $folder values.tcl]]
    set figures [::asqual::bench::figures $values $vdd]
    foreach name {clocks_fj clocks_ned clocks_nsd} {
        if {![dict exists $figures $name]} {
            error "$folder: the run has no energy of the four power-clocks"
        }
    }
    set cycles [cycles $row $values]
    lassign [::asqual::bench::spread [lmap {energy rail} $cycles {set energy}]] - most least
    dict set figures spread_fj [expr {($most - $least) * 1e15}]
    dict for {rail mean} [rail_means $cycles] {
        dict set figures ${rail}_fj [expr {$mean * 1e15}]
    }
    return $figures
}

proc ::asqual::margin::loads_table {folder cells} {
    variable corners
    variable loads
    set rows [::asqual::table::read [file join $::root cells.tcl]]
    set lines [list "| cell | corner | chains | own PC (fJ) | NED | NSD | spread (fJ) | Y high (fJ) | Y_N high (fJ) | four PCs (fJ) | NED | NSD |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach cell $cells {
        set row [::asqual::table::find $rows $cell]
        foreach corner $corners {
            set vdd [dict get [::asqual::char::corner $corner] vdd]
            foreach count $loads {
                set run [file join $folder $cell $corner loads$count]
                set figures [run_figures $row $run $vdd]
                lappend lines [format "| %s | %s | %d | %.3f | %.3f | %.4f | %.3f | %.3f | %.3f | %.3f | %.3f | %.4f |" \
                    $cell $corner $count [dict get $figures energy_fj] [dict get $figures ned] \
                    [dict get $figures nsd] [dict get $figures spread_fj] [dict get $figures y_fj] \
                    [dict get $figures yn_fj] [dict get $figures clocks_fj] [dict get $figures clocks_ned] \
                    [dict get $figures clocks_nsd]]
            }
        }
    }
    return [join $lines \n]
}

# Candidates

# An edit of the table, CELL:FIELD=VALUE, as {CELL FIELD VALUE}.
proc ::asqual::margin::edit {text} {
    if {![regexp {^(asqual__[a-z0-9]+_[0-9]+):(length|trim|variant)=(-?[0-9.]+)$} $text -> cell field value]} {
        error "an edit takes CELL:length=L, CELL:trim=T or CELL:variant=V, not '$text'"
    }
    return [list $cell $field $value]
}

# The table's text with the edits made to the rows of their cells; each edit must find its row.
proc ::asqual::margin::edited_table {text edits} {
    set columns {label kind function drive nfet_w pfet_w length trim variant}
    set lines {}
    set done {}
    foreach line [split $text \n] {
        if {[regexp {^row\s} $line] && ![catch {llength $line}] && [llength $line] == 10} {
            set fields [lrange $line 1 end]
            set cell asqual__[lindex $fields 0]_[lindex $fields 3]
            set changed 0
            foreach item $edits {
                lassign $item name field value
                if {$name eq $cell} {
                    lset fields [lsearch -exact $columns $field] $value
                    lappend done $item
                    set changed 1
                }
            }
            if {$changed} {
                set line [list row {*}$fields]
            }
        }
        lappend lines $line
    }
    foreach item $edits {
        if {$item ni $done} {
            error "no row of the table is [lindex $item 0]"
        }
    }
    return [join $lines \n]
}

# The nominal figures that `signoff sim` prints for a bench at a corner: energy, NED and NSD.
proc ::asqual::margin::nominal_figures {text bench corner} {
    if {![regexp -line "^$bench $corner: energy_fj=(\\S+), ned=(\\S+), nsd=(\\S+)," $text -> energy ned nsd]} {
        error "signoff sim printed no nominal figures of $bench at $corner"
    }
    set figures [dict create energy_fj $energy ned $ned nsd $nsd]
    dict for {name value} $figures {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "signoff sim printed '$value' for $bench's $name at $corner"
        }
    }
    return $figures
}

# The figures that `signoff sim` prints for a bench at a corner with mismatch samples: nominal
# energy, NED and NSD, and the worst and mean sample of NED and NSD with the worst's sample.
proc ::asqual::margin::sim_figures {text bench corner} {
    set figures [nominal_figures $text $bench $corner]
    foreach name {ned nsd} {
        if {![regexp -line "^row ${bench}_${name}_mismatch_worst, \\S+ (\\S+) \\(at most \\S+\\) at $corner sample (\\d+);" $text -> worst sample]} {
            error "signoff sim printed no worst sample of $bench's $name at $corner"
        }
        if {![regexp -line "^row ${bench}_${name}_mismatch_mean, \\S+ (\\S+) \\(at most \\S+\\) at $corner, mean of (\\d+) samples" $text -> mean count]} {
            error "signoff sim printed no mean of $bench's $name at $corner"
        }
        if {$count != $::asqual::margin::samples} {
            error "signoff sim took $count samples of $bench's $name at $corner, not $::asqual::margin::samples"
        }
        dict set figures ${name}_worst $worst
        dict set figures ${name}_sample $sample
        dict set figures ${name}_mean $mean
    }
    dict for {name value} $figures {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "signoff sim printed '$value' for $bench's $name at $corner"
        }
    }
    return $figures
}

# PC to Y rise and fall delay (s) at a PC transition of 21.8 ns and 3 fF, from a results file.
proc ::asqual::margin::delays {path} {
    set results [::asqual::compare::read_values $path]
    set grid [dict get $results grid]
    set transition [lsearch -exact -real [dict get $grid pc_transitions] 21.8]
    set load [lsearch -exact -real [dict get $grid loads] 0.003]
    if {$transition < 0 || $load < 0} {
        error "$path has no point at 21.8 ns and 3 fF"
    }
    set found {}
    foreach edge {rise fall} {
        dict set found $edge [lindex [dict get $results clock Y ${edge}_delay] $transition $load]
    }
    return $found
}

proc ::asqual::margin::candidate {folder edits} {
    variable corners
    variable samples
    set folder [file normalize $folder]
    set tree [file join $folder tree]
    file delete -force $tree
    file mkdir $tree
    exec rsync -a --exclude build --exclude .git $::root/ $tree/
    file mkdir [file join $tree build]
    foreach kept {extracted netlist} {
        exec cp -r [file join $::root build $kept] [file join $tree build]
    }
    set items [lmap text $edits {edit $text}]
    set handle [open [file join $tree cells.tcl] r]
    set text [read $handle]
    close $handle
    set handle [open [file join $tree cells.tcl] w]
    puts -nonewline $handle [edited_table $text $items]
    close $handle
    set cells [lsort -unique [lmap item $items {lindex $item 0}]]
    set log [file join $folder build.log]
    set views {}
    set drawn {}
    foreach cell $cells {
        file delete [file join $tree build extracted $cell.spice] [file join $tree build netlist $cell.spice]
        lappend views build/views/xschem/$cell.sch build/views/xschem/$cell.sym build/views/mag/$cell.mag
        lappend drawn xschem/$cell.sch xschem/$cell.sym mag/$cell.mag lef/$cell.lef
    }
    # A changed row needs its placement searched and recorded before the views draw from it.
    exec make -C $tree placements PLACED=$cells >& $log
    exec make -C $tree {*}$views >>& $log
    exec make -C $tree install FILES=$drawn >>& $log
    exec make -C $tree {*}[lmap cell $cells {format build/extracted/%s.spice $cell}] >>& $log
    set figures {}
    foreach cell $cells {
        set bench [regsub {^asqual__} $cell ""]
        foreach corner $corners {
            # signoff sim exits non-zero where a row is missed; its figures are read all the same.
            catch {exec sh -c "cd [list $tree] && signoff sim signoff/corners.toml $bench --corner $corner --samples $samples 2>&1"} text
            set handle [open [file join $folder $bench.$corner.txt] w]
            puts $handle $text
            close $handle
            dict set figures $cell $corner [sim_figures $text $bench $corner]
            exec make -C $tree build/char/$cell/$corner/results.tcl >>& $log
            dict for {edge delay} [delays [file join $tree build char $cell $corner results.tcl]] {
                dict set figures $cell $corner ${edge}_ps [expr {$delay * 1e12}]
            }
        }
        foreach corner $::asqual::margin::nominal_corners {
            catch {exec sh -c "cd [list $tree] && signoff sim signoff/corners.toml $bench --corner $corner --samples 0 2>&1"} text
            set handle [open [file join $folder $bench.$corner.txt] w]
            puts $handle $text
            close $handle
            dict set figures $cell $corner [nominal_figures $text $bench $corner]
        }
    }
    set handle [open [file join $folder figures.tcl] w]
    puts $handle "# Generated by bench/margin.tcl; do not edit."
    puts $handle [list edits $edits]
    dict for {cell corners_figures} $figures {
        dict for {corner values} $corners_figures {
            puts $handle [list [list $cell $corner] $values]
        }
    }
    close $handle
    return $figures
}

# The candidates' table from their figures files.
proc ::asqual::margin::candidates_table {folders} {
    set lines [list "| candidate | cell | corner | energy (fJ) | NED | NSD | NED worst (sample) | NED mean | NSD worst (sample) | NSD mean | PC to Y rise / fall (ps) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach folder $folders {
        set path [file join $folder figures.tcl]
        set name [file tail $folder]
        foreach {cell corner values} [read_figures $path] {
            if {![dict exists $values ned_worst]} {
                lappend lines [format "| %s | %s | %s | %.3f | %.3f | %.4f | | | | | |" $name $cell $corner \
                    [dict get $values energy_fj] [dict get $values ned] [dict get $values nsd]]
                continue
            }
            lappend lines [format "| %s | %s | %s | %.3f | %.3f | %.4f | %.3f (%d) | %.3f | %.4f (%d) | %.4f | %.0f / %.0f |" \
                $name $cell $corner [dict get $values energy_fj] [dict get $values ned] [dict get $values nsd] \
                [dict get $values ned_worst] [dict get $values ned_sample] [dict get $values ned_mean] \
                [dict get $values nsd_worst] [dict get $values nsd_sample] [dict get $values nsd_mean] \
                [dict get $values rise_ps] [dict get $values fall_ps]]
        }
    }
    return [join $lines \n]
}

# A figures file's {CELL CORNER FIGURES ...}: each key but the edits is a cell and a corner.
proc ::asqual::margin::read_figures {path} {
    set found {}
    dict for {key values} [::asqual::compare::read_values $path] {
        if {$key eq "edits"} {
            continue
        }
        if {[llength $key] != 2} {
            error "$path: '$key' is no cell and corner"
        }
        lappend found {*}$key $values
    }
    return $found
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            loads {
                if {[llength $argv] < 3} {
                    error "usage: tclsh bench/margin.tcl loads FOLDER CELL..."
                }
                puts [::asqual::margin::loads_table [lindex $argv 1] [lrange $argv 2 end]]
            }
            candidate {
                if {[llength $argv] < 3} {
                    error "usage: tclsh bench/margin.tcl candidate FOLDER EDIT..."
                }
                ::asqual::margin::candidate [lindex $argv 1] [lrange $argv 2 end]
                puts [::asqual::margin::candidates_table [list [lindex $argv 1]]]
            }
            candidates {
                puts [::asqual::margin::candidates_table [lrange $argv 1 end]]
            }
            default {
                error "usage: tclsh bench/margin.tcl loads FOLDER CELL... | candidate FOLDER EDIT... | candidates FOLDER..."
            }
        }
    } problem]} {
        puts stderr "margin: $problem"
        exit 1
    }
}
