v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=RD}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=REN}
C {devices/iopin.sym} -400 60 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -400 90 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 120 0 0 {name=p5 lab=VSS}
T {data latch} -60 -140 0 0 0.3 0.3 {}
T {local complement of ren} -60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MRENBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=RENB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=REN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MRENBP l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.153p as=0.153p pd=1.58u ps=1.58u}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=REN}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=RENB}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {input gate, the pmos passes the rising rd} -60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MINN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=REN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=MINP l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.238p as=0.238p pd=2.08u ps=2.08u}
C {devices/lab_pin.sym} 20 390 0 1 {name=l13 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} -20 420 0 0 {name=l14 sig_type=std_logic lab=RENB}
C {devices/lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 420 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MFWDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 20 570 0 1 {name=l17 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 630 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MFWDP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 20 690 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 720 0 0 {name=l22 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 750 0 1 {name=l23 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 20 720 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {q driver for 20 fF} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MOUTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 20 870 0 1 {name=l25 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 900 0 0 {name=l26 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 20 930 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 900 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=MOUTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {devices/lab_pin.sym} 20 990 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1020 0 0 {name=l30 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l31 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {minimum feedback gate, fed from q} -60 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MFBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l33 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l34 sig_type=std_logic lab=RENB}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l35 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MFBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l37 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l38 sig_type=std_logic lab=REN}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l39 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {generated by tools/gen_data_latch.py, edit the script and not this sheet} -420 -200 0 0 0.3 0.3 {}
