# midac

midac is a Python library, built on gdstk, that draws matched layout primitives for SKY130 at 1.8 V and signs
them off with the kit's DRC, LVS and parasitic extraction. Its first customer is a capacitor-ratio monitor: a
switched-capacitor elliptic filter whose transmission null measures the ratio C_A/C_B of one unit-capacitor
array.

## Set-up

You need the `signoff` command of this machine, the sky130A kit under `$PDK_ROOT`, ngspice on the PATH, a
`python3` with its `venv` module, and for the layout pictures a Python with KLayout's `klayout` module, named by
`$PYTHON_EXE`. `.ci/run` installs make, git, ngspice and the venv module where they are missing. Two commands do
all the set-up on a fresh machine, from the repository's root:

    make
    make test

`make` builds the project's own Python environment in `build/venv` with the first `python3` on the PATH (or
`make PYTHON=...`), installs midac there from this clone, editable, with gdstk, NumPy and pytest from PyPI, writes
the placement and the placement report, and draws every layout into `build/gds/`. `make test` does the same,
then runs pytest, the layout check, `signoff run` on every configuration in `signoff/`, and the page check (see
Datasheets). The environment does not see the system's packages, so a system whose Python is externally managed
or has no gdstk serves as well, and two clones on one machine each import their own midac.

Every command of this guide names the environment's programs, `build/venv/bin/midac` and
`build/venv/bin/python`, so it runs as written from the repository's root whatever the system's `python3` holds.
If you prefer, activate the environment with `. build/venv/bin/activate` and leave out `build/venv/bin/`.
`tests/test_guide.py` runs the guide's commands with a `python3` that sees no site-packages. Every command of the
Makefile, and every post script and fault command that signoff starts, runs with `build/venv/bin/python`.

## Cells

| Cell | Contents | Ports | Datasheet |
| --- | --- | --- | --- |
| `cap_array_6_14_plain` | 6 C_A and 14 C_B units, A filling the first columns | `TOP_A BOTTOM_A TOP_B BOTTOM_B VSS` | `doc/arrays.rst` |
| `cap_array_6_14_symmetric` | the same units, A in point-mirrored pairs about the centre | as above | `doc/arrays.rst` |
| `cap_array_6_14_correlated` | the same units, highest correlation off centroid | as above | `doc/arrays.rst` |
| `cap_array_6_14_centroid_correlated` | the same units, highest correlation on a common centroid | as above | `doc/arrays.rst` |
| `switch_complementary` | LVT nfet and pfet of 2 x 1.5 um, half-size dummies on both sides | `A B CLK CLKB VDD VSS` | `doc/switch.rst` |
| `switch_complementary_bare` | the same main fingers without dummies, for comparison | as above | `doc/switch.rst` |
| `switch_nfet` | the complementary switch's nfet fingers as two rows of half their width, for virtual-ground nodes | `A B CLK CLKB VSS` | `doc/switch.rst` |
| `inverter` | nfet 2 x 2 um and pfet 2 x 4 um, the switch driver | `A Y VDD VSS` | `doc/logic.rst` |
| `nand2` | series nfets and parallel pfets of 1 um, for phase decoding | `A B Y VDD VSS` | `doc/logic.rst` |
| `phase_driver` | CLK and CLKB from one logic input, an inverter path against a pass gate | `A CLK CLKB VDD VSS` | `doc/logic.rst` |
| `diff_pair` | the OTA's input pair: LVT pfets of 8 x 25/1 um a side in ABBA units, in an n-well ring | `INP INN DP DN TAIL WELL` | `doc/pair.rst` |
| `mirror_tail` | the OTA's tail, 1:4, the reference's drain held by a replica of the pair | `IN OUT VCMI REPLICA VDD` | `doc/mirrors.rst` |
| `mirror_tail_simple` | the same units without the replica, for comparison | `IN OUT VDD` | `doc/mirrors.rst` |
| `mirror_sinks` | the OTA's folding sinks, 1:4:4 from 5 uA, the reference's drain held by a replica of the folding cascode at its length and current density | `IN OUTP OUTN CASCODE REPLICA VSS` | `doc/mirrors.rst` |
| `mirror_loads` | the OTA's cascode loads, 1:2:2, with a wide-swing reference | `IN OUTP OUTN CASCODE VDD` | `doc/mirrors.rst` |
| `ota` | the folded-cascode OTA: the cells above, its folding cascodes, common-mode control and bias in a column between two channels of met3 trunks | `INP INN OUTP OUTN CMC CMREF VCMI IREF VDD VSS` | `doc/ota.rst` |
| `cmfb` | the OTA's switched-capacitor common-mode feedback: 8 MIM units in a p+ ring over 8 complementary switches | `OUTP OUTN CMC CMREF VCMO SENSE SENSEB REFRESH REFRESHB VDD VSS` | `doc/ota.rst` |

