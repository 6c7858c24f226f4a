* hold butterfly of one bitcell

vsupply vdd 0 {vdd}

* hold bias through driver and precharge resistance
rwwl wwl 0 1k
rrwl rwl 0 1k
rwbl wbl vdd 1k
rwblb wblb vdd 1k
rrbl rbl vdd 1k

xcell wwl rwl wbl wblb rbl vdd 0 bitcell

* both curves must come from this one instance, because mismatch is drawn per instance.
* each storage node has its own force source, connected or released by altering its resistor (10m or 1e15 ohm).
vforceq forceq 0 0
rforceq forceq xcell.q 1e15
vforceqb forceqb 0 0
rforceqb forceqb xcell.qb 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let supply_level = @vsupply[dc]

* q forced, qb from the right inverter
alter rforceq 10m
dc vforceq 0 $&supply_level 2m
let qb = v(xcell.qb)
let supply = v(vdd)
wrdata hold_force_q.txt qb supply

* qb forced, q from the left inverter
alter rforceq 1e15
alter rforceqb 10m
dc vforceqb 0 $&supply_level 2m
let q = v(xcell.q)
let supply = v(vdd)
wrdata hold_force_qb.txt q supply
.endc

.end
