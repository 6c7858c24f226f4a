# Design notes

Each entry is a design failure met while building the macro, with its cause and its fix. Figures come from schematic simulations in ngspice 45 with the kit's sg13_lv models, run outside signoff unless a bench is named.

## Read stack length

The plan made the read-access NMOS longer than minimum, so that a healthy column leaks 10 to 30 nA at ff and 125 C. Operating points of one device at ff, 125 C and 0.9 V across it show the opposite. A 0.15 um wide device leaks 1.8 nA at L = 0.13 um, 5.5 nA at 0.2 um and 17 nA at 0.5 um, and still 6.8 nA at 5 um. The kit's sg13_lv model has a strong reverse short-channel effect (its threshold falls from 0.31 V to 0.09 V between L = 0.13 and 0.5 um at that corner). Narrow devices also leak more per micron, so 0.3 um leaks less than 0.15 um.

The read-access NMOS is therefore 0.3 um by 0.13 um. A column of 16 such cells leaks 28.9 nA on average at ff, 125 C with the bitline at 0.9 V, inside the planned window, and its stack gives more than 50 uA at ss, 1.08 V, -40 C.

## Column-to-column spread

The same operating points with the kit's mismatch models (four seeds, 16 columns each) give a column sigma of 2.9 nA at ff, 125 C, 0.9 V. The plan's budget is 1.6 nA for one sigma of the difference between two columns, and the spread found is 4.1 nA for that difference. Area cannot buy it back, because any longer or wider device leaks more, and a 1.5 um long device would leak 56 nA a column. The spread falls with the bitline voltage (1.56 nA a column at 0.25 V), which points at a lower SBUS level as the next lever. The screen_mismatch row stays in the pending list until a fix is found.

## Read sense trip point

The first read sense had a wide NMOS under a narrow PMOS and tripped at 0.42 of VDD. That is the wrong way round for a high trip point. A 2 um PMOS over two 0.15 um NMOS in series now trips at 0.56 (ss, 1.08 V, -40 C) to 0.66 (ff, 1.32 V, 125 C) of VDD. The architecture asks for 0.6 to 0.75, which the slow corner misses by 0.04. A wider PMOS (3 um) gains only 0.01 at ss and adds load on RBL. The read path still meets its budget at ss, because the column gives RD 0.37 ns after RWL (see below).

## Column switch

An NMOS pass device leaks nanoamps into SBUS when off at ff and 125 C at every length tried, for the same reason as the read stack, and 16 of them would swamp a 2 nA measurement. The first replacement was a single PMOS whose gate sits at VDD when off. At L = 0.13 um it leaked 0.35 nA at ff, 125 C with SBUS at 1.2 V, where the sensor puts it at 2 nA, because its gate then sits only 0.12 V above its source (found by the sensor bench). At L = 1 um it leaks 7 pA there.

The single PMOS still failed in the screen. At tt, 25 C the unselected bitlines stay near VDD for hundreds of microseconds after precharge stops, because a healthy column leaks only 80 pA, and each off switch then passed current from its bitline into SBUS. The measured current drifted with the time since test mode started, and the calibrations on columns 0 and 1 came out 230 mV apart at SOUT. The switch is now a PMOS T-switch: two PMOS in series with a PMOS shunt from the middle node to VSS. Off, the middle sits near 0.2 V, a bitline at VDD leaks into VSS, and the SBUS-side device (1 um long) has its gate above both of its terminals (10 pA at ff, 125 C). Selected, the shunt's gate sits above its source and takes 12 pA from the sensed column.

## Column timing

One column with its write driver, driven by 300 ohm sources, gives at ss, 1.08 V, -40 C: RBL 0.3 V down 0.14 ns after RWL crosses half the supply, RD up after 0.37 ns, RBL back to 95 % 0.41 ns after precharge starts, WBL below 0.1 V 0.24 ns after WEN, and the cell flipped 0.22 ns after WWL.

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
- The mirror units lose their ratio to gate leakage (about 12 pA/um2 at 0.45 V at tt, 60 pA/um2 at ff, 125 C). 30 segments a unit read -4.7 % at tt and -16 % at ff, 125 C, so units are 15 segments of 0.3/10 um.
- The mirror leaks 0.21 nA into SBUS at ICAL = 0, ff, 125 C, because long NMOS are near threshold at zero gate voltage.
- The sensor bench reports 0.97 nA of off leakage from the mirror and 16 switches at fast, 125 C, over the 0.5 nA budget. How it splits between the two has not been measured.
- With a 2 ns maximum step ngspice flipped 0.5 mV latch decisions. The latch benches use 20 to 50 ps around the strobe edge.
- The SR latch came out of the operating point with FLAG and FLAGB both at 0.6 V, drawing 33 uA. Every bench sets them with .ic.
- 40 fF on the StrongARM's integrating nodes gave 0.61 mV rms (an estimate from .noise at tt). 150 fF MIM and a 0.3/1 um tail give 0.36 to 0.48 mV rms.