You draw any of them by name, and `--list` names them all:

    build/venv/bin/midac cell cap_array_6_14_centroid_correlated --out build/gds/cap_array_6_14_centroid_correlated.gds
    build/venv/bin/midac cell --list

Each array holds 20 units of cap_mim_m3_1 (W = L = 6.92 um, about 100 fF each) on a 4 by 5 grid inside a ring
of 22 dummy units, with the same wiring over every unit. A p+ tap ring about 1 um outside the dummy ring,
contacted all round, ties the substrate to VSS through a via stack at the top-left dummy unit, so that Magic's
extraction names no untied substrate; VSS keeps its one label on met4. The four matrices are the placer's, for 6 and 14 units,
committed in `cells/cap_array_6_14.placement`. That file is written by `build/venv/bin/midac place 6 14 --rows 4
--cols 5 --out FILE`, the command that its first line names, and `make` writes it again into
`build/placements/`, where signoff's rebuilt check compares the two. `midac cell` draws an array from that file
in the repository, and refuses to draw it where the file is missing. The schematics in `cells/` are written by
hand.

Each datasheet gives the cell's ports, devices and sizes, a picture of its layout, its DRC, LVS, wiring
capacitance and area, and its figures at every corner with the run that made them. The arrays' page also gives
the four arrangements, the capacitance between their nets, and why both top plates must sit at one potential.

## Placer

The placer writes the four arrangements of the study (Accurate On-Chip Capacitance Ratio Measurement Technique
Using a Switched-Capacitor Filter, section Experimental Results) for N_A and N_B units:

    build/venv/bin/midac place 6 14
    build/venv/bin/midac place 6 14 --rows 4 --cols 5 --out build/placements/my_6_14.placement

| Arrangement | Rule |
| --- | --- |
| `plain` | A units fill the first columns, top to bottom |
| `symmetric` | A units in point-mirrored pairs nearest the centre, so A and B share their centroid |
| `correlated` | highest correlation among arrangements whose centroids differ |
| `centroid_correlated` | least centroid distance (zero wherever a common centroid exists), then highest correlation |

For each arrangement it prints the matrix, the correlation coefficient, the distance between the A and B
centroids in unit pitches and the ratio error per gradient. The correlation uses a spatial correlation of 0.9 to
the power of the distance between unit centres in pitches, summed over unit pairs, rho = S_AB / sqrt(S_AA S_BB).
The ratio error per gradient is the first-order relative error of C_A/C_B for a linear gradient of one unit
capacitance per pitch, in the worst direction. To first order it equals the centroid distance. `--json` prints
one object, `{"grid": [rows, cols], "arrangements": {NAME: {"matrix", "correlation", "centroid_distance",
"ratio_error_per_gradient"}}}`, and sends its notes to standard error. `--out` writes a placement file, which
`midac array --placement FILE --arrangement NAME` draws.

The grid is the one given, or else the one with the fewest spare sites among grids no more than twice as wide
as high, and of those the most nearly square (4 by 5 for 20 units, 4 by 6 for 24, 8 by 8 for 64). Spare sites
take the corners and the sites farthest from the centre, in point-mirrored pairs, and are drawn as dummy units
tied to the ring. Where no exact common centroid exists, for example for 7 and 13 units on a 4 by 5 grid, the
centroid arrangements give the least distance found and a note says so. N_A or N_B that is not a whole number
of at least 1, a grid that cannot hold the units, or more than 400 units is refused with a message and exit
code 2.

Up to 24 units the search is exhaustive. Above that a swap search (iterated, with pairs of swaps that keep the
centroid, from the symmetric and from random starts, with a fixed seed) takes its place. On every N_A and N_B
up to 24 units it reaches the exhaustive optimum, which `scripts/placer_optima.py` wrote into
`tests/cases/placer_optima.tsv`. `midac place 16 48` took 1.26 s and `midac place 200 200` took 55 s, each
on one core of the developers' machine. Above 100 units the search makes fewer starts and kicks.

`doc/placement_study.rst` sets the placer's figures for the study's four ratios beside the study's correlation
coefficients and centroid errors. It is written by `scripts/placement_study.py`. The placer's correlated and
centroid-correlated arrangements match or beat the study's correlation in every case, and the study's sixteen
coefficients are reproduced to four decimals from its matrices.

## Datasheets

A datasheet page is written from a hand-written source in `doc/source/`, which holds the prose, and from a
whole signoff run, which gives the figures. The writer fills in each table that the source asks for with a
`.. datasheet::` line:

    build/venv/bin/midac datasheet doc/source/arrays.rst --run build/signoff/primitives --out doc/arrays.rst
    make datasheets

