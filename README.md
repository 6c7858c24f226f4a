# akeleakscreen

Akeleakscreen is a 16-word by 16-bit 8T SRAM macro on IHP SG13G2 (sg13_lv MOS, 1.08 to 1.32 V, -40 to 125 C) with a column-leakage screen. The macro reads and writes in one 200 MHz cycle. In test mode the production tester steers one column at a time onto a shared current-to-voltage sensor, and a StrongARM latch compares the sensor output with a threshold that the tester has found on a reference column, so leaky columns are caught at wafer sort at 25 and 125 C.

Every block is a transistor-level schematic simulated in ngspice 45. One read column is also drawn by a script, checked and extracted, and the read access row is judged on that extracted column.

```
            A[3:0] CE WE   D[15:0]                      TM TSEL[3:0]
               |    |  |      |                            |    |
          +----v----v--v-+    |                            |    |
 CLK ---->|   control    |----+----------------------------+    |
          | latches, PCH |    |                                 |
          | WLEN, REN,   |    |                                 |
          | WEN, SEL     |    |                                 |
          +--+--------+--+    |                                 |
             |        |       |                                 |
       +-----v------+ | +-----v---------------------------------v-----+
       | row_decoder| | | 16 x column                                 |
       | 4:16, RWL  |====>|   read_column: 16 bitcell, precharge,     |
       | and WWL    | | |   read_sense, column_switch                 |
       | drivers    | | |   write_driver, data_latch                  |
       +------------+ | +-----+-----------------------------+---------+
                      |       | Q[15:0]                     | SBUS
                      |       v                             v
                      |  ICAL ---> cal_mirror ---------> leak_sensor ---> SOUT
                      |                                     |              |
                      +--- TM (power-down) -----------------+     VTH -> strongarm -> FLAG
                                                                     STB ---^
```

## Results

Every macro bench simulates the drawn read column, extracted for capacitance, with the other blocks as schematics, at the corners that the rows name (tt 1.20 V; slow ss 1.08 V; fast ff 1.32 V; sf 1.08 V; fs 1.32 V). The screen and sensor rows run each corner at 25 and 125 C, the read and hold rows at -40 and 125 C. The figures come from the `signoff run` that `.ci/run` made on a clean clone of a924177, except power, whose bench stopped in that run and was rerun on Gear alone (`signoff sim signoff/akeleakscreen.toml power --corner tt`). The hold and write margin benches hold one bitcell, a schematic.

| Row | Limit | Result | Status |
| --- | --- | --- | --- |
| Read access, clock edge to Q | 3.0 ns at most | 0.454 to 1.237 ns (worst slow, -40 C), extracted column | met |
| Read access, stretch | 2.0 ns at most | as above | met (stretch) |
| Checkerboard and inverse at 200 MHz, then other words and a 1 MHz read | 0 errors, 512 bits or more | 0 of 784 at every corner, extracted column | met |
| Hold SNM at 1.08 V, lowest of 50 samples | 130 mV at least | 361.7 mV (fast, 125 C), schematic | met |
| Sensor slope, least over 2 to 64 nA | 40 mV per doubling at least | 46.4 mV (slow, 25 C) to 66.2 mV | met |
| Sensor settling from RBL at VDD, sensor already on (TM high), 2 nA into SBUS (20 nA into ICAL) | 100 us at most | 10.4 to 55.4 us (worst slow, 125 C), extracted column | met |
| Screen, defect on column 0 and on column 9 | 0 wrong flags, 16 read | 0 wrong and 16 read in all 20 runs, extracted column | met |
| Screen in 50 mismatch samples at fast | 0 wrong flags | 0 in 48 samples at 25 C, where samples 19 and 27 stop on timestep too small; 0 in 29 and 1 to 4 wrong flags in 21 of 50 samples at 125 C | open: column leakage spread |
| Power at 200 MHz, alternating writes and reads of the checkerboard, most writes rewriting the stored word | 1.0 mW at most | 0.339 mW (tt), extracted column | met |
| Whole circuit at tt: checkerboard, then the screen | 0 errors of 512 bits or more, 0 wrong of 16 flags | 0 of 512 bits, 0 of 16 flags, 16 flags read, extracted column | met |
| Drawn read column, DRC and LVS | 0 violations, a match | 0 violations, LVS match; the project's own LU.b and wide-metal script finds 0 violations | met (`signoff/read_column.toml` ends SIGNOFF PASS) |
| Read access, `signoff/read_column.toml` | 3.0 ns at most (stretch 2.0 ns) | 0.454 to 1.237 ns (worst slow, -40 C), extracted column | met |
| Model against transistors, sequencer, flow | | not built yet | open |

The sensor bench holds TM high from its operating point on, so the sensor is already running on the mirror's 2 nA when precharge ends at 10 us and the column, its bitline at VDD, is selected. Settling is counted from the select until SOUT stays within 1 mV of its level at 340 us. Test mode does not meet the row from TM rising, as "Test mode" below describes.

The power bench starts with every word holding its checkerboard value and averages the supply current over 16 cycles. In that window six of the eight writes store the word's own value again and two store its inverse, and each read finds 8 of its 16 bits at 1, so half of the read bitlines discharge. A pattern whose writes flip all 16 bits is not run, and 0.339 mW is therefore not the most that alternating writes and reads can draw.

