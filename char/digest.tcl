# tclsh char/digest.tcl LIBERTY...: fails where a Liberty file's recorded inputs digest differs
# from the digest of the inputs as they are now (the extracted netlists under build/extracted, the
# LEF files, the table and the characteriser), or where it records none.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root asqual]
package require asqual

namespace eval ::asqual::digest {}

# Problems of the named files against the current digest, one line each; empty where all agree.
proc ::asqual::digest::stale {paths current} {
    set problems {}
    foreach path $paths {
        if {[catch {::asqual::liberty::recorded_digest $path} recorded]} {
            lappend problems $recorded
        } elseif {$recorded ne $current} {
            lappend problems "$path is stale: it records inputs $recorded, and they are now $current; `make corners` builds it again"
        }
    }
    return $problems
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh char/digest.tcl LIBERTY..."
        exit 2
    }
    if {[catch {
        set rows [::asqual::table::read [file join $root cells.tcl]]
        set current [::asqual::liberty::digest $root [::asqual::liberty::inputs $rows]]
        set problems [::asqual::digest::stale $argv $current]
    } problem]} {
        puts stderr "digest: $problem"
        exit 1
    }
    if {[llength $problems]} {
        puts stderr "digest: [join $problems "\ndigest: "]"
        exit 1
    }
    puts "digest: [llength $argv] Liberty files record the current inputs $current"
}
