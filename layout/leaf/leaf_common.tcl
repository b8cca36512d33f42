# Leaf cell procedures

# Read the parameter file that LEIDA wrote for this cell
proc leaf_read_params {names} {
    if {![info exists ::env(LEAF_PARAMS)]} {
        error "LEAF_PARAMS is not set"
    }
    uplevel #0 [list source $::env(LEAF_PARAMS)]
    foreach name [concat cell $names] {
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

# Label another piece of a net as a second pin of its port, with the index that Magic gave the port, because
# "port NAME make INDEX" numbers ports in the order made whatever index it is given
proc leaf_port_again {name layer x1 y1 x2 y2} {
    set index [port $name index]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer

    # Select the new label before making it a port, because "port NAME make" finds the net's first label again
    select clear
    select area label
    port make $index
    select clear
}

# Format a length in um on the 5 nm grid
proc leaf_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# A via from metal1 to metal2 at (x, y), with a metal1 landing long enough for the via's end enclosure
proc leaf_via {x y} {
    leaf_paint metal1 [leaf_um [expr {$x - 0.13}]] [leaf_um [expr {$y - 0.16}]] [leaf_um [expr {$x + 0.13}]] \
        [leaf_um [expr {$y + 0.16}]]
    leaf_paint via1 [leaf_um [expr {$x - 0.13}]] [leaf_um [expr {$y - 0.13}]] [leaf_um [expr {$x + 0.13}]] \
        [leaf_um [expr {$y + 0.13}]]
}

# A via from a ring's local interconnect up to metal2
proc leaf_tap {x y} {
    leaf_via $x $y
    leaf_paint mcon [leaf_um [expr {$x - 0.085}]] [leaf_um [expr {$y - 0.085}]] [leaf_um [expr {$x + 0.085}]] \
        [leaf_um [expr {$y + 0.085}]]
}

# Tie a ring's bottom side to a metal2 bus under it every 4 um or so, and return the bus box
proc leaf_ring_bus {left right bottom width} {
    set steps [expr {max(1, int(($right - $left) / 4.0))}]
    for {set step 0} {$step <= $steps} {incr step} {
        leaf_tap [leaf_um [expr {$left + 0.6 + $step * ($right - $left - 1.2) / $steps}]] $bottom
    }
    set bus [list [expr {$left + 0.4}] [expr {$bottom - $width / 2}] [expr {$right - 0.4}] [expr {$bottom + $width / 2}]]
    leaf_paint metal2 {*}$bus
    return $bus
}

# Paint a metal2 bus across a ring, tied to the ring on the left when it carries the ring's net, and return the
# box that its label covers
proc leaf_bus {y width ring_left ring_right tied} {
    set left [expr {$ring_left + 0.6}]
    if {$tied} {
        leaf_tap $ring_left $y
        leaf_paint metal2 [expr {$ring_left - 0.2}] [expr {$y - $width / 2}] $left [expr {$y + $width / 2}]
    }
    set bus [list $left [expr {$y - $width / 2}] [expr {$ring_right - 0.6}] [expr {$y + $width / 2}]]
    leaf_paint metal2 {*}$bus
    return $bus
}

# Place one kit device with its centre at (x, y)
proc leaf_device {generator instance x y params} {
    box 0um 0um 0um 0um
    magic::gencell $generator $instance {*}$params
    select cell $instance
    set bounds [box values]
    set scale [cif scale out]
    set centre_x [expr {([lindex $bounds 0] + [lindex $bounds 2]) * $scale / 2.0}]
    set centre_y [expr {([lindex $bounds 1] + [lindex $bounds 3]) * $scale / 2.0}]
    move [expr {$x - $centre_x}]um [expr {$y - $centre_y}]um
    select clear
}

# Write the cell and its devices as .mag and GDS
proc leaf_write {} {
    global cell
    select top cell

    # Check again in the fast style, because after a full check Magic 8.3 writes GDS without the layers that it
    # grows with bloat-all, and an xhigh resistor then loses its implant and reads back as generic poly
    drc style drc(fast)
    drc check
    drc catchup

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

# Run a leaf's drawing script, then check and write the cell
proc leaf_build {names body} {
    if {[catch {
        leaf_read_params $names
        leaf_open
        uplevel #0 $body
        leaf_drc
        leaf_write
    } message]} {
        puts stderr "leaf: $message"
        exit 1
    }
    quit -noprompt
}
