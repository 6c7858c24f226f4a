# Design notes

Each entry is a design failure met while building the macro, with its cause and its fix. Figures come from schematic simulations in ngspice 45 with the kit's sg13_lv models, run outside signoff unless a bench is named.

## Read stack length

The plan made the read-access NMOS longer than minimum, so that a healthy column leaks 10 to 30 nA at ff and 125 C. Operating points of one device at ff, 125 C and 0.9 V across it show the opposite. A 0.15 um wide device leaks 1.8 nA at L = 0.13 um, 5.5 nA at 0.2 um and 17 nA at 0.5 um, and still 6.8 nA at 5 um. The kit's sg13_lv model has a strong reverse short-channel effect (its threshold falls from 0.31 V to 0.09 V between L = 0.13 and 0.5 um at that corner). Narrow devices also leak more per micron, so 0.3 um leaks less than 0.15 um.

The read-access NMOS is therefore 0.3 um by 0.13 um. A column of 16 such cells leaks 28.9 nA on average at ff, 125 C with the bitline at 0.9 V, inside the planned window, and its stack gives more than 50 uA at ss, 1.08 V, -40 C.

## Column-to-column spread

The same operating points with the kit's mismatch models (four seeds, 16 columns each) give a column sigma of 2.9 nA at ff, 125 C, 0.9 V. The plan's budget is 1.6 nA for one sigma of the difference between two columns, and the spread found is 4.1 nA for that difference. Area cannot buy it back, because any longer or wider device leaks more, and a 1.5 um long device would leak 56 nA a column. The spread falls with the bitline voltage (1.56 nA a column at 0.25 V), which points at a lower SBUS level as the next lever. The levers are measured in "Column leakage spread" below, and the screen_mismatch row stays in the pending list until the change proposed there is built.

## Column leakage spread

In test mode the selected column's current is the leakage of its 16 read stacks, less what its precharge PMOS feeds into RBL from VDD. Both were measured apart from operating points of 16 columns, each part on its own ammeter at a held bitline voltage, with the kit's mismatch models at ff, 1.32 V, 125 C (`make spread-study`, which runs `signoff sim study/spread.toml spread --corner fast --at temp=125 --samples 20`, schematic). The study configuration lives in `study/`, outside `signoff/`, so CI never runs it. Samples 1 to 20 are signoff's fixed seeds. The real bitcell is held at Q = VDD through its write port, which leaves its read stack exactly as in test mode, and the other read stacks are copies of it in the deck with the kit's devices. A column's error against its threshold is its current less the reference's. The figures below take every column and every pair of columns of a sample as the reference in turn. With the tester's own choice (columns 0 and 1) the same draws give 4.16 nA for a column less one reference at 1.08 V, which is the 4.1 nA of the first circuit.

Currents are in nA. Each sigma is that of one column over the 320 columns of the 20 samples.

| Bitline (V) | Cells mean | Cells sigma | Precharge mean | Precharge sigma | Column mean | Column sigma | Less one reference | Less mean of two |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1.08 (today) | 31.44 | 3.31 | 4.74 | 0.80 | 26.70 | 3.44 | 4.81 | 4.16 |
| 0.75 | 25.59 | 2.68 | 6.04 | 1.04 | 19.55 | 2.92 | 4.07 | 3.53 |
| 0.50 | 20.72 | 2.16 | 7.16 | 1.25 | 13.57 | 2.54 | 3.54 | 3.07 |
| 0.25 | 15.46 | 1.59 | 8.47 | 1.51 | 6.99 | 2.24 | 3.13 | 2.71 |

The cells' sigma stays near 10.5 % of their mean at every bias, so a lower bitline cuts it in proportion to the current. The precharge PMOS leaks more as the bitline falls, because its drain-source voltage grows, and at 0.25 V its share of the spread equals the cells'.

At ff, 1.32 V, 25 C (the same study at `--at temp=25`, 20 samples, schematic) a column of the drawn design leaks 0.60 nA with a sigma of 0.10 nA at 1.08 V, and 0.15 nA for a column less one reference, so the spread only matters at 125 C.

### Read stack

The read stack was tried with the access device at the RBL side (as drawn) and with the data device there, each with the access device 0.15, 0.3 and 0.5 um wide at L = 0.13 um (the data device stays 0.5/0.13 um). Cells only, mean and sigma in nA at fast, 125 C, and the read current of one stack at ss, 1.08 V, -40 C with RBL, RWL and Q at VDD (`signoff sim study/spread.toml spread --corner slow --at temp=-40`, schematic, no mismatch):

| Read stack | Read current at slow (uA) | 1.08 V | 0.75 V | 0.50 V | 0.25 V |
| --- | --- | --- | --- | --- | --- |
| access side, W 0.15 um | 36.3 | 38.61, 6.01 | 32.71, 5.08 | 27.69, 4.29 | 22.13, 3.41 |
| access side, W 0.3 um | 42.2 | 31.92, 3.21 | 25.98, 2.60 | 21.04, 2.09 | 15.69, 1.54 |
| access side, W 0.5 um | 55.3 | 49.08, 3.96 | 39.18, 3.14 | 31.04, 2.47 | 22.33, 1.75 |
| data side, W 0.15 um | 33.0 | 38.00, 6.24 | 32.42, 5.35 | 27.34, 4.51 | 21.37, 3.59 |
| data side, W 0.3 um | 39.3 | 31.71, 3.31 | 25.98, 2.72 | 20.94, 2.18 | 15.11, 1.61 |
| data side, W 0.5 um | 55.3 | 48.61, 3.84 | 39.21, 3.11 | 30.96, 2.44 | 21.77, 1.73 |

Every variant meets the 25 uA read current of the architecture at slow. The drawn stack (0.3 um, access device at RBL) has the least sigma at every bias. A 0.15 um device leaks more and spreads twice as much (the narrow-width effect), and a 0.5 um device leaks 44 to 56 % more for a sigma 14 to 23 % higher. The order changes neither figure by more than the sampling noise (about 6 % on a sigma from 320 columns).

### Precharge

Two precharge devices were tried beside the drawn 0.6/0.13 um PMOS, both with the gate at VDD as in test mode: two 1.2/0.13 um PMOS in series, and one 0.6/0.2 um PMOS. The precharge current is that of one device into RBL at VSS with its gate at VSS, at ss, 1.08 V, -40 C (same slow run).

| Precharge | Current at slow (uA) | 1.08 V | 0.75 V | 0.50 V | 0.25 V |
| --- | --- | --- | --- | --- | --- |
| 0.6/0.13 um (drawn) | 74.8 | 4.74, 0.80 | 6.04, 1.04 | 7.16, 1.25 | 8.47, 1.51 |
| two 1.2/0.13 um in series | 68.0 | 3.81, 0.30 | 4.31, 0.34 | 4.66, 0.38 | 4.99, 0.41 |
| 0.6/0.2 um | 52.9 | 2.23, 0.28 | 2.44, 0.31 | 2.60, 0.33 | 2.75, 0.34 |

Unlike the NMOS, the sg13_lv PMOS leaks less when longer. The 0.6/0.2 um device keeps the drain junction and the RBL load of the drawn one. Its 29 % lower current at slow lengthens the precharge of a column's RBL from VSS to 95 % of VDD from 0.41 to 0.55 ns at ss, 1.08 V, -40 C and from 0.44 to 0.65 ns at ss, 125 C, against the 1.0 ns budget (`signoff sim study/spread.toml precharge --corner slow,fast --at temp=-40,125`, schematic, 16 cells, read sense, an off switch and the wire estimate on RBL, PCH from a 100 ohm source with a 50 ps edge). At ff it takes 0.30 to 0.37 ns against 0.20 to 0.22 ns.

### Combined

The drawn bitcell with the 0.6/0.2 um precharge (same runs). The whole error adds the search step (0.5 mV, uniform), latch noise of 0.5 mV rms in both the search and the strobe, and 1 % mirror sigma on 8 nA, at 40 mV per doubling near the column's current plus 8 nA. Together they are 0.3 to 0.5 nA, which moves the sigma by 0.02 to 0.03 nA.

| Bitline (V) | Column mean | Column sigma | Less one reference | Less mean of two | Whole error, one reference | Whole error, mean of two |
| --- | --- | --- | --- | --- | --- | --- |
| 1.08 | 29.21 | 3.32 | 4.66 | 4.03 | 4.68 | 4.06 |
| 0.75 | 23.15 | 2.70 | 3.78 | 3.27 | 3.80 | 3.30 |
| 0.50 | 18.13 | 2.18 | 3.05 | 2.64 | 3.07 | 2.66 |
| 0.25 | 12.71 | 1.62 | 2.27 | 1.97 | 2.29 | 1.99 |

The two series PMOS give 2.00 nA against the mean of two at 0.25 V, and the 0.5 um read stack gives 2.18 to 2.20 nA of whole error with either of the two. Judging columns 2 to 15 against the mean of both thresholds cuts the reference's share from the square root of 2 to the square root of 1.5, as planned. Columns 0 and 1 are still judged against one reference each.

### Cost of a low bitline

The column switch, the mirror and the settling each limit how low the bitline can be held.

- The selected PMOS T-switch passes a column's current with its gate at VSS only while SBUS is high enough. With SBUS held at 0.75 V it drops at most 9.3 mV at 64 nA over ss and ff at -40, 25 and 125 C. At 0.5 V it drops 300 mV at 2 nA at ss, -40 C and cuts off at 24 nA at ss, 25 C, and at 0.35 V or 0.25 V it cuts off at every corner (`signoff sim study/spread.toml switch --corner slow,fast --at temp=-40,25,125`, schematic, an ideal current sink standing for the column). A bitline below about 0.75 V therefore needs NMOS switches (gate at VDD, more than 0.8 V of drive at 0.25 V). An off NMOS with its source at VSS and 0.25 V across it leaks 0.90 nA at ff, 125 C (0.3/0.13 um, 0.43 to 2.1 nA over 20 mismatch samples), so 15 switches on discharged bitlines would add 13 nA to SBUS. With both terminals near a 0.25 V bias and the gate at VSS the same device leaks 0.49, 0.98 and 1.7 pA at 10, 30 and 100 mV across it, and at most 2.5 pA in the 20 samples (`signoff sim study/spread.toml offswitch --corner fast --at temp=125 --samples 20`, schematic), because its gate then sits 0.25 V below its source. The off switches' bitlines must therefore be held at the bias and never left to fall to VSS.
- The calibration mirror keeps its current down to a low output. Against 1.08 V, 8 nA falls by 0.4 to 1.2 % at 0.35 V, by 2.3 to 2.5 % at 0.25 V at 125 C and by 13 % at 0.15 V (`signoff sim study/spread.toml mirror --corner slow,fast --at temp=-40,25,125`, schematic). At 0.25 V that uses most of the 3 % ratio budget, so the mirror should sink on the sensor side of the bias device, where about 1 V is left.
- The bitline bias must be set by a device between SBUS and the sensor's input diode, such as an NMOS cascode whose gate sits one gate-source drop above the bias. It can only feed the column, so a bitline that starts at VDD falls only by the column's own current and what the mirror sinks on its side. With the 2 nA of the settling row, RBL and SBUS (about 85 fF) need 0.83 V x 85 fF / 2 nA = 35 us at ss, 1.08 V and 45 us at ff, 1.32 V, before the sensor's own 10.2 to 62.2 us (sensor bench). The sum comes within 3 us of the 100 us dwell, so each unselected bitline should wait at the bias instead of at VDD.

### Proposed change

The set below is proposed for review before it is built. None of it has been simulated as a circuit yet.

| Part | Change | Reason |
| --- | --- | --- |
| leak_sensor | an NMOS cascode between SBUS and the input diode, its gate from a replica that holds SBUS at 0.25 V | cells' sigma from 3.31 to 1.59 nA |
| column_switch | two NMOS per column in test mode, RBL to SBUS when selected and RBL to a bias line at the SBUS level otherwise | passes 0.25 V, holds every unselected bitline at the bias so a selection needs no settling, and leaves each off device with millivolts across it and its gate 0.25 V below its source (picoamps) |
| bias line | a replica of the cascode that sources the unselected columns' current (about 15 x 13 nA at ff, 125 C) and sinks the bitlines' charge when TM rises | sets the unselected bitlines within millivolts of SBUS |
| cal_mirror | output moved to the sensor side of the cascode | keeps its ratio, which loses 2.5 % at 0.25 V |
| precharge | RBL device 0.6/0.2 um in place of 0.6/0.13 um | precharge share of the spread from 1.51 to 0.34 nA at 0.25 V |
| tester procedure | columns 2 to 15 judged against the mean of thresholds A and B | reference share from the square root of 2 to the square root of 1.5 |
| bitcell | unchanged | every other read stack spreads as much or more |

With all of it the study gives one sigma of 1.99 nA for the whole error of columns 2 to 15 and 2.29 nA for columns 0 and 1, that is 4.0 and 3.5 sigma inside the 8 nA margin at ff, 125 C. Not counted are the cascode's gate-source voltage, which grows with the current and so lowers the bitline of a leakier column (about 39 mV for a 16 nA defect on a 12.7 nA column, which at the cells' 21 nA/V near 0.25 V takes about 0.8 nA from the defect and 0.5 nA from the reference plus 8 nA), and the latch's toggle point moving within a run (about 0.9 nA for 5 mV at 21 nA and 55 mV per doubling). The lower column current helps the last, since a millivolt at SOUT is worth fewer nanoamps.

The change was reviewed before it was built and failed on ten cases, which are rows 31 to 40 of the review table. Three are serious. A bitline left at VDD no longer settles within the dwell once the mirror sinks on the sensor side, the mean of both thresholds turns a defect on a reference column plus one elsewhere into a coin toss, and with the systematic terms carried (toggle move, mirror off leakage, cascode loss) the margin is 2.8 to 3.2 sigma, not 4. The change is therefore not built, and `screen_mismatch` stays in the pending list. A next design needs a bias driver that sinks and sources, a selection that holds the new bitline on that driver before its switch closes, a fallback from the mean to the lower threshold when the two disagree, and a toggle move within a run of about 1 mV at SOUT. The toggle bench puts the share of the previous decision at 0.19 mV without mismatch and up to 4.94 mV in four mismatch samples at fast, 125 C (see "Sensor gain stages").

### Second proposal

The second proposal holds the measured bitline near 0.28 V at fast, 125 C and keeps every idle bitline on a bias line that sources and sinks. It is a set of scratch decks in `study/` for review, and nothing of it is in `cells/` yet. The sensor, the latch and the bitcell are unchanged. The calibration mirror stays where it is today, on SBUS, so that its current discharges a selected bitline that starts above its level, and its ratio is given below at the SBUS level it then sees.

