v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos t-switch: off, the middle node is pulled low, so a bitline left at vdd leaks into vss and not into sbus, and the sbus-side device sits with its gate above both terminals (about 10 pA at ff, 125 C)} -460 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -250 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
T {select inverter, two gate loads} -160 -300 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=MPR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
T {bitline side: minimum, its off current goes to the shunt} 140 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l9 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l10 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l11 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPS l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
T {sbus side: 1 um long, leaks picoamps off, nanoamps pass with millivolts across} 140 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l13 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l14 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l15 sig_type=std_logic lab=SBUS}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
T {pmos shunt: pulls the middle to about 0.2 V when off, and when selected its gate sits above its source, so it takes only picoamps from the sensed column} 440 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l17 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -500 -40 0 0 {name=p1 lab=SEL}
C {devices/iopin.sym} -500 -10 0 0 {name=p2 lab=RBL}
C {devices/iopin.sym} -500 20 0 0 {name=p3 lab=SBUS}
C {devices/iopin.sym} -500 50 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -500 80 0 0 {name=p5 lab=VSS}
