# Capacitance and then resistance extraction of one drawn cell, run by make in
# build/rc/CELL with CELL and ROOT set. tanvo.parasitics joins the two.

set cell $::env(CELL)
set root $::env(ROOT)
crashbackups stop
drc off

if {[catch {
    gds read [file join $root build gds $cell.gds]
    load $cell
    select top cell
    expand
    flatten ${cell}_flat
    load ${cell}_flat
    cellname delete $cell
    select top cell

    # pins become ports before the inner nets are labelled, which stay plain labels
    port makeall
    set handle [open [file join $root build gds $cell.nets]]
    foreach line [split [read -nonewline $handle] \n] {
        lassign $line net layer x y
        box values ${x}um ${y}um ${x}um ${y}um
        label $net c $layer
    }
    close $handle

    extract do local
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $cell.lumped.spice

    # every net, including the supplies, keeps its resistance here
    extresist simplify off
    extresist threshold 0
    extresist tolerance 1e-6
    extresist all
    ext2spice extresist on
    ext2spice -o $cell.magic.spice
} message]} {
    puts stderr "$cell: $message"
    exit 1
}
quit -noprompt
