# OpenSTA: the ring or chain netlist on the written cells, sourced by ring.tcl and chain.tcl

set libraries [split [string trim $::env(REFLOP_LIBERTY)] "\n"]
set netlist $::env(REFLOP_NETLIST)
set top $::env(REFLOP_TOP)
set stages $::env(REFLOP_STAGES)

foreach path $libraries {
    read_liberty $path
}
read_verilog $netlist
link_design $top
set_cmd_units -time ns -capacitance fF

# Each cell must come from exactly one of the libraries, because OpenSTA
# takes delays from the last library read that holds it.
foreach instance [get_cells *] {
    set name [get_name [get_property $instance liberty_cell]]
    if {[llength [get_lib_cells */$name]] != 1} {
        error "$name is defined by [llength [get_lib_cells */$name]] libraries, exactly one must hold it"
    }
}

# Tied inputs are still, or report_power would give them the default
# input activity and carry it on to the outputs of the loads.
foreach {port level} {tie_high 1 tie_low 0} {
    if {[llength [get_ports -quiet $port]]} {
        set_case_analysis $level [get_ports $port]
        set_power_activity -input_ports [get_ports $port] -density 0 -duty $level
    }
}
