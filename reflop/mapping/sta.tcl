# OpenSTA (sta -no_init -exit): time a mapped design on reflop's written cells, then again from its SDF

set written [split [string trim $::env(REFLOP_WRITTEN_LIBERTY)] "\n"]
set kit_liberty $::env(REFLOP_KIT_LIBERTY)
set netlist $::env(REFLOP_NETLIST)
set top $::env(REFLOP_TOP)
set sdf $::env(REFLOP_SDF)
set input_edge $::env(REFLOP_INPUT_EDGE)
set clocks [split [string trim $::env(REFLOP_CLOCKS)] "\n"]
set period 10.0

proc library_name {path} {
    set channel [open $path]
    set head [read $channel 4096]
    close $channel
    if {![regexp {library\s*\(\s*"?([^")\s]+)"?\s*\)} $head -> name]} {
        error "$path does not open with a library group"
    }
    return $name
}

# libraries
set written_libraries {}
set written_cells {}
foreach path $written {
    read_liberty $path
    set library [library_name $path]
    lappend written_libraries $library
    foreach cell [get_lib_cells $library/*] {
        lappend written_cells [get_name $cell]
    }
}
read_liberty $kit_liberty

# Two libraries that hold the same cell are not a choice between them.
# OpenSTA links the instance to the first one read and takes delays from the
# last one read, so a kit copy of a written cell would be timed silently.
foreach name $written_cells {
    set owners [get_lib_cells */$name]
    if {[llength $owners] != 1} {
        error "$name is defined by [llength $owners] libraries, exactly one must hold it"
    }
}

# design
read_verilog $netlist
link_design $top
foreach instance [get_cells *] {
    set cell [get_property $instance liberty_cell]
    set library [get_name [get_property $cell library]]
    set name [get_name $cell]
    if {[lsearch -exact $written_cells $name] >= 0} {
        if {[lsearch -exact $written_libraries $library] < 0} {
            error "[get_full_name $instance] is linked to $name from $library, not from a written library"
        }
        puts "reflop: linked [get_full_name $instance] $name $library"
    }
}

# constraints
set_cmd_units -time ns
create_clock -name clk -period $period [get_ports clk]
foreach path $clocks {
    source $path
}
set_propagated_clock [all_clocks]
switch -- $input_edge {
    rise {set launch {}}
    fall {set launch -clock_fall}
    default {error "input edge $input_edge is neither rise nor fall"}
}
set inputs [all_inputs -no_clocks]
if {[llength $inputs]} {
    set_input_delay 0 -clock clk {*}$launch $inputs
}
set_output_delay 0 -clock clk [all_outputs]

# A register without a clock, such as a ripple stage whose generated clock
# is missing, gives no path at all, so check_setup must find nothing.
check_setup -verbose

# timing from the Liberty
puts "reflop: timing from Liberty"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_worst_slack -max -digits 4

# timing from the SDF
write_sdf -digits 4 -no_timestamp $sdf
read_sdf $sdf
puts "reflop: timing from SDF"
report_annotated_delay
report_annotated_check
report_checks -path_delay max -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
puts "reflop: done"
