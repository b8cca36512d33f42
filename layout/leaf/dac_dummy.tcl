# DAC dummy sub-unit leaf

source [file join [file dirname [info script]] dac_common.tcl]

if {[catch {
    leaf_read_params
    leaf_open
    set g [leaf_geometry]
    leaf_draw_devices $g

    # Tie every terminal to ground
    set hl [dict get $g hl]
    set xp [dict get $g xp]
    set xn [dict get $g xn]
    set sb [dict get $g switch_bottom]
    set gx [dict get $g gate_x]
    leaf_paint metal1 [expr {-$gx}] [dict get $g vss_top] [expr {-$gx + 0.3}] [dict get $g gate_bottom]
    leaf_paint metal1 [expr {$hl - 0.3}] [dict get $g vss_bottom] [expr {$hl + 0.26}] [dict get $g diff_top]
    leaf_paint metal1 [expr {$xp - 0.42}] $sb [expr {$xp + 0.335}] [dict get $g dpad_top]
    leaf_paint metal1 [expr {$xn - 0.335}] $sb [expr {$xn + 0.42}] [dict get $g dbpad_top]

    leaf_port vss metal1 [dict get $g vss_left] [dict get $g vss_bottom] \
        [dict get $g vss_right] [dict get $g vss_top] 1

    leaf_drc
    leaf_write
} message]} {
    puts stderr "leaf: $message"
    exit 1
}
quit -noprompt
