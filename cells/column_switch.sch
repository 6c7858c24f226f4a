v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos pass device: off, its gate sits above both terminals, so it leaks picoamps at ff, 125 C where an nmos of any length leaks nanoamps} -460 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -250 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
T {select inverter, one gate load} -160 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -280 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -220 -250 0 0 {name=l2 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} -180 -220 0 1 {name=l3 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} -180 -250 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -150 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} -180 -180 0 1 {name=l5 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l6 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPS l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
T {1 um long: 7 pA off with sbus 0.12 V under its gate at ff, 125 C, nanoamps pass with millivolts across} 140 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l9 sig_type=std_logic lab=SBUS}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l10 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l11 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -500 -40 0 0 {name=p1 lab=SEL}
C {devices/iopin.sym} -500 -10 0 0 {name=p2 lab=RBL}
C {devices/iopin.sym} -500 20 0 0 {name=p3 lab=SBUS}
C {devices/iopin.sym} -500 50 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -500 80 0 0 {name=p5 lab=VSS}
