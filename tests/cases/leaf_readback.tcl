# Leaf read-back

if {[catch {
    load $::env(LEAF_CELL)
    select top cell
    gds write $::env(READBACK_GDS)
} message]} {
    puts stderr "readback: $message"
    exit 1
}
quit -noprompt
