* reflop cycle {{cell}} {{case}}
.include "{{models}}"
.include "{{netlist}}"
.option gmin={{gmin}} klu
.temp {{temp}}
.param vdd={{vdd}}

* supplies
{{supplies}}

* stimulus
{{stimulus}}

xdut {{ports}} {{cell}}
{{load}}

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}
{{measures}}
.endc
.end
