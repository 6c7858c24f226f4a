v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {no keeper on rbl: in test mode it would feed the sensed column and mask its leakage} -460 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -250 0 0 {name=MP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
T {strong pull-up against a stacked minimum pull-down: trip 0.56 to 0.66 vdd over the corners} -160 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -280 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -220 -250 0 0 {name=l2 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} -180 -220 0 1 {name=l3 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} -180 -250 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -150 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
T {two minimum devices in series: a weak pull-down lifts the trip point} -160 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -180 0 1 {name=l5 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l6 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l7 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -50 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} -180 -80 0 1 {name=l9 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} -220 -50 0 0 {name=l10 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} -180 -20 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -500 -40 0 0 {name=p1 lab=RBL}
C {devices/iopin.sym} -500 -10 0 0 {name=p2 lab=RD}
C {devices/iopin.sym} -500 20 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -500 50 0 0 {name=p4 lab=VSS}
