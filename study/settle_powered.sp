second bitline-bias proposal: a bitline left at vdd selected while the sensor runs, as in the sensor bench
.include $ROOT/study/bitline_bias.inc

* one read column with the proposed switch and precharge, every cell held at q = vdd through its write port
.subckt settle_column SEL TMD TM PCH SBUS BIAS VDD VSS
XP PCH RBL VDD VDD VDD VSS study_precharge
XB0 VDD VSS VDD VSS RBL VDD VSS bitcell
XB1 VDD VSS VDD VSS RBL VDD VSS bitcell
XB2 VDD VSS VDD VSS RBL VDD VSS bitcell
XB3 VDD VSS VDD VSS RBL VDD VSS bitcell
XB4 VDD VSS VDD VSS RBL VDD VSS bitcell
XB5 VDD VSS VDD VSS RBL VDD VSS bitcell
XB6 VDD VSS VDD VSS RBL VDD VSS bitcell
XB7 VDD VSS VDD VSS RBL VDD VSS bitcell
XB8 VDD VSS VDD VSS RBL VDD VSS bitcell
XB9 VDD VSS VDD VSS RBL VDD VSS bitcell
XB10 VDD VSS VDD VSS RBL VDD VSS bitcell
XB11 VDD VSS VDD VSS RBL VDD VSS bitcell
XB12 VDD VSS VDD VSS RBL VDD VSS bitcell
XB13 VDD VSS VDD VSS RBL VDD VSS bitcell
XB14 VDD VSS VDD VSS RBL VDD VSS bitcell
XB15 VDD VSS VDD VSS RBL VDD VSS bitcell
XS RBL RD VDD VSS read_sense
XSW SEL TMD TM RBL SBUS BIAS VDD VSS study_column_switch
CRBL RBL VSS 7f
CRD RD VSS 5f
.ends settle_column

vsupply vdd 0 {vdd}

* tm high from the start and the sensor at its operating point on the mirror's current. precharge runs
* in test mode until 10 us, which the control never does, to leave every bitline and the bias line at vdd
vtm tm_tester 0 {vdd}
rtm tm_tester tm 100
vpch pch_tester 0 pwl(0 {vdd} 10u {vdd} 10.00005u 0)
rpch pch_tester pch 100
vsel sel_tester 0 pwl(0 0 10.01u 0 10.012u {vdd})
rsel sel_tester sel0 100

* 20 nA at the pin, 2 nA at the sensor's input
iical 0 ical 20n
cical ical 0 100p
rical ical 0 10g

xbias tm sin sbus bias tmd vdd 0 study_bitline_bias
xsns sin sout tm vdd vdd 0 leak_sensor
xmir ical sbus 0 cal_mirror
csbus sbus 0 10f
xsa sout vth 0 flag vdd 0 strongarm
cflag flag 0 20f
vvth vth_tester 0 {vdd/2}
rvth vth_tester vth 10k
cvth vth 0 1p

xcol0 sel0 tmd tm pch sbus bias vdd 0 settle_column
xcol1 0 tmd tm pch sbus bias vdd 0 settle_column
xcol2 0 tmd tm pch sbus bias vdd 0 settle_column
xcol3 0 tmd tm pch sbus bias vdd 0 settle_column
xcol4 0 tmd tm pch sbus bias vdd 0 settle_column
xcol5 0 tmd tm pch sbus bias vdd 0 settle_column
xcol6 0 tmd tm pch sbus bias vdd 0 settle_column
xcol7 0 tmd tm pch sbus bias vdd 0 settle_column
xcol8 0 tmd tm pch sbus bias vdd 0 settle_column
xcol9 0 tmd tm pch sbus bias vdd 0 settle_column
xcol10 0 tmd tm pch sbus bias vdd 0 settle_column
xcol11 0 tmd tm pch sbus bias vdd 0 settle_column
xcol12 0 tmd tm pch sbus bias vdd 0 settle_column
xcol13 0 tmd tm pch sbus bias vdd 0 settle_column
xcol14 0 tmd tm pch sbus bias vdd 0 settle_column
xcol15 0 tmd tm pch sbus bias vdd 0 settle_column

.ic v(flag)=0 v(xsa.flagb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
option reltol=1e-4 method=gear

save v(tm) v(tmd) v(sout) v(sbus) v(bias) v(sin) v(xcol0.rbl) v(xcol1.rbl)
tran 0.1u 340u 0 1u
let tm = v(tm)
let tmd = v(tmd)
let sout = v(sout)
let sbus = v(sbus)
let bias = v(bias)
let sin = v(sin)
let rbl0 = v(xcol0.rbl)
let rbl1 = v(xcol1.rbl)
wrdata settle.txt tm tmd sout sbus bias sin rbl0 rbl1
.endc
.end
