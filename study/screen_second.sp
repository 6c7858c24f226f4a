leakage screen with the second bitline-bias proposal: two calibrations and sixteen strobes
* study copy of the screen bench's circuit. the stimulus and the tester are the screen bench's own files
.include $ROOT/study/bitline_bias.inc
.include $ROOT/benches/stimulus/screen.inc

* read column with the proposed precharge and switch
.subckt study_read_column
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL WBLB PCH SEL RD SBUS TMD TM BIAS VDD VSS
XP PCH RBL WBL WBLB VDD VSS study_precharge
XB0 WWL0 RWL0 WBL WBLB RBL VDD VSS bitcell
XB1 WWL1 RWL1 WBL WBLB RBL VDD VSS bitcell
XB2 WWL2 RWL2 WBL WBLB RBL VDD VSS bitcell
XB3 WWL3 RWL3 WBL WBLB RBL VDD VSS bitcell
XB4 WWL4 RWL4 WBL WBLB RBL VDD VSS bitcell
XB5 WWL5 RWL5 WBL WBLB RBL VDD VSS bitcell
XB6 WWL6 RWL6 WBL WBLB RBL VDD VSS bitcell
XB7 WWL7 RWL7 WBL WBLB RBL VDD VSS bitcell
XB8 WWL8 RWL8 WBL WBLB RBL VDD VSS bitcell
XB9 WWL9 RWL9 WBL WBLB RBL VDD VSS bitcell
XB10 WWL10 RWL10 WBL WBLB RBL VDD VSS bitcell
XB11 WWL11 RWL11 WBL WBLB RBL VDD VSS bitcell
XB12 WWL12 RWL12 WBL WBLB RBL VDD VSS bitcell
XB13 WWL13 RWL13 WBL WBLB RBL VDD VSS bitcell
XB14 WWL14 RWL14 WBL WBLB RBL VDD VSS bitcell
XB15 WWL15 RWL15 WBL WBLB RBL VDD VSS bitcell
XS RBL RD VDD VSS read_sense
XSW SEL TMD TM RBL SBUS BIAS VDD VSS study_column_switch
CRBL RBL VSS 7f
CWBL WBL VSS 6f
CWBLB WBLB VSS 6f
.ends study_read_column

.subckt screen_core VDD VSS TM PCH SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 ICAL VTH STB FLAG
XCOL0 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL0 WBLB0 PCH SEL0 RD0 SBUS TMD TM BIAS VDD VSS study_read_column
XCOL1 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL1 WBLB1 PCH SEL1 RD1 SBUS TMD TM BIAS VDD VSS study_read_column
XCOL2 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL2 WBLB2 PCH SEL2 RD2 SBUS TMD TM BIAS VDD VSS study_read_column
XCOL3 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL3 WBLB3 PCH SEL3 RD3 SBUS TMD TM BIAS VDD VSS study_read_column
XCOL4 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL4 WBLB4 PCH SEL4 RD4 SBUS TMD TM BIAS VDD VSS study_read_column
XCOL5 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL5 WBLB5 PCH SEL5 RD5 SBUS TMD TM BIAS VDD VSS study_read_column
XCOL6 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL6 WBLB6 PCH SEL6 RD6 SBUS TMD TM BIAS VDD VSS study_read_column
XCOL7 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL7 WBLB7 PCH SEL7 RD7 SBUS TMD TM BIAS VDD VSS study_read_column
XCOL8 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL8 WBLB8 PCH SEL8 RD8 SBUS TMD TM BIAS VDD VSS study_read_column
XCOL9 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL9 WBLB9 PCH SEL9 RD9 SBUS TMD TM BIAS VDD VSS study_read_column
XCOL10 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL10 WBLB10 PCH SEL10 RD10 SBUS TMD TM BIAS VDD VSS study_read_column
XCOL11 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL11 WBLB11 PCH SEL11 RD11 SBUS TMD TM BIAS VDD VSS study_read_column
XCOL12 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL12 WBLB12 PCH SEL12 RD12 SBUS TMD TM BIAS VDD VSS study_read_column
XCOL13 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL13 WBLB13 PCH SEL13 RD13 SBUS TMD TM BIAS VDD VSS study_read_column
XCOL14 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL14 WBLB14 PCH SEL14 RD14 SBUS TMD TM BIAS VDD VSS study_read_column
XCOL15 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBL15 WBLB15 PCH SEL15 RD15 SBUS TMD TM BIAS VDD VSS study_read_column
XBIAS TM SIN SBUS BIAS TMD VDD VSS study_bitline_bias
XCAL ICAL SBUS VSS cal_mirror
XSNS SIN SOUT TM VDD VDD VSS leak_sensor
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
CPCH PCH VSS 8f
CSBUS SBUS VSS 10f
.ends screen_core

Vdd vdd 0 {vdd}
VPCH pch_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.50005u 0)
RPCH pch_drive pch 100
XDUT vdd 0 tm pch sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 ical vth stb flag screen_core
CFLAG flag 0 20f

.include $ROOT/benches/screen_tester.inc
.end
