# Magic script: extract one kit cell with capacitance for ngspice.
# The cell name and output file come from REFLOP_CELL and REFLOP_OUTPUT.

if {[catch {
    set cell $::env(REFLOP_CELL)
    set output $::env(REFLOP_OUTPUT)

    # Magic creates an empty cell when the layout is missing, so we check first.
    if {![file exists $cell.mag]} {
        error "layout $cell.mag not found in [pwd]"
    }
    load $cell
    select top cell

    # capacitance only
    extract no resistance
    extract all

    # flat netlist with every coupling capacitor kept
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $output
} message]} {
    puts stderr "extract.tcl: $message"
    exit 1
}
quit -noprompt