## Screen search

- Strobes 2 us apart gave search results that moved by 35 to 50 mV between integration settings (trapezoidal, Gear, rshunt). The StrongARM decides within tens of nanoseconds at low input common mode (up to 150 ns at ff, 125 C), and after the strobe edge ngspice took a single step of about 50 ns, so the decision was never resolved and its outcome followed the integration settings. The strobe now carries eleven extra PWL corners, 0.2 ns to 205 ns after its rising edge, which hold the timestep to a fraction of the elapsed time while the latch decides. With Gear integration both calibrations on identical healthy columns then agree within 5 mV at tt (screen runs at tt, 25 and 125 C, defect on columns 0 and 9), and the four runs give no flag error.
- With the trapezoidal rule the screen and typical runs stopped on 'timestep too small' at strobe and clock edges. The screen procedure sets Gear integration.
- Search strobes and column strobes are 100 us apart, so every strobe starts from the same settled state of SOUT and of the latch's integrating nodes.
- The first screen bench simulated the whole macro (about 3,100 devices) and cost 7 to 8 minutes a run, which put the 120 screen runs of CI near 16 core-hours. The screen bench now holds the 16 columns, the mirror, the sensor and the latch (about 2,250 devices). It plays the control block (precharge until test mode starts, then every enable low) and the row decoder, whose drivers hold every wordline at VSS in test mode. The typical bench still runs the whole macro, decoder and control included, through the same screen procedure.
- The strobe is 250 ns wide, so its falling edge, the next threshold and the next column select fall within 1 ns of each other and the timestep recovers from them once.

## Sensor bus at slow and cold

At ss, 1.08 V, -40 C the operating point of the whole macro did not converge. Dynamic and true gmin stepping failed and source stepping ran for more than 15 minutes, so the read and checkerboard runs at that corner ended without a figure. Every block converges alone at that corner, but cal_mirror and leak_sensor together fail gmin stepping. With TM low nothing drives SBUS, because the input diode's header, the mirror and every column switch are off. The node is held by femtoamps of leakage and moves about 3 mV in 100 us from either rail, so each gmin step moves its solution. The clocked benches therefore start SBUS at VDD with .ic, written by tools/stimulus.py beside the array state. The macro then converges by dynamic gmin stepping, and the read bench gives 1.104 ns at slow, -40 C (schematic, `signoff sim ... read --corner slow --at temp=-40`). A power-down clamp on SBUS would give the node a state in the circuit, but it would add leakage to SBUS in test mode, where the off leakage is already over its budget.

## Checkerboard step and solver

Every clock and input edge is a PWL breakpoint after which ngspice restarts from a small step, so a 200 MHz cycle costs about 63 timepoints whatever the maximum step. The 1 ns maximum step bound only in the high phase of the 1 MHz read, where nothing switches. With a 10 ns maximum step a tt run has 6,242 timepoints instead of 7,202, and with KLU it costs 641 s of CPU instead of about 19 minutes. On 60 ns of the bench KLU cut the factor time from 8.5 to 2.8 s and the operating point from 51 to 26 s, with the same timepoints. The read bench also runs on KLU, with the same figures and timepoints as before. The power bench keeps the default solver, because with KLU and the 0 V meter in its supply the operating point fails at tt and ngspice falls back to a transient one. A trtol of 14 saved another 20 % on a 60 ns run, but a whole run at tt stopped at 1.469 us on 'timestep too small' at a clock edge, so trtol stays at its default. Gear integration took more timepoints (906 against 739 on 60 ns).

## Hold bench

- A bench source on the instance's inner net (xcell.q) works in ngspice 45, but mismatch is drawn per instance, so both butterfly curves come from one instance. Each storage node has its own force source behind a resistor that is switched between 10 mohm and 1e15 ohm with alter.

## Screen bench cost

