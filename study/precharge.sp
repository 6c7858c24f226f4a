rbl precharge from vss with the drawn and the longer precharge pmos
vsupply vdd 0 {vdd}
vpch pch_drive 0 pwl(0 0 1n 0 1.05n {vdd})
rpch pch_drive pch 100

* the precharge cell with its rbl device at l = 0.2 um, the rest as drawn
.subckt study_precharge_cell_long PCH RBL WBL WBLB VDD VSS
XMPI PCHB PCH VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNI PCHB PCH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPR RBL PCHB VDD VDD sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPW WBL PCHB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPWB WBLB PCHB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends study_precharge_cell_long

* a column's rbl load: 16 cells with rwl low, read sense, an off switch and the wire estimate
.subckt study_rbl_load RBL VDD VSS
XB0 VSS VSS VDD VDD RBL VDD VSS bitcell
XB1 VSS VSS VDD VDD RBL VDD VSS bitcell
XB2 VSS VSS VDD VDD RBL VDD VSS bitcell
XB3 VSS VSS VDD VDD RBL VDD VSS bitcell
XB4 VSS VSS VDD VDD RBL VDD VSS bitcell
XB5 VSS VSS VDD VDD RBL VDD VSS bitcell
XB6 VSS VSS VDD VDD RBL VDD VSS bitcell
XB7 VSS VSS VDD VDD RBL VDD VSS bitcell
XB8 VSS VSS VDD VDD RBL VDD VSS bitcell
XB9 VSS VSS VDD VDD RBL VDD VSS bitcell
XB10 VSS VSS VDD VDD RBL VDD VSS bitcell
XB11 VSS VSS VDD VDD RBL VDD VSS bitcell
XB12 VSS VSS VDD VDD RBL VDD VSS bitcell
XB13 VSS VSS VDD VDD RBL VDD VSS bitcell
XB14 VSS VSS VDD VDD RBL VDD VSS bitcell
XB15 VSS VSS VDD VDD RBL VDD VSS bitcell
XS RBL RD VDD VSS read_sense
XSW VSS RBL SBUS VDD VSS column_switch
CRBL RBL VSS 7f
CRD RD VSS 3f
CSBUS SBUS VSS 10f
.ends study_rbl_load

xpd pch rbl_drawn wbl_drawn wblb_drawn vdd 0 precharge
xld rbl_drawn vdd 0 study_rbl_load
xpl pch rbl_long wbl_long wblb_long vdd 0 study_precharge_cell_long
xll rbl_long vdd 0 study_rbl_load
cwd wbl_drawn 0 6f
cwbd wblb_drawn 0 6f
cwl wbl_long 0 6f
cwbl wblb_long 0 6f
.ic v(rbl_drawn)=0 v(rbl_long)=0

.control
set num_threads=1
option numdgt=7
tran 2p 4n
let supply = v(vdd)[0]
let half = supply/2
let level = 0.95*supply
meas tran start when v(pch)=$&half rise=1
meas tran drawn when v(rbl_drawn)=$&level rise=1
meas tran long when v(rbl_long)=$&level rise=1
let drawn_ns = (drawn - start)*1e9
let long_ns = (long - start)*1e9
echo "precharge_ns_drawn = $&drawn_ns"
echo "precharge_ns_long = $&long_ns"
.endc
.end
