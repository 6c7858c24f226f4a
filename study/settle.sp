second bitline-bias proposal: test-mode start with every bitline at vdd, settling, then a precharge as tm falls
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

* tester and control: precharge until 10 us, then tm and the select of column 0; tm falls at 340 us
* corners every 0.5 us while tmd ramps keep the step short there. without them the slow, 125 C run
* stopped on 'timestep too small' as the switches' aoi21 gates crossed over
vtm tm_tester 0 pwl(0 0 10.01u 0 10.012u {vdd} 10.512u {vdd} 11.012u {vdd} 11.512u {vdd} 12.012u {vdd} 12.512u {vdd} 13.012u {vdd} 13.512u {vdd} 14.012u {vdd} 14.512u {vdd} 15.012u {vdd} 15.512u {vdd} 16.012u {vdd} 16.512u {vdd} 17.012u {vdd} 17.512u {vdd} 18.012u {vdd} 18.512u {vdd} 19.012u {vdd} 19.512u {vdd} 20.012u {vdd} 20.512u {vdd} 21.012u {vdd} 21.512u {vdd} 22.012u {vdd} 22.512u {vdd} 23.012u {vdd} 23.512u {vdd} 24.012u {vdd} 24.512u {vdd} 25.012u {vdd} 25.512u {vdd} 26.012u {vdd} 26.512u {vdd} 27.012u {vdd} 27.512u {vdd} 28.012u {vdd} 28.512u {vdd} 29.012u {vdd} 29.512u {vdd} 30.012u {vdd} 30.512u {vdd} 31.012u {vdd} 31.512u {vdd} 32.012u {vdd} 32.512u {vdd} 33.012u {vdd} 33.512u {vdd} 34.012u {vdd} 34.512u {vdd} 35.012u {vdd} 35.512u {vdd} 36.012u {vdd} 36.512u {vdd} 37.012u {vdd} 37.512u {vdd} 38.012u {vdd} 38.512u {vdd} 39.012u {vdd} 39.512u {vdd} 40.012u {vdd} 340u {vdd} 340.002u 0)
rtm tm_tester tm 100
vpch pch_tester 0 pwl(0 {vdd} 10u {vdd} 10.00005u 0 340.003u 0 340.00305u {vdd})
rpch pch_tester pch 100
vsel sel_tester 0 pwl(0 0 10.01u 0 10.012u {vdd} 340u {vdd} 340.002u 0)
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
tran 0.1u 340.01u 0 1u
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
