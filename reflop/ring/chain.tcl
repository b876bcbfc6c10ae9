# OpenSTA (sta -no_init -no_splash -exit): delay through a chain of the written cell, rise and fall

source [file join [file dirname [info script]] design.tcl]

set kind $::env(REFLOP_CHAIN)
set input_pin $::env(REFLOP_INPUT_PIN)
set output_pin $::env(REFLOP_OUTPUT_PIN)
set start [get_ports start]
set finish [get_ports finish]
set_input_transition $::env(REFLOP_SLEW_NS) $start

proc path {edge from} {
    set ends [find_timing_paths {*}$from -${edge}_to [get_ports finish] -path_delay max]
    if {[llength $ends] != 1} {
        error "[llength $ends] paths to the $edge of finish, one expected"
    }
    # report_checks frees the path ends that find_timing_paths returned
    set arrival [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
    puts "reflop: path $edge"
    report_checks {*}$from -${edge}_to [get_ports finish] -format full_clock_expanded -fields {slew cap} \
        -digits 6
    puts "reflop: arrival $edge $arrival"
}

switch -- $kind {
    divider {
        # Each stage's output is a clock at half the rate of its own clock.
        # With the clocks propagated, the latency of the last one holds the
        # ripple through every stage before it.
        create_clock -name input -period 1000 $start
        set master input
        for {set k 0} {$k < $stages - 1} {incr k} {
            set name divided$k
            create_generated_clock -name $name -master_clock $master -divide_by 2 \
                -source [get_pins stage$k/$input_pin] [get_pins stage$k/$output_pin]
            set master $name
        }
        set_propagated_clock [all_clocks]
        set_output_delay 0 -clock input $finish
        path rise {}
        path fall {}
    }
    gates {
        create_clock -name virtual -period 1000
        set_input_delay 0 -clock virtual $start
        set_output_delay 0 -clock virtual $finish
        path rise [list -rise_from $start]
        path fall [list -fall_from $start]
    }
    latches {
        # How OpenSTA times latches held open depends on how GATE is held:
        # no path with GATE on a free port, and no delay after the first
        # stage with GATE tied to a constant. The chain's figure is therefore
        # the sum of each stage's arc as the delay calculator sees it, at the
        # slew and load it finds there.
        for {set k 0} {$k < $stages} {incr k} {
            puts "reflop: stage $k"
            report_dcalc -from [get_pins stage$k/$input_pin] -to [get_pins stage$k/$output_pin] -digits 6
        }
    }
    default {
        error "chain kind $kind is not divider, gates or latches"
    }
}
puts "reflop: done"
