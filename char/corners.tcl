# Corners of the characterisation, as the locked limits name them. The Liberty file of a corner
# is lib/asqual__<library>.lib.
namespace eval ::asqual::char {
    variable corners [dict create \
        tt      {process tt temperature 27  vdd 1.8 library tt_027C_1v80} \
        ss_hot  {process ss temperature 125 vdd 1.8 library ss_125C_1v80} \
        ss_cold {process ss temperature -40 vdd 1.8 library ss_n40C_1v80} \
        ff_cold {process ff temperature -40 vdd 1.8 library ff_n40C_1v80} \
        ff_hot  {process ff temperature 125 vdd 1.8 library ff_125C_1v80}]
}

proc ::asqual::char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (one of [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}
