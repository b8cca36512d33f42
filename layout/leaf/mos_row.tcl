# Transistor row leaf: units of one kit device side by side, wired to buses inside a guard ring

source [file join [file dirname [info script]] leaf_common.tcl]

set row_params {device kind w l nf pattern nets body bottom top guard span wide bus_width wide_width}

# Bus and ring geometry in um
set bus_pitch 0.8
set bus_gap 0.7
set ring_gap 0.9
set unit_gap 0.2

# Offsets of the generator's diffusion from its cell box, and of the gate contact from the diffusion top
proc row_offsets {kind} {
    if {$kind eq "p"} {
        return {0.18 0.31 0.205}
    }
    return {0.125 0.13 0.16}
}

# Parse the net table: token/drain/gate/source entries separated by commas
proc row_net_table {} {
    global nets
    set table [dict create]
    foreach entry [split $nets ,] {
        set fields [split $entry /]
        if {[llength $fields] != 4} {
            error "net entry $entry is not token/drain/gate/source"
        }
        dict set table [lindex $fields 0] [lrange $fields 1 3]
    }
    return $table
}

proc row_draw {} {
    global device kind w l nf pattern body bottom top guard span bus_width wide_width
    global bus_pitch bus_gap ring_gap unit_gap wide
    set table [row_net_table]
    set units [split $pattern ,]
    set bottom_nets [split $bottom ,]
    set top_nets [split $top ,]
    lassign [row_offsets $kind] off_x off_y gate_off
    set params [list w $w l $l nf $nf guard 0 topc 1 botc 0 full_metal 1]

    # Place the first unit to learn the generator's cell box
    box 0um 0um 0um 0um
    magic::gencell $device unit0 {*}$params
    select cell unit0
    set scale [cif scale out]
    set bounds [box values]
    set left [expr {[lindex $bounds 0] * $scale}]
    set base [expr {[lindex $bounds 1] * $scale}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * $scale}]
    move [expr {-$left}]um [expr {-$base}]um
    select clear

    set diff_bottom $off_y
    set diff_top [expr {$off_y + $w}]
    set gate_bottom [expr {$diff_top + $gate_off}]
    set gate_top [expr {$gate_bottom + 0.23}]
    set finger_pitch [expr {$l + 0.29}]

    # Space the units by their diffusion, because the generator's cell box leaves out part of the implant
    set pitch [expr {$nf * $finger_pitch + 0.29 + 2 * $off_x + $unit_gap}]

    # Bus heights, nearest the devices first
    # Bus heights, nearest the devices first, a supply net's bus wide for its current
    set bus_y [dict create]
    set bus_w [dict create]
    set edge [expr {$diff_bottom - $bus_gap}]
    foreach net $bottom_nets {
        set width [expr {$net in [split $wide ,] ? $wide_width : $bus_width}]
        dict set bus_w bottom,$net $width
        dict set bus_y bottom,$net [expr {$edge - $width / 2}]
        set edge [expr {$edge - $width - ($bus_pitch - $bus_width)}]
    }
    set low [expr {$edge + ($bus_pitch - $bus_width)}]
    set edge [expr {$gate_top + $bus_gap}]
    foreach net $top_nets {
        set width [expr {$net in [split $wide ,] ? $wide_width : $bus_width}]
        dict set bus_w top,$net $width
        dict set bus_y top,$net [expr {$edge + $width / 2}]
        set edge [expr {$edge + $width + ($bus_pitch - $bus_width)}]
    }
    set high [expr {$edge - ($bus_pitch - $bus_width)}]

    set index 0
    foreach token $units {
        if {![dict exists $table $token]} {
            error "unit $token has no nets"
        }
        lassign [dict get $table $token] drain gate source
        set x0 [expr {$index * $pitch}]
        if {$index > 0} {
            box ${x0}um 0um ${x0}um 0um
            magic::gencell $device unit$index {*}$params
            select cell unit$index
            set bounds [box values]
            move [expr {$x0 - [lindex $bounds 0] * $scale}]um [expr {-[lindex $bounds 1] * $scale}]um
            select clear
        }

        # Take each source and drain strip down to its bus
        for {set finger 0} {$finger <= $nf} {incr finger} {
            set net [expr {$finger % 2 ? $drain : $source}]
            if {![dict exists $bus_y bottom,$net]} {
                error "net $net of unit $token has no bus below"
            }
            set y [dict get $bus_y bottom,$net]
            set x [expr {$x0 + $off_x + 0.145 + $finger * $finger_pitch}]
            leaf_paint metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {$diff_bottom + 0.1}]
            leaf_via $x $y
        }

        # Join the gate contacts and take them up to the gate's bus
        if {![dict exists $bus_y top,$gate]} {
            error "gate $gate of unit $token has no bus above"
        }
        set first [expr {$x0 + $off_x + 0.145 + 0.28}]
        set last [expr {$x0 + $off_x + 0.145 + $nf * $finger_pitch - 0.28}]
        leaf_paint metal1 $first $gate_bottom $last $gate_top
        set middle [expr {($first + $last) / 2}]
        set y [dict get $bus_y top,$gate]
        leaf_paint metal1 [expr {$middle - 0.13}] $gate_bottom [expr {$middle + 0.13}] [expr {$y + 0.16}]
        leaf_via $middle $y
        incr index
    }
    set width [expr {max($index * $pitch, $span)}]

    # Ring: the guard ring's contact centres sit ring_gap outside the buses
    if {[llength $top_nets] == 0} { set high $gate_top }
    set ring_left [expr {-$ring_gap}]
    set ring_right [expr {$width + $ring_gap}]
    set ring_bottom [expr {$low - $ring_gap}]
    set ring_top [expr {$high + $ring_gap}]
    if {$kind eq "p"} {
        set ring_types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set ring_types {plus_diff_type psd plus_contact_type psc sub_type pwell}
    }
    set ring [dict merge $sky130::ruleset $ring_types {full_metal 1}]
    set cx [expr {($ring_left + $ring_right) / 2}]
    set cy [expr {($ring_bottom + $ring_top) / 2}]
    box ${cx}um ${cy}um ${cx}um ${cy}um
    sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] $ring
    set ports [dict create]

    # Ring the well with substrate taps on a bus of their own, before the well, because the kit's ring paints
    # pwell over all it encloses
    if {$guard ne "none"} {
        set margin [expr {$kind eq "p" ? 1.4 : 1.0}]
        set outer_left [expr {$ring_left - $margin}]
        set outer_right [expr {$ring_right + $margin}]
        set outer_bottom [expr {$ring_bottom - $margin}]
        set outer_top [expr {$ring_top + $margin}]
        set substrate [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type pwell full_metal 1}]
        box ${cx}um ${cy}um ${cx}um ${cy}um
        sky130::guard_ring [expr {$outer_right - $outer_left}] [expr {$outer_top - $outer_bottom}] $substrate
        set bus [leaf_ring_bus $outer_left $outer_right $outer_bottom $bus_width]
        leaf_port $guard metal2 {*}$bus 99
        dict set ports $guard 99
    }

    # Well over the devices and their ring
    if {$kind eq "p"} {
        leaf_paint nwell [expr {$ring_left - 0.6}] [expr {$ring_bottom - 0.6}] [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]
    }

    # Buses, the body's tied to the ring on the left, a net on both sides keeping one port
    set port 1
    foreach side {bottom top} {
        foreach net [set ${side}_nets] {
            set bus [leaf_bus [dict get $bus_y $side,$net] [dict get $bus_w $side,$net] $ring_left $ring_right \
                [expr {$net eq $body}]]

            # Leave the dummies' gate bus unlabelled, because the ring ties it to the body's bus below
            if {$side eq "top" && $net eq $body} {
                continue
            }
            if {[dict exists $ports $net]} {
                leaf_port_again $net metal2 {*}$bus
            } else {
                dict set ports $net $port
                leaf_port $net metal2 {*}$bus $port
                incr port
            }
        }
    }
}

leaf_build $row_params {
    row_draw
}