`make datasheets` takes each page's figures from the run of the configuration that its `config` line names
(`build/signoff/primitives` or `build/signoff/sc_filter_6_14`). Run it after `make test`, or after `make` and
`signoff run` on that configuration. Every page names its run, with the configuration, the signoff version and
the verdict, in its first comment and in the sentence of its `source` line.

The writer refuses to write a page, with one line on standard error and exit code 1, when a figure, a log, a
schematic or a picture is missing or cannot be read, when the run is of another configuration, or when a file
that the run's `report.json` holds a hash of differs from the file now in the tree (it names the first one).
Because a built GDS carries the time at which it was drawn, a `make` that draws the layouts again also calls for
a new signoff run. A line that starts with `..` and names a datasheet in any other form than
`.. datasheet:: KIND`, starting in the first column, is refused with its line number.

`make test` ends with `make pages`, which writes every page and every picture again from the runs that
`make test` has just made, into `build/pages/`, and fails where one differs from the committed page or picture
in `doc/`. A landed page therefore holds the landed commit's figures. The pictures are compared byte for byte
as well, because KLayout's pictures of GDS drawn again equalled the committed ones on this machine.

| Line | Table |
| --- | --- |
| `config CONFIG` | none; names the configuration whose rows and corners the page uses, and comes first |
| `source` | the sentence naming the command, the netlists and the corners of the figures |
| `ports CELL...` | the schematics' ports in order, which must agree, each with the function that the indented lines give |
| `devices` | like transistors or capacitors of each indented `CELL ROLE` line, from the schematic; shorted ones, and transistors with the gate on the bulk, are dummies |
| `blocks CELL...` | each instance of another cell, with the net on each of its ports |
| `resistors CELL...` | like resistors of the cells, with the nets between which each sits; W is the model's |
| `cells CELL...` | DRC, LVS, wiring capacitance and area from the run's `report.json` |
| `rows ROW...` | each row's figure and limit |
| `verdict ROW...` | one sentence, the corners where each row is missed |
| `corners BENCH` | a line a corner; each indented `HEADING = SOURCE` is a column |
| `arrangements FILE` | the four arrangements of a placement file with their figures |
| `coupling CELL...` | capacitance of each indented `HEADING = NET NET` pair, from the run's extracted netlists; the devices' own capacitance is the models' and is left out |
| `samples ROW...` | each value of a row over mismatch seeds, with where and how it was taken, its limit and margin |
| `results FILE` | a csv file of `doc/results/` as written, after a sentence naming it and the command that wrote it |

A column's source is a row (its one value at the corner in `spec/values.csv`, checked against the bench's
logs), a figure that the bench's deck or post script printed, `NAME of ROW` (a printed figure that must be one
of the row's values), or `margin` before either of the last two kinds or a row. A margin is the distance to
the nearer limit, negative when the row is missed.

Figures of runs made by hand outside CI, such as the corner crossings, are committed as small csv files in
`doc/results/` and shown by a `results` line, so that none is typed into a source. The first line of such a
file must be `# written by: COMMAND`, naming the command that wrote it. The second line is the header, and
every further line is a row with as many cells as the header, none of them empty. Cells are shown as written,
and numbers are not formatted again. These figures are not the run's, so they take no part in the `source`
sentence's netlists.

### Result tables

Some runs are made by hand, outside CI: the crossings of `signoff/crossings/`, the mismatch of the mirrors and
the OTA over 30 seeds, and the schematics' figures beside the extracted ones. Each is a table of
`doc/results/tables.toml`, and `build/venv/bin/python scripts/results_table.py NAME` runs its bench with
`signoff sim` into `build/results/NAME`, each run on one core and as many side by side as the table's `jobs`
(one by default), and writes `doc/results/NAME.csv`. The file's first line
names that command. A page shows the file with a `results` line, so no figure of such a run is typed into a
page, and `make pages` holds the page to the committed file. CI does not run these benches again; after a change
to a bench or a cell, run the tables again and commit them with the pages. With `--run FOLDER` the script reads a
finished `signoff sim` folder instead, and its first line says so. A corners table has a line a corner of its
configuration, and a samples table a line a figure, with the least, greatest and sigma (n - 1) over the seeds
and, where the bench has a run without mismatch, its nominal value.

The pictures in `doc/pictures/` are drawn by `make pictures` (`scripts/cell_pictures.py`) from the built GDS,
with KLayout's Python module under `$PYTHON_EXE`.

## Transistors, guard rings and switches

