* reflop leakage {{cell}}
.include "{{models}}"
.include "{{netlist}}"
* Gear, because trapezoidal ringing leaves tens of pA in a mean supply current
.option gmin={{gmin}} method=gear klu
.temp {{temp}}
.param vdd={{vdd}} {{levels}}

* supplies
{{supplies}}

* stimulus: the state is stored through the cell's own pins, then held
{{stimulus}}

xdut {{ports}} {{cell}}

.control
set num_threads=1
{{points}}
.endc
.end
