# OpenSTA (sta -no_init -no_splash -exit): internal power of one written cell over a clock cycle

set liberty $::env(REFLOP_LIBERTY)
set netlist $::env(REFLOP_NETLIST)
set top $::env(REFLOP_TOP)
set instance $::env(REFLOP_INSTANCE)
set clock_port $::env(REFLOP_CLOCK)
set period $::env(REFLOP_PERIOD_NS)
set slew $::env(REFLOP_SLEW_NS)
set load $::env(REFLOP_LOAD_FF)
set activities [split [string trim $::env(REFLOP_ACTIVITIES)] "\n"]

# design
read_liberty $liberty
read_verilog $netlist
link_design $top

# The clock is propagated so that its pin sees the input transition,
# where an ideal clock would give it the clock's own transition of 0.
set_cmd_units -time ns -capacitance fF
create_clock -name clock -period $period [get_ports $clock_port]
set_propagated_clock [all_clocks]
set_input_transition $slew [all_inputs]
set_load $load [all_outputs]

# activities: port, transitions a clock period, duty
foreach line $activities {
    if {[llength $line] != 3} {
        error "activity line '$line' is not port, activity and duty"
    }
    lassign $line port activity duty
    set_power_activity -input_ports [get_ports $port] -activity $activity -duty $duty
}

foreach pin [get_pins $instance/*] {
    puts "reflop: activity [get_full_name $pin] [get_property $pin activity]"
}
report_power -instances [get_cells $instance] -digits 8
puts "reflop: done"