`midac/mos.py` draws a row of fingers on one diffusion strip: a net for each diffusion region and a net for each
gate between them. Every region is contacted along its whole width, and every region on a routed net gets a met1
strap. The gates of one net are joined by a poly bar above the diffusion, those of the other (a row takes two)
by a bar below, each ending in a poly contact beyond the row's end. A gate of a net that you list in `tied`,
such as an end dummy's, gets a poly contact of its own on a side where no bar passes it; it needs L of 0.27 um
or more. `mos.transistor` gives the usual device,
sources at both ends for an even finger count, with dummy fingers on the bulk net. The kit's models are read from
`$PDK_ROOT`, and a finger whose W and L fall in none of the model's bins is refused with a message (the least
length of pfet_01v8_lvt is 0.35 um, and the least width of nfet_01v8_lvt is 0.42 um).

`midac/guard_ring.py` draws a p+ tap ring in the substrate or an n+ tap ring in an n-well around any box,
contacted on every side and labelled on a met1 rail along its left side. With one side only it is a bulk tie.
`midac/rows.py` puts each row in its ring (nfets in p+, pfets in n+) and joins the rows over a channel between
the two rings. A block may hold several rows of one polarity side by side in one ring. Each net that reaches the
channel gets a met2 bus in its row's half, and a net of both rows gets a met1 jumper past the right end. Straps
of the bulk net land on the ring instead, and reach the channel as well where the block is made with
`bulk_to_channel=True`. You can give each half its own bus order (`upper_order`) and jump some nets past the
left end instead (`left`). A row may run its poly bars the whole length (`full_bars`), stand at the
finger pitch of a longer gate (`drawn_length`), and keep its gate pads further out (`pad_offset`). Two rings on one net have their rails joined on
met1, and two n-wells keep 1.27 um between them. A cell drawn with `guard_ring=False` keeps only the tie on the
far side of each row.

`midac/switch.py` and `midac/logic.py` draw the switches, the inverter, the NAND2 and the phase driver, and
`midac/library.py` lists them by name:

    build/venv/bin/midac cell switch_complementary --out build/gds/switch_complementary.gds

A complementary switch with less than 3 um of main width is refused (finding L1 of the design review). The two
halves of each switch are drawn as each other's image with CLK and CLKB exchanged, so that A and B each couple
to CLK and CLKB alike, whichever side the filter holds (later review R2). The nfet rows of the complementary
switch stand at the finger pitch of its pfet rows, and the nfet switch is two rows of half the finger width,
the upper one with its dummies' bar towards the channel. The signal buses lie next to the rows and the clock
jumpers pass the left end. Each fF of difference moves a held node by about 18 mV, and
`tests/test_switch_coupling.py` holds the difference under 0.03 fF on Magic's extraction:

| Cell | A to CLK | A to CLKB | B to CLK | B to CLKB |
| --- | --- | --- | --- | --- |
| `switch_complementary` | 0.5555 fF | 0.5567 fF | 0.3899 fF | 0.3924 fF |
| `switch_nfet` | 0.4164 fF | 0.4168 fF | 0.2878 fF | 0.2874 fF |

The phase driver (`phase_driver`) makes CLK and CLKB from one logic input A, with CLK the complement of A, so
that a NAND2 decoder drives it directly. A passes two small inverters and an input inverter to X. The CLK path
inverts X twice more; the CLKB path passes X through a pass gate that is always on and inverts it once. Only the
opening edge moves charge onto a held node, so the output stages are sized for it: CLK falls through 8 um of
nfet and CLKB rises through 8 um of pfet. The pass gate's width sets the skew. Its finger width was chosen from runs of the switch bench's deck on the
extracted cells at the five corners, outside CI; in those runs a finger 0.05 um narrower (0.7 um against 0.75 um)
moved the skew at tt from 23.5 to 26.5 ps.

`doc/switch.rst` and `doc/logic.rst` give their DRC, LVS, wiring capacitance and area.

### Drawing a row in a guard ring

You can draw a row of your own and put it in a ring from Python. This example, which `tests/test_guide.py`
runs, draws an LVT nfet of two 1 um by 0.5 um fingers with a dummy at each end, puts it in a p+ guard ring with
its nets brought out on met2, and writes it to GDS:

```python
import gdstk
from midac import mos, rows

# Two fingers of 1 um by 0.5 um, a dummy at each end on the bulk net
row = mos.transistor("nfet_01v8_lvt", 1.0, 0.5, fingers=2, dummies=1, bulk="VSS")

# Put the row in a p+ ring and bring its nets out on met2
cell = rows.assemble("nfet_example", rows.Block(row, "VSS"), ports=("D", "G", "S", "VSS"))

# Write the cell
library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(cell, *cell.dependencies(True))
library.write_gds("nfet_example.gds")
```

