# DAC sub-unit geometry

source [file join [file dirname [info script]] leaf_common.tcl]

set dac_params {device source_w source_l switch_w switch_l}

# Compute every coordinate of the sub-unit from the device sizes
proc dac_geometry {} {
    global source_w source_l switch_w switch_l
    set half_width [expr {$source_w / 2.0}]
    set half_length [expr {$source_l / 2.0}]

    # Current source, gate contact below, own guard ring
    dict set geometry half_width $half_width
    dict set geometry half_length $half_length
    dict set geometry ring_out_x [expr {$half_length + 0.80}]
    dict set geometry ring_bottom [expr {-($half_width + 0.715)}]
    dict set geometry ring_li_top [expr {-($half_width + 0.545)}]
    dict set geometry ring_top [expr {$half_width + 0.715}]
    dict set geometry diff_bottom [expr {-$half_width + 0.155}]
    dict set geometry diff_top [expr {$half_width + 0.155}]
    dict set geometry drain_x [expr {$half_length + 0.145}]
    dict set geometry source_x [expr {-($half_length + 0.145)}]
    dict set geometry gate_bottom [expr {-$half_width - 0.315}]
    dict set geometry gate_top [expr {-$half_width - 0.005}]
    dict set geometry gate_x [expr {$half_length - 0.02}]

    # Switch pair above the ring, gate contacts on top
    set drain_x [expr {$half_length + 0.145}]
    set switch_y [expr {$half_width + 0.715 + 0.5 + $switch_w / 2.0 + 0.155}]
    dict set geometry switch_y $switch_y
    dict set geometry switch_p_x [expr {$drain_x - 0.6}]
    dict set geometry switch_n_x [expr {$drain_x + 0.6}]
    dict set geometry switch_bottom [expr {$switch_y - $switch_w / 2.0 - 0.155}]
    dict set geometry switch_top [expr {$switch_y + $switch_w / 2.0 - 0.155}]

    # Pads that the tiler's tracks land on
    set top [dict get $geometry switch_top]
    dict set geometry zone_left [expr {-($half_length + 0.35)}]
    dict set geometry zone_right 0.35
    dict set geometry d_pad_bottom [expr {$top + 0.62}]
    dict set geometry d_pad_top [expr {$top + 0.92}]
    dict set geometry db_pad_bottom [expr {$top + 1.20}]
    dict set geometry db_pad_top [expr {$top + 1.50}]
    dict set geometry vss_bottom [expr {-($half_width + 0.775)}]
    dict set geometry vss_top [expr {-($half_width + 0.485)}]
    dict set geometry vss_left [expr {-($half_length + 0.50)}]
    dict set geometry vss_right [expr {$half_length + 0.50}]
    return $geometry
}

# Draw what the unit and the dummy share, and return the geometry
proc dac_draw_devices {} {
    global device source_w source_l switch_w switch_l
    set geometry [dac_geometry]
    set half_width [dict get $geometry half_width]
    set half_length [dict get $geometry half_length]

    # Place the current source and the switches
    leaf_device $device source 0 0 [list w $source_w l $source_l nf 1 guard 1 \
        topc 0 botc 1 full_metal 1]
    set switch_y [dict get $geometry switch_y]
    set switch [list w $switch_w l $switch_l nf 1 guard 0 topc 1 botc 0 full_metal 1]
    leaf_device $device switch_p [dict get $geometry switch_p_x] $switch_y $switch
    leaf_device $device switch_n [dict get $geometry switch_n_x] $switch_y $switch

    # Tie the source to the guard ring in li
    set source_x [dict get $geometry source_x]
    set diff_middle [expr {([dict get $geometry diff_bottom] + [dict get $geometry diff_top]) / 2.0}]
    leaf_paint locali [expr {-($half_length + 0.64)}] [expr {$diff_middle - 0.2}] \
        [expr {$source_x + 0.085}] [expr {$diff_middle + 0.2}]

    # Contact the bottom of the ring and form the ground pad
    leaf_paint metal1 [dict get $geometry vss_left] [dict get $geometry vss_bottom] \
        [dict get $geometry vss_right] [dict get $geometry vss_top]
    leaf_paint mcon [expr {-($half_length + 0.40)}] [dict get $geometry ring_bottom] \
        [expr {$half_length + 0.40}] [dict get $geometry ring_li_top]

    # Widen the gate strip into a via landing
    leaf_paint metal1 [expr {-[dict get $geometry gate_x]}] [dict get $geometry gate_bottom] \
        [dict get $geometry gate_x] [expr {-$half_width - 0.005}]

    # Run the drain up to the switch pair
    set drain_x [dict get $geometry drain_x]
    set switch_bottom [dict get $geometry switch_bottom]
    leaf_paint metal1 [expr {$drain_x - 0.115}] [dict get $geometry diff_top] \
        [expr {$drain_x + 0.115}] [expr {$switch_bottom + 0.1}]
    set switch_p_x [dict get $geometry switch_p_x]
    set switch_n_x [dict get $geometry switch_n_x]
    leaf_paint metal1 [expr {$switch_p_x + 0.105}] [expr {$switch_bottom - 0.25}] \
        [expr {$switch_n_x - 0.105}] [expr {$switch_bottom + 0.1}]

    # Widen the output strips into via landings
    set switch_top [dict get $geometry switch_top]
    leaf_paint metal1 [expr {$switch_p_x - 0.42}] $switch_bottom [expr {$switch_p_x - 0.105}] $switch_top
    leaf_paint metal1 [expr {$switch_n_x + 0.105}] $switch_bottom [expr {$switch_n_x + 0.42}] $switch_top

    # Draw the switch-gate pads across the track zone
    set left [dict get $geometry zone_left]
    leaf_paint metal1 $left [dict get $geometry d_pad_bottom] [expr {$switch_p_x + 0.145}] \
        [dict get $geometry d_pad_top]
    leaf_paint metal1 [expr {$switch_p_x - 0.145}] [expr {$switch_top + 0.16}] [expr {$switch_p_x + 0.145}] \
        [dict get $geometry d_pad_top]
    leaf_paint metal1 $left [dict get $geometry db_pad_bottom] [expr {$switch_n_x + 0.145}] \
        [dict get $geometry db_pad_top]
    leaf_paint metal1 [expr {$switch_n_x - 0.145}] [expr {$switch_top + 0.16}] [expr {$switch_n_x + 0.145}] \
        [dict get $geometry db_pad_top]
    return $geometry
}
