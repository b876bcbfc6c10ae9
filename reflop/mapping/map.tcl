# Yosys (yosys -c): map a design onto reflop's written cells and prove it against the RTL

proc listed {name} {
    return [split [string trim $::env($name)] "\n"]
}

set rtl $::env(REFLOP_RTL)
set top $::env(REFLOP_TOP)
set cell_liberty [listed REFLOP_CELL_LIBERTY]
set logic_liberty [listed REFLOP_LOGIC_LIBERTY]
set gate_liberty [listed REFLOP_GATE_LIBERTY]
set models [listed REFLOP_MODELS]
set techmap [listed REFLOP_TECHMAP]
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
# read_verilog warns of every latch it infers, even from always_latch, so
# the RTL is read with slang, which does not.
yosys read_slang $rtl
yosys synth -top $top -noabc
foreach path $gate_liberty {
    yosys clockgate -liberty $path
}

# A written cell that dfflibmap cannot match is placed by a techmap file
# instead, and the proof below still reads the cell's own Liberty function.
if {[llength $techmap]} {
    foreach path $techmap {
        yosys techmap -map $path
    }
} else {
    set dfflibmap dfflibmap
    foreach path $cell_liberty {
        lappend dfflibmap -liberty $path
    }
    yosys {*}$dfflibmap
}

# The kit copy lacks every cell that does what a written gate does, so abc
# can only take the written one for that function.
set abc [list abc -liberty $kit_liberty -script $abc_script]
foreach path $logic_liberty {
    lappend abc -liberty $path
}
foreach pattern $dont_use {
    lappend abc -dont_use $pattern
}
yosys {*}$abc

# tied pins
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean
yosys stat
yosys select -assert-none {t:$*}
yosys write_verilog -noattr -noexpr $netlist

# gold: the RTL as written
yosys design -reset
yosys read_slang $rtl
yosys hierarchy -top $top
yosys proc
yosys opt_clean
yosys clk2fflogic
yosys design -stash gold

# gate: the mapped netlist on the written cells and the kit's own gates
# The written cells are read first and without -ignore_miss_func, so that a
# written cell without a function fails here instead of being replaced by
# the kit's definition.
foreach model $models {
    yosys read_slang $model
}
foreach path [concat $cell_liberty $logic_liberty] {
    yosys read_liberty $path
}
yosys read_liberty -nooverwrite -ignore_miss_func $kit_liberty
yosys read_verilog $netlist
yosys hierarchy -check -top $top
yosys proc
yosys flatten
yosys opt_clean
yosys clk2fflogic
yosys design -stash gate

# equivalence
# clk2fflogic puts every flop and latch on one global clock, so a gated
# clock or an open latch is compared as logic and not taken on trust.
yosys design -copy-from gold -as gold $top
yosys design -copy-from gate -as gate $top
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple
yosys equiv_induct -seq 5
yosys equiv_status -assert
