leakage screen: two calibrations and sixteen strobes
.include $ROOT/benches/stimulus/screen.inc

* the blocks that act in test mode, under the instance names of the macro. the bench plays
* the control block (precharge until test mode starts) and the row decoder, whose drivers
* hold every wordline at vss in test mode
.subckt screen_core VDD VSS TM PCH SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 ICAL VTH STB FLAG
XCOL0 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL0 WBLB0 PCH SEL0 RD0 SBUS VDD VSS read_column
XCOL1 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL1 WBLB1 PCH SEL1 RD1 SBUS VDD VSS read_column
XCOL2 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL2 WBLB2 PCH SEL2 RD2 SBUS VDD VSS read_column
XCOL3 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL3 WBLB3 PCH SEL3 RD3 SBUS VDD VSS read_column
XCOL4 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL4 WBLB4 PCH SEL4 RD4 SBUS VDD VSS read_column
XCOL5 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL5 WBLB5 PCH SEL5 RD5 SBUS VDD VSS read_column
XCOL6 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL6 WBLB6 PCH SEL6 RD6 SBUS VDD VSS read_column
XCOL7 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL7 WBLB7 PCH SEL7 RD7 SBUS VDD VSS read_column
XCOL8 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL8 WBLB8 PCH SEL8 RD8 SBUS VDD VSS read_column
XCOL9 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL9 WBLB9 PCH SEL9 RD9 SBUS VDD VSS read_column
XCOL10 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL10 WBLB10 PCH SEL10 RD10 SBUS VDD VSS read_column
XCOL11 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL11 WBLB11 PCH SEL11 RD11 SBUS VDD VSS read_column
XCOL12 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL12 WBLB12 PCH SEL12 RD12 SBUS VDD VSS read_column
XCOL13 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL13 WBLB13 PCH SEL13 RD13 SBUS VDD VSS read_column
XCOL14 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL14 WBLB14 PCH SEL14 RD14 SBUS VDD VSS read_column
XCOL15 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL15 WBLB15 PCH SEL15 RD15 SBUS VDD VSS read_column
XCAL ICAL SBUS VSS cal_mirror
XSNS SBUS SOUT TM VDD VDD VSS leak_sensor
XSA SOUT VTH STB FLAG VDD VSS strongarm

* loads of the absent blocks and the macro's wire estimates
CRD0 RD0 VSS 3f
CRD1 RD1 VSS 3f
CRD2 RD2 VSS 3f
CRD3 RD3 VSS 3f
CRD4 RD4 VSS 3f
CRD5 RD5 VSS 3f
CRD6 RD6 VSS 3f
CRD7 RD7 VSS 3f
CRD8 RD8 VSS 3f
CRD9 RD9 VSS 3f
CRD10 RD10 VSS 3f
CRD11 RD11 VSS 3f
CRD12 RD12 VSS 3f
CRD13 RD13 VSS 3f
CRD14 RD14 VSS 3f
CRD15 RD15 VSS 3f
CSBUS SBUS VSS 10f
.ends screen_core

Vdd vdd 0 {vdd}
VPCH pch_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.50005u 0)
RPCH pch_drive pch 100
XDUT vdd 0 tm pch sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 ical vth stb flag screen_core
CFLAG flag 0 20f

.include $ROOT/benches/screen_tester.inc
.end
