* second bitline-bias proposal, scratch subcircuits for the study decks (not cells)

* cascode, bias line driver, park delay and power-down of the new nodes
.subckt study_bitline_bias TM SIN SBUS BIAS TMD VDD VSS
+ lref=100u wref=0.15u wc=0.5u lc=0.13u wcr=1u wl=0.3u ll=0.13u copies=32 ws=0.15u park=10 cdly=20u

* tm inverter
XMPI TMB TM VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNI TMB TM VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* reference branch
XMPR VCAS TMB VDD VDD sg13_lv_pmos w=wref l=lref ng=1 m=1 ad={wref*0.34u} as={wref*0.34u} pd={2*(wref+0.34u)} ps={2*(wref+0.34u)}
XMCR VCAS VCAS VLEV VSS sg13_lv_nmos w=wcr l=lc ng=1 m=1 ad={wcr*0.34u} as={wcr*0.34u} pd={2*(wcr+0.34u)} ps={2*(wcr+0.34u)}
XMLR VLEV VLEV VSS VSS sg13_lv_nmos w=wl l=ll ng=1 m=1 ad={wl*0.34u} as={wl*0.34u} pd={2*(wl+0.34u)} ps={2*(wl+0.34u)}

* cascode between sbus and the sensor's input diode
XMC SIN VCAS SBUS VSS sg13_lv_nmos w=wc l=lc ng=1 m=1 ad={wc*0.34u} as={wc*0.34u} pd={2*(wc+0.34u)} ps={2*(wc+0.34u)}

* bias line: a follower of as many cascode copies as there are columns, so an idle bitline sits near
* the level that its own current gives on sbus, a small sink for lines that source, and a large sink while parked
XMNB VDD VCAS BIAS VSS sg13_lv_nmos w={copies*wc} l=lc ng=1 m=1 ad={copies*wc*0.34u} as={copies*wc*0.34u} pd={2*(copies*wc+0.34u)} ps={2*(copies*wc+0.34u)}
XMNS BIAS VLEV VSS VSS sg13_lv_nmos w=ws l=ll ng=1 m=1 ad={ws*0.34u} as={ws*0.34u} pd={2*(ws+0.34u)} ps={2*(ws+0.34u)}
XMNP BIAS VLEV PS1 VSS sg13_lv_nmos w={park*wl} l=ll ng=1 m=1 ad={park*wl*0.34u} as={park*wl*0.34u} pd={2*(park*wl+0.34u)} ps={2*(park*wl+0.34u)}
XMNP1 PS1 TM PS2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNP2 PS2 DLYB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* power-down states
XMZC VCAS TMB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMZL VLEV TMB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMZS VSS TM SBUS VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMZB VSS TM BIAS VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMZI VSS TM SIN VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* park delay: a copy of the reference current charges a mim capacitor after tm rises. tmd is the
* capacitor's own ramp, with no inverter chain after it, because a regenerative edge inside the park
* was crossed in one 0.8 us step and stopped a mismatch run of the screen copy on 'timestep too small'
XMPD TMD TMB VDD VDD sg13_lv_pmos w=wref l=lref ng=1 m=1 ad={wref*0.34u} as={wref*0.34u} pd={2*(wref+0.34u)} ps={2*(wref+0.34u)}
XMND TMD TMB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCD TMD VSS cap_cmim w=cdly l=cdly m=1
XMPA DLYB TMD VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNA DLYB TMD VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends study_bitline_bias

* column switch in test mode: rbl to sbus when selected and parked off, rbl to the bias line otherwise
* the bias gate is tm and not (sel and tmd), an aoi21 of sel, tmd and tmb
.subckt study_column_switch SEL TMD TM RBL SBUS BIAS VDD VSS
XMPI TMB TM VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNI TMB TM VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPA1 PA SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPA2 PA TMD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPA3 BG TMB PA VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNA1 BG SEL NA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNA2 NA TMD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNA3 BG TMB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMS RBL SEL SBUS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMB RBL BG BIAS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends study_column_switch

* rbl precharge of 0.6/0.2 um with the write-bitline devices unchanged
.subckt study_precharge PCH RBL WBL WBLB VDD VSS
XMPI PCHB PCH VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNI PCHB PCH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPR RBL PCHB VDD VDD sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPW WBL PCHB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPWB WBLB PCHB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends study_precharge