A pfet row (`pfet_01v8` or `pfet_01v8_lvt`) goes in an n+ ring with its n-well in the same way. `rows.assemble`
takes a second block, which it mirrors above the first with the channel between them, as the switches and the
logic cells are drawn. The example is not a signed-off cell. Before you use a cell of your own, give it a
schematic in `cells/` and add it to a configuration, so that signoff checks its DRC and LVS.

## Switch bench

The bench `switch` (`benches/switch.sp`) runs the complementary switch at eleven input levels, nine evenly from
0.3 V to VDD - 0.3 V and VCMO -+ 0.15 V. The on-resistance is the voltage across the closed switch for 1 uA.
The hold step is the change of the voltage on 100 fF from 0.1 ns before the switch opens to 4 ns after. Every
switch of the bench is driven as in the filter, from its own NAND2 through its own phase driver, with the
NAND2's own edges, and each is run twice, once with B held and A driven and once with A held and B driven. The
nfet switch runs the same way at 0.45 V. The bench prints the skew of each drive, CLKB's rising edge less CLK's
falling edge at VDD/2, and, as a reference that no row judges, the step of the complementary switch driven by
two of the library's inverters from complementary 50 ps edges, the drive of the earlier bench. The post script
`benches/switch_levels.py` checks that every level was printed and prints the worst of each figure: `ron_kohm`
(the greatest), `pedestal_mv` (the greatest magnitude over both held sides and every level, with its sign),
`nfet_pedestal_mv` (the same for the nfet switch), `skew_ps` and the reference step. It fails on a missing,
garbled or incomplete log.

