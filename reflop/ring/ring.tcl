# OpenSTA (sta -no_init -no_splash -exit): period and power of the ring opened at stage 0

source [file join [file dirname [info script]] design.tcl]

set limit $::env(REFLOP_ITERATIONS)
set tolerance $::env(REFLOP_TOLERANCE_NS)
set rise $::env(REFLOP_SLEW_NS)
set fall $rise
set cut [get_ports cut]
set last [get_pins stage[expr {$stages - 1}]/Y]

create_clock -name virtual -period 1000
set_input_delay 0 -clock virtual $cut
set_output_delay 0 -clock virtual [get_ports out]

proc traversal {edge} {
    set ends [find_timing_paths -${edge}_from [get_ports cut] -to [get_ports out] -path_delay max]
    if {[llength $ends] != 1} {
        error "[llength $ends] paths from the $edge of cut to out, one expected"
    }
    return [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
}

# The slews at the cut are taken from the output of the last stage until
# they settle. The ring has an odd count, so a rise at cut falls at out.
set converged 0
for {set iteration 1} {$iteration <= $limit} {incr iteration} {
    set_input_transition -rise $rise $cut
    set_input_transition -fall $fall $cut
    set next_rise [get_property $last slew_max_rise]
    set next_fall [get_property $last slew_max_fall]
    puts "reflop: slew $iteration $rise $fall $next_rise $next_fall"
    set converged [expr {abs($next_rise - $rise) < $tolerance && abs($next_fall - $fall) < $tolerance}]
    set rise $next_rise
    set fall $next_fall
    if {$converged} {
        break
    }
}

if {$converged} {
    set_input_transition -rise $rise $cut
    set_input_transition -fall $fall $cut
    set rising [traversal rise]
    set falling [traversal fall]
    puts "reflop: traversal rise $rising"
    puts "reflop: traversal fall $falling"
    report_checks -rise_from $cut -to [get_ports out] -fields {slew cap} -digits 6
    report_checks -fall_from $cut -to [get_ports out] -fields {slew cap} -digits 6

    # power at the ring's own period, with the clock propagated so that its
    # pins see the converged slews rather than an ideal edge
    set period [expr {$rising + $falling}]
    create_clock -name ring -period $period $cut
    set_propagated_clock [get_clocks ring]
    puts "reflop: power period $period"
    report_power -instances [get_cells {stage* load*}] -digits 8
} else {
    puts "reflop: slew not settled after $limit iterations"
}
puts "reflop: done"