An NMOS cascode (MC) sits between SBUS and the sensor's input diode, whose node is now called SIN. Its gate, VCAS, comes from a reference branch in which a 0.15/100 um PMOS, switched on by TM, feeds a diode-connected copy of the cascode (MCR) stacked on a diode-connected 0.3/0.13 um NMOS (MLR, node VLEV). The cascode holds SBUS at VLEV plus the difference of the two devices' gate-source voltages, so SBUS falls by about nUT ln 2 for every doubling of the column current. The bias line BIAS is driven by a follower from VCAS that is 32 cascode widths wide, so that each idle column sees about the level that its own current would give on SBUS. Its current sink is a 0.15/0.13 um copy of MLR, and a copy ten MLR widths wide, behind two NMOS on TM and the inverse of TMD, sinks about ten times the reference current while the bias line is parked.

Every column switch has two NMOS. The one from RBL to SBUS is driven by SEL, and the one from RBL to BIAS by an AOI21 whose output is TM and not (SEL and TMD). TMD is the ramp of a 20 by 20 um MIM capacitor that a copy of the reference current charges once TM has risen, and it crosses half the supply 5.2 to 14.6 us after TM in the runs below. It drives the AOI21 gates directly. A first version squared it up with two inverters, and the fast edge that they made inside the park was crossed in a single 0.8 us step, which stopped mismatch sample 4 of the screen copy on 'timestep too small', as the stopped screen runs did at their strobes. While TMD is low every bitline, the selected one and SBUS included, is held on the bias line and pulled from VDD by the parked sink. Later in test mode an idle bitline is never off the bias line, so a newly selected bitline starts within about 40 to 130 mV of its own level, and above it. It then discharges through its own current, which keeps the sensor's input approaching its final current from below as today. The new nodes get power-down states through PMOS pull-downs gated by TM (SBUS, BIAS, SIN) and NMOS gated by TMB (VCAS, VLEV).

| Block | Change | MOS devices |
| --- | --- | --- |
| leak_sensor | none, its input diode now sits behind the cascode | 16, unchanged |
| bitline bias (new) | cascode 0.5/0.13 um, reference branch, bias-line follower 16/0.13 um, sinks of 0.15/0.13 and 3/0.13 um, park ramp on a 20 by 20 um MIM, five power-down devices | 20 and one MIM |
| column_switch | NMOS 0.3/0.13 um RBL to SBUS on SEL, NMOS 0.3/0.13 um RBL to BIAS on the AOI21, TM inverter, in place of the PMOS T-switch | 10 a column, 5 before |
| cal_mirror | none, output on SBUS | 165, unchanged |
| precharge | RBL device 0.6/0.2 um in place of 0.6/0.13 um | unchanged count |
| tester procedure | columns 2 to 15 judged against the mean of thresholds A and B while they lie within 36 mV of each other, and otherwise against the lower one, with the reference that gave the higher one flagged | none |

