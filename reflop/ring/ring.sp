* reflop ring {{cell}}, {{stages}} stages of inv_2
.include "{{models}}"
.include "{{inverter}}"
.include "{{netlist}}"
.option gmin={{gmin}} klu
.temp {{temp}}
.param vdd={{vdd}}

* supplies: the inverters and the loads draw from sources of their own
vring vdd_ring 0 {vdd}
vload vdd_load 0 {vdd}
vhigh high 0 {vdd}

{{instances}}

* alternate levels from stage 0, which leave the last stage and stage 0 in conflict
.ic {{initial}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {{step}} {{stop}} 0 {{step}}
wrdata {{waves}} {{vectors}}
.endc
.end
