* reflop arcs {{cell}} {{related_pin}} to {{pin}} {{timing_type}} {{when}}
.include "{{models}}"
.include "{{netlist}}"
.option gmin={{gmin}} klu
.temp {{temp}}
.param vdd={{vdd}} cload=1f tra=100p trb=100p settle=1n start=1n ta=2n release=3n tb=4n

* supplies
{{supplies}}

* stimulus: the related pin ramps at ta (output rises) and tb (output falls)
{{stimulus}}

xdut {{ports}} {{cell}}
cload {{pin}} 0 {cload}

.control
set num_threads=1
{{points}}
.endc
.end
