# Yosys (yosys -c): map the counter onto reflop's written cells and prove it against the RTL

set here [file dirname [file normalize [info script]]]
set rtl [file join $here counter.v]
set gate_model [file join $here dlclkp.sv]
set flop_liberty $::env(REFLOP_FLOP_LIBERTY)
set gate_liberty $::env(REFLOP_GATE_LIBERTY)
set kit_liberty $::env(REFLOP_KIT_LIBERTY)
set netlist $::env(REFLOP_NETLIST)

# The kit's adders are multi-output cells, which ABC cannot use and warns
# about. The lpflow cells belong to power-gated blocks and the probe cells to
# test access, so neither is wanted in plain logic.
set dont_use {
    sky130_fd_sc_hd__fa* sky130_fd_sc_hd__ha_*
    sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe*
}

# ABC's default script runs scorr, which warns on a purely combinational
# network, so the same script is given without it.
set abc_script {+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put}

# synthesis
yosys read_verilog $rtl
yosys synth -top counter -noabc
yosys clockgate -liberty $gate_liberty
yosys dfflibmap -liberty $flop_liberty

set abc [list abc -liberty $kit_liberty -script $abc_script]
foreach pattern $dont_use {
    lappend abc -dont_use $pattern
}
yosys {*}$abc
yosys opt_clean
yosys stat
yosys select -assert-none {t:$*}
yosys write_verilog -noattr -noexpr $netlist

# gold: the RTL as written
yosys design -reset
yosys read_verilog $rtl
yosys hierarchy -top counter
yosys proc
yosys opt_clean
yosys clk2fflogic
yosys design -stash gold

# gate: the mapped netlist on the written flop and the kit's own gates
# The written flop is read first and without -ignore_miss_func, so that a
# written cell without a function fails here instead of being replaced by
# the kit's definition.
yosys read_slang $gate_model
yosys read_liberty $flop_liberty
yosys read_liberty -nooverwrite -ignore_miss_func $kit_liberty
yosys read_verilog $netlist
yosys hierarchy -check -top counter
yosys proc
yosys flatten
yosys opt_clean
yosys clk2fflogic
yosys design -stash gate

# equivalence
# clk2fflogic puts every flop and the gate's latch on one global clock, so
# the gated clock is compared as logic and not taken on trust.
yosys design -copy-from gold -as gold counter
yosys design -copy-from gate -as gate counter
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple
yosys equiv_induct -seq 5
yosys equiv_status -assert
