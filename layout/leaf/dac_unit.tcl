# DAC sub-unit leaf

source [file join [file dirname [info script]] dac_common.tcl]

leaf_build $dac_params {
    set geometry [dac_draw_devices]

    # Label the ports
    set switch_p_x [dict get $geometry switch_p_x]
    set switch_n_x [dict get $geometry switch_n_x]
    set switch_bottom [dict get $geometry switch_bottom]
    set switch_top [dict get $geometry switch_top]
    leaf_port d metal1 [dict get $geometry zone_left] [dict get $geometry d_pad_bottom] \
        [dict get $geometry zone_right] [dict get $geometry d_pad_top] 1
    leaf_port db metal1 [dict get $geometry zone_left] [dict get $geometry db_pad_bottom] \
        [dict get $geometry zone_right] [dict get $geometry db_pad_top] 2
    leaf_port iop metal1 [expr {$switch_p_x - 0.42}] $switch_bottom [expr {$switch_p_x - 0.105}] $switch_top 3
    leaf_port ion metal1 [expr {$switch_n_x + 0.105}] $switch_bottom [expr {$switch_n_x + 0.42}] $switch_top 4
    leaf_port vbias metal1 [expr {-[dict get $geometry gate_x]}] [dict get $geometry gate_bottom] \
        [dict get $geometry gate_x] [dict get $geometry gate_top] 5
    leaf_port vss metal1 [dict get $geometry vss_left] [dict get $geometry vss_bottom] \
        [dict get $geometry vss_right] [dict get $geometry vss_top] 6
}