| Row | Limit | Worst of the five corners |
| --- | --- | --- |
| `switch_on_resistance` | at most 10 kohm | 6.7417 kohm at ss_1v62_m40c, 0.9375 V |
| `switch_pedestal` | -2 mV to 2 mV | +1.449 mV at ss_1v62_125c, -1.385 mV at ff_1v98_125c |
| `nfet_pedestal` (the project's own) | -2 mV to 2 mV | -0.5492 mV at ss_1v62_m40c |

These are the figures of `signoff run signoff/primitives.toml` on the extracted layout, which meets every row at
every corner. CLKB rises 16.3 ps (ff_1v98_125c) to 40.4 ps (ss_1v62_125c) after CLK falls, and the reference
drive steps -1.202 to +1.341 mV. Without dummies the step reaches +44.2 mV (ff_1v98_125c, 1.68 V).

The crossings are run by hand, outside CI, from `signoff/crossings/switch_crossings.toml` (which `make test`
does not read), on the extracted layout and with the same drive. The command
`build/venv/bin/python scripts/results_table.py switch_crossings` runs them and writes
`doc/results/switch_crossings.csv`, which the Crossings section of `doc/switch.rst` shows. At fs_1v8_27c the
step misses the 2 mV limit, and the case stays listed in `signoff/pending` as `miss:switch_pedestal_fs_1v8_27c`
(that page gives the reason). `doc/switch.rst`, written by the datasheet writer from the run's figures, gives
every corner and the margins. `tests/test_switch_bench.py` compares the on-resistance at tt with a hand
calculation from the operating point (each finger's gds with the kit's diffusion resistance in series), and
the bare switch's step at 0.3 V with the channel charge of the nfet.

## Pair and mirrors

`midac/diff_pair.py` draws the OTA's common-centroid input pair, and `midac/mirror.py` draws simple, cascode and
replica-biased mirrors of equal two-finger units in a common-centroid order, with a ratio given as the number
of units of each output:

    build/venv/bin/midac cell diff_pair --out build/gds/diff_pair.gds
    build/venv/bin/midac cell mirror_tail --out build/gds/mirror_tail.gds

In Python, `mirror.mirror(name, kind, width, length, {"OUT": 4})` gives a simple 1:4 mirror, and
`style="cascode"` with `cascode=(kind, width, length)` or `style="replica"` with `replica=(kind, width,
length, fingers)` the other two. An order that has no common centroid, such as 1:1, is refused; give the
reference two units instead.

The bench `pair` (`benches/pair.sp`) sweeps the differential input of the drawn pair with its drains at 0.3 V
and prints `offset_mv`, the input at which both drain currents are equal; the row `pair_offset_sigma` takes its
sigma over 30 seeds at tt. The bench `mirror` (`benches/mirror.sp`) runs every mirror at its operating point in
the OTA and prints each output's `error_pct`, which the row `mirror_ratio_error` judges at every corner, and
the same figure under the mirror's own name. `doc/pair.rst` and `doc/mirrors.rst` give the designs and the
figures. `tests/test_pair_bench.py` holds the sigma to a Pelgrom estimate from the kit's matching constant, and
`tests/test_mirror_bench.py` holds the simple mirror's error to its output conductance.

## OTA

`cells/ota.spice` is the filter's folded-cascode OTA. It instantiates `diff_pair`, `mirror_tail`,
`mirror_sinks` and `mirror_loads`, whose schematics it includes, and adds the folding cascodes, the
common-mode control fingers and the bias branches fed from IREF. `cells/cmfb.spice` is its switched-capacitor
common-mode feedback. `midac/blocks/ota.py` and `midac/blocks/cmfb.py` draw them from the library's cells, and
`signoff/sc_filter_6_14.toml` signs both off on their layouts: DRC, LVS, extraction, and every row on the
extracted netlists. The bias splitter has no layout yet, so its row is held on its schematic.

| Cell | Contents | Ports |
| --- | --- | --- |
| `ota` | LVT pair, replica-biased tail, folding sinks and cascodes, cascode loads, common-mode control fingers and bias | `INP INN OUTP OUTN CMC CMREF VCMI IREF VDD VSS` |
| `cmfb` | two sense and two switched MIM units a side, eight complementary switches | `OUTP OUTN CMC CMREF VCMO SENSE SENSEB REFRESH REFRESHB VDD VSS` |

The bench `ota` (`benches/ota.sp`) closes the common-mode loop with an ideal amplifier and prints `gain_db` at
VCMO, `swing_gain_db` (the slope) and `swing_secant_db` (the secant from VCMO) with each output 0.32 V from
VCMO, the unity-gain frequency, phase margin, the pair's input capacitance and P3's feedback factor `beta`, the
settling time and gain error at that factor, supply current, tail voltage, output common mode and the sinks'
replica against the folding node. The bench `cmfb` (`benches/cmfb.sp`) runs the OTA with
its CMFB for 20 periods at 100 kHz with a 0.64 V differential output swing and prints `cm_error_mv`. The
project's own budgets (supply current, settling, tail headroom, CMFB common mode) are stretch rows, each held by
a `[[goal]]` on its figure, because the locked pending list takes no new row. Run one bench while
working:

    signoff sim signoff/sc_filter_6_14.toml ota --corner tt --schematic
    signoff sim signoff/crossings/ota_crossings.toml ota --corner ff_1v62_125c --schematic   # outside CI

`tests/test_ota_bench.py` holds the gain to a hand calculation from the operating point, the unity-gain
frequency to gm over the load, the slope at the swing to the DC transfer's slope, the secant to an open-loop DC
sweep, the feedback factor to one from the pair's gate capacitance, the settling figure to a closed-loop step,
and the CMFB's common mode to its refresh level. The OTA's crossings and its mismatch over 30 seeds are run
outside CI by `scripts/results_table.py` into `doc/results/` (Result tables, below). `doc/ota.rst` gives the design and the
figures.

## Array bench

The bench `array` (`benches/array.sp`) measures the charge ratio C_A/C_B of each drawn array with its wiring.
Both top plates are held at 0 V by sources that serve as ammeters, and VSS is at 0 V. BOTTOM_A steps by VDD/4
from VDD/2 while BOTTOM_B is held, and then BOTTOM_B steps alone. The charge of each top plate is its current
integrated over its own step, and the bench prints `ratio_error_pct`, 100 ((Q_A/Q_B)/(6/14) - 1), once for each
array, and the same figure under the array's own name (such as `plain_ratio_error_pct`). To add an array, copy
its block of instance, sources and measures with the new name.

On the schematic, whose units are identical, the bench gives 2e-10 % at tt. `midac.analysis.capacitance` finds
the same figure from the extracted netlist alone (`signoff extract signoff/primitives.toml CELL` writes it to
`build/extracted/CELL.spice`). It sums the capacitance between each pair of nets, the MIM units by the kit's
formula and the plain capacitors as written, and it refuses a netlist that it cannot read in full, or a pair of
nets with no capacitance. For the centroid-correlated array it gives C_A = 627.42 fF and C_B = 1463.74 fF at
tt, and +0.0164169 %, which is the bench's figure to the six digits that ngspice prints.
`tests/test_array_bench.py` holds the two methods to 0.01 % of each other.

## Layout checks

The project's own common-centroid and guard-ring checks read the GDS of each cell that
`midac/checks/obligations.toml` lists. That list is written by hand, and no generator writes it:

    build/venv/bin/midac check-layout
    build/venv/bin/midac check-layout --obligations midac/checks/obligations.toml --layout 'build/gds/{cell}.gds'

An `[[array]]` table names a cell and the nets `a` and `b` of its two top plates. A `[[ring]]` table names a
cell, its `devices` (`nfet`, `pfet` or `mim`) and the `ring` that they need (`p+` or `n+`), and `rings`, the number of
separate rings that the group sits in, where that is more than one. `gates`, a list of net names, narrows the
group to the devices whose gates are on those nets; the check follows each gate's poly through the cuts and the
metals to a label of one of the names, on li1 or a metal, and fails when a name has no label or no gate is on
them. Either table may give its own `layout`. A list with unknown keys, a value of the wrong type, an unknown device or ring type, or no table at all
is refused. The paths are taken from the folder where you start the command, so start it in the repository's
root. A list that does not exist is a usage error, not a failed check: the command names the path where it
looked and exits with 2.

The centroid check takes every capm shape as a unit, traces each unit's top plate through via3, met4, via4 and
met5 to a port label, and compares the centroid of the units on the array's net `a` with that of the units on net
`b`. A via3 that lies wholly on a plate joins the plate to met4, and one that reaches past the plate's edge joins
the bottom plate's met3 as well. An array passes when the two centroids are less than 0.005 um apart.

The guard-ring check finds the MOSFETs in the flattened GDS, each gate being poly over diff. A gate inside nwell
is a pfet, and any other gate is an nfet. Ring material is drawn from these layers:

| Ring | Material |
| --- | --- |
| p+ | tap and psdm, outside nwell |
| n+ | tap, nsdm and nwell |

A group passes when every gate of the listed kind lies in one hole of the listed ring material, and the hole does
not reach the free space outside the cell. Material of the other type does not count, but the message notes it
when it closes around the group. A cell without a gate of the listed kind fails, and so do gates that sit in two
separate rings, because a listed group is matched and must share one ring, unless the table lists `rings`; then
the gates must sit in exactly that many rings, and each is measured. For `mim` the group is every capm shape
(GDS 89/44) of the cell, judged on the same terms as a group of gates. The ring must also be contacted all
round: every point of the hole's edge, sampled every 0.25 um, must lie within 1 um of a licon cut that is on the
ring and covered by li1. A row of cuts at a 0.5 um pitch keeps that distance near 0.2 um, and a stretch of about
2 um without cuts fails.

The command prints a line for each array and each ring, such as
`midac: guard ring switch_nfet nfet in p+ FAIL: ...`, and one summary that names the worst of each. It exits
with 0 when every obligation passes, 1 when one fails, and 2 when the list or a GDS cannot be read. The list
names the symmetric and the centroid-correlated 6/14 arrays, the p+ rings of all four arrays (`mim`), and the
rings of the complementary switch and its bare twin, the nfet switch (two rings), the inverter, the NAND2, the
phase driver, the pair and the four mirrors; the OTA's input pair (`gates = ["INP", "INN"]`) in one n+ ring, its
pfet groups in six n+ rings and its nfet groups in five p+ rings; and the CMFB's units in one p+ ring and its
eight switches' nfets and pfets, each in a ring of their own. `make test` runs the check, and the fault
`guard_ring_removed` of `signoff/sc_filter_6_14.toml` draws the OTA with the pair's ring switched off
(`tests/faults/ota_guard_ring_removed.patch`) and must see the line `midac: guard ring ota pfet on INP INN in n+
FAIL`. The GDS cases of
`tests/test_guard_ring_check.py` are drawn by `build/venv/bin/python scripts/guard_ring_cases.py --out FOLDER` into a folder
of the test run; the project commits no GDS.

The fault `array_off_centroid` (`tests/faults/array_off_centroid.patch`) swaps one A unit of the
centroid-correlated placement with the B unit beside it. signoff applies it to a copy, runs `make` and then the
check, which must fail on that array. The fault `guard_ring_removed` (`tests/faults/guard_ring_removed.patch`)
draws the complementary switch with `guard_ring=False` in `midac/library.py`, and the check must fail on its
nfet ring.

## Filter proof

The filter's phase table is proved with ideal switches, capacitors and OTAs in `benches/filter_ideal.sp`, a
bench that never enters a signed-off cell. Its step record gives the null, the recovered ratio and the depth
through the null post script, which a bench of the transistor-level filter, or a record from the test chip,
will use the same way:

    make proof
    build/venv/bin/python -m midac.analysis.null build/filter_ideal/run.log

`make proof` runs the deck in `build/filter_ideal/` and prints the three figures. Where ngspice fails, it prints
the log's path and the log's first error line.

The deck waits before the step for the least number of periods that brings sqrt(a) to that power under 2e-4
(21 for 6/14, 77 for 8/10), and the post script refuses a record only where its length alone would move the
ratio by more than the bench budget of 0.01 %. The ideal 6/14 filter gives 36.613988 kHz and a = 0.4285712
(36.614 kHz and 0.428571 by hand) and the 8/10 filter a = 0.7999997 in `tests/test_filter_ideal.py`, which also
runs the impulse, the open C_A unit, the top-plate coupling, two sine inputs and a longer wait before the step. `doc/filter.rst`, written from `doc/source/filter.rst`, describes the filter, its phase table and the
record, and gives every figure of the proof with the test that prints it.

## Filter at transistor level

`cells/sc_filter_6_14.spice` is the 6/14 filter of the phase table built from the library's cells: three `ota`
instances with a `cmfb` each, two `cap_array_6_14_centroid_correlated` arrays, hold, storage and adder
capacitors of ten MIM units each, 109 switches, and one NAND2 decoder and phase driver for each of its 26
control lines, shared by the two halves. A bias splitter gives each OTA its own 10 uA from the block's IREF pin.
The netlist is written by its generator, whose arrangement is an option:

    build/venv/bin/python -m midac filter --arrangement centroid_correlated --out cells/sc_filter_6_14.spice

`benches/null.sp` is the null bench. It holds RST for two periods, settles 21 more, records the last two as
baselines, applies a 0.5 V differential step and records 24 periods, and `midac.analysis.null` turns the record
into `null_khz`, `ratio` and `depth_db`. One run takes about half an hour on one core, so the bench is not in the
configuration that CI runs. It is listed in `signoff/by_hand/sc_filter_6_14_null.toml`, and you run it by hand
on one corner with

    signoff sim signoff/by_hand/sc_filter_6_14_null.toml null --corner tt --schematic --samples 0 -j 1

The run folder is `build/signoff/sc_filter_6_14_null/spec/null/tt/`, and its `run.log` holds the record. The
bench variant with the top plates of C_A and C_B held instead of floating is written by `make variants` and run
with `-D cells=build/variants/held_top_plates` added. `doc/filter.rst` gives the figures of the runs made so
far: the five corners, fourteen of the thirty Monte Carlo seeds, and the checks below.
`scripts/null_comparisons.py` holds a null run's ratio against the behavioural deck at the OTA bench's gain and
input capacitance, its supply current against three OTAs and the splitter, and, given a sine run, its
rejection at the sine's frequency against the step record's. `scripts/response_plot.py` draws |H(f)| of one or
more records beside the ideal one.

## Arrays of your own

You can draw an array of your own from a matrix of A, B and spare (.) labels, top row first:

    build/venv/bin/midac array --matrix BBABB,ABBAB,BABBA,BBABB --name my_array --out build/gds/my_array.gds

`--side` sets the capm side of the units (6.92 um by default, 5 um at least for the array's wiring). With
`--schematic`, the unit counts of the matrix must match the schematic's, spare sites counting as dummies. A
matrix that is empty, ragged, holds another label, has a spare site with no path to the ring through other
spares, or differs from the schematic is refused with a message and exit code 2, and no GDS is written. Sizes
off the 5 nm grid or outside the kit's range are refused the same way, and so is a cell name that SPICE and LVS
cannot carry (a name starts with a letter and holds only letters, digits and _). A spare site is named by its
row and column in the matrix, counted from 1 at the top left. `--placement` needs `--arrangement`, and
`--study` needs `--pick`. A placement file whose matrices hold other counts of A and B than its first line's
`place NA NB` is refused with the arrangement's line and exit code 2, and so is a side that is not finite.

Every command that writes a file refuses a folder as `--out`, or a file that it cannot write, with a message
and exit code 2.

## Sign-off

The project's sign-off is the `signoff` command of this machine (see Set-up). `make test` runs `signoff run` on
each configuration in `signoff/` (`signoff/primitives.toml` and `signoff/sc_filter_6_14.toml`). Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`,
which CI prints. The configurations include the locked limits in `signoff/*.limits.toml`, which are copies of the
specification and are never edited here.

## Layout of the repository

| Folder | Holds |
| --- | --- |
| `midac/` | the library and its command line; `midac/analysis/` reads extracted netlists and step records |
| `cells/` | hand-written schematics, one subcircuit a cell |
| `benches/` | ngspice decks that signoff runs on the cells, and the behavioural filter deck that the tests run |
| `signoff/` | configurations, locked limits and the list of open items |
| `tests/` | pytest; `tests/cases/` inputs written here, `tests/fixtures/` files copied from elsewhere, `tests/faults/` planted-bug patches |
| `build/` | the environment, GDS, placements, reports, sign-off runs and the filter proof's run, never committed |
| `scripts/` | the study's copier, the placer's optima, the placement report, the layout pictures, the result tables, the guard-ring cases and review cases |
| `doc/` | the datasheets (written from `doc/source/`) with their pictures in `doc/pictures/`, the result tables of runs outside CI in `doc/results/`, the filter page with its response plot in `doc/figures/`, the placement report, the design review table and the CI ledger |
