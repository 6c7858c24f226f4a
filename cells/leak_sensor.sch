v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sbus stands one subthreshold drop below VDDI; MP1 copies the column current into a stack of two nmos diodes} -460 -560 0 0 0.25 0.25 {}
T {sout rises with column current, about 51 mV per doubling at tt, 25 C; while TM is low the headers open and sout is held at vss} -460 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -500 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
T {test-mode inverter, minimum size} -160 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -530 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -470 0 1 {name=l2 sig_type=std_logic lab=TMB}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l3 sig_type=std_logic lab=TM}
C {devices/lab_pin.sym} -180 -500 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -500 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 160 -530 0 1 {name=l5 sig_type=std_logic lab=TMB}
C {devices/lab_pin.sym} 160 -470 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -500 0 0 {name=l7 sig_type=std_logic lab=TM}
C {devices/lab_pin.sym} 160 -500 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -500 0 0 {name=MHD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
T {header, 1 um: well under 1 mV at 64 nA} 520 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -530 0 1 {name=l9 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 500 -470 0 1 {name=l10 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 460 -500 0 0 {name=l11 sig_type=std_logic lab=TMB}
C {devices/lab_pin.sym} 500 -500 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -500 0 0 {name=MPD l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
T {input diode 0.3/2: at 2 nA it stays 3 Vt from the rail even at ff, 125 C} 860 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 -530 0 1 {name=l13 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 840 -470 0 1 {name=l14 sig_type=std_logic lab=SBUS}
C {devices/lab_pin.sym} 800 -500 0 0 {name=l15 sig_type=std_logic lab=SBUS}
C {devices/lab_pin.sym} 840 -500 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
T {header of the mirror} -160 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l18 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l19 sig_type=std_logic lab=TMB}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -300 0 0 {name=MP1A l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
T {four copies of the input diode, so the stack runs at 4x the column current} 180 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 -330 0 1 {name=l21 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 160 -270 0 1 {name=l22 sig_type=std_logic lab=SOUT}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l23 sig_type=std_logic lab=SBUS}
C {devices/lab_pin.sym} 160 -300 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=MP1B l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l25 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l26 sig_type=std_logic lab=SOUT}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l27 sig_type=std_logic lab=SBUS}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -300 0 0 {name=MP1C l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 840 -330 0 1 {name=l29 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 840 -270 0 1 {name=l30 sig_type=std_logic lab=SOUT}
C {devices/lab_pin.sym} 800 -300 0 0 {name=l31 sig_type=std_logic lab=SBUS}
C {devices/lab_pin.sym} 840 -300 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MP1D l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l33 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l34 sig_type=std_logic lab=SOUT}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l35 sig_type=std_logic lab=SBUS}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -100 0 0 {name=MN1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
T {two 0.13 um devices in series: longer nmos lose most of their threshold at 125 C} 180 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 -130 0 1 {name=l37 sig_type=std_logic lab=SOUT}
C {devices/lab_pin.sym} 160 -70 0 1 {name=l38 sig_type=std_logic lab=N1M}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l39 sig_type=std_logic lab=SOUT}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=MN1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l41 sig_type=std_logic lab=N1M}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l42 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l43 sig_type=std_logic lab=SOUT}
C {devices/lab_pin.sym} 500 -100 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -100 0 0 {name=MNTA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
T {tuning diode: lifts the source of MN1, whose body effect then sets the slope near 50 mV per doubling} 860 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 -130 0 1 {name=l45 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 840 -70 0 1 {name=l46 sig_type=std_logic lab=NTM}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l47 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MNTB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {devices/lab_pin.sym} -180 70 0 1 {name=l49 sig_type=std_logic lab=NTM}
C {devices/lab_pin.sym} -180 130 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 100 0 0 {name=l51 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} -180 100 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 100 0 0 {name=MNZA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
T {holds sout at vss while TM is low, stacked to leak little in test mode} 180 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 70 0 1 {name=l53 sig_type=std_logic lab=SOUT}
C {devices/lab_pin.sym} 160 130 0 1 {name=l54 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 120 100 0 0 {name=l55 sig_type=std_logic lab=TMB}
C {devices/lab_pin.sym} 160 100 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=MNZB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 500 70 0 1 {name=l57 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 500 130 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 100 0 0 {name=l59 sig_type=std_logic lab=TMB}
C {devices/lab_pin.sym} 500 100 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 820 100 0 0 {name=CH
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
T {2 pF hold: a strobe takes about 3.6 fC from each latch input, 120 mV on the bare megohm node and under 2 mV here, and sout still settles within the dwell} 860 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 70 0 1 {name=l61 sig_type=std_logic lab=SOUT}
C {devices/lab_pin.sym} 820 130 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -500 760 0 0 {name=p1 lab=SBUS}
C {devices/iopin.sym} -500 790 0 0 {name=p2 lab=SOUT}
C {devices/iopin.sym} -500 820 0 0 {name=p3 lab=TM}
C {devices/iopin.sym} -500 850 0 0 {name=p4 lab=VDDI}
C {devices/iopin.sym} -500 880 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -500 910 0 0 {name=p6 lab=VSS}
