.include $ROOT/spice/akeleakscreen.spice

Vdd vdd 0 {vdd}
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

.option klu

.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 20p 27n 0 1n

let clk = v(clk)
let q0 = v(q0)
let q1 = v(q1)
let q2 = v(q2)
let q3 = v(q3)
let q4 = v(q4)
let q5 = v(q5)
let q6 = v(q6)
let q7 = v(q7)
let q8 = v(q8)
let q9 = v(q9)
let q10 = v(q10)
let q11 = v(q11)
let q12 = v(q12)
let q13 = v(q13)
let q14 = v(q14)
let q15 = v(q15)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata read_wave.txt clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc
