* akeleakscreen: 16 words of 16 bits with the column-leakage screen
.subckt akeleakscreen VDD VSS CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ TM TSEL0 TSEL1 TSEL2 TSEL3 ICAL VTH STB FLAG

* timing, input latches and test-mode select
XCTL CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 TM TSEL0 TSEL1 TSEL2 TSEL3 WLREP
+ AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 WLEN WEL WEN REN PCH SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 VDD VSS control

XDEC AL0 AL1 AL2 AL3 WLEN WEL TM RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WLREP VDD VSS row_decoder

* columns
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

XWD0 DL0 WEN WBL0 WBLB0 VDD VSS write_driver
XWD1 DL1 WEN WBL1 WBLB1 VDD VSS write_driver
XWD2 DL2 WEN WBL2 WBLB2 VDD VSS write_driver
XWD3 DL3 WEN WBL3 WBLB3 VDD VSS write_driver
XWD4 DL4 WEN WBL4 WBLB4 VDD VSS write_driver
XWD5 DL5 WEN WBL5 WBLB5 VDD VSS write_driver
XWD6 DL6 WEN WBL6 WBLB6 VDD VSS write_driver
XWD7 DL7 WEN WBL7 WBLB7 VDD VSS write_driver
XWD8 DL8 WEN WBL8 WBLB8 VDD VSS write_driver
XWD9 DL9 WEN WBL9 WBLB9 VDD VSS write_driver
XWD10 DL10 WEN WBL10 WBLB10 VDD VSS write_driver
XWD11 DL11 WEN WBL11 WBLB11 VDD VSS write_driver
XWD12 DL12 WEN WBL12 WBLB12 VDD VSS write_driver
XWD13 DL13 WEN WBL13 WBLB13 VDD VSS write_driver
XWD14 DL14 WEN WBL14 WBLB14 VDD VSS write_driver
XWD15 DL15 WEN WBL15 WBLB15 VDD VSS write_driver

XDL0 RD0 REN Q0 VDD VSS data_latch
XDL1 RD1 REN Q1 VDD VSS data_latch
XDL2 RD2 REN Q2 VDD VSS data_latch
XDL3 RD3 REN Q3 VDD VSS data_latch
XDL4 RD4 REN Q4 VDD VSS data_latch
XDL5 RD5 REN Q5 VDD VSS data_latch
XDL6 RD6 REN Q6 VDD VSS data_latch
XDL7 RD7 REN Q7 VDD VSS data_latch
XDL8 RD8 REN Q8 VDD VSS data_latch
XDL9 RD9 REN Q9 VDD VSS data_latch
XDL10 RD10 REN Q10 VDD VSS data_latch
XDL11 RD11 REN Q11 VDD VSS data_latch
XDL12 RD12 REN Q12 VDD VSS data_latch
XDL13 RD13 REN Q13 VDD VSS data_latch
XDL14 RD14 REN Q14 VDD VSS data_latch
XDL15 RD15 REN Q15 VDD VSS data_latch

* leakage screen; the input diode's supply VDDI is joined to VDD here
XCAL ICAL SBUS VSS cal_mirror
XSNS SBUS SOUT TM VDD VDD VSS leak_sensor
XSA SOUT VTH STB FLAG VDD VSS strongarm

* wire estimates outside the drawn column, whose extraction holds the rows and PCH: enables across
* 16 write drivers and data latches, and SBUS to the sensor
CWEN WEN VSS 8f
CREN REN VSS 8f
CSBUS SBUS VSS 10f
.ends akeleakscreen