The screen bench misses its plan of 2,000 timepoints a run. At tt, 25 C, defect on column 9, a run takes 3,403 accepted and 486 rejected timepoints and 259 to 281 s of analysis (ngspice's `rusage`, which the procedure now prints). Counted over its 40 strobes, each strobe costs about 44 timepoints in the 210 ns after its rising edge (the eleven forced PWL corners), about 30 from the falling edge, the VTH step and the recovery of SOUT up to 2 us, and about 8 in the 100 us dwell. The following was found in trial runs outside CI (`signoff sim` on a trial branch, schematic), none of which is in the design yet.

- The decisions are slow because of kickback, not because of the latch. Fed from stiff sources the StrongARM resolves a 1 uV input in about 24 ns at tt. On the sensor, which drives SOUT through megohms, a strobe pulled SOUT from 0.69 V to about 0.2 V at tt, and the search finds the kicked level (threshold 0.530 V at tt, 25 C, against a static SOUT of 0.644 V).
- The procedure reads FLAG 0.2 ns after the strobe falls. At tt, 25 C strobe 6 was still balanced 248 ns after its edge, FLAG read 0.95 V in a glitch of the SR latch at that moment and counted as 1, and the latch then held 0. Reading FLAG 100 ns later made the typical run stop on 'timestep too small' at the next column-select edge. Reading it 0.5 ns after the fall, and counting a strobe only where the latch had split, let the typical run finish, but FLAG again disagreed with the latch on one column strobe and the run had two flag errors.
- A 25 by 25 um MIM capacitor (about 0.9 pF) on SOUT cut the kick to 3.5 mV at tt and 2.7 mV at ff, 125 C (2 mV is allowed), the decision at ff, 125 C came in about 45 ns, and the two calibrations on identical healthy columns gave equal thresholds at most corners. A threshold searched twice after opposite forced decisions still differed by 5.8 mV at ff, 125 C with the capacitor (8.4 mV without it).
- Strobes of 100 and 150 ns, with fewer forced corners, cut a run to about 2,900 timepoints, but FLAG then disagreed with a clean latch decision on 6 and 12 strobes at fast and tt.

The cure is the sensor output that holds against the latch, and a strobe read after the latch has split. Until then the screen runs cost about 4 to 6 minutes each.

## CPU by bench

CPU time of one run on one core (schematic, `signoff sim`). The machine was loaded by other runs during most of them, so timepoints compare better than seconds.

| Bench | Runs in `signoff run` | CPU a run | Timepoints | Core-minutes |
| --- | --- | --- | --- | --- |
| hold | 100 | 0.25 s (ngspice) and 0.19 s (post) | two DC sweeps of 2 mV | 1 |
| sensor | 10 | about 20 s | 406 in the settling transient | 4 |
| read | 10 | 57 to 79 s on KLU (slow, -40 C the most) | 276 to 308 | 12 |
| checkerboard | 5 | 639 to 678 s on KLU with a 10 ns maximum step | 5,928 to 6,319 | 55 |
| power | 1 | 235 to 245 s | 1,312 | 4 |
| screen | 120 | 279 to 351 s over the 20 corner runs of CI | 3,278 to 3,666 | about 600 |
| typical | 1 | 1,201 s in CI, 1,290 s beside a CI run | 9,659 | 20 |

The whole `.ci/run` took about 106 minutes on 8 cores, of which `signoff run` took 6,326 s of wall time and 42,137 s of user CPU (702 core-minutes), against the 240 that the budget allows. The typical run, about 20 minutes, is the longest single run, and it starts only after every screen run has started, so it sets the end of CI. The screen's 120 runs are about 85 % of the CPU.

## Open at the corners

- In the mismatch run at fast, 5 of 100 screen runs (125 C samples 34, 38 and 47, 25 C samples 40 and 43) stop on 'timestep too small' at node tm, at 3.9045 ms, where the procedure resumes after reading strobe 38 and alters VTH. ngspice then returns to the control loop, which reads strobes 38 and 39 from the last saved point. signoff voids such a run, so those samples give no figure. The strobe handling is to be reworked with the sensor's output stage.

- At sf (1.08 V, -40 C) the checkerboard bench read word 9 of the first pass as 0x0000 instead of 0xAAAA, the initial state of the array, and every later read of word 9 was right. The first write of word 9, which follows the write of word 8, did not take. The cause has not been found yet. The decoder was checked for all 16 words at tt only, and the write margin of the cell against its fast PMOS at sf has not been measured.
