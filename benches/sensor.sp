* leakage sensor transfer, mirror ratio, off leakage and settling

vsupply vdd 0 {vdd}
vtm tm_tester 0 {vdd}
rtm tm_tester tm 100

* transfer copy: the idle switches sit on precharged bitlines left floating, so only the
* mirror sets the input current. rrbla ties those bitlines to vss for the off leakage.
vsweep sweep 0 0
venable enable 0 1
bicala 0 icala_tester i = 5n*pow(200, v(sweep))*v(enable)
ccala icala_tester 0 100p
rcala icala_tester 0 10g
vpina icala_tester icala 0
rtiea icala 0 1e15
rrbla rbla 0 1e15
xmira icala mira 0 cal_mirror
vmira sbusa mira 0
vddia vdd vddia 0
xsnsa sbusa souta tm vddia vdd 0 leak_sensor
csbusa sbusa 0 10f
xsw0a 0 rbla sbusa vdd 0 column_switch
xsw1a 0 rbla sbusa vdd 0 column_switch
xsw2a 0 rbla sbusa vdd 0 column_switch
xsw3a 0 rbla sbusa vdd 0 column_switch
xsw4a 0 rbla sbusa vdd 0 column_switch
xsw5a 0 rbla sbusa vdd 0 column_switch
xsw6a 0 rbla sbusa vdd 0 column_switch
xsw7a 0 rbla sbusa vdd 0 column_switch
xsw8a 0 rbla sbusa vdd 0 column_switch
xsw9a 0 rbla sbusa vdd 0 column_switch
xsw10a 0 rbla sbusa vdd 0 column_switch
xsw11a 0 rbla sbusa vdd 0 column_switch
xsw12a 0 rbla sbusa vdd 0 column_switch
xsw13a 0 rbla sbusa vdd 0 column_switch
xsw14a 0 rbla sbusa vdd 0 column_switch
xsw15a 0 rbla sbusa vdd 0 column_switch
xsaa souta vtha 0 flaga vdd 0 strongarm
cflaga flaga 0 20f

* settling copy: one read column, fifteen idle switches on bitlines at vss, 20 nA at the pin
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

* latch thresholds held by the tester at mid supply
vvth vth_tester 0 {vdd/2}
rvtha vth_tester vtha 10k
rvth vth_tester vth 10k
cvtha vtha 0 1p
cvth vth 0 1p

* every cell holds the value that opens its read stack
.ic v(xcol.xb0_q)={vdd} v(xcol.xb0_qb)=0 v(xcol.xb1_q)={vdd} v(xcol.xb1_qb)=0
.ic v(xcol.xb2_q)={vdd} v(xcol.xb2_qb)=0 v(xcol.xb3_q)={vdd} v(xcol.xb3_qb)=0
.ic v(xcol.xb4_q)={vdd} v(xcol.xb4_qb)=0 v(xcol.xb5_q)={vdd} v(xcol.xb5_qb)=0
.ic v(xcol.xb6_q)={vdd} v(xcol.xb6_qb)=0 v(xcol.xb7_q)={vdd} v(xcol.xb7_qb)=0
.ic v(xcol.xb8_q)={vdd} v(xcol.xb8_qb)=0 v(xcol.xb9_q)={vdd} v(xcol.xb9_qb)=0
.ic v(xcol.xb10_q)={vdd} v(xcol.xb10_qb)=0 v(xcol.xb11_q)={vdd} v(xcol.xb11_qb)=0
.ic v(xcol.xb12_q)={vdd} v(xcol.xb12_qb)=0 v(xcol.xb13_q)={vdd} v(xcol.xb13_qb)=0
.ic v(xcol.xb14_q)={vdd} v(xcol.xb14_qb)=0 v(xcol.xb15_q)={vdd} v(xcol.xb15_qb)=0

* latches start cleared
.ic v(flag)=0 v(xsa.flagb)={vdd} v(flaga)=0 v(xsaa.flagb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
option reltol=1e-4 method=gear

* transfer, pin current 5 nA to 1 uA in equal ratios
save i(vddia) v(souta)
dc vsweep 0 1 0.01
let i_in = i(vddia)
let sout = v(souta)
wrdata sensor_transfer.txt i_in sout

* ratio at 80 nA into the pin
save i(vpina) i(vmira) i(vddia)
alter vsweep dc = 0.5232961
op
let mirror_ratio = i(vmira)/i(vpina)
print mirror_ratio

* off leakage: the tester removes the current and holds the pin at vss
alter venable dc = 0
alter rtiea = 100
alter rrbla = 1
op
let off_leak_na = i(vddia)*1e9
print off_leak_na

* settling from a bitline left at the supply
save v(sel) v(sout)
tran 0.1u 340u 0 1u
let sel = v(sel)
let sout = v(sout)
wrdata sensor_settle.txt sel sout
.endc
.end
