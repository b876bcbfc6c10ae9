* reflop energy {{cell}} {{pin}} {{related_pin}}
.include "{{models}}"
.include "{{netlist}}"
.option gmin={{gmin}} klu
.temp {{temp}}
.param vdd={{vdd}} {{parameters}}

* supplies
{{supplies}}

* stimulus
{{stimulus}}

xdut {{ports}} {{cell}}
{{load}}

.control
set num_threads=1
{{points}}
.endc
.end
