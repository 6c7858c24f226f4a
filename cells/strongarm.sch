v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FLAG goes high on a strobe where SOUT stands above VTH and holds until the next strobe} -460 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -500 0 0 {name=MT l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
T {tail 0.6/0.5: limits the current at high input levels for noise, yet leaves the pair its gate drive at 0.35 V} -160 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -530 0 1 {name=l1 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -180 -470 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l3 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} -180 -500 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -500 0 0 {name=M1 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
T {input pair 4/0.26: resolves 1 mV within 25 ns at 0.29 V input at ff, 125 C} 180 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 -530 0 1 {name=l5 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 160 -470 0 1 {name=l6 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 120 -500 0 0 {name=l7 sig_type=std_logic lab=SOUT}
C {devices/lab_pin.sym} 160 -500 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -500 0 0 {name=M2 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {devices/lab_pin.sym} 500 -530 0 1 {name=l9 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 500 -470 0 1 {name=l10 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 460 -500 0 0 {name=l11 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 500 -500 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -500 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
T {cross-coupled pair} 860 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 -530 0 1 {name=l13 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 840 -470 0 1 {name=l14 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 800 -500 0 0 {name=l15 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 840 -500 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l17 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l18 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l19 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -300 0 0 {name=M5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 160 -330 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 -270 0 1 {name=l22 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l23 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 160 -300 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=M6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l26 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l27 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -300 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
T {reset while STB is low} 860 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 -330 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 -270 0 1 {name=l30 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 800 -300 0 0 {name=l31 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 840 -300 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l34 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l35 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -100 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 160 -130 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 -70 0 1 {name=l38 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l39 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -100 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l42 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l43 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 500 -100 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -100 0 0 {name=MIA l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.306p as=0.306p pd=2.48u ps=2.48u}
T {output buffers 0.9/0.3 trip at 0.51 to 0.58 VDD, so a winner that falls with its 380 fF node sets FLAG in time; the loser dips to 0.74 VDD at worst} 860 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 -130 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 -70 0 1 {name=l46 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l47 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MIB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} -180 70 0 1 {name=l49 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} -180 130 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 100 0 0 {name=l51 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} -180 100 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 100 0 0 {name=MIC l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.306p as=0.306p pd=2.48u ps=2.48u}
C {devices/lab_pin.sym} 160 70 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 130 0 1 {name=l54 sig_type=std_logic lab=OPB}
C {devices/lab_pin.sym} 120 100 0 0 {name=l55 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 160 100 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=MID l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 500 70 0 1 {name=l57 sig_type=std_logic lab=OPB}
C {devices/lab_pin.sym} 500 130 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 100 0 0 {name=l59 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 500 100 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 100 0 0 {name=MA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
T {nor latch, FLAG set when ON falls} 860 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 70 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 130 0 1 {name=l62 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 800 100 0 0 {name=l63 sig_type=std_logic lab=OPB}
C {devices/lab_pin.sym} 840 100 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=MA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} -180 270 0 1 {name=l65 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} -180 330 0 1 {name=l66 sig_type=std_logic lab=FLAG}
C {devices/lab_pin.sym} -220 300 0 0 {name=l67 sig_type=std_logic lab=FLAGB}
C {devices/lab_pin.sym} -180 300 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 300 0 0 {name=MA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 160 270 0 1 {name=l69 sig_type=std_logic lab=FLAG}
C {devices/lab_pin.sym} 160 330 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 300 0 0 {name=l71 sig_type=std_logic lab=OPB}
C {devices/lab_pin.sym} 160 300 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=MA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 500 270 0 1 {name=l73 sig_type=std_logic lab=FLAG}
C {devices/lab_pin.sym} 500 330 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 300 0 0 {name=l75 sig_type=std_logic lab=FLAGB}
C {devices/lab_pin.sym} 500 300 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 300 0 0 {name=MB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 840 270 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 330 0 1 {name=l78 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 800 300 0 0 {name=l79 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 840 300 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 500 0 0 {name=MB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} -180 470 0 1 {name=l81 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -180 530 0 1 {name=l82 sig_type=std_logic lab=FLAGB}
C {devices/lab_pin.sym} -220 500 0 0 {name=l83 sig_type=std_logic lab=FLAG}
C {devices/lab_pin.sym} -180 500 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 500 0 0 {name=MB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 160 470 0 1 {name=l85 sig_type=std_logic lab=FLAGB}
C {devices/lab_pin.sym} 160 530 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 500 0 0 {name=l87 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 160 500 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 500 0 0 {name=MB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 500 470 0 1 {name=l89 sig_type=std_logic lab=FLAGB}
C {devices/lab_pin.sym} 500 530 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 500 0 0 {name=l91 sig_type=std_logic lab=FLAG}
C {devices/lab_pin.sym} 500 500 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 740 0 0 {name=C1
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X}
T {380 fF on each integrating node holds the noise estimate to 0.46 mV rms at ss} -160 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -200 710 0 1 {name=l93 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} -200 770 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 140 740 0 0 {name=C2
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 140 710 0 1 {name=l95 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 140 770 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {kick cancel 2/0.52: the gate area of one input device at half its width, so its channel and two overlaps return what that gate takes in a decision. one of ONB and OPB rises at every decision} 520 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 740 0 0 {name=MKA l=0.52u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {devices/lab_pin.sym} 500 710 0 1 {name=l97 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 500 770 0 1 {name=l98 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 460 740 0 0 {name=l99 sig_type=std_logic lab=SOUT}
C {devices/lab_pin.sym} 500 740 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 740 0 0 {name=MKB l=0.52u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {devices/lab_pin.sym} 840 710 0 1 {name=l101 sig_type=std_logic lab=OPB}
C {devices/lab_pin.sym} 840 770 0 1 {name=l102 sig_type=std_logic lab=OPB}
C {devices/lab_pin.sym} 800 740 0 0 {name=l103 sig_type=std_logic lab=SOUT}
C {devices/lab_pin.sym} 840 740 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 950 0 0 {name=MKC l=0.52u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {devices/lab_pin.sym} 500 920 0 1 {name=l105 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 500 980 0 1 {name=l106 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 460 950 0 0 {name=l107 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 500 950 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 950 0 0 {name=MKD l=0.52u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {devices/lab_pin.sym} 840 920 0 1 {name=l109 sig_type=std_logic lab=OPB}
C {devices/lab_pin.sym} 840 980 0 1 {name=l110 sig_type=std_logic lab=OPB}
C {devices/lab_pin.sym} 800 950 0 0 {name=l111 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 840 950 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {strobe edge cancel 0.5/0.26: offsets part of the step of the tail node} -160 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 950 0 0 {name=MKE l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} -180 920 0 1 {name=l113 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} -180 980 0 1 {name=l114 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} -220 950 0 0 {name=l115 sig_type=std_logic lab=SOUT}
C {devices/lab_pin.sym} -180 950 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 950 0 0 {name=MKF l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 160 920 0 1 {name=l117 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 160 980 0 1 {name=l118 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 120 950 0 0 {name=l119 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 160 950 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -500 1160 0 0 {name=p1 lab=SOUT}
C {devices/iopin.sym} -500 1190 0 0 {name=p2 lab=VTH}
C {devices/iopin.sym} -500 1220 0 0 {name=p3 lab=STB}
C {devices/iopin.sym} -500 1250 0 0 {name=p4 lab=FLAG}
C {devices/iopin.sym} -500 1280 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -500 1310 0 0 {name=p6 lab=VSS}
