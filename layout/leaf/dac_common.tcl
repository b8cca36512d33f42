# DAC sub-unit geometry

# Read the parameter file that LEIDA wrote for this cell
proc leaf_read_params {} {
    if {![info exists ::env(LEAF_PARAMS)]} {
        error "LEAF_PARAMS is not set"
    }
    uplevel #0 [list source $::env(LEAF_PARAMS)]
    foreach name {cell source_w source_l switch_w switch_l} {
        if {![info exists ::$name]} {
            error "$::env(LEAF_PARAMS): $name is not set"
        }
    }
}

# Open the cell empty
proc leaf_open {} {
    global cell

    # Create the cell before loading it, because load would read a copy that an earlier build left in the folder
    cellname create $cell
    load $cell -silent
}

# Paint a layer over a box given in microns
proc leaf_paint {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Label a port on metal
proc leaf_port {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port $name make $index
}

# Place one kit device with its centre at (x, y)
proc leaf_device {instance x y params} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $instance {*}$params
    select cell $instance
    set bounds [box values]
    set scale [cif scale out]
    set cx [expr {([lindex $bounds 0] + [lindex $bounds 2]) * $scale / 2.0}]
    set cy [expr {([lindex $bounds 1] + [lindex $bounds 3]) * $scale / 2.0}]
    move [expr {$x - $cx}]um [expr {$y - $cy}]um
    select clear
}

# Compute every coordinate of the sub-unit from the device sizes
proc leaf_geometry {} {
    global source_w source_l switch_w switch_l
    set hw [expr {$source_w / 2.0}]
    set hl [expr {$source_l / 2.0}]

    # Current source, gate contact below, own guard ring
    dict set g hw $hw
    dict set g hl $hl
    dict set g ring_out_x [expr {$hl + 0.80}]
    dict set g ring_bottom [expr {-($hw + 0.715)}]
    dict set g ring_li_top [expr {-($hw + 0.545)}]
    dict set g ring_top [expr {$hw + 0.715}]
    dict set g diff_bottom [expr {-$hw + 0.155}]
    dict set g diff_top [expr {$hw + 0.155}]
    dict set g drain_x [expr {$hl + 0.145}]
    dict set g source_x [expr {-($hl + 0.145)}]
    dict set g gate_bottom [expr {-$hw - 0.315}]
    dict set g gate_top [expr {-$hw - 0.005}]
    dict set g gate_x [expr {$hl - 0.02}]

    # Switch pair above the ring, gate contacts on top
    set xd [expr {$hl + 0.145}]
    set switch_y [expr {$hw + 0.715 + 0.5 + $switch_w / 2.0 + 0.155}]
    dict set g switch_y $switch_y
    dict set g xp [expr {$xd - 0.6}]
    dict set g xn [expr {$xd + 0.6}]
    dict set g switch_bottom [expr {$switch_y - $switch_w / 2.0 - 0.155}]
    dict set g switch_top [expr {$switch_y + $switch_w / 2.0 - 0.155}]

    # Pads that the tiler's tracks land on
    set top [dict get $g switch_top]
    dict set g zone_left [expr {-($hl + 0.35)}]
    dict set g zone_right 0.35
    dict set g dpad_bottom [expr {$top + 0.62}]
    dict set g dpad_top [expr {$top + 0.92}]
    dict set g dbpad_bottom [expr {$top + 1.20}]
    dict set g dbpad_top [expr {$top + 1.50}]
    dict set g vss_bottom [expr {-($hw + 0.775)}]
    dict set g vss_top [expr {-($hw + 0.485)}]
    dict set g vss_left [expr {-($hl + 0.50)}]
    dict set g vss_right [expr {$hl + 0.50}]
    return $g
}

# Draw what the unit and the dummy share
proc leaf_draw_devices {g} {
    global source_w source_l switch_w switch_l
    set hw [dict get $g hw]
    set hl [dict get $g hl]

    # Place the current source and the switches
    leaf_device source 0 0 [list w $source_w l $source_l nf 1 guard 1 \
        topc 0 botc 1 full_metal 1]
    set ys [dict get $g switch_y]
    set switch [list w $switch_w l $switch_l nf 1 guard 0 topc 1 botc 0 full_metal 1]
    leaf_device switch_p [dict get $g xp] $ys $switch
    leaf_device switch_n [dict get $g xn] $ys $switch

    # Tie the source to the guard ring in li
    set sx [dict get $g source_x]
    set yc [expr {([dict get $g diff_bottom] + [dict get $g diff_top]) / 2.0}]
    leaf_paint locali [expr {-($hl + 0.64)}] [expr {$yc - 0.2}] [expr {$sx + 0.085}] [expr {$yc + 0.2}]

    # Contact the bottom of the ring and form the ground pad
    leaf_paint metal1 [dict get $g vss_left] [dict get $g vss_bottom] \
        [dict get $g vss_right] [dict get $g vss_top]
    leaf_paint mcon [expr {-($hl + 0.40)}] [dict get $g ring_bottom] \
        [expr {$hl + 0.40}] [dict get $g ring_li_top]

    # Widen the gate strip into a via landing
    leaf_paint metal1 [expr {-[dict get $g gate_x]}] [dict get $g gate_bottom] \
        [dict get $g gate_x] [expr {-$hw - 0.005}]

    # Run the drain up to the switch pair
    set xd [dict get $g drain_x]
    set sb [dict get $g switch_bottom]
    leaf_paint metal1 [expr {$xd - 0.115}] [dict get $g diff_top] [expr {$xd + 0.115}] [expr {$sb + 0.1}]
    set xp [dict get $g xp]
    set xn [dict get $g xn]
    leaf_paint metal1 [expr {$xp + 0.105}] [expr {$sb - 0.25}] [expr {$xn - 0.105}] [expr {$sb + 0.1}]

    # Widen the output strips into via landings
    set st [dict get $g switch_top]
    leaf_paint metal1 [expr {$xp - 0.42}] $sb [expr {$xp - 0.105}] $st
    leaf_paint metal1 [expr {$xn + 0.105}] $sb [expr {$xn + 0.42}] $st

    # Draw the switch-gate pads across the track zone
    set left [dict get $g zone_left]
    leaf_paint metal1 $left [dict get $g dpad_bottom] [expr {$xp + 0.145}] [dict get $g dpad_top]
    leaf_paint metal1 [expr {$xp - 0.145}] [expr {$st + 0.16}] [expr {$xp + 0.145}] [dict get $g dpad_top]
    leaf_paint metal1 $left [dict get $g dbpad_bottom] [expr {$xn + 0.145}] [dict get $g dbpad_top]
    leaf_paint metal1 [expr {$xn - 0.145}] [expr {$st + 0.16}] [expr {$xn + 0.145}] [dict get $g dbpad_top]
}

# Write the cell and its devices as .mag and GDS
proc leaf_write {} {
    global cell
    select top cell

    # Pin every timestamp to 1, because Magic stamps each saved cell with the time and treats 0 as unset
    set names [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    foreach name $names {
        cellname timestamp $name 1
    }
    writeall force {*}$names
    gds write $cell.gds
}

# Report and fail on DRC errors in the finished leaf
proc leaf_drc {} {
    global cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    puts "leaf $cell: $count DRC errors in Magic's full rules"
    if {$count > 0} {
        puts [drc listall why]
        return -code error "leaf $cell has DRC errors"
    }
}