The sensor bench also prints the mirror ratio (0.1005 to 0.1010 over the corners) and the off leakage of the mirror and the 16 switches into SBUS (1.01 nA at fast, 125 C, over the 0.5 nA budget of the switches and carried in the screen's error budget). With the sensor as its source, the StrongARM's input-referred noise is 0.35 to 0.46 mV rms over the ten corner and temperature pairs, inside the 0.5 mV budget (0.459 mV at ss, 125 C), an estimate from `.noise` (`benches/strongarm_noise.sp`, not part of CI, schematic), since ngspice has no periodic noise analysis. The kick bench moves SOUT by 1.76 mV at most over the ten pairs during a strobe, and the previous decision moves the latch's toggle point by 0.22 to 0.28 mV in four mismatch samples at fast, 125 C (both from the schematic column, before the macro benches took the drawn one; design notes, "StrongARM latch"). The screen is specified from 25 to 125 C. At -40 C the sensor's slope falls to 32.7 mV per doubling and its settling grows to 280 us (design notes, "Crossings", before the latch and the drawn column).

## Commands

The main job writes and reads a checkerboard at the typical corner and then runs the test mode:

    make typ

The tests (the Python measurements, on synthetic waveforms with known answers):

    make test

Other targets are `make corners CORNER=slow TEMP=-40`, `make screen CORNER=fast TEMP=125 IDEF=16n COLUMN=3` (adds the defect to one column, column 9 unless COLUMN is given, at the given corner, and prints the 16 flags as `flag_0` to `flag_15`) and `make netlist`. `make layout` draws the read column into `build/layout/read_column.gds` and runs the kit's DRC deck on it, `make extract` writes the extracted column to `build/extracted/read_column.spice`, and `make rules` measures LU.b and the wide-metal spacing rules on the drawn column with the project's own script. `make model-check` stops with an error until the model exists. A wrong corner name, temperature, current or column stops with an error before any simulation. `make spread-study` reruns the column leakage study of the design notes (about 10 minutes on two cores, outside CI). `make bias-study` reruns the study decks of the second bitline-bias proposal (outside CI). Its copy of the screen bench still names the array's nodes hierarchically, so it no longer runs on the stimulus of the drawn column.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the build machines (`signoff help` explains it). `.ci/run` builds the netlists from the schematics, draws the read column, runs the tests and runs `signoff run` on each configuration in `signoff/`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in `signoff/pending`, which lists every unmet row and every part not yet built, and CI prints it.

The tools come from the build machine: xschem, ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `make test` installs the pinned Python packages of `requirements.txt` (numpy, pytest and klayout, whose `klayout.db` the layout rule script and its tests import) from PyPI, and `.ci/run` calls it before the sign-off run.

## Test mode

The tester writes every word with 0xFFFF, the value that opens each read stack, applies 80 nA to ICAL (the pin carries about 100 pF, so it is applied at least 1.5 ms before the first search) and raises TM with CE low. TM must change only while CE is low.

Power-down holds SOUT at VSS, and once TM rises SOUT charges its 2 pF hold capacitor with four copies of the column current. The first column selected after TM rises must therefore carry the 80 nA of ICAL (8 nA on SBUS), as the search for threshold B does. A column at 2 nA selected as TM rises does not settle within the 100 us dwell. With TM and the select rising together on a bitline at VDD and 2 nA into SBUS, SOUT came within 1 mV of its final level 13 to 255 us after TM rose, and later than 100 us at seven of the ten corner and temperature pairs, worst at slow, 25 C (`signoff sim study/bias.toml powerup_present --corner tt,slow,fast,sf,fs --at temp=25,125`, schematic, design notes, "Settling").

The procedure is then:

1. With column 1 selected (TSEL = 1) and given 100 us, VTH is searched from VSS to VDD in 10 binary strobes, one every 20 us, to a step of VDD/2048. This is threshold B.
2. With column 0 selected and given 100 us, the same search gives threshold A.
3. The tester drives ICAL to VSS, waits 100 us and strobes column 0 against threshold B.
4. Columns 1 to 15 are each selected, given 100 us and strobed against threshold A.

FLAG is 1 after a strobe when the column leaks more than the reference column plus 8 nA. With 1 mV between SOUT and VTH it is valid within 30 ns of the rising edge of STB. The benches raise STB for 80 ns, read FLAG after 40 ns and move VTH 1 us after STB falls. A search that ends within two steps of either limit is a failed calibration. The benches play this procedure (`benches/screen_tester.inc`).

## Repository

| Folder | Contents |
| --- | --- |
| `cells/` | leaf schematics (xschem), one block each; control, data_latch, row_decoder and cal_mirror are typed out by scripts in `tools/` |
| `spice/` | the read column and the macro, hand-written SPICE with estimated wire loads |
| `benches/` | ngspice decks, the tester's screen procedure and the generated tester stimulus |
| `akeleakscreen/` | Python measurements run after the decks |
| `tools/` | scripts that type out the regular schematics and the stimulus, and that draw and picture the read column |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `study/` | the column leakage study: its signoff configuration (outside `signoff/`, so CI does not run it), decks and summary |
| `doc/` | design review table and design notes |
