# DAC sub-unit leaf

source [file join [file dirname [info script]] dac_common.tcl]

if {[catch {
    leaf_read_params
    leaf_open
    set g [leaf_geometry]
    leaf_draw_devices $g

    # Label the ports
    set xp [dict get $g xp]
    set xn [dict get $g xn]
    set sb [dict get $g switch_bottom]
    set st [dict get $g switch_top]
    leaf_port d metal1 [dict get $g zone_left] [dict get $g dpad_bottom] \
        [dict get $g zone_right] [dict get $g dpad_top] 1
    leaf_port db metal1 [dict get $g zone_left] [dict get $g dbpad_bottom] \
        [dict get $g zone_right] [dict get $g dbpad_top] 2
    leaf_port iop metal1 [expr {$xp - 0.42}] $sb [expr {$xp - 0.105}] $st 3
    leaf_port ion metal1 [expr {$xn + 0.105}] $sb [expr {$xn + 0.42}] $st 4
    leaf_port vbias metal1 [expr {-[dict get $g gate_x]}] [dict get $g gate_bottom] \
        [dict get $g gate_x] [dict get $g gate_top] 5
    leaf_port vss metal1 [dict get $g vss_left] [dict get $g vss_bottom] \
        [dict get $g vss_right] [dict get $g vss_top] 6

    leaf_drc
    leaf_write
} message]} {
    puts stderr "leaf: $message"
    exit 1
}
quit -noprompt
