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

An NMOS pass device leaks nanoamps into SBUS when off at ff and 125 C at every length tried, for the same reason as the read stack, and 16 of them would swamp a 2 nA measurement. The switch is a PMOS whose gate is at VDD when off, above both of its terminals, so it leaks about 10 pA (W = 0.3 um, bitline below SBUS) at that corner. A bitline left at VDD when test mode starts passes 3 nA through an off switch until its own cells discharge it, which takes about 1 us at fast and 125 C.

## Column timing

One column with its write driver, driven by 300 ohm sources, gives at ss, 1.08 V, -40 C: RBL 0.3 V down 0.14 ns after RWL crosses half the supply, RD up after 0.37 ns, RBL back to 95 % 0.41 ns after precharge starts, WBL below 0.1 V 0.24 ns after WEN, and the cell flipped 0.22 ns after WWL.

## Simulation cost

An idle array of 16 columns (about 2,300 devices) costs 7.2 us of CPU per device and Newton iteration, with two iterations per timepoint, and 16 s to parse, expand and solve its operating point. Ten cycles of alternating writes and reads of that array took 530 timepoints and 52 s, so a switching cycle costs about 53 timepoints but four times the CPU of an idle one.
