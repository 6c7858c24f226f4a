leakage screen: two calibrations and sixteen strobes
.include $ROOT/spice/read_column.spice
.include $ROOT/benches/stimulus/screen.inc

* the blocks that act in test mode, under the instance names of the macro; the bench
* plays the control block: precharge until test mode starts, then every enable low
.subckt screen_core VDD VSS TM PCH WLEN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 ICAL VTH STB FLAG
XDEC VSS VSS VSS VSS WLEN VSS TM RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WLREP VDD VSS row_decoder
XCOL0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL0 WBLB0 PCH SEL0 RD0 SBUS VDD VSS read_column
XCOL1 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL1 WBLB1 PCH SEL1 RD1 SBUS VDD VSS read_column
XCOL2 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL2 WBLB2 PCH SEL2 RD2 SBUS VDD VSS read_column
XCOL3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL3 WBLB3 PCH SEL3 RD3 SBUS VDD VSS read_column
XCOL4 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL4 WBLB4 PCH SEL4 RD4 SBUS VDD VSS read_column
XCOL5 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL5 WBLB5 PCH SEL5 RD5 SBUS VDD VSS read_column
XCOL6 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL6 WBLB6 PCH SEL6 RD6 SBUS VDD VSS read_column
XCOL7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL7 WBLB7 PCH SEL7 RD7 SBUS VDD VSS read_column
XCOL8 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL8 WBLB8 PCH SEL8 RD8 SBUS VDD VSS read_column
XCOL9 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL9 WBLB9 PCH SEL9 RD9 SBUS VDD VSS read_column
XCOL10 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL10 WBLB10 PCH SEL10 RD10 SBUS VDD VSS read_column
XCOL11 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL11 WBLB11 PCH SEL11 RD11 SBUS VDD VSS read_column
XCOL12 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL12 WBLB12 PCH SEL12 RD12 SBUS VDD VSS read_column
XCOL13 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL13 WBLB13 PCH SEL13 RD13 SBUS VDD VSS read_column
XCOL14 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL14 WBLB14 PCH SEL14 RD14 SBUS VDD VSS read_column
XCOL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL15 WBLB15 PCH SEL15 RD15 SBUS VDD VSS read_column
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
CRWL0 RWL0 VSS 8f
CRWL1 RWL1 VSS 8f
CRWL2 RWL2 VSS 8f
CRWL3 RWL3 VSS 8f
CRWL4 RWL4 VSS 8f
CRWL5 RWL5 VSS 8f
CRWL6 RWL6 VSS 8f
CRWL7 RWL7 VSS 8f
CRWL8 RWL8 VSS 8f
CRWL9 RWL9 VSS 8f
CRWL10 RWL10 VSS 8f
CRWL11 RWL11 VSS 8f
CRWL12 RWL12 VSS 8f
CRWL13 RWL13 VSS 8f
CRWL14 RWL14 VSS 8f
CRWL15 RWL15 VSS 8f
CWWL0 WWL0 VSS 8f
CWWL1 WWL1 VSS 8f
CWWL2 WWL2 VSS 8f
CWWL3 WWL3 VSS 8f
CWWL4 WWL4 VSS 8f
CWWL5 WWL5 VSS 8f
CWWL6 WWL6 VSS 8f
CWWL7 WWL7 VSS 8f
CWWL8 WWL8 VSS 8f
CWWL9 WWL9 VSS 8f
CWWL10 WWL10 VSS 8f
CWWL11 WWL11 VSS 8f
CWWL12 WWL12 VSS 8f
CWWL13 WWL13 VSS 8f
CWWL14 WWL14 VSS 8f
CWWL15 WWL15 VSS 8f
CPCH PCH VSS 8f
CSBUS SBUS VSS 10f
.ends screen_core

Vdd vdd 0 {vdd}
VPCH pch_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.50005u 0)
RPCH pch_drive pch 100
VWLEN wlen_drive 0 0
RWLEN wlen_drive wlen 100
XDUT vdd 0 tm pch wlen sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 ical vth stb flag screen_core
CFLAG flag 0 20f

.include $ROOT/benches/screen_tester.inc
.end
