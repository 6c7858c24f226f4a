v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -250 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
T {local inverter, drives three 0.6 um gates} -160 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -280 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -220 -250 0 0 {name=l2 sig_type=std_logic lab=PCH}
C {devices/lab_pin.sym} -180 -220 0 1 {name=l3 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} -180 -250 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -150 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} -180 -180 0 1 {name=l5 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l6 sig_type=std_logic lab=PCH}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=MPR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
T {rbl from 0 V to 95% within 1 ns at ss, 1.08 V, on about 25 fF} 140 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l10 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l11 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPW l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
T {write bitlines: same pull-up, same load} 140 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l14 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l15 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPWB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l19 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -500 -40 0 0 {name=p1 lab=PCH}
C {devices/iopin.sym} -500 -10 0 0 {name=p2 lab=RBL}
C {devices/iopin.sym} -500 20 0 0 {name=p3 lab=WBL}
C {devices/iopin.sym} -500 50 0 0 {name=p4 lab=WBLB}
C {devices/iopin.sym} -500 80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -500 110 0 0 {name=p6 lab=VSS}
