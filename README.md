# midac

midac is a Python library, built on gdstk, that draws matched layout primitives for SKY130 at 1.8 V and signs
them off with the kit's DRC, LVS and parasitic extraction. Its first customer is a capacitor-ratio monitor: a
switched-capacitor elliptic filter whose transmission null measures the ratio C_A/C_B of one unit-capacitor
array.

## Cells

| Cell | Contents | Ports |
| --- | --- | --- |
| `cap_array_6_14_centroid_correlated` | 6 C_A and 14 C_B units of cap_mim_m3_1 (W = L = 6.92 um, about 100 fF each) in the study's common-centroid, correlation-optimised arrangement, inside a ring of 22 dummy units | `TOP_A BOTTOM_A TOP_B BOTTOM_B VSS` |

Bottom plates are met3, and top plates reach met4 through via3. Every unit is drawn alike, on an 8.75 um pitch.
Each active unit feeds its top plate through one via4 to a met5 row line and its bottom plate through one via2 to
a met2 row line. Both lines of both nets pass over or under every active unit, and only the position of the two
vias tells an A unit from a B unit. A lines join a trunk over the left dummy column and B lines a trunk over the
right one. Dummy units have both plates tied to VSS, and the ring is joined on met4.

The matrix is taken from the study (Accurate On-Chip Capacitance Ratio Measurement Technique Using a
Switched-Capacitor Filter, section Experimental Results, arrangement (d) for C_A/C_B = 3/7). It is copied by
`scripts/copy_study.py` into `tests/fixtures/study_matrices.txt`, with the study's table beside it.

## Results

| Cell | DRC | LVS | Extraction | Area | Run |
| --- | --- | --- | --- | --- | --- |
| `cap_array_6_14_centroid_correlated` | clean (KLayout and Magic) | 42 devices, 5 ports match | 311.5 fF of wiring capacitance | 3057 um2 | `signoff run signoff/primitives.toml` |

The unit capacitance is 99.97 fF by the kit's model formula, 2 fF/um2 times (W + 0.15 um)(L + 0.15 um).
Magic also extracts wiring capacitance between the two plates of each active unit: 27.6 fF on the 6 C_A units
and 64.2 fF on the 14 C_B units, 4.60 and 4.58 fF a unit. Between the nets of different capacitors it extracts
0.45 fF from TOP_A to BOTTOM_B and 0.34 fF from TOP_B to BOTTOM_A. The met5 lines couple TOP_A to TOP_B by
59 fF, so both top plates must sit at the same potential whenever charge is counted, as they do at a virtual
ground.

## Array bench

The bench `array` (`benches/array.sp`) measures the charge ratio C_A/C_B of each drawn array with its wiring.
Both top plates are held at 0 V by sources that serve as ammeters, and VSS is at 0 V. BOTTOM_A steps by VDD/4
from VDD/2 while BOTTOM_B is held, and then BOTTOM_B steps alone. The charge of each top plate is its current
integrated over its own step, and the bench prints `ratio_error_pct`, 100 ((Q_A/Q_B)/(6/14) - 1), once for each
array, and the same figure under the array's own name (`centroid_correlated_ratio_error_pct`). To add an array,
copy its block of instance, sources and measures with the new name.

| Cell | Ratio error at tt | Least and greatest over the five corners | Limit | Run |
| --- | --- | --- | --- | --- |
| `cap_array_6_14_centroid_correlated` | +0.0164 % | +0.0144 % (ss, high capacitance) to +0.0188 % (ff, low capacitance) | +-0.2 % | `signoff run signoff/primitives.toml` |

On the schematic, whose units are identical, the bench gives 2e-10 % at tt. The wiring capacitance does not
follow the corner while the units do, so the error is smallest where the units are largest.

`midac.analysis.capacitance` finds the same figure from the extracted netlist alone
(`signoff extract signoff/primitives.toml CELL` writes it to `build/extracted/CELL.spice`). It sums the
capacitance between each pair of nets, the MIM units by the kit's formula and the plain capacitors as written,
and it refuses a netlist that it cannot read in full, or a pair of nets with no capacitance. For the
centroid-correlated array it gives C_A = 627.42 fF and C_B = 1463.74 fF at tt, and +0.0164169 %, which is the
bench's figure to the six digits that ngspice prints. `tests/test_array_bench.py` holds the two methods to
0.01 % of each other.

## Use

Two commands do all the set-up on a fresh machine, from the repository's root:

    make          # install midac and draw every layout into build/
    make test     # the same, then pytest and signoff run on every configuration in signoff/

You can draw an array of your own from a matrix of A and B labels, top row first:

    python3 -m midac array --matrix BBABB,ABBAB,BABBA,BBABB --name my_array --out build/gds/my_array.gds

`--side` sets the capm side of the units (6.92 um by default, 5 um at least for the array's wiring). With
`--schematic`, the unit counts of the matrix must match the schematic's. A matrix that is empty, ragged,
holds a label other than A and B, or differs from the schematic is refused with a message and exit code 2, and
no GDS is written. Sizes off the 5 nm grid or outside the kit's range are refused the same way.

The project's own common-centroid check reads the GDS of each array that `midac/checks/obligations.toml` lists.
That list is written by hand, and no generator writes it:

    python3 -m midac check-layout [--obligations midac/checks/obligations.toml] [--layout 'build/gds/{cell}.gds']

The check takes every capm shape as a unit, traces each unit's top plate through via3, met4, via4 and met5 to a
port label, and compares the centroid of the units on the array's net `a` with that of the units on net `b`. An
array passes when the two are less than 0.005 um apart. The command prints a line for each array and a summary.
It exits with 0 when every array passes, 1 when one fails, and 2 when an input cannot be read. `make` does not
draw `cap_array_6_14_symmetric` yet, so that array fails with a missing GDS and the command exits with 2.

## Sign-off

The project needs the `signoff` command of this machine, and the sky130A kit under `$PDK_ROOT`. `make test`
runs `signoff run` on each configuration in `signoff/` (for now `signoff/primitives.toml`). Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which
CI prints. The configurations include the locked limits in `signoff/*.limits.toml`, which are copies of the
specification and are never edited here.

## Layout of the repository

| Folder | Holds |
| --- | --- |
| `midac/` | the library and its command line; `midac/analysis/` reads extracted netlists |
| `cells/` | hand-written schematics, one subcircuit a cell |
| `benches/` | ngspice decks that signoff runs on the cells |
| `signoff/` | configurations, locked limits and the list of open items |
| `tests/` | pytest; `tests/cases/` inputs written here, `tests/fixtures/` files copied from elsewhere |
| `scripts/` | the study's copier and review cases |
| `doc/` | the design review table and the CI ledger |
