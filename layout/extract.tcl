# Capacitance extraction of a drawn block
# Run from build/extract/CELL with CELL set. The flattened copy gives one netlist with every coupling
# capacitance between nets, which a hierarchical extraction would split across the generators' cells.
set cell $env(CELL)
if {[catch {
    gds read ../../gds/$cell.gds
    load $cell
    select top cell
    flatten flat_$cell
    load flat_$cell
    select top cell

    # extract devices and capacitance only
    extract style ngspice()
    extract do local
    extract all

    # write one flat subcircuit, every capacitance kept
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o $cell.magic.spice
} message]} {
    puts stderr "extraction of $cell failed: $message"
    exit 1
}
quit -noprompt