The change adds 100 MOS devices and one MIM capacitor, about 4.4 % of the 2,250 devices of the screen bench. It adds no tester edge to a screen run and one internal ramp (TMD) after TM rises. A study copy of the screen bench with the change (`study/screen_second.sp`, which includes the bench's own stimulus and tester files) took 4,482 accepted timepoints and 232 s of analysis at fast, 125 C with the defect on column 9, where the screen bench itself took 4,795 timepoints and 266 s (`signoff sim signoff/akeleakscreen.toml screen --corner fast --at temp=125 --at defect_column=9 --samples 0`, schematic, the two runs side by side). One pair of runs does not set the cost of 120, but it gives no sign that the change adds CPU. Sharing one TM inverter among the switches would save 32 devices, and was not simulated.

#### Levels and headroom

Operating points of the front end with the column standing as a current sink behind its selected switch, fifteen idle switches on the bias line and a read sense of an idle column at the bias level (`signoff sim study/bias.toml frontend --corner tt,slow,fast,sf,fs --at temp=25,125`, and `--corner slow,sf --at temp=-40`, schematic scratch deck, kit models, no mismatch). BIAS is given at the 205 nA that fifteen columns draw at fast, 125 C. The mirror's ratio is taken with 80 nA at its pin and a 12.7 nA column, at the SBUS level that this gives.

| Corner | SBUS at 2, 12.7 and 64 nA (mV) | BIAS, load 205 nA (mV) | SIN at 12.7 nA (mV) | Mirror ratio error | SBUS with 8 nA more (mV) | Read sense at BIAS (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| fast, 125 C | 355, 282, 214 | 347 | 1129 | -2.05 % | 263 | 1.05 |
| fast, 25 C | 425, 365, 311 | 429 | 1048 | -1.36 % | 349 | 1.13 |
| fs, 125 C | 367, 293, 225 | 369 | 1036 | -1.56 % | 273 | 0.90 |
| fs, 25 C | 438, 378, 324 | 454 | 956 | -0.90 % | 362 | 0.98 |
| tt, 125 C | 378, 304, 237 | 388 | 945 | -1.16 % | 284 | 0.72 |
| tt, 25 C | 444, 385, 332 | 469 | 864 | -0.61 % | 370 | 0.74 |
| sf, 125 C | 386, 314, 248 | 403 | 857 | -0.85 % | 295 | 0.53 |
| sf, 25 C | 445, 388, 336 | 478 | 776 | -0.43 % | 373 | 0.50 |
| slow, 125 C | 391, 321, 257 | 421 | 768 | -0.65 % | 302 | 0.41 |
| slow, 25 C | 451, 396, 346 | 496 | 688 | -0.32 % | 382 | 0.38 |
| sf, -40 C | 474, 428, 385 | 516 | 737 | -0.30 % | 415 | 0.45 |
| slow, -40 C | 480, 436, 395 | 533 | 650 | -0.22 % | 424 | 0.32 |

The cascode keeps at least 210 mV across it at 12.7 nA (slow, -40 C), and the selected NMOS switch drops at most 2.2 mV at 64 nA. The bias line moves by 47 mV at fast, 125 C between a load of -6 nA and 205 nA, and stays above SBUS at a healthy column's current at every corner. The front end and the idle switches leave 0.20 nA of mirror off leakage and 0.09 nA from the idle switches and pull-downs in the sensor's input at fast, 125 C, and the reference branch and bias line draw 34 to 200 nA in test mode.

Load steps on the bias line with the 450 fF of fifteen idle bitlines, from -6 to 205 nA and back, and column steps on SBUS from 2 to 64 nA and back with 85 fF (`signoff sim study/bias.toml biasstep`, same ten corners, schematic) show no ringing. BIAS comes within 1 mV of its new level 0.28 to 3.5 us after a step and passes it by at most 4.4 mV (slow, 125 C), and SBUS comes within 1 mV 0.29 to 6.2 us after a column step and passes it by at most 1.0 mV. A step of the bias line's load moves SBUS by at most 1.3 mV through VCAS.

Twenty mismatch samples of the same deck at fast, 125 C (`--samples 20`, signoff's fixed seeds) put SBUS at 234 to 334 mV for a 12.7 nA column (sigma 24 mV, common to every column of a sample), BIAS 37 to 83 mV above it, the mirror's ratio error at -1.1 to -4.4 % (mean -2.3 %), and the idle leakage into SIN at 0.06 to 0.13 nA.

#### Settling

Each settling run holds 16 read columns with their cells, the 0.6/0.2 um precharge, read sense and the proposed switch, the front end, the mirror with 20 nA at its pin (2 nA into SBUS) and the latch on SOUT (`signoff sim study/bias.toml settle --corner tt,slow,fast,sf,fs --at temp=25,125`, schematic, about 2,550 devices, `study/settle.py` for the figures). Precharge runs until 10 us with TM low, then TM and the select of column 0 rise together, so every bitline starts at VDD. Settling is counted from the select to SOUT within 1 mV of its level at 339.9 us, as in the sensor bench. TM carries corners every 0.5 us for 30 us after it rises, because without them the slow, 125 C run stopped on 'timestep too small' (node sel0) while TMD crossed the threshold of the AOI21 gates. The screen copy below ran through the same crossing in seven runs without extra corners. The same sequence was run on the present front end (`powerup_present`, one present read column and fifteen idle T-switches as in the sensor bench).

| Corner | TMD at half supply (us) | Idle bitline within 10 mV (us) | SBUS within 10 mV (us) | SOUT from TM rise (us) | Present front end from TM rise (us) | Bitline at VDD, sensor running (us) | Precharge as TM falls (ns) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| fast, 125 C | 7.0 | 5.3 | 6.8 | 27.1 | 13.2 | 19.3 | 0.37 |
| fast, 25 C | 5.2 | 3.9 | 5.6 | 137.6 | 123.0 | 63.4 | 0.31 |
| fs, 125 C | 9.0 | 6.4 | 8.5 | 47.9 | 27.9 | 33.4 | 0.44 |
| fs, 25 C | 6.8 | 4.9 | 7.0 | 179.2 | 171.3 | 69.9 | 0.36 |
| tt, 125 C | 9.5 | 7.3 | 10.0 | 85.9 | 60.8 | 53.9 | 0.45 |
| tt, 25 C | 7.2 | 5.8 | 8.4 | 203.0 | 196.1 | 67.0 | 0.39 |
| sf, 125 C | 10.2 | 8.8 | 12.8 | 192.5 | 186.3 | 66.4 | 0.45 |
| sf, 25 C | 8.0 | 7.0 | 10.0 | 225.6 | 217.6 | 60.9 | 0.41 |
| slow, 125 C | 14.6 | 11.9 | 16.5 | 211.7 | 196.2 | 80.0 | 0.53 |
| slow, 25 C | 11.4 | 10.0 | 13.1 | 266.4 | 255.4 | 61.1 | 0.48 |

The bitline part ends with the park. Every idle bitline and SBUS sit within 10 mV of their final levels 3.9 to 16.5 us after the select. SOUT, however, starts from the sensor's power-down state at 0 V and charges its 2 pF with four copies of 2 nA, which takes 27 to 266 us. The present front end needs 13 to 255 us in the same sequence, so this is the sensor's own start-up and not the bitline. The sensor bench measures 10.2 to 62.2 us only because its TM is high from the start.

The sensor bench's own sequence, with the sensor running on the mirror's 2 nA while a bitline left at VDD is selected, was run as `settle_powered` (same corners, schematic). TM is high from the start and precharge runs until 10 us, which the control never does in test mode, so that every bitline and the bias line start at VDD. The park has long ended, so the bias line is pulled down by its small sink alone, and the selected bitline takes SBUS up and is discharged by the mirror and its own current. SOUT then settles in 19.3 to 80.0 us, worst at slow, 125 C, against 10.2 to 62.2 us for the present sensor bench, and the settling row is met in that sequence. Four mismatch samples at slow and at fast, 125 C (`--samples 4`) settle in 74.0 to 86.5 us and 15.6 to 20.0 us, so slow, 125 C keeps 13.5 us of the dwell in the worst of them. The first dwell of the column-change runs below, which starts at TM rise with 8 nA at the sensor as a search does, settles in 22 to 81 us.

#### Column changes

A second deck steps the select through columns 0 (with 80 nA at the pin, as for a search), 1 (with a 16 nA defect source), 2 and 3, 100 us each (`switchover`, same corners). Columns 2 and 3 are identical, so the difference of SOUT at the ends of their dwells is what the defect column leaves behind.

| Corner | Healthy column (nA) | Defect step at SOUT (mV) | Column after the defect, end of its dwell | Change in its last 10 us (mV) |
| --- | --- | --- | --- | --- |
| fast, 125 C | 12.3 | 78 | 0.0 mV, 0.00 nA | 0.0 |
| fast, 25 C | 0.38 | 286 | +23.5 mV, +0.14 nA | -4.7 |
| fs, 125 C | 6.6 | 116 | 0.0 mV, 0.00 nA | 0.0 |
| fs, 25 C | 0.26 | 309 | +37.9 mV, +0.17 nA | -6.4 |
| tt, 125 C | 2.6 | 184 | +0.3 mV, +0.01 nA | -0.2 |
| tt, 25 C | 0.20 | 322 | +45.7 mV, +0.17 nA | -7.3 |
| sf, 125 C | 0.38 | 335 | +35.6 mV, +0.19 nA | -6.6 |
| sf, 25 C | 0.18 | 317 | +47.4 mV, +0.17 nA | -7.3 |
| slow, 125 C | 0.36 | 335 | +41.6 mV, +0.22 nA | -7.1 |
| slow, 25 C | 0.19 | 298 | +45.0 mV, +0.18 nA | -6.9 |

Currents are read from SOUT through the frontend run's transfer at the same corner, extended below 2 nA at its slope from 2 to 4 nA. Where a healthy column leaks under 1 nA, SOUT falls from the defect's level through the sensor's NMOS stack at the column's own current, and the next column still reads 24 to 47 mV high at its strobe, under 0.25 nA at the sensor's slope there. It only raises the column after a defect, by 3 % of the margin. At fast and fs, 125 C, where the spread matters, nothing is left. This is the sensor's recovery and not the bitline's (SBUS is within 11 mV of its level), and the present front end was not run through the same sequence.

#### Screen runs

The study copy of the screen bench keeps today's judging, columns 1 to 15 against threshold A and column 0 against threshold B, because the tester procedure is part of the bench's own files. At fast, 125 C with the defect on column 9 (`signoff sim study/bias.toml screen_second --corner fast --at temp=125 --at defect_column=9`, schematic) it reads 0 wrong flags of 16, thresholds 0.375761 and 0.375762 V against 0.424745 and 0.424746 V for the screen bench, and 16.0 nA at the defect's column. Four more corner runs (same command with `--corner` and `--at`, schematic) read 0 wrong flags of 16 each:

| Corner, defect column | Thresholds A, B (V) | Wrong flags | Timepoints, analysis time |
| --- | --- | --- | --- |
| fast, 125 C, column 9 | 0.375761, 0.375762 | 0 | 4,482, 232 s |
| fast, 125 C, column 0 | 0.432480, 0.375762 | 0 | 4,520, 213 s |
| tt, 25 C, column 9 | 0.642760, 0.642762 | 0 | 4,440, 206 s |
| slow, 25 C, column 9 | 0.787325, 0.787324 | 0 | 4,539, 229 s |
| fs, 25 C, column 0 | 0.663223, 0.580723 | 0 | 4,427, 221 s |

Samples 1 to 6 at fast, 125 C with the defect on column 9 (`--samples 6`, schematic) all run to the end. The screen bench's own runs of the same samples, from "NaN after an oversized step", are given beside them. The two netlists hold their devices in a different order, so a sample is a different draw in each and only the counts compare.

| Sample | Proposal: A, B (V) | Wrong flags | Timepoints, analysis time | Screen bench: wrong flags |
| --- | --- | --- | --- | --- |
| 1 | 0.395295, 0.388869 | 0 | 4,596, 251 s | 6 |
| 2 | 0.379567, 0.372984 | 0 | 4,544, 242 s | 0 |
| 3 | 0.365436, 0.375740 | 0 | 4,506, 226 s | 0 |
| 4 | 0.357713, 0.378341 | 0 | 4,522, 224 s | 4 |
| 5 | 0.413145, 0.416919 | 0 | 4,533, 248 s | 1 |
| 6 | 0.400161, 0.392362 | 0 | 4,546, 252 s | 0 |

Six samples without a wrong flag agree with the budget below, which puts a wrong flag in about one run in 280, and they are far too few to show it. The screen bench's 11 wrong flags in the same six samples came from a column sigma about twice as large.

#### Error budget at fast, 125 C

Every column's current was taken at eleven bitline levels from 0.18 to 0.45 V in 20 mismatch samples (`signoff sim study/bias.toml level --corner fast --at temp=125 --samples 20`, schematic, 16 columns of the drawn bitcell with the 0.6/0.2 um precharge), and each column was then placed where its current and the cascode's SBUS level of the nominal front-end run agree (`study/second.py`). The threshold carries 8 nA times the mirror's ratio at the SBUS level of the calibration. The random terms are those of "Combined" at the sensor's 67 mV per doubling (4.5 mV/nA) near a healthy column plus 8 nA, with a search step of VDD/2048.

| Term | Value |
| --- | --- |
| SBUS at a healthy column | 279 mV mean, 265 to 298 mV |
| column mean, sigma | 13.62 nA, 1.63 nA |
| column less one reference, less the mean of two | 2.31 nA, 2.00 nA |
| search step, latch noise and mirror sigma together | 0.18 nA |
| whole error, one reference and mean of two | 2.32 nA, 2.01 nA |
| toggle move of 1 mV at SOUT (assumed) | 0.22 nA |
| mirror ratio at 263 mV, nominal and worst of 20 samples | -0.16 nA, -0.35 nA |
| mirror off leakage, during strobes only | 0.20 nA |
| cascode loss on a 16 nA defect | 0.71 nA |
| margin on the healthy side, on the defect side | 7.41 nA, 7.44 nA |
| margin in sigma, columns 2 to 15 and columns 0 and 1 | 3.69, 3.20 |

With the worst mirror sample the healthy side is 7.22 nA, 3.59 and 3.11 sigma. On a normal model the table gives a 14 % chance of at least one wrong flag in the 50 samples of `screen_mismatch` at 125 C, against 36 to 61 % for the first proposal. Columns 0 and 1, and every column once a reference carries a defect, are judged against one reference, and they set the figure.

The lower column current also lowers SOUT. At the threshold of a healthy column plus 8 nA it stands near 0.385 V at fast, 125 C, against the 0.425 V of today's thresholds there, and the toggle bench found its 4.94 mV move in the sample whose SOUT sat at 0.35 V. The 1 mV toggle move assumed here must therefore be shown at that level, and it is the term most likely to be wrong. A lower SBUS buys little. Moving the simulated SBUS curve down by 30 and 60 mV (a what-if in `study/second.py --shift-mv`, not a circuit) gives 1.92 and 1.84 nA against the mean of two and 3.84 and 4.00 sigma, while the mirror would then lose more than the 2 % above.

#### Judging with both thresholds

The fallback was tried on draws of 16 columns from the 320 currents of the level runs, with the random terms of the table and the toggle move at its worse sign (20,000 draws a case, numpy seed 20, `study/second.py`, not a circuit run). A case counts as wrong when any flag differs from the defects placed.

| Defects | Window 4 nA | Window 8 nA (36 mV at fast, 125 C) |
| --- | --- | --- |
| none | 8.4 % | 0.36 % |
| column 9 | 8.1 % | 0.37 % |
| column 0 | 0.97 % | 1.03 % |
| columns 1 and 9 | 0.92 % | 0.99 % |
| columns 0 and 9 | 1.04 % | 1.10 % |

A window of 4 nA, half of the 8 nA step, sends 8 % of healthy runs to the lower threshold, because two healthy references differ by more than 4 nA that often. A window of 8 nA is only crossed by a defect on a reference, which moves its threshold by about 16 nA. With it every flag of the two-defect cases of row 32 of the review table is right in 99 % of runs, where the mean alone flagged column 9 in 46 % of draws, and what is left comes from healthy columns judged against one reference. A defect on both references is not caught, and the datasheet must say so.

#### Review rows 31 to 40

| Row | Answer | Run |
| --- | --- | --- |
| 31, settling from a bitline at VDD | every bitline is parked on the bias line when TM rises and an idle bitline never leaves it. In the sensor bench's sequence SOUT settles in 19.3 to 80.0 us. Counted from TM rise at 2 nA, SOUT's own start-up from 0 V exceeds the dwell at most corners, in the present front end too | `settle_powered`, `settle`, `powerup_present` |
| 32, two defects | fallback to the lower threshold outside a 36 mV window | draws in `study/second.py` |
| 33, margin | 3.69 sigma for columns 2 to 15 and 3.20 for columns 0 and 1 with every systematic term carried, still short of 4. The screen copy reads 0 wrong flags in five corner runs and in samples 1 to 6 at fast, 125 C | `level` with `study/second.py`, `screen_second` |
| 34, bias driver | follower and sink, -6 to 205 nA within 47 mV, load steps settled within 3.5 us with at most 4.4 mV of overshoot on 450 fF, start-up of 15 bitlines at VDD within the park. It is a follower without a feedback loop, and no AC run was made | `frontend`, `biasstep`, `settle` |
| 35, floating nodes | power-down states: VCAS and VLEV at VSS, SBUS 84 to 281 mV, BIAS 150 to 353 mV, SIN 231 to 304 mV, TMD at VSS, and the block's operating point converges at slow and sf, -40 C. The whole macro's operating point at slow, -40 C was not run | `frontend` with TM low |
| 36, defects that fall with the bitline level | a 16 nA source loses 0.71 nA to the lower level, carried above. A resistive defect of 0.25 V / 16 nA beside a 12.7 nA column draws 15.9 nA at fast, 125 C (SBUS at 248 mV) and 16.5 to 23.3 nA at the other corners. The datasheet must define the defect at the measured level, since one defined at today's 1.08 V would draw about a quarter of its current | `frontend`, `level` with `study/second.py` |
| 37, SBUS level | 279 mV mean at a healthy column, spread quoted at that level | `frontend`, `level` |
| 38, off leakage copy | idle switches tied to the bias line, 0.09 nA into the sensor at fast, 125 C | `frontend` |
| 39, read sense current | 0.32 to 1.13 uA a column at the bias level, up to 18 uA for 16 columns. Not gated, and the datasheet must state it | `frontend` |
| 40, leaving test mode | RBL from the bias level to 95 % of VDD in 0.31 to 0.53 ns after PCH rises, worst at slow, 125 C, so a setup of 1 ns from TM low to the first access holds | `settle`, TM falling at 340 us |

#### Not run

The screen bench was run with the change only in the five corner runs above and in samples 1 to 6 at fast, 125 C with the defect on column 9, all with today's judging. The sensor bench and the whole `screen_mismatch` row were not run with it. The toggle move is the assumed 1 mV, at a SOUT level that the toggle bench has not seen. The error budget exists only at fast, 125 C, the level runs only there, the column-change deck only without mismatch, and the settling decks in four samples at two corners. The bias line's stability was shown by load steps only, not by an AC run. The slow ramp of TMD through the switches' gates is a place where a bench can still stop on an oversized step, as the settling deck did at slow, 125 C without its corners on TM. The whole macro's operating point at slow, -40 C was not tried, the resistive defect was an operating point and not a screen run, the read sense was not gated, and the read bench was not run with the NMOS switches on RBL. `make bias-study` repeats every run above, except that `screen_second`, a schematic copy of the screen bench, was run while the stimulus still named the cells' nodes hierarchically. Since the macro benches moved to the drawn column the stimulus names them as the flat extraction does (xb0_q), so that copy no longer sets the array's state until it takes the drawn column as well.


#### Review of the second proposal

The second proposal was reviewed before it was built, from the specification, the plan and this study, with runs on a copy of the study. It failed on one serious case and three moderate ones (rows 41 to 44 of the review table). The mirror's 8 nA lowers SBUS by 19 mV during the reference's search at fast, 125 C, so the reference is calibrated 0.41 nA below its own level at the strobe. Carried in the budget, this leaves 3.48 sigma for columns 2 to 15 and 3.01 for columns 0 and 1, and a 26 % chance of a wrong flag in the 50 samples at 125 C. The review also found the mirror at 3.6 % low at the search level in 20 samples, the study's screen copy unable to run on the flat stimulus names, and the toggle bench reading 0.0 mV where an offset falls outside its window. Sinking the mirror at SIN, above the cascode, would put the search at the strobe's level and lift the mirror out of its low-output region. That was not simulated, and the settling runs would have to be redone with it. The change is not built, and `screen_mismatch` stays in the pending list.

## Read sense trip point

The first read sense had a wide NMOS under a narrow PMOS and tripped at 0.42 of VDD. That is the wrong way round for a high trip point. A 2 um PMOS over two 0.15 um NMOS in series now trips at 0.56 (ss, 1.08 V, -40 C) to 0.66 (ff, 1.32 V, 125 C) of VDD. The architecture asks for 0.6 to 0.75, which the slow corner misses by 0.04. A wider PMOS (3 um) gains only 0.01 at ss and adds load on RBL. The read path still meets its budget at ss, because the column gives RD 0.37 ns after RWL (see below).

## Column switch

An NMOS pass device leaks nanoamps into SBUS when off at ff and 125 C at every length tried, for the same reason as the read stack, and 16 of them would swamp a 2 nA measurement. The first replacement was a single PMOS whose gate sits at VDD when off. At L = 0.13 um it leaked 0.35 nA at ff, 125 C with SBUS at 1.2 V, where the sensor puts it at 2 nA, because its gate then sits only 0.12 V above its source (found by the sensor bench). At L = 1 um it leaks 7 pA there.

The single PMOS still failed in the screen. At tt, 25 C the unselected bitlines stay near VDD for hundreds of microseconds after precharge stops, because a healthy column leaks only 80 pA, and each off switch then passed current from its bitline into SBUS. The measured current drifted with the time since test mode started, and the calibrations on columns 0 and 1 came out 230 mV apart at SOUT. The switch is now a PMOS T-switch: two PMOS in series with a PMOS shunt from the middle node to VSS. Off, the middle sits near 0.2 V, a bitline at VDD leaks into VSS, and the SBUS-side device (1 um long) has its gate above both of its terminals (10 pA at ff, 125 C). Selected, the shunt's gate sits above its source and takes 12 pA from the sensed column.

## Column timing

One column with its write driver, driven by 300 ohm sources, gives at ss, 1.08 V, -40 C: RBL 0.3 V down 0.14 ns after RWL crosses half the supply, RD up after 0.37 ns, RBL back to 95 % 0.41 ns after precharge starts, WBL below 0.1 V 0.24 ns after WEN, and the cell flipped 0.22 ns after WWL.

## Drawn read column

One read column is drawn by `tools/draw_read_column.py`, a KLayout script that places the kit's sg13_lv PCells one at a time and wires them with rectangles. It writes `build/layout/read_column.gds`, 10.8 by 60.1 um (649.5 um2). The device sizes are named at the top of the script and match the leaf schematics. `doc/read_column.png` is a picture of it, written by `tools/plot_read_column.py` (`make doc/read_column.png`).

Sixteen bitcells of 10.8 by 3.0 um are stacked in eight pairs. The upper cell of each pair is the lower one mirrored about their shared VSS rail on Metal1, and that rail carries the pair's substrate tie, so no N+ area of the array is more than about 8.9 um from a tie by the drawing's coordinates. Both PMOS of every cell sit in one NWell strip that runs the height of the array and is tied to VDD between the pairs. A cell has its eight devices in one row, its write access and left half-cell at the left, its right half-cell in the middle and the read stack at the right edge. The storage nodes reach the cross-coupled gates through poly bars above and below the row. WBL, WBLB, RBL, VDD and VSS run on Metal2 over the cells, and each cell's WWL and RWL run on Metal3 across the column. The precharge devices form a row above the array, with the inverter's NMOS beyond their well. Below the array the read sense sits on the left and the column switch on the right, their PMOS in one well and their NMOS in a row under it. RBL leaves its Metal2 track as a strap down to the switch's pass device and crosses to the read sense's gates on Metal3. SBUS runs on Metal2 beside that strap, 0.22 um from it over 1.4 um.

Every cell is an instance of one bitcell, and the sixteen read stacks are drawn alike. The mirror of a pair runs along the gate width. Every read stack therefore keeps its channel direction and its neighbours along the channel, and each sees its pair's tie at the same distance. Only the outer neighbours of words 0 and 15 differ (the read sense and the precharge, more than 2.4 um from the cell's row, in place of another pair). Every device of the column switch is placed unrotated.

| Port | Layer | Label |
| --- | --- | --- |
| RWL0 to RWL15, WWL0 to WWL15 | Metal3 | left edge of each wordline |
| WBL, WBLB, VDD, VSS | Metal2 | their tracks, below the array |
| SBUS | Metal2 | the strap beside RBL |
| PCH, SEL | Metal1 | the gate contacts of the precharge and switch inverters |
| RD | Metal1 | between the read sense PMOS and NMOS |

The LVS schematic (`build/column/read_column.spice`) is `spice/read_column.spice` without its three wire estimates (CRBL, CWBL, CWBLB), which `make netlist` strips. It serves as the column's schematic in both configurations. The estimates stay in `spice/read_column.spice` only for the toggle bench of `benches/studies.toml`, which still simulates the column as a schematic. Stripping them left the macro's read bench at 0.62397 and 0.64656 ns at tt, -40 and 125 C (`signoff sim signoff/akeleakscreen.toml read --corner tt`, schematic, before the macro took the drawn column).

| Check | Result | Run |
| --- | --- | --- |
| DRC, the kit's KLayout decks | 0 violations | `signoff run signoff/read_column.toml --only drc,lvs,pex`, 6.4 s wall for the three; `make layout` (the kit's `run_drc.py` on one thread), 13 s |
| LVS | 141 devices and 40 ports match | same run |
| Extraction, capacitance only | 111.7 fF of wiring; RBL 9.1 fF, WBL 6.9 fF and WBLB 8.8 fF | same run (`signoff extract` takes about 1 s) |
| Planted fault, RBL strap at 0.40 um | caught by M2.e at (9.6, -3.3) | `signoff run signoff/read_column.toml --only faults`, 39 s wall, and 10 s in a later run with the patch regenerated |
| read_access row, every corner at -40 and 125 C | met, 0.475 to 1.270 ns (stretch 2.0 ns met too) | `signoff run signoff/read_column.toml --only spec -j 2`, 279 s wall and 552 s of CPU for the ten runs |

The estimates were 7 fF on RBL and 6 fF on each write bitline. The read bench on the extracted column (`benches/read_extracted.sp`) runs the macro's read path with the decoder, control and latches as schematics, and shares its stimulus (`benches/stimulus/read.inc`) with the macro's read bench. The stimulus names the array nodes as the flat netlist does (xdut.xcol0.xb15_q). signoff renames xdut.x1.n to xdut.x1_n only under the deck's own instance of an extracted cell, and here the column sits one level down in the macro.

| Corner | Temperature | Schematic | Extracted |
| --- | --- | --- | --- |
| tt | -40 C | 0.624 ns | 0.726 ns |
| tt | 125 C | 0.647 ns | 0.746 ns |
| slow | -40 C | 1.104 ns | 1.270 ns |
| slow | 125 C | 1.059 ns | 1.231 ns |
| fast | -40 C | 0.425 ns | 0.475 ns |
| fast | 125 C | 0.452 ns | 0.507 ns |
| sf | -40 C | 0.856 ns | 0.965 ns |
| sf | 125 C | 0.817 ns | 0.921 ns |
| fs | -40 C | 0.504 ns | 0.577 ns |
| fs | 125 C | 0.551 ns | 0.634 ns |

The figures are the worst clock-to-Q of both data values at the far word, from `signoff sim signoff/akeleakscreen.toml read --corner X` while that configuration still simulated the column as a schematic and `signoff sim signoff/read_column.toml read --corner X` (extracted), one core each with two runs at once beside other work on the machine. The extracted column is 0.05 to 0.17 ns slower, worst at slow, -40 C, and meets the 2.0 ns stretch at every corner. A corner's two runs took 107 to 136 s of CPU on the extracted column and 98 to 110 s on the schematic (slow, fast, sf and fs, timed around `signoff sim`).

### Macro benches on the drawn column

The models configuration takes the drawn column too. Its `[[cell]]` entry for read_column names the layout and the LVS schematic, so every macro bench simulates the capacitance-only extraction and no deck of that configuration includes `spice/read_column.spice`. The column's own wire estimates go with the schematic. The row and PCH estimates of `spice/akeleakscreen.spice` (8 fF a line, sized for 16 columns of 2.6 um) and PCH's in the screen bench's `screen_core` went as well, because those lines cross every drawn column and its extraction holds 1.35 to 1.40 fF of each read wordline and 1.95 fF of each write wordline a column. The estimates of WEN, REN and SBUS, which run outside the column, stay. The runs in the table below were made with the row estimates still in place. Without them the read bench gives 0.6896 and 0.7204 ns at tt, -40 and 125 C, and 1.2371 and 1.1471 ns at slow (`signoff sim signoff/akeleakscreen.toml read --corner tt,slow`, extracted column).

The benches name the column's inner nets as the flat netlist does (xcol.xb0_q in the sensor and kick benches, xdut.xcol0.xb0_q in the stimulus that `tools/stimulus.py` writes). RBL keeps its name (xdut.xcol0.rbl). ngspice warns of an `.ic` or `.nodeset` on a node that does not exist and ignores it, and signoff voids a run on the `.ic` warning. None of the runs below printed either warning. A `--schematic` run of these benches no longer finds the array nodes.

Each bench was run once at tt with `signoff sim signoff/akeleakscreen.toml BENCH --corner tt -j 1` (typical through `make typ`), the screen with `--at temp=25 --at defect_column=0 --samples 0`, at most two simulations at once on the shared machine. The schematic column comes from the same commands on an exported copy of the commit before this change (c88a4e2), except for typical, whose schematic figures are those of the CI run of 7b1f899. CPU is the user time of `signoff sim`, and for the screen and typical also the analysis time and timepoints that ngspice printed. The hold and write margin benches simulate one bitcell and no column, so they did not change.

| Bench | Point | Schematic | Extracted | CPU, schematic | CPU, extracted |
| --- | --- | --- | --- | --- | --- |
| sensor | 25 and 125 C | slope 51.288 and 66.086 mV, settling 31.83 and 38.45 us | slope 51.288 and 66.085 mV, settling 28.33 and 38.16 us | 20.7 s | 16.8 s |
| read | -40 and 125 C | 0.62397 and 0.64656 ns | 0.72571 and 0.74584 ns | 122.2 s | 121.9 s |
| screen | 25 C, defect on column 0 | 0 wrong flags, 16 read, thresholds 0.72477 and 0.64394 V | the same | 254.0 s (250.7 s analysis, 4,543 timepoints) | 260.1 s (259.7 s, 4,519) |
| hold | 1.08 V, -40 and 125 C, 50 samples each | 388.71 mV lowest | the same | 38.6 s | 40.6 s |
| kick | 25 C | 0.846 mV at the decision, 1.558 mV at most | 0.871 and 1.619 mV | 40.4 s | 42.6 s |
| write_margin | 25 C | 413.06 mV | the same | 1.3 s | 1.3 s |
| checkerboard | 25 C | 0 of 784 bits wrong | 0 of 784 | 717.6 s | 719.3 s |
| power | 25 C, 200 MHz | 0.3267 mW | 0.3445 mW | 202.3 s | 269.6 s |
| typical | 25 C | 0 of 512 bits, 0 of 16 flags, 16 read | the same | 889 s (10,819 timepoints, CI) | 924.5 s (926.4 s analysis, 10,662 timepoints) |

The extracted column reads 0.10 ns slower, as on the column's own configuration, and the screen searches the same thresholds to the last step. The sensor settles 3.5 us sooner at 25 C and 0.3 us sooner at 125 C. At 25 C SOUT falls 0.5 mV less after the switch closes (0.53892 V against 0.53843 V at 12 us, 0.54366 V at the end), so it enters the 1 mV band sooner. Why it falls less was not looked into. The extracted column draws 5.4 % more power, and its extraction holds capacitance on every inner net that the estimates left out. The sensor bench took 19 % less CPU on the extracted column and the power bench 33 % more, and every other bench stayed within 6 % of the schematic's.

The make targets run on the extracted column as well:

| Command | Result | CPU |
| --- | --- | --- |
| `make screen` (tt, 25 C, defect on column 9) | 0 wrong flags, 16 read, thresholds 0.64395 and 0.64394 V | 271.0 s (267.3 s analysis, 4,540 timepoints) |
| `make corners CORNER=fast TEMP=125`, checkerboard | 0 of 784 bits wrong | about 743 s |
| same, screen with the defect on column 0 | 0 wrong flags, 16 read, thresholds 0.46346 and 0.42475 V | 260.9 s analysis, 4,703 timepoints |
| same, screen with the defect on column 9 | 0 wrong flags, 16 read, thresholds 0.42474 and 0.42475 V | 262.2 s analysis, 4,724 timepoints |
| `make typ` | the typical run of the table above | |

`make corners` took 1,266 s of user CPU in all, with its two screen runs at once. The checkerboard's share is that total less the two screens' analysis times.

## Simulation cost

An idle array of 16 columns (about 2,300 devices) costs 7.2 us of CPU per device and Newton iteration, with two iterations per timepoint, and 16 s to parse, expand and solve its operating point. Ten cycles of alternating writes and reads of that array took 530 timepoints and 52 s, so a switching cycle costs about 53 timepoints but four times the CPU of an idle one.

## Access pulse and replica

- The first replica load (96 fF) made WLEN 2.41 ns wide at slow, close to the falling clock edge, because the replica stack gives 42 uA there rather than the planned 25 uA. A 4.4 um MIM (about 30 fF) gives 1.2 ns.
- PCH built as NAND3 and inverter from WLENB fell 26 to 37 ps after RWL started to rise at tt. PCH is now one AOI stage from CLK, so precharge is off before any wordline rises.
- WLEN to WWL at 90 % took 0.373 ns at slow against 0.35 ns. The select NAND3 went from 1.5 to 2.5 um and the WWL driver PMOS from 3 to 4 um (0.298 ns).
- With a load of one WWL the replica line fell before the real WWL reached 10 %. Its load is now about 2.5 WWLs, and WLREP falls 49 ps after the WWL at fast.
- In test mode PCH rose to 0.16 V at each clock edge at fast, from charge sharing in the AOI stack. CEOK moved next to the output and the TM pull-down grew to 1.5 um.
- TM is not latched. If it falls while CLK is high and the latched CE is 1, a late, truncated WLEN pulse starts (seen at slow), so TM must change only while CE is low.
- Reading a 1 after a 1, Q falls to 0 when REN opens and returns when RD rises, because the output latch is transparent while REN is high. Q is valid after the access time.

## Sensor

- An input diode of W/L = 4 sat only 22 mV below the rail at 2 nA, ff, 125 C, and the log law collapsed. It is now 0.3/2 um behind a 1 um header.
- Long NMOS diodes have a gate-source voltage near 0 at 2 nA, ff, 125 C, from the reverse short-channel effect. The diode stack uses 0.13 um devices in series.
- The sensor was planned with two push-pull gain stages. Only the last diode stack sets the slope in a current-mode chain, and a stacked-PMOS second stage gave about 45 mV per doubling at 25 C against 46 to 53 mV for the single stage. The sensor is therefore one stage (four mirrors of the input diode into two stacked diode-connected NMOS, MNT tuning the slope through MN1's body effect). The second stage of the specification is listed in the pending list.
- The mirror units lose their ratio to gate leakage (about 12 pA/um2 at 0.45 V at tt, 60 pA/um2 at ff, 125 C). 30 segments a unit read -4.7 % at tt and -16 % at ff, 125 C, so units were made 15 segments of 0.3/10 um.
- Each unit was first 15 segments of 0.3/10 um, 165 devices in all, about 7 % of the screen bench's devices. A unit is now a 0.3/10 um segment at the drain over four of 0.3/35 um, the same 150 um and 45 um2, so 55 devices. The mirror ratio reads 0.1005 to 0.1010 over the ten corner and temperature pairs, against 0.0998 to 0.1005 before, and five equal 0.3/30 um segments read 0.1010 to 0.1016. In 50 mismatch samples at fast, 125 C the ratio spans 0.09982 to 0.10254 (sigma 0.66 %, worst 2.5 % high), against 0.09844 to 0.10113 (sigma 0.64 %, worst 1.6 % low) before, inside the 3 % of the plan. The off leakage into SBUS at fast, 125 C is 1.006 nA against 0.968 nA (`signoff sim signoff/akeleakscreen.toml sensor`, schematic, the ten pairs and `--corner fast --at temp=125 --samples 50`). On the first 0.3 ms of the screen bench at tt, 25 C (ngspice on copies of one signoff deck, side by side) the shorter mirror took 83.5 s and 5,466 Newton iterations against 90.0 s and 5,708, 7 % less.
- The mirror leaks 0.21 nA into SBUS at ICAL = 0, ff, 125 C, because long NMOS are near threshold at zero gate voltage.
- The sensor bench reports 0.968 nA of off leakage into SBUS at fast, 125 C (`signoff sim ... sensor --corner fast --at temp=125`, schematic), over the 0.5 nA that the plan gave the switches. The mirror carries 0.210 nA of it (the current of the meter `vmira` in the same run) and the 16 switches the other 0.758 nA, about 47 pA each. It is carried in the screen's error budget rather than cut, because nearly all of it is common to every column. Whichever column is selected, 15 switches are off, so two columns' totals differ by one switch's leakage less another's, under 0.1 nA. The mirror's 0.210 nA flows while the columns are strobed but not during the searches, where the mirror carries ICAL, so every judged column reads up to 0.21 nA high. That is a systematic 0.21 nA against the 8 nA margin of a healthy column, and it adds to the defect's 16 nA.
- The StrongARM takes about 3.6 fC from each input as it strobes, and SOUT is driven through megohms. On the sensor and latch alone, with 40 nA into SBUS, a strobe pulled SOUT down by 123 mV at tt, 25 C and by 60 mV at ff, 125 C, and the search found the kicked level. A 2 pF MIM capacitor (36 by 36 um) on SOUT holds the dip to 1.8 mV at tt, 25 C (0.94 pF gave 3.6 mV). The settling from a bitline at VDD grew from 0.48 to 5.9 us to 10.2 to 62.2 us, worst at slow, 125 C (sensor bench, `signoff sim ... sensor`), inside the 100 us dwell. A push-pull output stage would hold SOUT without slowing it, but it is not built (see Sensor gain stages).
- With a 2 ns maximum step ngspice flipped 0.5 mV latch decisions. The latch benches use 20 to 50 ps around the strobe edge.
- The SR latch came out of the operating point with FLAG and FLAGB both at 0.6 V, drawing 33 uA. Every bench sets them with .ic.
- 40 fF on the StrongARM's integrating nodes gave 0.61 mV rms (an estimate from .noise at tt). 150 fF MIM and a 0.3/1 um tail gave 0.40 to 0.54 mV rms with the sensor as the source. The present latch is described under "StrongARM latch".

## Sensor gain stages

The specification's sensor has two push-pull inverter gain stages behind the input diode. A trial version kept the present front end (the input diode, four mirror copies and the stack of four diode-connected NMOS) and put two inverters after it, each loaded by a diode-connected inverter of its own size. Such a pair follows its input with a gain of one, because the load obeys the same current law as the inverter that drives it, and it drives SOUT through the conductance of the second load instead of through megohms. With 4/4 um PMOS and 0.3/4 um NMOS the pair drew 8.8 to 10.9 uA from VDD at tt, 25 C.

The pair failed the slope at most corners. Its small-signal gain stays above 0.7 only over a window that follows the supply, while the stack voltage follows the NMOS threshold and the temperature. The figures below come from hand-written scratch decks outside CI (kit models, an ideal current sink on SBUS, DC sweeps), with the gain stages at 4/4 um PMOS and 0.3/4 um NMOS.

| Corner | Window of the inverter pair | Stack voltage at 2 and 64 nA |
| --- | --- | --- |
| tt, 1.20 V, 25 C | 0.47 to 0.87 V | 0.53 to 0.79 V |
| ss, 1.08 V, 25 C | 0.39 to 0.82 V | 0.70 to 0.93 V |
| ff, 1.32 V, 125 C | 0.62 to 0.94 V | 0.13 to 0.47 V |

The least change over one octave from 2 to 64 nA, the measure of the slope row, was as follows (mV per doubling). In the second trial the first inverter is half the width of its load and the second twice the width of its load, which keeps the middle node away from the rails with the same overall gain.

| Trial | tt 25 C | tt 125 C | ss 25 C | ss 125 C | ff 25 C | ff 125 C | sf 25 C | sf 125 C | fs 25 C | fs 125 C |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| equal stages | 45.0 | 4.9 | 15.3 | 49.5 | 9.4 | 1.5 | 24.9 | 11.6 | 35.3 | 2.9 |
| first at 0.5, second at 2 | 45.6 | 14.5 | 24.6 | 51.5 | 31.0 | 5.0 | 33.0 | 33.8 | 47.1 | 8.7 |

A transimpedance first stage was tried as well, an inverter with a diode-connected PMOS from its input to its output carrying four copies of the column current. Its input sits at the trip point, but the feedback device drops 0.35 to 0.45 V at these currents, so its output stood at 0.1 to 0.3 V at tt, 25 C and near VSS at ss, and the second stage saw almost none of the signal (1.5 to 25 mV per doubling over the corners).

The cause is common to every single-ended chain. The stack adds four subthreshold gate-source voltages, and at 2 nA it stands at 0.53 V at tt, 25 C, 0.29 V at tt, 125 C, 0.70 V at ss, 25 C and 0.13 V at ff, 125 C. That spread is about 11 times the slope per doubling at tt, 25 C, and a voltage gain after the stack multiplies the spread as much as the slope. An inverter cannot follow that level, because its trip point is set by the supply. The spread has to be removed before any voltage gain, for example by referring the stages to a replica of the front end that runs from a known current, and such a reference is not part of the specification's description of the sensor. A replica only moves the trip point, however. Both devices of an inverter must still conduct at the stack voltage, and at ss, 1.08 V the stack's 0.93 V at 64 nA leaves the PMOS 0.15 V of gate drive. A first replica trial (a second stack fed from a 0.15/20 um PMOS, and stages whose footers follow the replica's output, scratch deck at tt, 25 C only) ran its stages at 0.3 to 0.6 uA with SOUT moving 14 mV from 2 to 64 nA, and it was not pursued. A front end whose level stays near mid-supply at every corner is therefore needed as well. The macro keeps the one-stage sensor, and the second stage stays on the pending list.

### Benches of the present sensor

The kick bench (`signoff sim signoff/akeleakscreen.toml kick`) selects one column, puts 80 nA into ICAL, sets VTH to the settled SOUT and strobes once for 80 ns. Its post reports SOUT before the strobe, the time from the strobe to the point where the latch outputs stand half a supply apart, and the change of SOUT at that point, at its largest during the strobe and 20 ns after the strobe falls. With the present latch the 2 pF MIM holds it within 1.76 mV at every corner at 25 and 125 C (schematic, `--corner tt,slow,fast,sf,fs --at temp=25,125`). The sign of the largest change turns positive at fast and at fs, 125 C, where the cancelling devices return their charge before the input devices' drains have fallen.

| Corner | SOUT | Decision | At the decision | Largest | 20 ns after the fall |
| --- | --- | --- | --- | --- | --- |
| tt, 25 C | 0.644 V | 11.1 ns | +0.58 mV | -1.48 mV | -0.10 mV |
| tt, 125 C | 0.458 V | 19.8 ns | +0.80 mV | -1.11 mV | -0.35 mV |
| slow, 25 C | 0.787 V | 13.1 ns | -0.71 mV | -1.76 mV | -0.51 mV |
| slow, 125 C | 0.571 V | 23.0 ns | +0.32 mV | -1.19 mV | -0.37 mV |
| fast, 25 C | 0.523 V | 10.3 ns | +1.21 mV | +1.62 mV | +0.80 mV |
| fast, 125 C | 0.425 V | 14.0 ns | +1.44 mV | +1.46 mV | -0.37 mV |
| sf, 25 C | 0.716 V | 11.7 ns | +0.27 mV | -1.59 mV | -0.54 mV |
| sf, 125 C | 0.491 V | 21.8 ns | +0.71 mV | -1.11 mV | -0.35 mV |
| fs, 25 C | 0.583 V | 11.3 ns | +0.67 mV | -1.43 mV | -0.41 mV |
| fs, 125 C | 0.441 V | 17.7 ns | +0.90 mV | +1.19 mV | -0.29 mV |

The earlier latch (2/0.26 um pair, 0.3/1 um tail, 150 fF) gave -1.29 to -1.70 mV at its largest and decided in 13.0 to 31.4 ns on the same bench.

With the earlier latch, at fast, 25 C SOUT kept rising after the strobe and stood 2.0 mV above its level before the strobe 100 ns after the fall. The cause has not been looked into, and the present latch has not been followed that far.

The noise estimate (`benches/strongarm_noise.sp`, not part of CI) takes the latch input from the sensor at 16 nA through a zero-volt marker source and VTH from the tester's 10 kohm and 1 pF. With the present latch it gives 0.35 to 0.46 mV rms (schematic, `signoff sim benches/studies.toml strongarm_noise --corner tt,slow,fast,sf,fs --at temp=25,125`), inside the 0.5 mV budget at every corner. The earlier latch's figures from the same bench stand beside them.

| Corner | 25 C | 125 C | Earlier latch, 25 C | Earlier latch, 125 C |
| --- | --- | --- | --- | --- |
| tt | 0.372 mV | 0.420 mV | 0.427 mV | 0.477 mV |
| slow (ss, 1.08 V) | 0.442 mV | 0.459 mV | 0.521 mV | 0.539 mV |
| fast (ff, 1.32 V) | 0.351 mV | 0.398 mV | 0.399 mV | 0.496 mV |
| sf | 0.389 mV | 0.426 mV | 0.446 mV | 0.495 mV |
| fs | 0.357 mV | 0.404 mV | 0.415 mV | 0.462 mV |

For the earlier latch at ss, a deck with both inputs from 100 ohm gave 0.476 mV at 25 C and 0.481 mV at 125 C, and the sensor with VTH from 100 ohm gave 0.517 and 0.535 mV. The sensor therefore adds about 0.2 mV rms in quadrature at ss, 25 C, and the tester's network on VTH adds little. Note that the estimate holds STB where the reset devices carry the pair's current, so their noise is counted although they are off during a real integration. At that point the reset PMOS has about half the transconductance of an input device (27 against 52 uS at 1.9 uA, ss, 25 C, from the operating point of the bench's deck run by hand with ngspice).

The sensor bench at the crossing corners (`signoff sim signoff/akeleakscreen.toml sensor --corner slow --at temp=-40`, and `--corner fast --at vdd=1.08 --at temp=125`) gave 32.7 mV per doubling and 274.7 us of settling at ss, 1.08 V, -40 C, below the slope row and over the settling row although no row names -40 C, and 63.7 mV and 12.0 us at ff, 1.08 V, 125 C.

The planted fault draws the tuning diode MNTA and MNTB at 20 um instead of 2 um (`tests/cases/tuning_width.patch`). On a patched copy the sensor bench gave 36.0 mV per doubling at fast, 125 C, against 64.7 mV without it, so the slope row catches it there. The other nine pairs stayed between 41.8 and 58.5 mV.

The toggle bench (`signoff sim benches/studies.toml toggle`, outside CI, about 9.5 minutes a run) holds one column with 80 nA into ICAL and searches the VTH at which the latch toggles, twice, each probe strobe following a strobe that decided 1 or 0. Each probe pair is its own transient from the operating point, with ten probes over 32 mV (31 uV resolution) when the table below was made. Thresholds are given as VTH minus SOUT at the toggle, and their difference is converted to current with the sensor's local transimpedance, from the operating points at 80 and 90 nA into ICAL. Figures are from the present latch (schematic), with the earlier latch's difference in the last column.

| Corner | SOUT | Transimpedance | After a 1 | After a 0 | Difference | Earlier latch |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 25 C | 0.644 V | 8.62 mV/nA | +0.578 mV | +0.203 mV | 0.38 mV, 0.044 nA | 0.19 mV |

The same bench in four mismatch samples at fast, 125 C (`signoff sim benches/studies.toml toggle --corner fast --at temp=125 --samples 4`) gave:

| Sample | SOUT | Transimpedance | After a 1 | After a 0 | Difference | Earlier latch |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 0.350 V | 6.40 mV/nA | -4.05 mV | -4.27 mV | 0.22 mV, 0.034 nA | 4.94 mV |
| 2 | 0.453 V | 2.40 mV/nA | +2.30 mV | +2.02 mV | 0.28 mV, 0.117 nA | 0.09 mV |
| 3 | 0.368 V | 5.55 mV/nA | -3.61 mV | -3.86 mV | 0.25 mV, 0.045 nA | 0.19 mV |
| 4 | 0.447 V | 2.51 mV/nA | -0.02 mV | -0.27 mV | 0.25 mV, 0.099 nA | 0.25 mV |

The latch's own offset is common to every column and drops out of the relative threshold. The difference between opposite previous decisions does not, and it stays under 0.4 mV in the five runs, with one sigma of 0.026 mV over the four samples against 2.38 mV for the earlier latch, below the 1 mV or so that the screen's error budget asks for. The bench was not rerun at fast, 125 C without mismatch, where the earlier latch gave 0.13 mV. Part of it comes from the bench. The tester moves VTH by 30 mV to the probe level 54 ns before the probe strobe, and through 10 kohm and 1 pF VTH still stands about 0.14 mV short of the probe level, on the side of the first level. That alone makes a difference of about +0.3 mV, the sign that every run shows. The screen moves VTH microseconds before a strobe and has no such term.

The bench first searched 32 mV around SOUT, and a review of the second bitline-bias proposal found it reading 0.0 mV where the latch's offset lay outside that window (sample 1 at fast, 125 C with an ideal sink in place of the column, toggle point near -19 mV, earlier latch). It now searches 64 mV in 11 probes (the same 31 uV) and prints no figure when either toggle point lies more than 28 mV from SOUT, since its first strobes sit 30 mV away. Rerun with the wider window on the present design (55-device mirror, so the mismatch draws differ from the table above), it gives 0.45 and 0.27 mV after a 1 and a 0 at tt, 25 C, a difference of 0.19 mV, and at fast, 125 C samples 1 and 2 toggle at -2.80 and -2.98 mV (SOUT 0.409 V) and -7.30 and -7.45 mV (SOUT 0.439 V), differences of 0.19 and 0.16 mV, 0.070 and 0.058 nA (`signoff sim benches/studies.toml toggle --corner tt`, and `--corner fast --at temp=125 --samples 2`, schematic column). The tt difference moved from 0.38 to 0.19 mV with the probe sequence alone, which is of the size of the bench's own term above.

The noise bench runs from the same configuration (`signoff sim benches/studies.toml strongarm_noise --corner C --at temp=T`).


## StrongARM latch

The latch compares SOUT with VTH at each rising edge of STB. It is a StrongARM with an NMOS input pair of 4/0.26 um, a 0.6/0.5 um tail and about 380 fF of MIM (16 by 16 um) on each integrating node. Its outputs reach the NOR latch through inverters of 0.9 um PMOS and 0.3 um NMOS, which trip at 0.51 to 0.58 VDD over the corners at 25 and 125 C (a DC sweep of the inverter alone, run by hand through `signoff sim`). Six NMOS with source and drain tied together cancel most of the charge that a decision takes from the inputs. Each input carries one 2/0.52 um device whose channel lies on ONB and one on OPB. Exactly one of ONB and OPB rises at each decision, whichever way it goes, and that device then gives back about the channel charge and drain overlap that the input device's gate took while its drain and source fell to VSS. A 0.5/0.26 um device on STB does the same for part of the step of the tail node at the strobe edge. No path carries current while STB is low, because the tail is off, ON and OP stand at VDD and the cancelling devices have no drain-source voltage.

The speed bench (`benches/strongarm_speed.sp`, `signoff sim benches/studies.toml strongarm_speed --corner tt,slow,fast,sf,fs --at temp=25,125`, schematic, outside CI) drives the latch from the sensor at 80 nA into ICAL without a column, so SOUT sits lower than in the screen (0.29 V at fast, 125 C). It strobes once with SOUT 1 mV above VTH and once 1 mV below, and reports the time from the strobe to FLAG rising and to OPB rising, the lowest level of the losing output as a share of the supply, and the latch's own supply current while STB is low.

| Corner | SOUT | FLAG after +1 mV | OPB after -1 mV | Loser lowest | Current, STB low |
| --- | --- | --- | --- | --- | --- |
| tt, 25 C | 0.643 V | 10.8 ns | 10.7 ns | 0.77 VDD | 0.27 nA |
| tt, 125 C | 0.417 V | 21.0 ns | 20.7 ns | 0.81 VDD | 12.1 nA |
| slow, 25 C | 0.787 V | 13.0 ns | 12.8 ns | 0.74 VDD | 0.03 nA |
| slow, 125 C | 0.571 V | 21.4 ns | 21.1 ns | 0.76 VDD | 2.2 nA |
| fast, 25 C | 0.517 V | 10.1 ns | 10.0 ns | 0.81 VDD | 2.1 nA |
| fast, 125 C | 0.287 V | 23.8 ns | 23.2 ns | 0.86 VDD | 59.1 nA |
| sf, 25 C | 0.716 V | 11.3 ns | 11.2 ns | 0.76 VDD | 0.41 nA |
| sf, 125 C | 0.494 V | 19.8 ns | 19.5 ns | 0.80 VDD | 16.6 nA |
| fs, 25 C | 0.580 V | 10.8 ns | 10.7 ns | 0.78 VDD | 0.38 nA |
| fs, 125 C | 0.352 V | 23.4 ns | 22.9 ns | 0.82 VDD | 13.9 nA |

The current while STB is low is off leakage, mostly of the tail and the input pair. A copy of the bench with the earlier latch read 0.21, 7.0, 1.7 and 37.9 nA at tt and fast, 25 and 125 C.

### Earlier latch at a low input level

The earlier latch had a 2/0.26 um pair, a 0.3/1 um tail, 150 fF on each integrating node and buffers with a low trip point. Its 4.94 mV toggle move in mismatch sample 1 at fast, 125 C was not a memory of the latch itself. A copy of the toggle bench that holds the probe 9 mV below SOUT and saves the waveforms (run by hand through `signoff sim`, schematic, not kept) gave the same ON and OP during the probe strobe after either previous decision, within 2 mV. The tail node stood at 0.11 V, so the input devices had 0.24 V of gate drive, and the winning output followed its 150 fF node down at about 25 mV/ns. 29 ns into the 30 ns strobe ON stood at 0.58 V and the buffer behind it had reached only 0.37 V, so FLAG kept the previous decision over a band of about 5 mV. On the speed bench the same latch did not set FLAG within 35 ns with 1 mV at fast and fs, 125 C, and took 29.1 ns at tt, 125 C and 27.9 ns at slow, 125 C.

The trials that led to the present latch are listed below. Each changed the earlier latch as stated ("as above" adds to the row before), and the figures come from the speed bench at 125 C (time to FLAG with 1 mV, from its first form, which strobed only with SOUT above VTH), the noise bench at slow (ss, 1.08 V) and the kick bench (schematic, `signoff sim`). A dash marks a figure that was not run.

| Trial | FLAG at 125 C, fast / fs / tt / slow | Noise at slow, 25 / 125 C | Largest kick | Outcome |
| --- | --- | --- | --- | --- |
| buffers 0.9/0.13 um PMOS, 0.3/0.13 um NMOS | 30.0 / 29.4 / 26.3 / 27.5 ns | - | - | the integration itself is too slow |
| as above, tail 1/0.26 um | 10.8 / 10.0 / 8.4 / 7.0 ns | 0.735 / 0.660 mV | - | fast, but the integration at high input levels is too short for the noise |
| buffers, tail 0.6/0.5 um, pair 4/0.26 um | 10.6 / 10.4 / 9.6 / 9.5 ns | 0.560 / 0.542 mV | -3.29 mV (slow, 25 C) | the wider pair doubles the kick |
| buffers, tail 0.6/0.5 um, pair 2/0.13 um | none / 24.8 / 19.4 / 15.7 ns | 0.568 / 0.511 mV | - | the short device has the higher threshold (reverse short-channel effect) |
| as the third trial, with the 2/0.52 um cancelling devices | - | - | -2.01 mV (slow, 25 C) | the step after a decision falls to 0.2 to 0.4 mV, the peak before it stays |
| as above, STB devices, 250 fF | 16.5 / 16.4 / 14.9 / 15.1 ns | 0.494 / 0.496 mV | -1.83 mV (slow, 25 C) | noise too close to the budget |
| as above, tail 0.4/0.5 um, 294 fF | 23.5 / 23.4 / 21.3 / 22.6 ns | 0.458 / 0.478 mV | - | slower for little noise |
| as the sixth trial, pair 6/0.26 um | 13.8 / 14.0 / 13.0 / 13.7 ns | 0.473 / 0.482 mV | - | not kept, since the kick before the decision grows with the pair |
| as the sixth trial, 380 fF (present) | 23.8 / 23.4 / 21.0 / 21.4 ns | 0.442 / 0.459 mV | -1.76 mV (slow, 25 C) | kept |

The noise falls more slowly than the integrating capacitance rises (0.494 to 0.442 mV at ss, 25 C for 250 to 380 fF). The sensor's share, which the latch does not set, is the likely cause, but it has not been separated. On the screen bench the present latch took 4,836 timepoints and 273 s at tt, 25 C and 4,966 timepoints and 253 s at fast, 125 C, with 0 wrong flags and 16 read in both (`signoff sim signoff/akeleakscreen.toml screen --corner tt --at temp=25 --at defect_column=0 --samples 0`, and likewise at fast, 125 C, schematic, two runs at once on a shared machine). The earlier latch took 4,543 and 4,817 timepoints. Thresholds A and B at tt, 25 C are 0.72481 and 0.64395 V, within 0.04 mV of those of the earlier latch. The sensor bench's settling at slow, 125 C moved from 62.2 to 62.9 us with the larger input capacitance.

The screen's mismatch samples 1 and 2 at fast, 125 C (`signoff sim signoff/akeleakscreen.toml screen --corner fast --at temp=125 --samples 2`, schematic) were run with both latches. Both read 6 wrong flags in sample 1, on the same columns (3, 4, 5, 10, 13 and 14), and none in sample 2, so those wrong flags come from the column spread and not from the latch. Threshold A of sample 1 is 0.41443 V with the present latch and 0.41356 V with the earlier one. Side by side on the same machine, the corner run with the defect on column 0 took 4,966 timepoints and 257 s with the present latch and 4,817 timepoints and 224 s with the earlier one.

## Screen search

- With the trapezoidal rule the screen and typical runs stopped on 'timestep too small' at strobe and clock edges. The screen procedure sets Gear integration.
- Column strobes are 100 us apart, the dwell. Search strobes on one column are 20 us apart, since only VTH moves between them. The kick bench finds SOUT within 0.24 mV of its level 20 ns after a strobe at tt, 25 C, but 2.0 mV above it 100 ns after the strobe at fast, 25 C, which has not been followed to 20 us.
- The first screen bench simulated the whole macro (about 3,100 devices) and cost 7 to 8 minutes a run, which put the 120 screen runs of CI near 16 core-hours. The screen bench now holds the 16 columns, the mirror, the sensor and the latch (about 2,250 devices). It plays the control block (precharge until test mode starts, then every enable low) and the row decoder, whose drivers hold every wordline at VSS in test mode. The typical bench still runs the whole macro, decoder and control included, through the same screen procedure.

## Breakpoints after a resumed transient

Once a transient has been stopped and resumed, ngspice 45 drops every breakpoint that lies within 5e-5 of the maximum step of the current time, 1 ns at the screen's 20 us step. A transient that runs through keeps them. On a scratch deck (an RC behind a PWL source with corners 0.3 to 1.5 ns apart, 20 us maximum step) the plain run lands on every corner, and the same run stopped at 5 us and resumed steps over the corners that follow within 1 ns. `.option minbreak` changes neither run. The tester procedure used to stop the transient at every strobe, read FLAG and move VTH with `alter`, so from the first strobe on every breakpoint within 1 ns of a timepoint was lost.

The tester's edges (50 ps on TM and TSEL, 100 ps on STB) and the first corners that were meant to hold the timestep during a decision (0.2, 0.4 and 0.8 ns after the strobe) were therefore stepped over, often in a single step of 1 to 2 ns across a whole edge. On the sensor and latch alone at tt, 25 C (scratch decks outside CI), such a step across the strobe's fall set FLAG from 0 to 1.04 V, and a search read 0.2 ns after the fall ended 31 mV above the level that the same run finds at reltol 1e-5. Run with a 20 ps step at reltol 1e-5, the latch holds FLAG through falls of 0.1 to 10 ns, so these flips are numerical.

The tester's edges then became 2 ns, the strobe gained corners 4, 8 and 16 ns after its rising edge and one 40 ns before its fall, FLAG was read at that corner while STB is high, and TSEL changes as the strobe falls. The strobe is 80 ns wide, since the latch decides within 30 ns with 1 mV at its input (tt and slow at 25 C, slow and fast at 125 C). This did not end the problem. A timepoint that happens to land within 1 ns before a strobe's fall still drops the fall's start, and the next step then spans the whole fall.

Strobe timings tried on the screen bench (`signoff sim`, schematic, with the 2 pF hold; thresholds A and B in V, defect on column 0 at fast, 125 C):

| Strobe | Corners | FLAG read | Timepoints | A, B at fast, 125 C |
| --- | --- | --- | --- | --- |
| 250 ns | 6, to 130 ns | 10 ns before the fall, VTH moved after it | 3,717 to 3,841 | (defect on column 9) 0.42394, 0.42394 |
| 250 ns | 6, to 130 ns | 10 ns before the fall | 3,659 to 3,709 | 0.46422, 0.42394 |
| 100 ns | 4 | 10 ns before the fall | 3,167 to 3,297 | 0.46422, 0.42394 |
| 60 ns | 3 | 10 ns before the fall | 2,622 to 3,023 | 0.46422, 0.42394 |
| 80 ns (chosen) | 3 | 40 ns before the fall | 2,711 to 3,147 | 0.46422, 0.42394 |
| 60 ns | none | 10 ns before the fall | 2,549 to 2,583 | 0.47808, 0.42297 |
| 60 and 40 ns | 3 | at the fall | stopped on 'timestep too small' at stb, or 1 wrong flag | |

With the corners the thresholds agree to the last bit between timings. At tt both calibrations on identical healthy columns give the same threshold (0.63853 V at 25 C, 0.44839 V at 125 C), where the earlier strobe gave 0.53013 and 0.53452 V. KLU in place of the default solver gives the same thresholds to the last bit (tt, 25 C and ff, 125 C, defect on column 0) with 3 and 10 % less CPU, so the screen bench now uses KLU. The mismatch sample at fast, 125 C with seed 34 gives 0.43167 and 0.42491 V in three timings. Without corners, or with VTH moved at the fall itself, decisions again follow the step history.

## Stopped screen runs

In the CI run of the 80 ns strobe four mismatch runs (fast, 125 C samples 19 and 20; 25 C samples 8 and 12) stopped on 'timestep too small', and signoff voided them. Sample 19, rerun from its signoff deck with every node saved, had its last accepted timepoint 0.683 ns before the fall of strobe 19 began. The fall's start was dropped, the next step was set to the end of the fall, and that step and every smaller one down to 2e-16 s failed to converge. The node named in the message is only the first in the matrix (stb on KLU, tm on the default solver), since a step of 2e-16 s from a settled state cannot fail in the circuit itself. With `itl4 = 40` or `minbreak = 1e-12` the run takes the same 1,482 timepoints and 258 rejections and stops at the same point, and on the default solver samples 8 and 12 at 25 C still stop at the start of a strobe's fall (3.40138 and 3.00114 ms). The saved timepoints of strobe 1, after the first resume, show the edge's end, the 18 ns corner, the read corner and the start of the fall stepped over, the fall in a single step from 79.19 to 82.00 ns.

The tester's search is therefore part of the netlist and the screen runs as one transient without stops. Each of the two searches is a register, a 100 pF node that starts at VDD/2 and integrates a step pulse after each of its strobes, upward while FLAG is high and downward while it is low. The pulse has the area of the search step (VDD/4 for the first strobe, halving down to VDD/8192) times 10 ns, so the register holds the binary search exactly, and VTH follows register b through the search on column 1 and the strobe of column 0 and register a otherwise. The procedure reads FLAG afterwards at each strobe's read corner, and the thresholds from the registers at the end. Every breakpoint is kept, so a run takes more timepoints than before, 3,771 to 4,037 at tt and fast against 2,653 to 3,106, but about the same CPU (221 to 276 s, `signoff sim ... screen --corner tt,fast`, schematic), and all eight runs there read 0 wrong flags.

The typical bench, which runs the whole macro through the same tester, then stopped in its first dwell at 108.546 us. Its last accepted step was 3.8 us, and the next one (7.5 us) failed to converge at every size down to 2e-16 s, with nothing switching. A 10 us maximum step gave the same stop. In test mode the whole macro leaves the write bitlines, the read data lines and the data latches held by femtoamps. With `rshunt = 1e12` (1 pA at 1 V on every node) the run finishes with 0 of 512 bits and 0 of 16 flags wrong, thresholds 0.600296 and 0.600289 V, 10,099 timepoints and 1,020 s (ngspice on the signoff deck, outside signoff). The shunt moves a column's current by a few picoamps against the 8 nA margin, and the 100 pF registers hold within 30 uV over a run against it. The typical bench therefore sets it, and the screen bench, whose trial below finished every run, does not.

A trial of the whole mismatch run with this tester (`signoff sim ... screen --corner fast --samples 50 --at temp=25,125`, schematic, the four corner runs at fast included) finished all 104 runs, none stopped. It ran with 1 pF registers and step currents, which became 100 pF for the shunt of the typical bench. The same integral holds either way, and the eight corner runs at tt and fast gave 0 wrong flags with both, with thresholds within 0.9 mV. At 25 C all 50 samples read 0 wrong flags, samples 8 and 12 included. At 125 C 29 of 50 samples have wrong flags (16 with 1, 10 with 2, one each with 3, 6 and 10), against 21 of 48 in the CI run of the stopping tester, from the column spread (see "Column-to-column spread"). The runs took 3,851 to 4,140 timepoints and 236 to 332 s with seven at once on the machine.

The CI run of this design still had two of the 100 mismatch runs stop, on other samples (25 C sample 13 at 1.60058 ms and 125 C sample 6 at 2.70083 ms, after the 1 pF registers had become 100 pF). Saved node by node, sample 13 shows nothing out of range at its last timepoint (STB at 0.40 V, ON and OP 1 mV above VDD, the tail node falling), and every step from there fails down to 2e-16 s. Both decks finish with `rshunt = 1e12`, but a trial of the screen bench with the shunt (25 samples at 25 C, stopped after 19 of them) had sample 10 stop at 1.60059 ms, so the shunt moves the stops as the 1 pF pin capacitance did. The breakpoints that the resume dropped were one cause. The stop in a single transient is traced in the subsection below. The CI run of 7ba8d24 on a clean clone stopped at the same two samples and the same times (1.60058 ms and 2.70083 ms), with ngspice naming node `tm` in both, so the stops repeat with the seeds and do not come from the load of the machine.

At slow, 25 C the two calibrations on identical healthy columns (defect on column 9) gave 0.79326 V on column 0 and 0.78034 V on column 1 under the stopping tester, 13 mV apart, in the 60 ns and the 80 ns strobe timings alike. With the tester in the netlist they give 0.794838 and 0.794838 V (`signoff sim ... screen --corner slow --at temp=25 --at defect_column=9`, schematic, 3,840 timepoints, 270 s), so that difference came from the dropped breakpoints as well.

### NaN after an oversized step

The two stopped decks of the clean-clone CI run (fast, 25 C sample 13 and fast, 125 C sample 6) were rerun outside signoff with `ngspice -b run.sp`, on copies, one change at a time. Both stop exactly where CI stopped, after the same 1,666 and 2,764 accepted timepoints. The 25 C run stops 0.6 ns into the rising edge of strobe 15 (STB at 0.40 V). The 125 C run stops 13.2 ns after strobe 26 began, while the latch regenerates (OP at 0.90 V and falling 0.23 V in the last 1.7 ns step, ON at 1.23 V), and not on the edge.

| Run (copy of the stopped deck) | What it showed |
| --- | --- |
| `save all`, raw file written after the abort | the same stops, after steps of 0.2 and 0.4 ns from the strobe's first corner at 25 C and of 0.22, 0.43, 0.86 and 1.72 ns at 125 C, with no node out of range and no non-finite value at the last timepoint |
| `set ngdebug` (25 C) | every rejected step reports "node tm is nan", so the solution is NaN at every node and tm is only the first row |
| `show all` after the abort | every device current is NaN. At 125 C KLU also reports a singular matrix at the gate node of the mirror device XMO_13, which follows from the NaN |
| every external node pinned by a source at its saved value, 2 fs transient (both) | every device, the B-sources included, evaluates to finite values at the saved state |
| `.ic` on every saved node with `uic` | KLU refuses `.ic` with `uic` ("cannot create a new element") and the PSP internal nodes take no `.ic`. On the default solver the 25 C state runs on for 5 ns |
| the mirror device XMO_13 and the sensor's test-mode pair XMNZA and XMNZB alone, DC sweeps at the saved biases (ff, typical models) | currents and derivatives smooth, no step or non-finite value |
| a preloaded trap on invalid floating-point operations (both) | the PSP model makes invalid intermediate values throughout the run, not only at the stop, so this did not name an instance |
| one extra STB corner on the waveform, 0.07 ns after the last accepted point at 125 C and 0.7 ns after strobe 15 began at 25 C | both run to the end with 0 wrong flags. At 125 C every timepoint up to the stop is identical, and the step after it lands on the corner |

The stop is therefore made by one step and not by a bias. The state at the last accepted timepoint is finite, and a shorter next step from it runs through. The step that the step control tries next is long for a latch in motion (about 0.8 ns on the 2 ns edge, 3.4 ns in the decision), and an iterate of that step produces a NaN. ngspice evaluates OSDI devices at the previous Newton iterate, as the OSDI load routine of its public source shows, and after the failed attempt that iterate is NaN at every node (the `ngdebug` run), so every smaller step fails as well, down to 2e-16 s. That is why none of the tolerances tried in the design review's runs (reltol 1e-4, chgtol 1e-16 with abstol 1e-14, maxord 2, gmin 1e-12) moved the stops, while the shunt, the default solver and trapezoidal integration, which change the step history, moved or removed them. The element whose evaluation first returned the NaN was not identified. The invalid operations trapped at the stops came from the PSP model, which makes them throughout every run, and from ngspice itself.

The tester now keeps the timestep short where the latch moves. STB has corners every 0.5 ns on its rising edge and every 2 ns for 16 ns after it (8 corners, against three at 4, 8 and 16 ns before), and ngspice restarts with a short step after each of them. No tolerance, limit or circuit changed, and the typical bench, which uses the same schedule, gets the same corners.

The same two decks with only the new STB waveform (`ngspice -b run.sp` on copies, schematic, KLU, Gear) run to the end:

| Run | Stopped deck | One extra corner | New corners |
| --- | --- | --- | --- |
| fast, 25 C, sample 13 | stop at 1.60058 ms, 1,666 timepoints | 0 wrong flags, thresholds 0.533189 and 0.531563 V, 4,000 timepoints, 264 s | 0 wrong flags, thresholds 0.533189 and 0.531577 V, 5,303 timepoints, 271 s |
| fast, 125 C, sample 6 | stop at 2.70083 ms, 2,764 timepoints, thresholds 0.437655 and 0.445532 V | 0 wrong flags, thresholds 0.437655 and 0.445532 V, 3,924 timepoints, 223 s | 0 wrong flags, thresholds 0.432964 and 0.441987 V, 5,365 timepoints, 270 s |

The defect reads 16.0 nA on column 9 in all four runs. Against the runs with one extra corner the new corners cost 33 and 37 % more timepoints and 3 and 21 % more CPU. At fast, 125 C the shorter steps move both thresholds down by 3.5 to 4.7 mV. That is of the size of the numerical error of the StrongARM decision at the default tolerances (see "Benches of the present sensor" and the design review's finding on the latch's toggle point), since the circuit did not change. At tt, 25 C with the defect on column 0 (`signoff sim signoff/akeleakscreen.toml screen --corner tt --at temp=25 --at defect_column=0 --samples 0`, schematic) the bench reads 0 wrong flags of 16 flags read, thresholds 0.724951 and 0.644092 V, 5,245 timepoints and 249 s. The same deck with the old STB waveform gives 0 wrong flags, 0.724658 and 0.642041 V, 3,863 timepoints and 229 s (ngspice on a copy of the signoff deck), so the corners move the thresholds by 0.3 and 2.1 mV there. The same tt deck at reltol 1e-5 with the new corners gives 0.724951 and 0.644092 V again (12,396 timepoints, 784 s), so at tt the new corners remove the 2.1 mV that the old waveform left on threshold B. At fast, 125 C with the defect on column 9 and reltol 1e-5 the new corners give 0.424588 V for both thresholds (13,170 timepoints, 664 s, ngspice on a copy of the signoff deck), 3 uV from the same run at the default reltol and 5.2 mV from the 0.429741 V of the old waveform. The old strobe therefore left up to about 5 mV of step error on the thresholds at fast, 125 C, of the size of the toggle-point moves in the design review's finding on the latch. A signoff run of the changed bench (`signoff sim signoff/akeleakscreen.toml screen --corner fast --at temp=125 --samples 6 -j 1`, schematic) against the clean-clone CI run of the old waveform gave the following.

| Run | CI, old corners (A, B, wrong flags, timepoints) | New corners |
| --- | --- | --- |
| defect on column 0 | 0.462945 and 0.429741 V, 0 wrong flags, 4,027 timepoints | 0.462935 and 0.424585 V, 0 wrong flags, 5,486 timepoints |
| defect on column 9 | 0.429741 and 0.429741 V, 0 wrong flags, 3,985 timepoints | 0.424585 and 0.424585 V, 0 wrong flags, 5,463 timepoints |
| sample 1 | 0.412017 and 0.426390 V, 6 wrong flags, 3,990 timepoints | 0.413306 and 0.422329 V, 6 wrong flags, 5,354 timepoints |
| sample 2 | 0.439087 and 0.421362 V, 0 wrong flags, 3,962 timepoints | 0.434575 and 0.422007 V, 0 wrong flags, 5,357 timepoints |
| sample 3 | 0.418462 and 0.423940 V, 0 wrong flags, 3,941 timepoints | 0.412983 and 0.419429 V, 0 wrong flags, 5,370 timepoints |
| sample 4 | 0.379146 and 0.396870 V, 10 wrong flags, 3,872 timepoints | 0.384302 and 0.398481 V, 4 wrong flags, 5,379 timepoints |
| sample 5 | 0.442164 and 0.442954 V, 1 wrong flag, 3,947 timepoints | 0.438120 and 0.446177 V, 1 wrong flag, 5,388 timepoints |
| sample 6 | stopped on timestep too small, 2,764 timepoints | 0.432964 and 0.441987 V, 0 wrong flags, 5,365 timepoints |

Sample 6 now runs through. The wrong flags at 125 C come from the column spread (see "Column-to-column spread") and change with the thresholds. Sample 6 matches the run of its CI deck with the new waveform to the last digit. The whole mismatch run (100 runs at fast) has not been rerun with the new corners, so other samples may still stop on an oversized step elsewhere.

The CI run of 7b1f899, with the new corners and the 10-strobe search, finished 99 of the 100 mismatch runs. Fast, 125 C sample 21 stopped at 0.480597 ms, 17 ns after the sixth strobe of the search on column 0 began, inside the 2 ns corners ("trouble with node stb"). The corners therefore shorten the steps enough for most runs but do not remove the NaN, and its element is still not named. The run is voided by signoff and the row stays in the pending list.

The CI run of a924177, with the redesigned latch, the 55-device mirror and the drawn column, had no stop at 125 C. At 25 C samples 19 and 27 stopped 11 ns after the last search strobe on column 0 began (0.560591 ms) and 6 ns after the strobe of column 0 began (0.660666 ms), both inside the 2 ns corners while the latch decides. The stops therefore move with the circuit and the mismatch draws, as before, and the element that returns the NaN is still not named.

## Defect on every column

The defect sources once picked their column with `==` between the substituted parameter and a typed number, which ngspice 45 parses to different doubles for some columns (3, 6, 7 and 15), so a defect there never flowed. They now compare with a tolerance, and the procedure reads the defect current at its column's strobe, prints it as `defect_na` and counts 16 wrong flags when it is under 90 % of `idef`. The screen bench run with the defect on each of the 16 columns at fs, 125 C (`signoff sim ... screen --corner fs --at temp=125 --at defect_column=0,...,15`, schematic, before the bench moved to KLU) reads 16 nA at the defect's column and no wrong flag in every run, at 2,974 to 3,103 timepoints and 253 to 287 s each.

The same sweep at fast, 125 C on KLU (`signoff sim signoff/akeleakscreen.toml screen --corner fast --at temp=125 --at defect_column=0,1,...,15 --samples 0`, schematic, no mismatch) reads 16.0 nA at the defect's column and 0 wrong flags of 16 in all 16 runs, at 213 to 263 s each with two at once. With both references healthy the two thresholds agree to 3 nV (0.429741 V) in the 14 runs with the defect on columns 2 to 15, and the threshold found on a leaky reference is 0.462945 V. `make screen CORNER=fast TEMP=125 IDEF=16n COLUMN=3` runs one of these, and a column outside 0 to 15 stops with an error before any simulation.

## Sensor bus at slow and cold

At ss, 1.08 V, -40 C the operating point of the whole macro did not converge. Dynamic and true gmin stepping failed and source stepping ran for more than 15 minutes, so the read and checkerboard runs at that corner ended without a figure. Every block converges alone at that corner, but cal_mirror and leak_sensor together fail gmin stepping. With TM low nothing drives SBUS, because the input diode's header, the mirror and every column switch are off. The node is held by femtoamps of leakage and moves about 3 mV in 100 us from either rail, so each gmin step moves its solution. The clocked benches therefore start SBUS at VDD with .ic, written by tools/stimulus.py beside the array state. The macro then converges by dynamic gmin stepping, and the read bench gives 1.104 ns at slow, -40 C (schematic, `signoff sim ... read --corner slow --at temp=-40`). A power-down clamp on SBUS would give the node a state in the circuit, but it would add leakage to SBUS in test mode, where the off leakage is already over its budget.

## Checkerboard step and solver

Every clock and input edge is a PWL breakpoint after which ngspice restarts from a small step, so a 200 MHz cycle costs about 63 timepoints whatever the maximum step. The 1 ns maximum step bound only in the high phase of the 1 MHz read, where nothing switches. With a 10 ns maximum step a tt run has 6,242 timepoints instead of 7,202, and with KLU it costs 641 s of CPU instead of about 19 minutes. On 60 ns of the bench KLU cut the factor time from 8.5 to 2.8 s and the operating point from 51 to 26 s, with the same timepoints. The read bench also runs on KLU, with the same figures and timepoints as before. The power bench keeps the default solver, because with KLU and the 0 V meter in its supply the operating point fails at tt and ngspice falls back to a transient one. A trtol of 14 saved another 20 % on a 60 ns run, but a whole run at tt stopped at 1.469 us on 'timestep too small' at a clock edge, so trtol stays at its default. Gear integration took more timepoints (906 against 739 on 60 ns).

## Power bench on the drawn column

In the CI run of a924177 the power bench at tt stopped on 'timestep too small' 83.7 ns into its run, at a clock edge ("trouble with node clk"), with the trapezoidal rule and the default solver. It had run through on the drawn column before the row estimates were dropped and the latch was redesigned (0.3445 mW, see "Macro benches on the drawn column"). A copy of the stopped deck with Gear integration runs to the end and gives 282.1 uA from the supply, and the same with a 1e12 ohm shunt as well (ngspice on copies of the signoff deck). The bench now sets Gear, as the checkerboard does, and gives 0.3385 mW at tt (`signoff sim signoff/akeleakscreen.toml power --corner tt`, extracted column).

## Hold bench

- A bench source on the instance's inner net (xcell.q) works in ngspice 45, but mismatch is drawn per instance, so both butterfly curves come from one instance. Each storage node has its own force source behind a resistor that is switched between 10 mohm and 1e15 ohm with alter.

## Screen bench cost

The screen bench misses its plan of 2,000 timepoints a run. Three attempts are recorded.

The first, on a trial branch that was not merged, started from 3,403 accepted timepoints at tt, 25 C (eleven forced corners in the 210 ns after each rising edge cost about 44 timepoints, the fall, the VTH step and the recovery of SOUT about 30, and the dwell about 8). It found that the kick of the latch on SOUT made decisions slow. A 0.9 pF MIM capacitor on SOUT cut the kick to 3.5 mV at tt and 2.7 mV at ff, 125 C, and strobes of 100 and 150 ns with fewer corners cut a run to about 2,900 timepoints, but FLAG, read 0.2 to 0.5 ns after the fall, then disagreed with the latch on 6 and 12 strobes at fast and tt.

The second was the 80 ns strobe. The kick is held by the 2 pF capacitor on SOUT, the edges and corners keep clear of the dropped breakpoints, FLAG is read while STB is high, and the strobe is 80 ns wide with three corners (see "Breakpoints after a resumed transient"). A run then took 2,711 to 3,147 timepoints over the corners, temperatures and mismatch samples tried. Counted on the 250 ns strobe, a strobe cost 14 timepoints in its first 10 ns, 32 across the corners, 19 in its fall and 21 in the recovery to the 20 us step over the dwell. The 80 ns strobe with three corners leaves about 70 a strobe. Without the corners a run takes about 2,570, and the thresholds move by up to 14 mV.

The third, not merged, raised the maximum step to 50 us, with 3 ns tester edges and corners 5, 10 and 20 ns after the rising edge, so that no corner falls within the 2.5 ns that ngspice then drops. A run took 2,433 to 2,618 timepoints and 206 to 254 s (tt, 25 C and fast, 125 C with the defect on column 0; slow, 25 C and fs, 125 C with it on column 9). Its thresholds, however, moved by up to 21 mV. Against the same bench at reltol 1e-5 (10,463 and 11,057 timepoints, 676 and 700 s), the design's thresholds at tt, 25 C and fast, 125 C lie within 0.6 to 5.6 mV, reltol 1e-4 within 3.2 mV, and the 50 us step 4.5 to 20.8 mV away, so the coarser step was dropped.

The tester in the netlist (see "Stopped screen runs") keeps every breakpoint that the stopping tester lost, so a run now takes 3,772 to 4,140 timepoints for about the same CPU as before. The STB corners that keep the step short during a decision (see "NaN after an oversized step") raise that to 5,245 to 5,486 timepoints and 237 to 272 s in the runs made with them (tt, 25 C with the defect on column 0, the two samples at fast that had stopped, and the corner runs and samples 1 to 6 at fast, 125 C).

Each return of the timestep from an edge to 20 us takes about 16 timepoints, so 40 strobes cannot cost much less than 1,800 even with a latch that decides in a few timepoints. The 2,000 of the plan therefore also needs fewer strobes, which the error budget of the search has to allow.

The fourth attempt cut the strobes and the register's edges. The searches take 10 strobes instead of 12 (a step of VDD/2048, 0.59 mV at 1.2 V, about 0.35 nA near 38 nA at 46 mV per doubling), the search strobes on one column are 20 us apart instead of 100 us, and the register's step pulse starts 1 us after the strobe falls with 0.5 us edges instead of 1 ns after the read corner with 0.5 ns edges. Screen runs with the defect on column 0 (`signoff sim` on copies of the bench, schematic, tt and fast at 25 and 125 C):

| Variant | Timepoints, tt 25 C / tt 125 C / fast 25 C / fast 125 C | Thresholds A, B at tt, 25 C (V) | Wrong flags |
| --- | --- | --- | --- |
| 12 strobes, 100 us apart (before) | 3,863 at tt, 25 C | 0.72466, 0.64204 | 0 |
| 10 strobes, 20 us apart | 3,398 / 3,311 / 3,458 / 3,561 | 0.72480, 0.64160 | 0 in all four |
| as above, one settle corner instead of three | 3,139 / 3,069 / 3,185 / 3,319 | 0.71074, 0.64277 | 0 in all four |
| 10 strobes, 20 us apart, slow step pulses (chosen) | 3,321 / 3,275 / 3,371 / 3,534 | 0.72597, 0.64161 | 0 in all four |

With one settle corner threshold A moved by 14 mV, as it did without corners before, so the corners stay. The slow step pulses save 9 to 14 % of the timepoints. Its threshold A lies 1.1 to 1.3 mV from the other timings at tt and fast, two steps of the search, which is the size of the latch's toggle move within a run (row 22 of the review table).

The strobe then took the corners of "NaN after an oversized step" (every 0.5 ns on the edge, every 2 ns for 16 ns after it), with the 10 strobes, the 20 us spacing and the slow step pulses kept. With the defect on column 0 a run takes 4,543 (tt, 25 C), 4,669 (tt, 125 C), 4,551 (fast, 25 C) and 4,817 (fast, 125 C) timepoints and 221 to 242 s, with 0 wrong flags and 16 read in all four (`signoff sim ... screen --corner tt,fast --at temp=25,125 --at defect_column=0`, schematic). At tt, 25 C its thresholds, 0.724771 and 0.643944 V, lie within 0.2 mV of the 12-strobe search at reltol 1e-5 (0.724951 and 0.644092 V), inside one step of the 10-strobe search. This is the screen bench as it stands.

Saved timepoint by timepoint (tt, 25 C, with the slow step pulses and the three corners of before), a search strobe costs about 100 timepoints and a column strobe 77: 5 in the rising edge, 24 to 32 from its end to 20 ns while the latch decides, 3 to 10 up to the read corner, 6 to 7 up to the fall, 8 in the fall, 18 to 22 in the microsecond after it while SOUT and the latch recover, and 25 over the step pulse and the return to the 20 us step (6 where no step pulse follows). Near 75 timepoints a strobe was therefore the floor of that timing, about 2,700 for 36 strobes, or about 160 s of CPU at the 60 ms that a timepoint of 2,250 devices costs. 120 runs of that are about 320 core-minutes, more than the whole budget of 240, and the corners that keep the latch's steps short raise a strobe to about 125 timepoints. The budget therefore cannot be met by the screen's timing alone. Meeting it needs fewer strobes than the search's error budget now allows, fewer devices in the screen bench, or a cheaper device evaluation, and none of these has been tried.

The fifth attempt cut devices instead of timepoints. The calibration mirror went from 165 to 55 devices (see "Sensor"), which took 7 % of the CPU of the first 0.3 ms of a screen run at tt, 25 C. Of the remaining 2,350 devices of the screen bench, 2,048 are the 16 columns' bitcells, which are the circuit that the screen measures, so no further cut of that size is left.

Measured on the first 0.3 ms of a screen run at tt, 25 C with the new mirror (`rusage` in ngspice on a copy of its signoff deck), 92 % of the CPU is device evaluation, 12.3 ms for each Newton iteration of the 2,350 devices, with 3.75 iterations for each accepted timepoint. At the 75 timepoints of a strobe that were the floor of the timings tried, 36 strobes cost about 2,700 timepoints and 125 s, and the 120 screen runs about 250 core-minutes. Add the 117 core-minutes of the other benches in the CI run of 7b1f899 and the whole `signoff run` needs at least 367 core-minutes with the circuit as it stands, against the 240 of the budget. The budget therefore cannot be met without fewer strobes than the search's error budget allows (9 strobes over the supply give 1.3 mV steps, 0.53 nA at fast, 125 C, against the 0.35 nA of the plan) or a cheaper device model than the kit's PSP, and it stays unmet with its figure in the pending list.

## CPU by bench

One run on one core, every macro bench on the extracted column, from the CI run of 7b26500 (`.ci/run` on a clean clone, empty HOME, 8 cores, nothing else running, 06:07:52 to 07:50:09 UTC on 2026-12-27). The circuits and benches are those of a924177, whose CI run the right-hand column gives, except that the power bench now runs on Gear (in that run it stopped at 83.7 ns on the trapezoidal rule). The screen and typical CPU and timepoints are the figures that ngspice printed in each run's log (analysis time, accepted timepoints). The other benches print no timing, so their time a run is the span of the file times of each run folder, with eight runs at once on eight cores.

| Bench | Runs in `signoff run` | Time a run | Timepoints | Core-minutes | Core-minutes, a924177 |
| --- | --- | --- | --- | --- | --- |
| typical | 1 | 1,250 s CPU on KLU with a 1e12 ohm shunt | 10,973 | 21 | 14 |
| hold | 500 (10 corner and temperature pairs, 50 samples each) | under 1 s | two DC sweeps of 2 mV | 5 | 2 |
| sensor | 10 | 6 to 10 s | | 1 | 1 |
| read | 10 | 60 to 81 s on KLU | | 12 | 14 |
| checkerboard | 5 | 962 to 1,047 s on KLU and Gear with a 10 ns maximum step | not printed | 84 | 70 |
| power | 1 | 333 s on Gear | | 6 | 4 |
| screen | 120 | 251 to 416 s CPU on KLU in the 118 runs that finished; the two stopped runs 190 and 213 s | 4,707 to 4,980 in the runs that finished | 610 | 526 |
| faults of the macro | tuning width (sensor, 10 runs) and read wordline driver (read, 10 runs) | 202 s wall | | about 13 | about 12 |
| read, extracted column (`signoff/read_column.toml`) | 10 | 59 to 84 s | | 12 | 10 |

The whole `.ci/run` took 6,137 s (102 minutes) on 8 cores, of which `signoff run` took 6,119 s of wall time and 45,170 s of user and 127 s of system CPU (755 core-minutes), against the 240 that the budget allows. The screen's 120 runs are 81 % of it. The screen and typical runs took the same timepoints as in the CI run of a924177, and the same two 25 C mismatch samples (19 and 27) stopped, which points to the machine's speed on the day for the 18 % more CPU. The limits file now lists the typical row first, and the typical run started 17 s into the signoff run instead of 77 minutes in. With seven other runs beside it for its whole length it took 1,250 s of CPU, over the 20 minutes that a single run may take, against 857 s when it started after the screen runs in the CI run of a924177.

## Own layout rule script

The project measures two of the kit's rules on a GDS with a script of its own (`akeleakscreen/layout_rules.py`, run by `make rules` on the drawn read column). It reads the layer numbers by name from the kit's KLayout layer file (`libs.tech/klayout/tech/sg13g2.lyp` under `$PDK_ROOT`, the numbers in the table below), prints every violation with its rule, layer, measured value and box in um, then the total as `violations = N`. It exits with 1 on any violation and with 2 when the file, the top cell, the layer file or every measured layer is missing or cannot be read.

| Rule | Layers | Measured | Limit |
| --- | --- | --- | --- |
| LU.b | Activ (1/0), pSD (14/0), nSD block (7/21), NWell (31/0) | every part of N+ Activ (Activ without pSD or the nSD block) outside NWell, to the nearest P+ substrate tie (Activ with pSD outside NWell) | 20 um at most |
| M1.e | Metal1 (8/0) | space beside a part wider than 0.3 um over a run above 1 um | 0.22 um at least |
| M1.f | Metal1 | space beside a part wider than 10 um over a run above 10 um | 0.6 um at least |
| Mn.e | Metal2 to Metal5 (10/0, 30/0, 50/0, 67/0) | space beside a part wider than 0.39 um over a run above 1 um | 0.24 um at least |
| Mn.f | Metal2 to Metal5 | space beside a part wider than 10 um over a run above 10 um | 0.6 um at least |
| TM2.bR | TopMetal2 (134/0) | space beside a part wider than 5 um over a run above 50 um | 5 um at least |

The reach of a tie is its Minkowski sum with a 256-point circle of 20 um, so a corner is reached at its true distance (within 2 nm) and not at the diagonal of a square. The part of an N+ area beyond that reach is the violation, and its farthest point is printed. The wide part of a line is its opening by half the width, which removes a line of exactly that width, and a run must exceed its limit by at least 1 nm. Gaps are measured without shielding, because the wide part's own edges lie on the line's edges and would hide every gap. On Metal1 a 0.16 um line between 0.18 um spaces can sit inside 0.6 um, and a gap behind it is then counted as well. TM2.bR is measured everywhere, inductor regions included.

The tests (`tests/test_layout_rules.py`, in `make test`) draw small layouts into a temporary folder with a known number of violations just inside and just outside each width, space and run limit on every metal, the 10 um cases, TopMetal2, and tie distances along an axis and across a corner, with N+ inside a well, ties inside a well, facing line ends and the notch of one line, and they check that a missing file, a garbled file, a missing cell, a cell with no measured layer and an unreadable layer file fail. The script has run on two of the kit's own cells (sg13g2_dfrbp_1 and sg13g2_IOPadIn, 0 violations each) but not on the read column, which is not drawn yet.

## Counts

The count rows (`checkerboard_bits`, `typical_bits_read`, `screen_flags`, `typical_flags_read`) hold the number of decisions that were made and sampled, not the number planned. A bit of Q counts as read when its sampling time lies inside the waveform and Q lies outside the middle half of the supply there. A bit in the middle half, or a sample after the end of the waveform, counts as an error and not as read. A column strobe counts as read when FLAG lies outside the middle half of the supply at its read corner and the timepoint read is that corner or lies within 25 ns before it. If any search strobe fails that test, the thresholds are undecided, so the run reads 0 flags and 16 flag errors. The read bench takes its read windows from the plan that `tools/stimulus.py` writes (`benches/stimulus/read.windows`), not from numbers typed into the deck.

## Crossings

The shortest bench of each block was run once, outside CI, at the crossings that the ranges allow: ss at 1.08 V and -40 C, ff at 1.08 V and 125 C, ff at 1.32 V and 125 C with worst-case passives, and ss at 1.08 V and -40 C with best-case passives (`signoff sim` of a scratch configuration with these four corners and the project's decks, schematic, no mismatch).

| Bench | ss, 1.08 V, -40 C | ff, 1.08 V, 125 C | ff, 125 C, slow passives | ss, -40 C, fast passives |
| --- | --- | --- | --- | --- |
| read access (ns) | 1.089 | 0.635 | 0.452 | 1.088 |
| hold SNM (mV) | 487.2 | 389.9 | 453.5 | 487.2 |
| write margin (mV) | 308.4 | 405.1 | 551.2 | 308.4 |
| sensor slope (mV per doubling) | 32.7 | 63.7 | 64.7 | 32.7 |
| sensor settling (us) | 279.9 | 13.4 | 12.9 | 285.0 |
| kick at the decision, largest (mV) | -1.47, -2.06 | -0.27, -0.84 | -0.61, -1.34 | -1.67, -2.29 |

Every block works at every crossing. The sensor misses its slope and settling rows at -40 C, and the kick exceeds the 2 mV of the plan there, but no screen row names -40 C and the tester screens at 25 and 125 C, so the screen's temperature range is 25 to 125 C and the datasheet must say so. Passives at the corner opposite to the MOS, the replica's MIM capacitor among them, change the read access by under 0.02 ns (1.088 against 1.104 ns at ss, -40 C, and 0.452 against 0.452 ns at ff, 125 C, where the slow and fast corners carry worst- and best-case passives).

## Word 9 at sf

At sf (1.08 V, -40 C) the checkerboard bench read word 9 of the first pass as 0x0000 instead of 0xAAAA. The first 140 ns of the bench were rerun with WWL9, RWL9, the word's cells in columns 0 and 1, both write bitlines of those columns and the latched address saved (scratch deck, `signoff sim` at sf, schematic). The write of word 9 at 52.3 ns took, and column 1's cell held its 1 until 69.2 ns. There, in the write of word 12, as precharge returned and the address latch opened, one trapezoidal step of 0.25 ns (69.195 to 69.443 ns) took the cell's Q from 1.08 to 0.13 V. WWL9 was under 20 mV in that step and RWL9 pulsed normally at 132.3 ns, so the read itself was right and the cell had been lost. Nothing in the circuit drove the cell, and each of the tighter settings below kept it, so the flip is numerical.

The same 75 ns keep the cell with a 20 ps maximum step, with reltol 1e-4, with trtol 1 and with Gear integration, at 4,000, 1,819, 1,602 and 1,133 timepoints against 863. The checkerboard bench therefore runs with Gear, which costs the least of the four. The whole checkerboard at sf then reads 784 bits with no error (`signoff sim signoff/akeleakscreen.toml checkerboard --corner sf`, schematic).

The cell's write margin was measured with the bench `benches/write_margin.sp` (a stored 1, WWL and WBLB at VDD, WBL swept down from VDD until Q falls below QB). It flips at 270 mV at sf, 1.08 V, -40 C and at 413 mV at tt (`signoff sim` with that bench at sf and tt, schematic), while the write driver takes WBL below 0.1 V, so the cell writes with margin against its fast PMOS.
