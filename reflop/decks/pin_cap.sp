* reflop pin capacitance {{cell}} {{pin}} {{state}}
.include "{{models}}"
.include "{{netlist}}"
.option gmin={{gmin}} klu
.temp {{temp}}
.param vdd={{vdd}} tr=100p settle=1n start=1n ta=2n tb=4n

* supplies
{{supplies}}

* stimulus: the pin rises at ta and falls at tb, the state held around it
{{stimulus}}

xdut {{ports}} {{cell}}

.control
set num_threads=1
{{points}}
.endc
.end
