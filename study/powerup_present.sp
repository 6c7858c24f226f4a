present front end: sensor power-up at tm rise with a bitline at vdd and 2 nA at the sensor's input
.include $ROOT/spice/read_column.spice

vsupply vdd 0 {vdd}
vtm tm_tester 0 pwl(0 0 10.01u 0 10.012u {vdd})
rtm tm_tester tm 100

iicalb 0 icalb 20n
ccalb icalb 0 100p
rcalb icalb 0 10g
xmirb icalb sbus 0 cal_mirror
xsns sbus sout tm vdd vdd 0 leak_sensor
csbus sbus 0 10f
vpch pch_tester 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
rpch pch_tester pch 100
vsel sel_tester 0 pwl(0 0 10.01u 0 10.011u {vdd})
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
xsa sout vth 0 flag vdd 0 strongarm
cflag flag 0 20f
vvth vth_tester 0 {vdd/2}
rvth vth_tester vth 10k
cvth vth 0 1p

.ic v(xcol.xb0.q)={vdd} v(xcol.xb0.qb)=0 v(xcol.xb1.q)={vdd} v(xcol.xb1.qb)=0
.ic v(xcol.xb2.q)={vdd} v(xcol.xb2.qb)=0 v(xcol.xb3.q)={vdd} v(xcol.xb3.qb)=0
.ic v(xcol.xb4.q)={vdd} v(xcol.xb4.qb)=0 v(xcol.xb5.q)={vdd} v(xcol.xb5.qb)=0
.ic v(xcol.xb6.q)={vdd} v(xcol.xb6.qb)=0 v(xcol.xb7.q)={vdd} v(xcol.xb7.qb)=0
.ic v(xcol.xb8.q)={vdd} v(xcol.xb8.qb)=0 v(xcol.xb9.q)={vdd} v(xcol.xb9.qb)=0
.ic v(xcol.xb10.q)={vdd} v(xcol.xb10.qb)=0 v(xcol.xb11.q)={vdd} v(xcol.xb11.qb)=0
.ic v(xcol.xb12.q)={vdd} v(xcol.xb12.qb)=0 v(xcol.xb13.q)={vdd} v(xcol.xb13.qb)=0
.ic v(xcol.xb14.q)={vdd} v(xcol.xb14.qb)=0 v(xcol.xb15.q)={vdd} v(xcol.xb15.qb)=0
.ic v(flag)=0 v(xsa.flagb)={vdd} v(sbus)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
option reltol=1e-4 method=gear
save v(sout) v(tm)
tran 0.1u 340u 0 1u
let sout = v(sout)
let tm = v(tm)
wrdata powerup.txt tm sout
.endc
.end
