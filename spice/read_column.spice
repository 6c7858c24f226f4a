* read column: 16 bitcells, precharge, read sense and test-mode column switch
.subckt read_column
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL WBLB PCH SEL RD SBUS VDD VSS

XP PCH RBL WBL WBLB VDD VSS precharge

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
XSW SEL RBL SBUS VDD VSS column_switch

* wire estimates: 16 cells of 2.2 um on Metal2 at 0.17 fF/um, plus the strap to sense and switch
CRBL RBL VSS 7f
CWBL WBL VSS 6f
CWBLB WBLB VSS 6f
.ends read_column
