# DAC dummy sub-unit leaf

source [file join [file dirname [info script]] dac_common.tcl]

leaf_build $dac_params {
    set geometry [dac_draw_devices]

    # Tie every terminal to ground
    set half_length [dict get $geometry half_length]
    set switch_p_x [dict get $geometry switch_p_x]
    set switch_n_x [dict get $geometry switch_n_x]
    set switch_bottom [dict get $geometry switch_bottom]
    set gate_x [dict get $geometry gate_x]
    leaf_paint metal1 [expr {-$gate_x}] [dict get $geometry vss_top] [expr {-$gate_x + 0.3}] \
        [dict get $geometry gate_bottom]
    leaf_paint metal1 [expr {$half_length - 0.3}] [dict get $geometry vss_bottom] [expr {$half_length + 0.26}] \
        [dict get $geometry diff_top]
    leaf_paint metal1 [expr {$switch_p_x - 0.42}] $switch_bottom [expr {$switch_p_x + 0.335}] \
        [dict get $geometry d_pad_top]
    leaf_paint metal1 [expr {$switch_n_x - 0.335}] $switch_bottom [expr {$switch_n_x + 0.42}] \
        [dict get $geometry db_pad_top]

    leaf_port vss metal1 [dict get $geometry vss_left] [dict get $geometry vss_bottom] \
        [dict get $geometry vss_right] [dict get $geometry vss_top] 1
}
