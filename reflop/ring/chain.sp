* reflop chain {{cell}}, {{kind}} of {{stages}} stages
.include "{{models}}"
.include "{{inverter}}"
.include "{{netlist}}"
.option gmin={{gmin}} klu
.temp {{temp}}
.param vdd={{vdd}}

* supplies
vchain vdd_chain 0 {vdd}
vhigh high 0 {vdd}

* input
vstart start 0 {{stimulus}}

{{instances}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {{step}} {{stop}} 0 {{step}}
wrdata {{waves}} {{vectors}}
.endc
.end
