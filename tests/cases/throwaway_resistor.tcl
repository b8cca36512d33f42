# Single res_xhigh_po leaf for the registry test

source [file join [file dirname [info script]] .. .. layout leaf leaf_common.tcl]

leaf_build {device length} {
    global device length
    leaf_device $device resistor 0 0 [list w 0.35 l $length guard 1 full_metal 1 vias 1]

    # Label both heads on metal1 and the guard ring on li
    set head [expr {$length / 2.0 + 1.0}]
    leaf_port a metal1 -0.1 [expr {$head - 0.5}] 0.1 [expr {$head + 0.5}] 1
    leaf_port b metal1 -0.1 [expr {-$head - 0.5}] 0.1 [expr {-$head + 0.5}] 2
    leaf_port vss locali -0.8 -0.1 -0.7 0.1 3
}
