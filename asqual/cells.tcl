# Cells of every kind from their table rows: ports, devices and drawing.

namespace eval ::asqual::cells {}

# Ports as {name direction use ...}, in the order of the schematic, layout and LEF.
proc ::asqual::cells::ports {row} {
    set found {}
    switch -- [dict get $row kind] {
        equal - wcs {
            foreach name [::asqual::network::ports [dict get $row function]] {
                switch -glob -- $name {
                    PC { lappend found $name input clock }
                    VGND - VNB { lappend found $name inout ground }
                    VPWR - VPB { lappend found $name inout power }
                    Y - Y_N { lappend found $name output signal }
                    default { lappend found $name input signal }
                }
            }
        }
        tap { set found {VGND inout ground VPWR inout power} }
        fill { set found {VGND inout ground VNB inout ground VPB inout power VPWR inout power} }
    }
    return $found
}

proc ::asqual::cells::devices {row {order rule}} {
    switch -- [dict get $row kind] {
        equal - wcs {
            return [::asqual::network::build [dict get $row function] [dict get $row kind] \
                [dict get $row nfet_w] [dict get $row pfet_w] [dict get $row length] $order]
        }
        default { return {} }
    }
}

proc ::asqual::cells::geometry {row} {
    switch -- [dict get $row kind] {
        equal - wcs { return [::asqual::layout::equal_cell [devices $row]] }
        tap { return [::asqual::layout::tap_cell] }
        fill { return [::asqual::layout::fill_cell [dict get $row drive]] }
    }
}
