# tclsh block/netcheck.tcl WRITTEN.v ROUTED.v: the routed netlist, written with its supply pins,
# against the written one.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root asqual]
package require asqual
source [file join $root block spice.tcl]

namespace eval ::asqual::netcheck {
    variable clocks {PC1 PC2 PC3 PC4}
    variable supplies {VPWR VPWR VPB VPWR VGND VGND VNB VGND}
}

# Cells that the flow may add: those of kind tap and fill in the table.
proc ::asqual::netcheck::added_cells {} {
    set found {}
    foreach row [::asqual::table::read [file join $::root cells.tcl]] {
        if {[dict get $row kind] in {tap fill}} {
            lappend found [dict get $row name]
        }
    }
    return $found
}

# Problems of a routed design, written with its supply pins, against the written one, as a list
# of lines; empty where the routed netlist holds exactly the written instances with the same
# cells and signal connections, tap and fill cells with supply pins alone besides, every supply
# pin on its own supply net and every pin on a power-clock net a PC pin.
proc ::asqual::netcheck::compare {written routed added} {
    variable clocks
    variable supplies
    set problems {}
    if {[dict get $written module] ne [dict get $routed module]} {
        lappend problems "the routed module is [dict get $routed module], not [dict get $written module]"
    }
    set ports [dict remove [dict get $routed ports] {*}[lsort -unique [dict values $supplies]]]
    if {[lsort -stride 2 [dict get $written ports]] ne [lsort -stride 2 $ports]} {
        lappend problems "the ports differ: [lsort -stride 2 $ports] against [lsort -stride 2 [dict get $written ports]]"
    }
    set expected {}
    foreach instance [dict get $written instances] {
        dict set expected [dict get $instance name] $instance
    }
    set seen {}
    foreach instance [dict get $routed instances] {
        set name [dict get $instance name]
        set cell [dict get $instance cell]
        set pins [dict get $instance pins]

        # Supply pins and power-clock nets
        dict for {pin net} $pins {
            if {[dict exists $supplies $pin]} {
                if {$net ne [dict get $supplies $pin]} {
                    lappend problems "supply pin $pin of $name is on net $net"
                }
            } elseif {($net in $clocks) != ($pin eq "PC")} {
                lappend problems "pin $pin of $name is on net $net"
            }
        }
        set signals [dict remove $pins {*}[dict keys $supplies]]

        if {![dict exists $expected $name]} {
            if {$cell ni $added} {
                lappend problems "instance $name of $cell is not in the written netlist"
            } elseif {[dict size $signals]} {
                lappend problems "the added $cell $name connects [join [dict keys $signals] {, }]"
            }
            continue
        }
        dict set seen $name 1
        set want [dict get $expected $name]
        if {$cell ne [dict get $want cell]} {
            lappend problems "instance $name is $cell, not [dict get $want cell]"
        }
        if {[lsort -stride 2 $signals] ne [lsort -stride 2 [dict get $want pins]]} {
            lappend problems "instance $name connects [lsort -stride 2 $signals], not [lsort -stride 2 [dict get $want pins]]"
        }
    }
    dict for {name instance} $expected {
        if {![dict exists $seen $name]} {
            lappend problems "instance $name of [dict get $instance cell] is missing"
        }
    }
    return $problems
}

proc ::asqual::netcheck::check {written_path routed_path} {
    set problems [compare [::asqual::spice::read_verilog $written_path] \
        [::asqual::spice::read_verilog $routed_path] [added_cells]]
    if {[llength $problems]} {
        error "the routed netlist differs from the written one:\n[join $problems \n]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 2} {
            error "usage: tclsh block/netcheck.tcl WRITTEN.v ROUTED.v"
        }
        ::asqual::netcheck::check {*}$argv
        puts "the routed netlist holds the written instances and connections"
    } problem]} {
        puts stderr "netcheck: $problem"
        exit 1
    }
}
