* reflop energy {{cell}} {{pin}} {{related_pin}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.option gmin={{gmin}}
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
