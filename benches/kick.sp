* strobe disturbance of sout: one column, 80 nA into ical, the latch on sout against vth

vsupply vdd 0 {vdd}
vtm tm_tester 0 {vdd}
rtm tm_tester tm 100

* column and sensor
iical 0 ical 80n
cical ical 0 100p
rical ical 0 10g
xmir ical sbus 0 cal_mirror
xsns sbus sout tm vdd vdd 0 leak_sensor
csbus sbus 0 10f
vpch pch 0 0
vsel sel_tester 0 {vdd}
rsel sel_tester sel 100
rwl wl_off 0 100
xcol wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wbl wblb pch sel rd sbus vdd 0 read_column
crd rd 0 5f
xsw1 0 0 sbus vdd 0 column_switch
xsw2 0 0 sbus vdd 0 column_switch
xsw3 0 0 sbus vdd 0 column_switch
xsw4 0 0 sbus vdd 0 column_switch
xsw5 0 0 sbus vdd 0 column_switch
xsw6 0 0 sbus vdd 0 column_switch
xsw7 0 0 sbus vdd 0 column_switch
xsw8 0 0 sbus vdd 0 column_switch
xsw9 0 0 sbus vdd 0 column_switch
xsw10 0 0 sbus vdd 0 column_switch
xsw11 0 0 sbus vdd 0 column_switch
xsw12 0 0 sbus vdd 0 column_switch
xsw13 0 0 sbus vdd 0 column_switch
xsw14 0 0 sbus vdd 0 column_switch
xsw15 0 0 sbus vdd 0 column_switch

* latch, threshold from the tester through its 10k and 1p
xsa sout vth stb flag vdd 0 strongarm
cflag flag 0 20f
vvth vth_tester 0 {vdd/2}
rvth vth_tester vth 10k
cvth vth 0 1p
vstb stb_tester 0 pulse(0 {vdd} 20n 100p 100p 80n 1u)
rstb stb_tester stb 100

* every cell opens its read stack, the latch starts cleared
.nodeset v(xcol.xb0_q)={vdd} v(xcol.xb0_qb)=0 v(xcol.xb1_q)={vdd} v(xcol.xb1_qb)=0
.nodeset v(xcol.xb2_q)={vdd} v(xcol.xb2_qb)=0 v(xcol.xb3_q)={vdd} v(xcol.xb3_qb)=0
.nodeset v(xcol.xb4_q)={vdd} v(xcol.xb4_qb)=0 v(xcol.xb5_q)={vdd} v(xcol.xb5_qb)=0
.nodeset v(xcol.xb6_q)={vdd} v(xcol.xb6_qb)=0 v(xcol.xb7_q)={vdd} v(xcol.xb7_qb)=0
.nodeset v(xcol.xb8_q)={vdd} v(xcol.xb8_qb)=0 v(xcol.xb9_q)={vdd} v(xcol.xb9_qb)=0
.nodeset v(xcol.xb10_q)={vdd} v(xcol.xb10_qb)=0 v(xcol.xb11_q)={vdd} v(xcol.xb11_qb)=0
.nodeset v(xcol.xb12_q)={vdd} v(xcol.xb12_qb)=0 v(xcol.xb13_q)={vdd} v(xcol.xb13_qb)=0
.nodeset v(xcol.xb14_q)={vdd} v(xcol.xb14_qb)=0 v(xcol.xb15_q)={vdd} v(xcol.xb15_qb)=0
.nodeset v(flag)=0 v(xsa.flagb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
option reltol=1e-4 method=gear

* the threshold sits on the settled sensor output, where the latch decides slowest
op
let level = v(sout)
alter vvth dc = $&level

* one strobe of 80 ns from the operating point, a 20 ps step for the decision
save v(stb) v(sout) v(xsa.on) v(xsa.op)
tran 5p 200n 0 20p
let stb = v(stb)
let sout = v(sout)
let on = v(xsa.on)
let op = v(xsa.op)
wrdata kick_wave.txt stb sout on op
.endc
.end
