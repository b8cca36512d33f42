# Passive row leaf: kit capacitors and resistors side by side, wired to buses inside a guard ring

source [file join [file dirname [info script]] leaf_common.tcl]

set row_params {devices top bottom guard span}

# Bus and ring geometry in um; device_gap keeps a neighbour's metal3 1.34 um from a MiM cap (capm.11)
set bus_width 0.4
set bus_pitch 0.8
set bus_gap 0.7
set ring_gap 0.9
set device_gap 1.2
set riser_width 0.26
set via_pad_y 0.32

# Kit offsets in um: the bottom plate beyond a MiM cap, a riser's start beyond a resistor's body
set plate_margin 0.2
set head_reach 1.0

# Parse the device table: kind/w/l/first/second entries separated by commas
proc row_device_table {} {
    global devices top bottom
    set top_nets [split $top ,]
    set bottom_nets [split $bottom ,]
    foreach side {top bottom} {
        set nets [set ${side}_nets]
        if {[llength [lsort -unique $nets]] != [llength $nets]} {
            error "$side buses $nets name a net twice"
        }
    }
    set table {}
    foreach entry [split $devices ,] {
        set fields [split $entry /]
        if {[llength $fields] != 5} {
            error "device entry $entry is not kind/w/l/first/second"
        }
        lassign $fields kind w l first second
        if {$kind ni {mim xhigh high generic}} {
            error "device entry $entry: kind $kind is not mim, xhigh, high or generic"
        }
        if {![string is double -strict $w] || ![string is double -strict $l]} {
            error "device entry $entry: w and l must be numbers in um"
        }
        if {$kind eq "xhigh" && abs($w - 0.35) > 1e-6} {
            error "device entry $entry: the kit's xhigh resistor is 0.35 um wide"
        }
        if {$kind eq "high" && [row_width_name $w] eq ""} {
            error "device entry $entry: the kit's high resistor is 0.35, 0.69, 1.41, 2.85 or 5.73 um wide"
        }
        if {$first ni $top_nets} {
            error "device entry $entry: first terminal $first has no bus in top ($top)"
        }
        if {$second ni $bottom_nets} {
            error "device entry $entry: second terminal $second has no bus in bottom ($bottom)"
        }
        lappend table [list $kind $w $l $first $second]
    }
    if {[llength $table] == 0} {
        error "no devices"
    }
    return $table
}

# Kit name of a poly resistor width, such as 0p69, or nothing for a width the kit does not draw
proc row_width_name {w} {
    foreach width {0.35 0.69 1.41 2.85 5.73} {
        if {abs($w - $width) < 1e-6} {
            return [string map {. p} $width]
        }
    }
    return ""
}

# Kit generator and parameters of one device
proc row_kit_device {kind w l} {
    switch -- $kind {
        mim {
            return [list sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]]
        }
        xhigh {
            return [list sky130_fd_pr__res_xhigh_po_0p35 [list w $w l $l guard 0]]
        }
        high {
            return [list sky130_fd_pr__res_high_po_[row_width_name $w] [list w $w l $l guard 0]]
        }
        generic {
            return [list sky130_fd_pr__res_generic_po [list w $w l $l guard 0]]
        }
    }
}

# Paint a layer over a box given by its centre line x, half width and two heights
proc row_strip {layer x half y1 y2} {
    leaf_paint $layer [leaf_um [expr {$x - $half}]] [leaf_um [expr {min($y1, $y2)}]] \
        [leaf_um [expr {$x + $half}]] [leaf_um [expr {max($y1, $y2)}]]
}

# Paint a square contact of the given size centred at (x, y)
proc row_square {layer x y size} {
    row_strip $layer $x [expr {$size / 2.0}] [expr {$y - $size / 2.0}] [expr {$y + $size / 2.0}]
}

# Place one kit device with its box's left edge at x and its middle on y = 0, and return its box in um
proc row_place {kind w l instance x} {
    lassign [row_kit_device $kind $w $l] generator params
    set scale [cif scale out]
    set left [expr {round($x / $scale)}]
    box ${left}i 0i ${left}i 0i
    magic::gencell sky130::$generator $instance {*}$params
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    set dy [expr {-(($y1 + $y2) / 2)}]
    move [expr {$left - $x1}]i ${dy}i
    select clear
    return [list [expr {$left * $scale}] [expr {($y1 + $dy) * $scale}] [expr {($left + $x2 - $x1) * $scale}] \
        [expr {($y2 + $dy) * $scale}]]
}

# Take a MiM cap's plates out to metal1 above and below it, and return where the risers start and the leads end
proc row_mim_leads {x l} {
    global plate_margin

    # Reach the top plate from metal4 through a stack clear of the bottom plate; Magic keeps unrelated metal3
    # 1.34 um from the cap (capm.11), so the stack starts that far out
    set edge [expr {$l / 2.0}]
    set via3_y [expr {$edge + 1.65}]
    set via2_y [expr {$via3_y + 0.6}]
    set top_via1_y [expr {$via2_y + 0.55}]
    row_strip metal4 $x 0.3 [expr {$edge - 0.5}] [expr {$via3_y + 0.2}]
    row_square via3 $x $via3_y 0.32
    row_strip metal3 $x 0.25 [expr {$via3_y - 0.25}] [expr {$via2_y + 0.25}]
    row_square via2 $x $via2_y 0.28
    row_strip metal2 $x 0.25 [expr {$via2_y - 0.25}] [expr {$top_via1_y + 0.25}]
    leaf_via $x $top_via1_y

    # Reach the bottom plate on metal3 below the cap
    set via2_y [expr {-$edge - $plate_margin - 0.5}]
    set bottom_via1_y [expr {$via2_y - 0.55}]
    row_strip metal3 $x 0.25 [expr {-$edge}] [expr {$via2_y - 0.25}]
    row_square via2 $x $via2_y 0.28
    row_strip metal2 $x 0.25 [expr {$via2_y + 0.25}] [expr {$bottom_via1_y - 0.25}]
    leaf_via $x $bottom_via1_y
    return [list $top_via1_y $bottom_via1_y [expr {$top_via1_y + 0.25}] [expr {$bottom_via1_y - 0.25}]]
}

# Run a metal1 riser from a lead to its bus
proc row_riser {x y bus_y} {
    global riser_width via_pad_y
    set end [expr {$bus_y > $y ? $bus_y + $via_pad_y / 2 : $bus_y - $via_pad_y / 2}]
    row_strip metal1 $x [expr {$riser_width / 2}] $y $end
    leaf_via $x $bus_y
}

proc row_draw {} {
    global cell top bottom guard span
    global bus_width bus_pitch bus_gap ring_gap device_gap plate_margin head_reach
    set table [row_device_table]
    set top_nets [split $top ,]
    set bottom_nets [split $bottom ,]

    # Place the devices left to right and note each one's leads
    set leads {}
    set high 0.0
    set low 0.0
    set x 0.0
    set index 0
    foreach device $table {
        lassign $device kind w l first second
        lassign [row_place $kind $w $l device$index $x] left base right roof
        puts "leaf $cell: device$index $kind w $w l $l from $first to $second"
        if {$kind eq "mim"} {
            set middle [expr {$left + $plate_margin + $w / 2.0}]
            lassign [row_mim_leads $middle $l] top_y bottom_y reach_high reach_low
            set roof [expr {max($roof, $reach_high)}]
            set base [expr {min($base, $reach_low)}]
        } else {
            # Start each riser inside the kit's head pad, which runs about 2 um out from each end of the body
            set middle [expr {($left + $right) / 2.0}]
            set top_y [expr {$l / 2.0 + $head_reach}]
            set bottom_y [expr {-$top_y}]
        }
        lappend leads [list $middle $top_y $first $bottom_y $second]
        set high [expr {max($high, $roof)}]
        set low [expr {min($low, $base)}]
        set x [expr {$right + $device_gap}]
        incr index
    }
    set width [expr {max($x - $device_gap, $span)}]

    # Bus heights, nearest the devices first
    set bus_y [dict create]
    set index 0
    foreach net $bottom_nets {
        dict set bus_y bottom,$net [leaf_um [expr {$low - $bus_gap - $index * $bus_pitch - $bus_width / 2}]]
        incr index
    }
    set index 0
    foreach net $top_nets {
        dict set bus_y top,$net [leaf_um [expr {$high + $bus_gap + $index * $bus_pitch + $bus_width / 2}]]
        incr index
    }

    # Run every lead to its bus
    foreach lead $leads {
        lassign $lead middle top_y first bottom_y second
        row_riser $middle $top_y [dict get $bus_y top,$first]
        row_riser $middle $bottom_y [dict get $bus_y bottom,$second]
    }

    # Ring: the guard ring's contact centres sit ring_gap outside the devices and the buses
    set ring_left [leaf_um [expr {-$ring_gap}]]
    set ring_right [leaf_um [expr {$width + $ring_gap}]]
    set ring_bottom [leaf_um [expr {$low - $bus_gap - [llength $bottom_nets] * $bus_pitch + $bus_pitch - $bus_width \
        - $ring_gap}]]
    set ring_top [leaf_um [expr {$high + $bus_gap + [llength $top_nets] * $bus_pitch - $bus_pitch + $bus_width \
        + $ring_gap}]]
    set ring [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type pwell full_metal 1}]
    set cx [leaf_um [expr {($ring_left + $ring_right) / 2}]]
    set cy [leaf_um [expr {($ring_bottom + $ring_top) / 2}]]
    box ${cx}um ${cy}um ${cx}um ${cy}um
    sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] $ring
    puts "leaf $cell: [llength $table] devices, [llength $bottom_nets] buses below, [llength $top_nets] above,\
        ring [format %.2f [expr {$ring_right - $ring_left}]] x [format %.2f [expr {$ring_top - $ring_bottom}]] um"

    # Tie the ring to the guard bus along its bottom side
    set guard_bus [leaf_ring_bus $ring_left $ring_right $ring_bottom $bus_width]

    # Buses, a net on both sides keeping one port; a bus of the guard net is tied to the ring on the left
    set ports [dict create]
    set port 1
    foreach side {bottom top} {
        foreach net [set ${side}_nets] {
            set bus [leaf_bus [dict get $bus_y $side,$net] $bus_width $ring_left $ring_right [expr {$net eq $guard}]]
            if {[dict exists $ports $net]} {
                leaf_port_again $net metal2 {*}$bus
            } else {
                dict set ports $net $port
                leaf_port $net metal2 {*}$bus $port
                incr port
            }
        }
    }
    if {[dict exists $ports $guard]} {
        leaf_port_again $guard metal2 {*}$guard_bus
    } else {
        leaf_port $guard metal2 {*}$guard_bus $port
    }
}

leaf_build $row_params {
    row_draw
}
