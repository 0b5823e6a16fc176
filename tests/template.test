package require tcltest 2
namespace import ::tcltest::*
package require asqual

test template-tap-reach "taps at the template's pitch leave no point further than the reach" -body {
    expr {[::asqual::template::tap_distance [::asqual::template::get site_width]] <= [::asqual::template::get tap_reach]}
} -result 1

test template-tap-reach-figure "the farthest point lies 14.16 um from a tap" -body {
    ::asqual::template::tap_distance 480
} -result 14160

test template-unknown "an unknown template entry is refused" -body {
    ::asqual::template::get pin_height
} -returnCodes error -result "row template has no entry 'pin_height'"

test template-grid "every template length lies on the grid" -body {
    set off {}
    dict for {key value} $::asqual::template::row {
        if {[string is integer -strict $value] && $key ni {grid tap_pitch_sites} && $value % [::asqual::template::get grid]} {
            lappend off $key
        }
    }
    set off
} -result {}

test template-rows-on-grid "device rows and the pin row lie on the router's rows" -body {
    lmap key {lower_row_y upper_row_y pfet_row_y pin_y} {::asqual::layout::grid_row [::asqual::template::get $key]}
} -result {3 9 15 13}

test template-well-edge "n diffusion keeps 0.34 um below the well edge and p diffusion 0.18 um inside" -body {
    set half [expr {[::asqual::template::get finger_width] / 2}]
    set edge [::asqual::template::get well_edge]
    list [expr {$edge - ([::asqual::template::get upper_row_y] + $half)}] \
        [expr {[::asqual::template::get pfet_row_y] - $half - $edge}]
} -result {425 265}

cleanupTests
