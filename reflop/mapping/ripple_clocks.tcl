# OpenSTA: generated clocks of the ripple divider, sourced by sta.tcl after the clock on clk

proc driver {net} {
    foreach pin [get_pins -of_objects [get_nets $net]] {
        if {[get_property $pin direction] eq "output"} {
            return $pin
        }
    }
    error "net $net has no driver"
}

proc clock_pin {pin} {
    return [get_pins [get_full_name [get_cells -of_objects $pin]]/CLK]
}

# Each stage's Q is a clock at half the rate of the clock on its CLK pin.
# The first stage toggles on the rising edge of clk. Every later stage is
# clocked through the inverter after the stage before it, so it toggles on
# the falling edges of that stage's clock, which are edges 2, 4 and 6.
# The master clock is named because OpenSTA's own search for it never ends
# once the stage's D is fed back from its Q and the flop has a setup arc.
set stages {
    count[0] div2 clk  {-divide_by 2}
    count[1] div4 div2 {-edges {2 4 6}}
    count[2] div8 div4 {-edges {2 4 6}}
}
foreach {net name master edges} $stages {
    set output [driver $net]
    create_generated_clock -name $name -master_clock $master {*}$edges -source [clock_pin $output] $output
}
