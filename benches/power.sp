power at 200 MHz, alternating writes and reads of a checkerboard
.include $ROOT/spice/akeleakscreen.spice
.include $ROOT/benches/stimulus/power.inc

Vdd vdd_source 0 {vdd}
Vmeter vdd_source vdd 0
XDUT vdd 0 clk ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ tm tsel0 tsel1 tsel2 tsel3 ical vth stb flag akeleakscreen

* next stage on every output
CQ0 q0 0 20f
CQ1 q1 0 20f
CQ2 q2 0 20f
CQ3 q3 0 20f
CQ4 q4 0 20f
CQ5 q5 0 20f
CQ6 q6 0 20f
CQ7 q7 0 20f
CQ8 q8 0 20f
CQ9 q9 0 20f
CQ10 q10 0 20f
CQ11 q11 0 20f
CQ12 q12 0 20f
CQ13 q13 0 20f
CQ14 q14 0 20f
CQ15 q15 0 20f
CFLAG flag 0 20f

* test pins parked by the tester
VTM tm_tester 0 0
RTM tm_tester tm 100
VTSEL0 tsel0 0 0
VTSEL1 tsel1 0 0
VTSEL2 tsel2 0 0
VTSEL3 tsel3 0 0
VSTB stb_tester 0 0
RSTB stb_tester stb 100
VVTH vth 0 0
CICAL ical 0 100p
RICAL ical 0 1k

* the default solver stays, because with klu and the 0 v meter in the supply the operating
* point fails at tt and ngspice falls back to a transient one

* on the drawn column the trapezoidal rule stopped on 'timestep too small' at a clock edge (83.7 ns)
.option method=gear

.control
set num_threads=1
save v(clk) i(vmeter) v(vdd_source)
tran 20p 107n 0 1n

* steady state: cycles 5 to 20 of alternating writes and reads
meas tran supply_amps avg i(vmeter) from=27n to=107n
let average_mw = supply_amps*v(vdd_source)[0]*1e3
print average_mw
.endc
.end
