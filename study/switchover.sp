second bitline-bias proposal: sbus and sout after a change of column, a defect column between two healthy ones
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

* tester and control: column 0 with 80 nA at the pin from tm rise, then columns 1 (defect), 2 and 3 for 100 us each
* corners every 0.5 us while tmd ramps keep the step short there
vtm tm_tester 0 pwl(0 0 10.01u 0 10.012u {vdd} 10.512u {vdd} 11.012u {vdd} 11.512u {vdd} 12.012u {vdd} 12.512u {vdd} 13.012u {vdd} 13.512u {vdd} 14.012u {vdd} 14.512u {vdd} 15.012u {vdd} 15.512u {vdd} 16.012u {vdd} 16.512u {vdd} 17.012u {vdd} 17.512u {vdd} 18.012u {vdd} 18.512u {vdd} 19.012u {vdd} 19.512u {vdd} 20.012u {vdd} 20.512u {vdd} 21.012u {vdd} 21.512u {vdd} 22.012u {vdd} 22.512u {vdd} 23.012u {vdd} 23.512u {vdd} 24.012u {vdd} 24.512u {vdd} 25.012u {vdd} 25.512u {vdd} 26.012u {vdd} 26.512u {vdd} 27.012u {vdd} 27.512u {vdd} 28.012u {vdd} 28.512u {vdd} 29.012u {vdd} 29.512u {vdd} 30.012u {vdd} 30.512u {vdd} 31.012u {vdd} 31.512u {vdd} 32.012u {vdd} 32.512u {vdd} 33.012u {vdd} 33.512u {vdd} 34.012u {vdd} 34.512u {vdd} 35.012u {vdd} 35.512u {vdd} 36.012u {vdd} 36.512u {vdd} 37.012u {vdd} 37.512u {vdd} 38.012u {vdd} 38.512u {vdd} 39.012u {vdd} 39.512u {vdd} 40.012u {vdd})
rtm tm_tester tm 100
vpch pch_tester 0 pwl(0 {vdd} 10u {vdd} 10.00005u 0)
rpch pch_tester pch 100
vsel0 sel0_tester 0 pwl(0 0 10.01u 0 10.012u {vdd} 110u {vdd} 110.002u 0)
rsel0 sel0_tester sel0 100
vsel1 sel1_tester 0 pwl(0 0 110u 0 110.002u {vdd} 210u {vdd} 210.002u 0)
rsel1 sel1_tester sel1 100
vsel2 sel2_tester 0 pwl(0 0 210u 0 210.002u {vdd} 310u {vdd} 310.002u 0)
rsel2 sel2_tester sel2 100
vsel3 sel3_tester 0 pwl(0 0 310u 0 310.002u {vdd})
rsel3 sel3_tester sel3 100

* 80 nA at the pin for the first dwell, then the tester removes it and holds the pin at vss
iical 0 ical pwl(0 80n 110u 80n 110.1u 0)
cical ical 0 100p
rical ical 0 10g
vhold hold_tester 0 pwl(0 0 110.1u 0 110.102u {vdd})
rhold hold_tester hold 100
xhold ical hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* defect on column 1
idefect xcol1.rbl 0 16n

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
xcol1 sel1 tmd tm pch sbus bias vdd 0 settle_column
xcol2 sel2 tmd tm pch sbus bias vdd 0 settle_column
xcol3 sel3 tmd tm pch sbus bias vdd 0 settle_column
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
option numdgt=7
option reltol=1e-4 method=gear

set wr_singlescale
set wr_vecnames
save v(sout) v(sbus) v(bias)
tran 0.1u 410u 0 1u
let sout = v(sout)
wrdata switchover.txt sout
meas tran sout_a find v(sout) at=109.9u
meas tran sout_b find v(sout) at=209.9u
meas tran sout_c find v(sout) at=309.9u
meas tran sout_d find v(sout) at=409.9u
meas tran sout_e find v(sout) at=299.9u
meas tran sbus_c find v(sbus) at=309.9u
meas tran sbus_d find v(sbus) at=409.9u
let after_defect_mv = (sout_c - sout_d)*1e3
let drift_mv = (sout_c - sout_e)*1e3
let defect_step_mv = (sout_b - sout_d)*1e3
let sbus_after_mv = (sbus_c - sbus_d)*1e3
let sout_mv = sout_d*1e3
echo "after_defect_mv = $&after_defect_mv"
echo "last_10us_mv = $&drift_mv"
echo "defect_step_mv = $&defect_step_mv"
echo "sbus_after_defect_mv = $&sbus_after_mv"
echo "sout_healthy_mv = $&sout_mv"
.endc
.end
