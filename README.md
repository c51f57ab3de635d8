# rajcellsizer

rajcellsizer sizes gain-cell eDRAM on the SKY130 1.8 V devices. It is proved on one block, gc3t_array: an 8x8 array of three-transistor NMOS gain cells with separate write and read ports, a reference column and clocked sense amplifiers, for microcontrollers that need dense scratch memory without foundry bit cells. Cells are drawn from xschem schematics and Magic Tcl, and every layout and netlist is built from source.

The first cell, gc3t_cell, is drawn and clean in DRC, LVS and extraction. Everything not yet built or not yet met is listed, with its reason, in `signoff/pending`.

## Set-up

On a fresh machine two commands do all the set-up, from the repository root:

| command | does |
|---|---|
| `make signoff` | builds every layout and netlist from source and runs `signoff run signoff/gc3t_array.toml` |
| `make test` | installs the package with its test extras into `build/venv` and runs the tests |

Both need `PDK_ROOT` to name the folder that holds sky130A, and these tools on the PATH: Magic, Netgen, KLayout, xschem, ngspice and `signoff`. `make` stops with a plain message when the kit is not where `PDK_ROOT` says. CI runs `.ci/run`, which installs what it uses, builds from a clean tree, runs `make test` and then `signoff run` whole, and prints the pending list.

## Sign-off

The project needs the machine's `signoff` command, which runs the kit's DRC decks in Magic and KLayout, netgen LVS, extraction and the specification benches on the extracted netlists, and plants the faults listed in `signoff/gc3t_array.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which is where the project stands now. The limits are the locked specification, copied unchanged to `signoff/gc3t_array.limits.toml` by `make lock` and compared on every run.

## Cells

| cell | contents | pitch (um) | signoff area figure |
|---|---|---|---|
| gc3t_cell | MW, MS and MR, a contacted p-tap, WWL and RWL on metal 1, WBL, RBL and two VSS shields on metal 2 | 2.200 x 1.480 (3.256 um2) | 4.048 um2 |
| gc3t_tile | nine gc3t_cell mirrored about both axes as in the array, so that every edge and corner meets its mirror image | 6.600 x 4.440 | 31.611 um2 |

| device | role | W / L (um) |
|---|---|---|
| MW | write, gate WWL, WBL to SN | 0.42 / 0.18 |
| MS | storage and gain, gate SN, source VSS | 0.42 / 0.5 |
| MR | read, gate RWL, drain RBL | 0.42 / 0.15 |

The signoff area figure is the bounding box of the GDS, which includes the implants that Magic grows 0.125 um past the diffusion shared at the cell edges. In the array those implants overlap their mirror images, so the cell occupies its pitch. Both figures come from `signoff run signoff/gc3t_array.toml` in the CI run of commit ad75e4e that the CI budget document describes.

The cell is mirrored about both axes in the array. Shapes of a net that the mirrored neighbour shares (VSS, the word lines along a row, the bitlines along a column) are drawn up to the cell edge, and every other shape keeps half a spacing rule from it. The VSS line on metal 2 between WBL and RBL shields the read bitline from write data, and the second VSS line on the right edge separates the read bitlines of two mirrored columns. Signoff's extraction in the same run gives a coupling per cell of 0.027 fF from WBL to RBL, against 0.107 fF in a drawing without the middle shield, and 0.015 fF between facing read bitlines of a row, against 0.070 fF in a drawing without the edge shield.

`layout/gc3t_cell.tcl` takes its sizes from its own table, or from a file of names and values given in `GC3T_SIZES`, and grows the cell height to fit longer devices. It refuses a length under 0.15 um, a width under 0.42 um, a size off the 5 nm grid, an unknown or missing size, and MS and MR of unequal width, because the two share one diffusion strip.

## Faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy of the project before it rebuilds the layout with `make layout`. Each must turn a passing check into a failing one.

| fault | patch changes | must fail |
|---|---|---|
| sn_rbl_short | a local interconnect strap joins SN to RBL in gc3t_cell, so every cell of the array carries it | lvs |
| spacing_cut | the WWL strap on metal 1 is drawn 0.10 um from the bitline pads | drc |

## Commands

| command | does |
|---|---|
| `rajcellsizer kit [--kit sky130A]` | checks and prints the kit the tool uses |

The sizing commands (`tables`, `size`, `pss`, `offset`) are not built yet and stand in `signoff/pending`.

## Repository

| folder | holds |
|---|---|
| `rajcellsizer/` | the Python package |
| `xschem/` | cell schematics and symbols, the script that types out the tile's schematic, and the xschem rc file |
| `layout/` | Magic Tcl generators and their rules |
| `benches/probes/` | short ngspice probes of the cell for the design review, run outside CI by `benches/probes/run` |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
| `doc/` | design review table, probe report and CI budget |
| `tests/` | pytest tests, cases written here (`tests/cases/`), fixtures from elsewhere (`tests/fixtures/`) and fault patches (`tests/faults/`) |

Built files go to `build/` and are never committed.
