v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hold core: pull-down twice the pull-up so the trip point sits low and the write access wins at sf} -460 -420 0 0 0.25 0.25 {}
T {read stack: minimum length on purpose, the kit's reverse short-channel effect makes longer devices leak more} -460 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -250 0 0 {name=MPL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
T {minimum pull-up, weakest device against the write access} -160 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -280 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -220 -250 0 0 {name=l2 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} -180 -220 0 1 {name=l3 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -180 -250 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -150 0 0 {name=MNL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
T {pull-down 2x pull-up, hold margin at 1.08 V} -160 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -180 0 1 {name=l5 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l6 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=MPR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l10 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l11 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=MNR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l13 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l14 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=MWL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
T {write access 2x pull-up: flips a 1 at sf, 1.08 V} -460 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l17 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l18 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l19 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MWR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l21 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l22 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l23 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -250 0 0 {name=MRA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
T {read access: 0.3 um leaks less per cell than 0.15 um (narrow-width effect), about 1.8 nA at ff, 125 C} 540 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l25 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l26 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l27 sig_type=std_logic lab=RM}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=MRD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
T {read data wider than access: stack above 25 uA at ss, 1.08 V, -40 C} 540 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l29 sig_type=std_logic lab=RM}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l30 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -500 -40 0 0 {name=p1 lab=WWL}
C {devices/iopin.sym} -500 -10 0 0 {name=p2 lab=RWL}
C {devices/iopin.sym} -500 20 0 0 {name=p3 lab=WBL}
C {devices/iopin.sym} -500 50 0 0 {name=p4 lab=WBLB}
C {devices/iopin.sym} -500 80 0 0 {name=p5 lab=RBL}
C {devices/iopin.sym} -500 110 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -500 140 0 0 {name=p7 lab=VSS}
