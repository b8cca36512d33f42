# Flat capacitance extraction of a drawn cell

# Take the GDS, cell and output from variables set ahead of this script, else from the environment
proc wiring_settings {} {
    foreach {name variable} {gds WIRING_GDS cell WIRING_CELL out WIRING_OUT} {
        if {[info exists ::$name]} {
            continue
        }
        if {![info exists ::env($variable)]} {
            error "neither $name nor $variable is set"
        }
        set ::$name $::env($variable)
    }
    set ::gds [file normalize $::gds]
    set ::target [file normalize $::out]
    if {![file isfile $::gds]} {
        error "$::gds: GDS missing"
    }
}

# Read the GDS and flatten the cell into a new cell of its own name
proc wiring_flatten {} {
    global gds cell
    gds read $gds
    if {[cellname list exists $cell] eq "0"} {
        error "$gds holds no cell $cell"
    }

    # Rename the drawn cell first, so that the flat copy and its subcircuit keep the cell's name
    cellname rename $cell ${cell}_drawn
    load ${cell}_drawn -silent
    select top cell
    flatten $cell
    load $cell -silent
}

# Extract capacitance and coupling only, and write every capacitor however small
proc wiring_extract {} {
    global cell target

    # Work in the target's folder, because ext2spice looks for the .ext file in the current folder
    file mkdir [file dirname $target]
    cd [file dirname $target]
    extract style ngspice()
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no length
    extract all

    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $target $cell
}

# Write every capacitance in farads, because ext2spice gives them with a scale suffix (47.7f) that the
# wiring reader does not take, and report the capacitors and any net that no label names
proc wiring_farads {} {
    global cell out target
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6}
    set file [open $target]
    set lines [split [string trimright [read $file] \n] \n]
    close $file

    # Read the capacitors and keep the place of the first
    set capacitors {}
    set kept {}
    set place -1
    foreach line $lines {
        if {![string match {C*} $line]} {
            lappend kept $line
            continue
        }
        if {$place < 0} {
            set place [llength $kept]
        }
        lassign $line name first second value
        set suffix [string index $value end]
        if {[dict exists $scales $suffix]} {
            set value [expr {[string range $value 0 end-1] * [dict get $scales $suffix]}]
        }
        lappend capacitors [list $first $second $value]
    }
    if {![llength $capacitors]} {
        error "$target holds no capacitors"
    }

    # Sort them, because ext2spice writes them in a different order on every run
    set count 0
    set total 0.0
    set unnamed [dict create]
    set written {}
    foreach capacitor [lsort -index 0 [lsort -index 1 [lsort -real -index 2 $capacitors]]] {
        lassign $capacitor first second value
        lappend written [format "C%d %s %s %.6g" $count $first $second $value]
        incr count
        set total [expr {$total + $value}]
        foreach net [list $first $second] {
            if {[string match {*#} $net]} {
                dict set unnamed $net 1
            }
        }
    }
    set file [open $target w]
    puts $file [join [linsert $kept $place {*}$written] \n]
    close $file
    puts [format "wiring: wrote %s, %d capacitors of %s, %.1f fF, %d unnamed nets" $out $count $cell \
        [expr {$total * 1e15}] [dict size $unnamed]]
}

if {[catch {
    crashbackups stop
    drc off
    wiring_settings
    wiring_flatten
    wiring_extract
    wiring_farads
} message]} {
    puts stderr "wiring: $message"
    exit 1
}
quit -noprompt
