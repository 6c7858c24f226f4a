# akeleakscreen

Akeleakscreen is a 16-word by 16-bit 8T SRAM macro on IHP SG13G2 (sg13_lv MOS, 1.08 to 1.32 V, -40 to 125 C) with a column-leakage screen. The macro reads and writes in one 200 MHz cycle. In test mode the production tester steers one column at a time onto a shared current-to-voltage sensor, and a StrongARM latch compares the sensor output with a threshold that the tester has found on a reference column, so leaky columns are caught at wafer sort at 25 and 125 C.

Every block is a transistor-level schematic simulated in ngspice 45. The read column has not been drawn yet, so every figure below comes from the schematic.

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

RESULTS_TABLE

## Commands

The main job writes and reads a checkerboard at the typical corner and then runs the test mode:

    make typ

The tests (the Python measurements, on synthetic waveforms with known answers):

    make test

Other targets are `make corners CORNER=slow TEMP=-40`, `make screen TEMP=125 IDEF=16n` (prints the 16 flags) and `make netlist`. `make layout extract` and `make model-check` stop with an error until the drawn column and the model exist. A wrong corner name, temperature or current stops with an error before any simulation.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the build machines (`signoff help` explains it). `.ci/run` builds the netlists from the schematics, runs the tests and runs `signoff run` on each configuration in `signoff/`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in `signoff/pending`, which lists every unmet row and every part not yet built, and CI prints it.

The tools come from the build machine: xschem, ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs pytest and numpy from PyPI when they are missing.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `cells/` | leaf schematics (xschem), one block each |
| `spice/` | the read column and the macro, hand-written SPICE with estimated wire loads |
| `benches/` | ngspice decks, the tester's screen procedure and the generated tester stimulus |
| `akeleakscreen/` | Python measurements run after the decks |
| `tools/` | scripts that type out the regular schematics and the stimulus |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | design review table and design notes |
