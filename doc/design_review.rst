Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and worked concrete cases by reading and arithmetic. A second reading of the plan added three cases (rows 18 to 20). The first circuit, once landed, was read in the same way from its netlists, benches and CI logs (rows 11 to 17), and so was the screen tester once its search had moved into the netlist (rows 21 to 25). The review of the first circuit also named five smaller cases (rows 26 to 30). The change proposed by the column leakage study, a bitline held at 0.25 V while measured, was reviewed before it was built by a reviewer who had no part in it, from the specification, the plan and the study (rows 31 to 40), and it was not built. A second proposal, which answers those rows, was reviewed in the same way (rows 41 to 44), and it is not built either. Each case below changed the plan or the design. The last column names the bench or item that covers it, and the pending list in ``signoff/pending`` names what is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 16 nA on column 0, the reference, at any corner: the threshold rises by the same 16 nA, column 0 passes and 15 of 16 flags are right.
     - serious
     - Two calibrations. Columns 1 to 15 are judged against the threshold found on column 0, and column 0 against the one found on column 1.
     - ``screen`` rows with the defect on column 0 and on column 9 (``defect_column``), and ``typical_flag_errors``.
   * - 2
     - The CPU budget was three to four times low. A screen run of about 2,300 devices with 34 strobes needs 3,000 to 4,700 timepoints, and a whole-macro cycle about 250.
     - serious
     - Benches are planned by devices, edges and timepoints. The screen is held near 2,000 timepoints, its mismatch run is sampled at the fast corner only, and every first run is timed.
     - First runs and CI time in ``doc/design_notes.md``.
   * - 3
     - The planted read-path fault (read-access NMOS at L = 0.5 um) moved no binding row, since the read stays near 2 ns against 3.0 ns.
     - serious
     - Plant the read wordline driver at a tenth of its width.
     - Not built yet (``fault_rwl_driver`` in the pending list).
   * - 4
     - The planted missing substrate tie passed LU.b, because ties in every cell pair are under 10 um apart.
     - serious
     - Plant a Metal2 wide-line spacing slip beside the RBL strap.
     - Not built yet (``fault_rbl_spacing`` in the pending list).
   * - 5
     - At fast and fs, 125 C, one selected column leaks 10 to 30 nA, so a sensor bench that steps ICAL from 2 to 4 nA moves the real current by a tenth of a doubling.
     - serious
     - The input diode has its own supply pin VDDI. The slope is read against the measured VDDI current with every column switch off. The column switch is a PMOS T-switch whose middle node is pulled low when off, so an unselected bitline leaks into VSS and not into SBUS.
     - ``sensor_slope`` and ``sensor_settle`` at every corner, 25 and 125 C, and ``off_leak_na`` printed by the sensor bench.
   * - 6
     - At 200 MHz a read of word 3 followed by a write of word 8: the latched WE passes while the wordline is high and writes word 3. A write of word k followed by word k+1 drives word k with its inverse, and precharge fights the open WWL.
     - serious
     - PCH and the input latches open only after a replica of the wordline driver shows the wordline low.
     - ``checkerboard`` bench, whose inputs change 0.5 ns after each rising edge, with read-then-write and write-then-write steps on other words and other data, all read back.
   * - 7
     - At fast, 125 C, near 38 nA and 40 mV per doubling the error terms add to 8.1 nA against the 8 nA margin.
     - moderate
     - Column spread held by the read-access area, 0.5 mV threshold steps, mirror ratio within 3 %, latch noise counted at 3 sigma twice.
     - ``screen_mismatch`` at fast, 50 samples. The column spread that the kit gives is larger than planned (see the design notes).
   * - 8
     - The typical run (64 cycles and the screen, about 20,000 timepoints of 3,400 devices) takes 16 to 27 minutes, over signoff's default limit of 30 minutes with margin.
     - serious
     - Each bench sets ``minutes`` from its measured run. The sequencer's dwell count is a parameter so the whole-circuit run can use a slow tester clock.
     - ``typical`` bench with ``minutes = 60``.
   * - 9
     - A circuit that fails would void its run, and a void run is a crash, which catches no fault.
     - serious
     - Every bench prints its figure when the circuit fails. A read that never completes prints the end of its window, an unresolved flag or a failed calibration counts as an error.
     - ``read`` post (window end), ``screen_tester.inc`` (unresolved flags, calibration at a limit), ``readback`` (a Q bit between the quarter levels is an error).
   * - 10
     - A 100:1 mirror in weak inversion needs 3,400 um2 at its input to hold 5 % in the worst of 50 samples.
     - moderate
     - A 10:1 mirror of long-channel devices in strong inversion. The ICAL pin carries 100 pF in the benches.
     - ``mirror_ratio`` printed by the sensor bench, ``screen`` rows.
   * - 11
     - The StrongARM kicks its high-impedance input. At tt, 25 C, with one column and 80 nA on ICAL, SOUT falls from 0.644 V to about 0.46 V during a strobe, FLAG sets only at VTH 120 mV below the static SOUT, and the screen's threshold there is 0.535 V.
     - serious
     - A 2 pF MIM capacitor (36 by 36 um) holds SOUT. A strobe takes about 3.6 fC from each latch input, which moved the bare node by 123 mV at tt, 25 C and now moves it by 1.8 mV. Settling from a bitline at VDD grew to 62 us at worst, inside the 100 us dwell. The specification's push-pull output stage is not built (row 13).
     - ``sensor_settle`` at every corner. The kick bench (``benches/kick.sp``, one column, 80 nA on ICAL, one strobe) prints the move of SOUT: 0.85 mV at the decision and 1.56 mV at most at tt, 25 C, 0.76 and 1.62 mV at fast, 125 C, and within 2 mV at all ten corner and temperature pairs (``signoff sim``, schematic). The latch noise with the sensor as its source is 0.40 to 0.54 mV rms, over the 0.5 mV budget at ss (``latch_noise`` in the pending list).
   * - 12
     - Decisions are not reproducible. At fast, 125 C the runs with the defect on column 0 and on column 9 are one circuit during the search on column 1, yet threshold B came out 0.38269 and 0.37238 V.
     - serious
     - The cause was numerical. The tester procedure stopped and resumed the transient at every strobe, and a resumed transient in ngspice 45 drops every breakpoint within 1 ns of the current time, so tester edges and strobe corners were stepped over and a single step across the strobe's fall could flip the SR latch or stop the run on 'timestep too small'. The tester's two searches are now registers in the netlist that integrate a step pulse after each strobe, and the screen runs as one transient that keeps every breakpoint. At fast, 125 C four strobe timings gave the same thresholds to the last bit, within 1.3 mV of the same bench at reltol 1e-5 (5.6 mV at tt, 25 C), and a whole mismatch trial at fast (104 runs) finished with no stopped run. At slow, 25 C the two calibrations on identical columns, 13 mV apart under the stopping tester, are now equal. In CI two of 100 mismatch runs still stop at a rising edge of STB, which is open (design notes).
     - ``screen`` rows. The toggle bench (``benches/toggle.sp``, one column, sensor, mirror and latch, outside CI) searches one current twice after opposite decisions: the toggle points differ by 0.19 mV (0.022 nA) at tt, 25 C and 0.13 mV (0.044 nA) at fast, 125 C without mismatch, and by 0.09 to 4.94 mV (up to 0.77 nA) in four mismatch samples at fast, 125 C, the largest where SOUT sits lowest (0.35 V). The 25 C and 125 C runs at fast without mismatch give both thresholds equal to 3 nV with the defect on any of columns 2 to 15 (design notes, "Defect on every column").
   * - 13
     - The sensor has one gain stage, and its slope is proportional to absolute temperature. At ss, 1.08 V, -40 C it gives 37 mV per doubling up to 32 nA and 32.7 mV from 32 to 64 nA.
     - serious
     - Not built. Three trials of gain stages behind the log front end failed (scratch decks with an ideal sink on SBUS, schematic). Two push-pull inverters with diode-connected inverter loads, in two sizings, lost the slope at most corners, down to 1.5 mV per doubling at ff, 125 C, because the front end's level at 2 nA moves from 0.13 to 0.70 V over the corners, more than an inverter's linear window. An inverter with a feedback PMOS diode gave 1.5 to 25 mV per doubling. Stages whose footers follow a replica stack ran starved and moved SOUT by 14 mV from 2 to 64 nA at tt. The stages need a reference that tracks the front end (design notes, "Sensor gain stages"). The crossing run of the present sensor gives 32.7 mV per doubling and 275 us at ss, 1.08 V, -40 C and 63.7 mV and 12.0 us at ff, 1.08 V, 125 C.
     - ``sensor_gain_stages`` in the pending list. The planted fault on the tuning diode (20 um in place of 2 um) moves the slope at fast, 125 C from 64.7 to 36.0 mV, caught by ``sensor_slope``.
   * - 14
     - Two counts cannot fail. ``screen.flags_read`` is set to 16 in the tester procedure, and ``checkerboard.bits_read`` is 16 times the lines of the plan.
     - serious
     - A bit of Q counts as read only where it is sampled inside the waveform and lies outside the middle half of the supply. A column strobe counts only where FLAG has resolved at the strobe's read corner and the timepoint read is that corner or lies within 25 ns before it. An unresolved search strobe makes the run read 0 flags and 16 errors. The read bench takes its windows from the stimulus generator's plan.
     - ``tests/test_readback.py`` (unresolved bits and samples outside the run are errors and not read) and the screen run at tt, 25 C with the defect on column 0, which read 16 flags (``signoff sim``, schematic).
   * - 15
     - The column-to-column leakage spread is two and a half times its budget. At fast, 125 C one sigma of the difference of two healthy columns is 4.1 nA against 1.6 nA, and samples give 1 to 8 wrong flags.
     - serious
     - Studied, not built. Operating points of 16 columns in 20 mismatch samples at ff, 1.32 V, 125 C put one sigma of a column less one reference at 4.81 nA with the bitline at 1.08 V and 3.13 nA at 0.25 V. A 0.6/0.2 um precharge device and judging columns 2 to 15 against the mean of both thresholds bring a column's whole error to 1.99 nA at 0.25 V. The change that holds the bitline there was reviewed before building and failed on the cases of rows 31 to 40, so it is not built (design notes, "Column leakage spread").
     - ``screen_mismatch`` in the pending list, with the CI run's figure.
   * - 16
     - CI is at its cut-off. The whole ``.ci/run`` took 106 to 115 minutes on 8 cores (about 700 core-minutes) against the 30-minute aim and the 120-minute cut-off.
     - serious
     - Not met. The CI run of 7ba8d24 took 83 minutes on 8 cores and 555 core-minutes. The search now takes 10 strobes 20 us apart with slow register steps (9 to 14 % fewer timepoints), but the strobe's corners that keep the latch's steps short cost 35 % more, and the CI run of 7b1f899 took 93 minutes and 626 core-minutes against the 240 of the budget, the screen 81 % of it. A strobe costs about 125 timepoints, so 120 screen runs cannot fit the budget by timing alone (design notes, "Screen bench cost").
     - CPU by bench in the design notes.
   * - 17
     - The defect source is absent on some columns. It picked its column with ``==`` between the substituted parameter and a typed number, which ngspice 45 parses to different doubles for 3, 6, 7 and 15, so a 16 nA defect there never flowed.
     - serious
     - The sources compare with a tolerance (``abs(defect_column - n) < 0.5``). The procedure reads the defect current at its column's strobe, prints it as ``defect_na``, and counts 16 wrong flags when it is under 90 % of ``idef``.
     - ``screen`` rows, and screen runs with the defect on each of the 16 columns at fs, 125 C and at fast, 125 C, 0 wrong flags and 16 nA at the defect's column in every run (design notes).
   * - 18
     - Fast, 1.32 V, 125 C, CLK at 1 MHz: RBL floats for the whole high phase, 15 leaky cells pull it through the sense trip point in 300 to 470 ns, and the latch passes a wrong bit to Q. Every read row runs at 200 MHz.
     - serious
     - The wordline, REN and WEN end after a replica read delay, not at the falling clock edge, and precharge returns at once.
     - ``checkerboard`` bench: word 0 at 0 under 15 words at 1, read with a 1 MHz clock, at every corner.
   * - 19
     - After the search the tester removes the 80 nA and strobes column 1 100 us later, while the 100 pF pin still feeds 3.4 nA through the mirror. Charging the pin from 0 takes longer than the planned 0.5 ms.
     - serious
     - The tester drives ICAL to VSS when it removes the current, and applies ICAL at least 1.5 ms before the first search. Both searches run with ICAL applied, before any column is strobed.
     - ``screen`` and ``typical`` benches, with 100 pF on ICAL and the clamp to VSS.
   * - 20
     - The 256 mV search had no defined start, and SOUT is not a pin. A centred window in the benches hides a toggle point that lies outside it on silicon.
     - serious
     - The search covers VSS to VDD in 12 binary strobes (VDD/4096 steps). A search that ends at either limit is a failed calibration.
     - ``screen_tester.inc``, where a failed calibration counts as 16 flag errors.
   * - 21
     - Stopped runs void the mismatch row. In the CI run of the netlist tester, 25 C sample 13 (at 1.60058 ms) and 125 C sample 6 (at 2.70083 ms) stop 0.6 ns into a rising edge of STB, every step failing down to 2e-16 s. A void run fails its row, so ``screen_mismatch`` cannot be met while any of its 100 runs stops.
     - serious
     - Fixed in the tester's strobe. Rerun from the CI decks, both stops are one step that is too long for a latch in motion (about 0.8 ns on the edge, 3.4 ns in the decision). An iterate of that step leaves a NaN at every node (``set ngdebug`` names every node, ``tm`` only first), and ngspice then fails every smaller step as well, so no tolerance moved the stop. The state before it is finite, and one extra corner lets both runs finish. STB now has corners every 0.5 ns on its rising edge and every 2 ns for 16 ns after it. The element that first returns the NaN was not named, since a deck started from the saved state does not stop and a floating-point trap fires throughout every run.
     - Both stopped decks run to the end with the new corners (0 wrong flags each), and so do the corner runs and samples 1 to 6 at fast, 125 C (``signoff sim``, schematic, with the 12-strobe search of before). At tt, 25 C the thresholds equal those at reltol 1e-5 to the digit. In the CI run of 7b1f899, 99 of the 100 mismatch runs finished and 125 C sample 21 stopped 17 ns into a strobe, inside the new corners, so the stop is rarer but not gone (``screen_mismatch`` in the pending list).
   * - 22
     - The latch's toggle point moves by 5 mV within one run. Fast, 125 C, mismatch sample 1: the search on column 0 toggles 6.2 mV below SOUT, the search on column 1 0.9 mV below it, and column 8 sets FLAG at 0.22 mV above VTH where column 2 does not at 1.43 mV. Near 30 nA and 55 mV per doubling, 5 mV is 2 nA of the 8 nA margin.
     - serious
     - Fixed in the latch. The move was no memory of the latch but a slow decision: at 0.35 V the old 2/0.26 um pair had 0.24 V of gate drive, the winning output fell at 25 mV/ns, and at the 30 ns read its buffer had not switched, so FLAG kept its last value. The latch now has a 4/0.26 um pair, a 0.6/0.5 um tail, 380 fF on each integrating node, buffers that trip at 0.51 to 0.58 of VDD and kick-cancelling devices. In the same four samples the toggle point moves by 0.22 to 0.28 mV (one sigma 0.026 mV), and 0.38 mV at tt, 25 C. The latch decides 1 mV within 10.0 to 23.8 ns at every corner, its noise estimate is 0.351 to 0.459 mV rms and the kick stays within 1.76 mV.
     - The toggle, speed, noise and kick benches (design notes, "StrongARM latch"); ``screen_mismatch``.
   * - 23
     - The bitline is measured near the supply. SBUS sits at 1.074 to 1.095 V while columns are strobed at fast, 125 C, where every read stack leaks at its largest drain bias. With the bitline at 0.75 V a column's 16 cells leak 23.8 to 27.2 nA (sigma 2.2 to 3.7 nA over 16 columns in four draws) and its precharge PMOS adds 6.0 to 6.3 nA. A drain of 0.25 V cuts a 0.3/0.13 um device's off current by 40 % at the same relative spread, and a longer device leaks more.
     - serious
     - Not fixed yet: a low bitline bias while the column is measured and a smaller share of the precharge device, weighed in the spread study of row 15.
     - ``screen_mismatch`` in the pending list.
   * - 24
     - The README's test command fails on a fresh machine. ``make test`` without pytest installed stops with "No module named pytest", because only ``.ci/run`` installed it.
     - moderate
     - ``make test`` installs the pinned packages of ``requirements.txt`` (numpy and pytest) before it runs the tests, and ``.ci/run`` installs no Python package itself, so the post scripts get numpy from the same step.
     - ``make test`` on a machine without pytest installed pytest 9.2.0 and passed its 50 tests; ``.ci/run`` calls ``make test`` before the sign-off run.
   * - 25
     - The sensor when cold. At ss, 1.08 V, -40 C the sensor bench reads 32.7 mV per doubling and 275 us of settling from a bitline at VDD. No row names -40 C and the screen runs at 25 and 125 C, so this is no failure of a row.
     - minor
     - Not built yet: the datasheet states the screen's temperature range, and the crossing run of the two-stage sensor records -40 C.
     - ``datasheet`` and ``sensor_gain_stages`` in the pending list.
   * - 26
     - No figure at slow, -40 C. The whole macro's operating point did not converge there, so read and checkerboard ended without a figure.
     - serious
     - With TM low nothing drives SBUS. The clocked benches start SBUS at VDD with an ``.ic`` line written by ``tools/stimulus.py``.
     - ``read_access`` and ``checkerboard`` at slow, -40 C (1.104 ns and 0 of 784 bits wrong in the CI run of 7ba8d24).
   * - 27
     - Word 9 at sf. The checkerboard's first read of word 9 returned 0x0000. With WWL9, RWL9 and the cells saved, the write of word 9 took and its cells held until the write of word 12, where one trapezoidal step of 0.25 ns flipped them with WWL9 under 20 mV.
     - serious
     - The flip is numerical: a 20 ps step, reltol 1e-4, trtol 1 and Gear each keep the cells. The checkerboard bench runs with Gear, the cheapest of the four (1,133 timepoints against 863 on the first 75 ns). The cell's write margin is 270 mV at sf, 1.08 V, -40 C and 413 mV at tt.
     - ``checkerboard`` at sf, 0 of 784 bits wrong (``signoff sim``, schematic); ``benches/write_margin.sp``.
   * - 28
     - Off leakage into SBUS is 0.968 nA at fast, 125 C against the 0.5 nA budget of the switches.
     - minor
     - Measured and carried in the screen's error budget. The mirror carries 0.210 nA and the 16 switches 0.758 nA (about 47 pA each). The switches' share is common to every column within one switch's leakage, and the mirror's reads every judged column 0.21 nA high.
     - ``off_leak_na`` of the sensor bench; design notes ("Sensor").
   * - 29
     - ``make screen`` ignored CORNER and always ran at tt, and could not move the defect.
     - minor
     - ``make screen`` runs at CORNER and takes COLUMN (default 9), and stops with an error for a column outside 0 to 15.
     - ``make check-args`` with COLUMN=16 and COLUMN=3x stops; the sweep at fast, 125 C over all 16 columns.
   * - 30
     - The read bench typed its read windows by hand.
     - minor
     - ``tools/stimulus.py`` writes ``benches/stimulus/read.windows`` from the same tester that writes the stimulus, and the read post reads it.
     - ``tests/test_measure.py`` (read windows garbled or missing fail); CI checks that the generated files are unchanged.
   * - 31
     - The proposed bitline bias breaks the settling row. With the mirror moved to the sensor side of the cascode, the 2 nA of ``sensor_settle`` no longer discharges a bitline left at VDD, and a column leaking 0.10 to 0.21 nA at fs, 25 C brings the front end within 1 mV of its level only 104 to 130 us after the select.
     - serious
     - Not built. A newly selected bitline needs a pull-down that does not depend on its own leakage, for example a bias-line driver that sinks, with the column held on the bias line before its switch closes.
     - The settling copy of the sensor bench, rebuilt with the cascode, at fs and ff, 25 C and ss, 125 C.
   * - 32
     - Judging columns 2 to 15 against the mean of both thresholds makes a two-defect case a coin toss. With 16 nA on columns 1 and 9 at ff, 125 C the mean sits 16 nA above the references, and column 9 is flagged in 46 % of draws against 99.9 % against threshold A alone.
     - serious
     - Not built. Use the mean only while the two thresholds agree within about half of the SOUT step of 8 nA, and otherwise judge every column against the lower threshold and flag the column that gave the higher one. The datasheet must state that defects on both references are not caught.
     - A screen bench with a second defect source, pairs {1, 9} and {0, 9}, at fast, 125 C and tt, 25 C.
   * - 33
     - The error budget of the change stays short of 4 sigma. Carrying the toggle move (1.37 nA for 5 mV at 21 nA and 55 mV per doubling, 1.90 nA at 40 mV), the mirror's 0.21 nA and the cascode's 0.8 nA leaves 6.0 to 6.4 nA of margin, 2.8 to 3.2 sigma, and a 36 to 61 % chance of a wrong flag in the 50 samples (a numpy draw of the study's figures, not a circuit run).
     - serious
     - Not built. Every systematic term is carried in the budget, and the toggle move must come down to about 1 mV at SOUT before the change is built. The redesigned latch moves it by 0.22 to 0.28 mV in the four samples at fast, 125 C (row 22). The second proposal carries every term and reaches 3.69 sigma for columns 2 to 15 and 3.20 for columns 0 and 1 (design notes, "Second proposal").
     - The toggle bench at the second proposal's lower SOUT level, then ``screen_mismatch``.
   * - 34
     - The bias line as proposed can only source. At sf, 1.08 V, 125 C a column at 0.25 V sources 0.38 nA, because its precharge PMOS leaks more than its cells, so 15 columns push the line to about 0.5 V.
     - moderate
     - Not built. The bias driver must sink and source, with its stability and start-up shown (loads of -6 to +205 nA on 0.4 to 0.5 pF, start-up with 15 bitlines at VDD).
     - A stability bench and a start-up transient at TM rise, tt, 25 C and sf, 125 C.
   * - 35
     - The bias line, the cascode's drain and its gate would float while TM is low, the condition that stopped the whole macro's operating point at ss, 1.08 V, -40 C on SBUS.
     - moderate
     - Not built. Give those nodes a power-down state, or extend the ``.ic`` lines of ``tools/stimulus.py``.
     - ``read_access`` at slow, -40 C.
   * - 36
     - A leak that falls with the bitline's voltage loses signal at 0.25 V. A stack-like leak of 16 nA at today's bitline gives about 7.9 nA at 0.25 V, and a resistive one about 3.7 nA, both inside the 8 nA margin.
     - moderate
     - Not built. The datasheet must state the bitline bias at which the 16 nA defect is defined, and the screen's coverage of stack-like and resistive leaks.
     - A screen run with a resistive defect of 0.25 V / 16 nA at fast, 125 C.
   * - 37
     - SBUS is not held at 0.25 V by an open replica. At ff, 125 C it runs from 0.362 V at 2 nA to 0.220 V at 64 nA, and a healthy column sits at 0.29 V (about 2.1 nA of spread, not 1.99 nA).
     - minor
     - Not built. Name the replica's current, hold its drain at the cascode drain's level and quote the spread at the level reached.
     - The spread study at the measured SBUS level.
   * - 38
     - The off-leakage copy of the sensor bench ties idle bitlines to VSS. With NMOS switches that reads about 14 nA where the proposed circuit leaks picoamps.
     - minor
     - Not built. Tie the idle bitlines to the bias line in that copy.
     - Sensor bench at fast, 125 C.
   * - 39
     - The read sense draws current at the new bitline levels in test mode: 0.11 uA at 0.25 V at ff, 125 C, 3.4 uA at 0.5 V, up to 54 uA for 16 columns.
     - minor
     - Not built. Gate the read sense with TM, or state the test-mode current in the datasheet.
     - A test-mode supply current figure.
   * - 40
     - Leaving test mode would start precharge from 0.25 to 0.5 V, which takes up to 0.65 ns at ss, 125 C with the 0.6/0.2 um device, and the datasheet gives no setup from TM low to the first clock.
     - minor
     - Not built. State a setup of at least 1 ns from TM low to the first access.
     - A read right after TM falls at slow, 125 C.
   * - 41
     - Second proposal: the reference is calibrated at a lower bitline than it is judged at. At ff, 1.32 V, 125 C the mirror's 8 nA pulls SBUS from 281.8 to 262.5 mV during the search, where the reference's cells leak 0.408 nA less (sigma 0.011 nA over 320 columns). The threshold lies 0.41 nA lower than the budget assumes, the healthy-side margin falls from 7.40 to 6.99 nA (3.48 sigma for columns 2 to 15, 3.01 for columns 0 and 1), and the chance of a wrong flag in the 50 samples at 125 C rises from 14 to 26 %.
     - serious
     - Not built. Sink the mirror at SIN above the cascode, so that the search runs at the column's own strobe level, and redo the settling runs, since the park now empties a bitline left at VDD. Otherwise carry the term.
     - ``frontend`` with real cells in place of the ideal sink, then ``screen_mismatch``.
   * - 42
     - Second proposal: its screen copy no longer runs, and its mirror figures are those of the replaced mirror. Since the macro benches took the drawn column the stimulus names the cells' nodes flat (xb0_q), and ``screen_second`` stops on 258 ``.ic`` lines. On the 55-device mirror the front end gives -1.39 % and 0.27 nA at fast, 125 C against the quoted -2.05 % and 0.20 nA.
     - moderate
     - Not built. Give the study copy its own array state or the drawn column, and rerun the study on the present mirror. The healthy-side margin moves from 7.41 to 7.40 nA.
     - ``make bias-study``.
   * - 43
     - The toggle bench reads 0.0 mV where the latch's offset lies outside its 32 mV window. At fast, 125 C, mismatch sample 1, with a sink of 12.4 or 28.9 nA plus 8 nA in place of the column, both searches end at -15.98 mV. A 128 mV window puts the toggle point at -18.6 to -19.3 mV and the move at 0.50 and 0.56 mV.
     - moderate
     - Fixed in the bench. It searches 64 mV around SOUT in 11 probes and prints no figure when a toggle point lies more than 28 mV from SOUT, where its first strobes at 30 mV no longer bracket it. The redesigned latch's toggle points in samples 1 to 4 lay at -4.3 to +2.3 mV, inside the first window as well, so its 0.22 to 0.28 mV moves stand. Rerun with the wider window: 0.19 mV at tt, 25 C and 0.16 and 0.19 mV in samples 1 and 2 at fast, 125 C.
     - The toggle bench (design notes, "Benches of the present sensor"); 20 or more samples at the proposal's SOUT level are not run.
   * - 44
     - Second proposal: the calibration mirror misses the 3 % ratio budget at the search level. With SBUS at 215 to 315 mV, 20 samples at fast, 125 C give ratios 3.6 % low to 0.1 % high (the 165-device mirror 4.4 % low). The share of the low level and that of plain mismatch were not separated.
     - moderate
     - Not built. The mirror's output at SIN (row 41), or carry the worst sample in the budget.
     - The sensor bench's mirror ratio in 50 samples.
