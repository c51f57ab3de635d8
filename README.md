# rajcellsizer

rajcellsizer sizes gain-cell eDRAM on the SKY130 1.8 V devices. It is proved on one block, gc3t_array: an 8x8 array of three-transistor NMOS gain cells with separate write and read ports, a reference column and clocked sense amplifiers, for microcontrollers that need dense scratch memory without foundry bit cells. Cells are drawn from xschem schematics and Magic Tcl, and every layout and netlist is built from source.

`rajcellsizer size` chooses the sizes of the cell, the counts of reference and timing unit cells a row, the capacitors of the reference line and the sizes of the sense amplifier from device tables that `rajcellsizer tables` sweeps from the kit's models, and writes them to `specs/gc3t_sizes.yaml`. The bit cell gc3t_cell, the sense amplifier gc3t_sa, the reference row gc3t_ref, the row, write and reference drivers and the timing detector gc3t_timing are drawn from that file and are clean in DRC, LVS and extraction, and the project's own check confirms the guard ring and common-centroid order of the amplifier's input pair. The retention bench holds a block's worth of extracted cells with the reference and timing unit cells of every row, and signoff runs it for every retention row of the specification and, read to 12 us, over the 30 mismatch samples at ss_cold. The offset bench finds the trip point of the extracted gc3t_sa among the block's lines, over 30 mismatch samples for the offset rows. `rajcellsizer offset` fits the offset and noise sigma of gc3t_sa as a clocked comparator over 40 mismatch samples, holds the fit to a trip search of the same samples, and feeds the decision bench, which gives the probability of a wrong read at every corner. `rajcellsizer pss` finds the periodic steady state of a cell under a repeating refresh, read and disturb pattern by shooting-Newton, and a test holds it to a brute-force run of 50 periods. Everything not yet built or not yet met is listed, with its reason, in `signoff/pending`.

## Set-up

On a fresh machine two commands do all the set-up, from the repository root:

| command | does |
|---|---|
| `make signoff` | builds every layout and netlist from source and runs `signoff run signoff/gc3t_array.toml` |
| `make test` | installs the package with its test extras into `build/venv` and runs the tests |

Both need `PDK_ROOT` to name the folder that holds sky130A, and these tools on the PATH: Python 3.11 with its venv module, Magic, Netgen, KLayout, xschem, ngspice and `signoff`. Every Python step of the Makefile, and every post step signoff runs, uses the package installed in `build/venv`, which `make` makes first. `make` stops with a plain message when the kit is not where `PDK_ROOT` says. CI runs `.ci/run`, which installs what it uses, sweeps the tables and runs `make size` on a clean tree and fails if the committed sizes file or a bench schematic differs from what its generator writes, builds every layout and netlist, runs the guard ring check on gc3t_sa, runs the sequence bench of gc3t_timing and the drivers bench at every corner (`make timing drivers`), runs `make offset`, whose report signoff's decision bench reads, runs `signoff run` whole, prints the pending list and then runs `make test`. The tests come last because two proofs read signoff's runs of the retention benches; run alone, each runs its bench itself. The offset proof reads the report of `make offset`, which `make test` makes first.

## Sign-off

The project needs the machine's `signoff` command, which runs the kit's DRC decks in Magic and KLayout, netgen LVS, extraction and the specification benches on the extracted netlists, and plants the faults listed in `signoff/gc3t_array.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which is where the project stands now. The limits are the locked specification, copied unchanged to `signoff/gc3t_array.limits.toml` by `make lock` and compared on every run.

## Cells

| cell | contents | pitch (um) | signoff area figure |
|---|---|---|---|
| gc3t_cell | MW, MS and MR, a contacted p-tap, WWL and RWL on metal 1, WBL, RBL and two VSS shields on metal 2, the lvt implant over the read strip | 2.780 x 1.780 (4.948 um2) | 5.928 um2 |
| gc3t_tile | nine gc3t_cell mirrored about both axes as in the array, so that every edge and corner meets its mirror image | 8.340 x 5.340 | 47.403 um2 |
| gc3t_sa | the column's sense amplifier with its isolation switches and precharge, below | 5.260 x 32.370 | 170.27 um2 |
| gc3t_ref | the reference and timing unit cells of one row with their bitlines joined, and the row's RBL_REF capacitor, below | 27.705 x 1.780 | 56.495 um2 |
| gc3t_ref_tile | three gc3t_ref rows, the middle one upside down, each beside a gc3t_cell of the first data column, so that rows meet at their tops and bottoms and the reference column meets the data columns | 30.485 x 5.340 | 170.50 um2 |
| gc3t_rowdrv | the WWL and RWL drivers of one row, below, pitch-matched to a row of gc3t_cell | 16.680 x 1.780 | 35.963 um2 |
| gc3t_wdrv | the WBL driver of one column, below, pitch-matched to a column of gc3t_cell | 2.780 x 4.500 | 14.13 um2 |
| gc3t_refdrv | the drivers of WBL_REF and WBL_TIM and the word lines' hold-back, below | 43.880 x 26.845 | 1190.2 um2 |
| gc3t_rowdrv_tile | three gc3t_rowdrv, the middle one upside down, each with its gc3t_cell on the right | 19.460 x 5.340 | 111.72 um2 |
| gc3t_wdrv_tile | three gc3t_wdrv, the middle one sideways, each above its gc3t_cell turned upside down as the top row is | 8.340 x 6.280 | 55.724 um2 |
| gc3t_timing | the block's timing detector, isolation and clock drivers, the replica of a switch gate and the maximum-delay timer, below | 82.910 x 20.445 | 1710.6 um2 |

| device | role | kit model | W / L (um) |
|---|---|---|---|
| MW | write, gate WWL, WBL to SN | nfet_01v8 | 1 / 0.30 |
| MS | storage and gain, gate SN, source VSS | nfet_01v8_lvt | 0.42 / 0.80 |
| MR | read, gate RWL, drain RBL | nfet_01v8_lvt | 0.42 / 0.15 |

The sizes are those of `specs/gc3t_sizes.yaml`. The signoff area figure is the bounding box of the GDS, which includes the implants that Magic grows 0.125 um past the diffusion shared at the cell edges. In the array those implants overlap their mirror images, so the cell occupies its pitch. The pitches are those the generators print in `make all`, and the area figure comes from `signoff run signoff/gc3t_array.toml` on the same build, in the run recorded in `doc/ci_budget.md`.

MS and MR are drawn in nfet_01v8_lvt and MW in nfet_01v8. Magic grows the lvt implant 0.18 um around the two gates of the read strip, and a mask hint runs it from there to the top, bottom and right edges of the cell, where it meets its mirror images; grown from the gates alone it would end 0.13 um short of the top and bottom edges and leave a gap under the 0.38 um implant spacing between mirrored rows. The implant keeps 0.29 um from the MW gate, above the 0.18 um that rule lvtn.3a asks.

The cell is mirrored about both axes in the array. Shapes of a net that the mirrored neighbour shares (VSS, the word lines along a row, the bitlines along a column) are drawn up to the cell edge, and every other shape keeps half a spacing rule from it. The VSS line on metal 2 between WBL and RBL shields the read bitline from write data, and the second VSS line on the right edge separates the read bitlines of two mirrored columns. Signoff's extraction of the first drawing (MW 0.42 / 0.18, MS 0.42 / 0.5, in the CI run of commit ad75e4e) gave a coupling per cell of 0.027 fF from WBL to RBL, against 0.107 fF in a drawing without the middle shield, and 0.015 fF between facing read bitlines of a row, against 0.070 fF in a drawing without the edge shield.

`layout/gc3t_cell.tcl` takes its sizes from `specs/gc3t_sizes.yaml`, or from another sizes file of the same form named in `GC3T_SIZES`, and grows the cell to fit longer or wider devices. It refuses a missing or garbled file, a cell device other than nfet_01v8, a read device (MS and MR) other than nfet_01v8 or nfet_01v8_lvt, a length under 0.15 um, a width under 0.42 um, a size off the 5 nm grid, an unknown or missing transistor or size, and MS and MR of unequal width, because the two share one diffusion strip. The schematic `xschem/gc3t_cell.sch` is held to the same file by a test.

### gc3t_sa

gc3t_sa is the column's sense amplifier: a StrongARM latch with an NMOS input pair and a clocked tail, PMOS reset devices on both X nodes and both outputs, an inverter on each output and an SR latch of two NOR gates holding DOUT, matched PMOS isolation switches on the data and reference inputs with half-width dummy switches on the amplifier side, and the PMOS precharge of the column's read bitline. `xschem/gc3t_sa.sch` is typed out by `xschem/gc3t_sa.py` from the sizes file and committed; the symbol `xschem/gc3t_sa.sym` is hand-written.

| device | role | kit model | W / L (um) |
|---|---|---|---|
| MIN, MIN_REF | input pair, gates IN and IN_REF, drains XN and XP, in 4 fingers of W 1 each | nfet_01v8 | 4 / 0.5 |
| MPAIR_DUM0, MPAIR_DUM1 | dummy fingers at the ends of the pair's row, gate VSS | nfet_01v8 | 1 / 0.5 |
| MTAIL | clocked tail, gate CLK | nfet_01v8 | 1 / 0.15 |
| MLN, MLN_REF | NMOS latch pair, sources XN and XP | nfet_01v8 | 1 / 0.5 |
| MLP, MLP_REF | PMOS latch pair | pfet_01v8 | 1 / 0.5 |
| MRST_OUTN, MRST_OUTP, MRST_XN, MRST_XP | reset of the outputs and X nodes while CLK is low | pfet_01v8 | 0.42 / 0.15 |
| MISO, MISO_REF | isolation switches, RBL to IN and RBL_REF to IN_REF, gate ISO | pfet_01v8 | 4 / 0.15 |
| MDUM, MDUM_REF | dummy switches, source and drain on IN and IN_REF, gate ISO_N | pfet_01v8 | 2 / 0.15 |
| MPRE | precharge of RBL, gate PRE_N | pfet_01v8 | 0.42 / 0.15 |
| MBUF_* | an inverter on each output, OUTN to ZERO and OUTP to ONE | nfet_01v8, pfet_01v8 | 0.84 / 0.15 |
| MSR_* | SR latch, DOUT = NOR(ZERO, DOUT_N) and DOUT_N = NOR(ONE, DOUT) | nfet_01v8, pfet_01v8 | 0.84 / 0.15 |

| port | direction | does | timing in a read |
|---|---|---|---|
| PRE_N | input | low precharges RBL to VDD through MPRE | high from the read's start (with RWL) until the decision is taken; low again for the 3.9 ns recovery before the next read |
| ISO | input | low joins RBL and RBL_REF to the latch inputs; high isolates them | low while the lines develop; rises when the block's timing detector sees RBL_TIM fall by the timing drop, and must be high, every switch off, before CLK rises |
| ISO_N | input | the complement of ISO, on the dummy switches | falls as ISO rises |
| CLK | input | low resets the latch; high fires the tail and decides | rises a fixed delay after ISO (0.5 ns in the sa_offset bench); falls after DOUT is taken |
| RBL | inout | the column's read bitline | develops while ISO is low |
| RBL_REF | inout | the reference read bitline, shared by the eight amplifiers of the block, which precharges it itself | as RBL |
| DOUT | output | the stored value: 1 when RBL stood below RBL_REF at the clock; held by the SR latch while CLK is low | turns over after the decision (1.039 ns after CLK at ss_hot to the outputs half the supply apart, 60 mV past the trip point) |
| VDD, VSS | supply | | |

`layout/gc3t_sa.tcl` draws the cell from `layout/rules.tcl` and the sizes file, 5.260 um wide, within two mirrored columns of gc3t_cell (5.560 um), and 32.370 um tall (signoff area figure 170.27 um2). From the bottom up: the NMOS of the NOR latch and the inverters, an n-well with an n-tap ring on VDD holding their PMOS, the PMOS latch pair and the resets, then the tail, the NMOS latch pair and the input pair on p-taps, and a second n-well with its n-tap ring holding the dummy switches, the isolation switches and the precharge device. The input pair is one row of four fingers a side in the order TAIL DUM TAIL A XN A TAIL B XP B TAIL B XP B TAIL A XN A TAIL DUM TAIL, so that every drain strip lies between two gates of one device and each dummy beside a tail strip (design review, R16), inside a closed p-tap guard ring on VSS with contacts along every side. XN and XP are drawn to carry the same wiring, and OUTN and OUTP nearly so (6.005 fF and 6.078 fF of wiring in signoff's extraction, 1.2 % apart); every port is labelled on metal in the top cell. gc3t_sa is a `[[cell]]` of `signoff/gc3t_array.toml` and passes DRC, LVS (device sizes and ports) and extraction.

The guard ring check is the project's own, since signoff does not judge guard rings: `make guard_ring` runs `python -m rajcellsizer.guard_ring build/layout/gc3t_sa.gds`, which reads the built GDS with KLayout, finds the input pair by its gate nets, and confirms one closed ring of p-tap diffusion enclosing all its gates, contacts along every side no more than 2 um apart along the ring, the ring's tap reaching the net labelled VSS, the common-centroid finger order with a dummy gate on VSS at each end, and, from Magic's extraction of the GDS with the junction capacitance of each terminal from the kit's model cards, the two drains' capacitance within 2 %. CI runs it after the layouts are built; in the CI run recorded in `doc/ci_budget.md` it printed these lines of its result, on this design (the lines of its information, the extraction and the junction constants, are left out here):

```
pass nets: IN, IN_REF, XN, XP, TAIL, VSS each found on a net of its own
pass ring: one closed p-tap ring (tap under psdm) with one hole holding all 10 gates of the pair and its dummies (outline 2.780 x 9.210 um, hole 2.200 x 8.630 um)
pass ring contacts: 62 licon on the ring (bottom 7, right 24, top 7, left 24), longest stretch 0.775 um from (1.385, 16.875) to (1.610, 16.325); limit 2.00 um centre to centre along the ring's centre line and a contact on every side
pass ring net: the ring's tap reaches the net labelled VSS through its licon and li
pass finger order: 4 fingers a side (4 gates on IN and 4 on IN_REF) along y in the common-centroid order TAIL DUM TAIL A XN A TAIL B XP B TAIL B XP B TAIL A XN A TAIL DUM TAIL
pass dummies: a gate on VSS at each end of the row, with a TAIL strip beyond each
pass shared drains: each of 2 XN strips lies between two gates on IN and each of 2 XP strips between two on IN_REF
pass drain capacitance: XN 5.2660 fF and XP 5.2530 fF differ by 0.25 % of the larger (XN), limit 2 %
guard ring check passed
```

Its tests (`tests/test_guard_ring.py`) draw small layouts of a pair and its ring with KLayout at test time, and no GDS is committed: a good one, which passes, and a ring with a gap, a side without contacts, fingers out of order, a dummy missing, one drain strip widened, a missing file and a garbled file, each of which must fail, with each limit tried just inside and just past. On the good drawing each drain's junction part must agree within 0.005 fF with its hand figure, 0.9726 fF (cj A + cjsw P of two 1 x 0.29 um strips at tt), and a line of magic's netlist that cannot be read (a capacitor without its value, a transistor short of a terminal, a value that is not a number) fails the check. The no_guard_ring fault runs the check on the drawn cell with its ring left out.

### gc3t_ref

gc3t_ref is one row of the reference column: the row's reference and timing unit cells in the counts of `specs/gc3t_sizes.yaml` (four and four), each a gc3t_cell with its own MW and storage node, reference units on the left, odd columns mirrored as in the array. `layout/gc3t_ref.tcl` takes the row height from `build/layout/gc3t_cell.mag`. Each group's read bitlines are joined by a metal 3 strap on the bottom edge and its write bitlines by one on the top edge, both shared with the mirrored row, with a VSS line on metal 3 between them, and the metal 2 bitlines still run the full height. The sizes file gives as many RBL_REF capacitors as the block has rows (8), so each row carries one at its left end, beside the row drivers. It is an nfet_01v8 W 4 L 0.8 in one finger along the row, with its gate on RBL_REF, drain, source and body on VSS and its own p-tap. With another count it is left to gc3t_array. `xschem/gc3t_ref.py` types out the committed schematic from the same counts, and both generators refuse a missing or garbled count. The symbol `xschem/gc3t_ref.sym` is hand-written.

| port | direction | does |
|---|---|---|
| WWL | input | the row's write word line, on the gate of every unit's MW |
| RWL | input | the row's read word line, on the gate of every unit's MR |
| WBL_REF | inout | the reference units' write bitlines, joined |
| RBL_REF | inout | the reference units' read bitlines and the capacitor's gate, joined |
| WBL_TIM | inout | the timing units' write bitlines, joined |
| RBL_TIM | inout | the timing units' read bitlines, joined |
| VSS | supply | |

The table gives the wiring of one row from signoff's extraction (`signoff run signoff/gc3t_array.toml --only drc,lvs,pex` on commit 6e6ae95), as the sum of the extracted capacitors on each net. The sizing takes 0.57 fF of bitline wiring a unit cell, 2.28 fF for four.

| net | gc3t_ref alone (fF) | a row of gc3t_ref_tile (fF) | coupling to its write line (fF) |
|---|---|---|---|
| RBL_REF | 5.50 | 5.07 | 0.402 to WBL_REF |
| RBL_TIM | 3.79 | 3.47 | 0.286 to WBL_TIM |

A row of the tile is a third of the tile's figure, whose straps are shared between rows. The same run gives 0.022 fF from WBL to RBL in one gc3t_cell, so a write line of gc3t_ref couples to its read line about three to five times as strongly as the four units' own cells do.

### Drivers

The row, write and reference drivers are two-inverter buffers and simple gates of nfet_01v8 and pfet_01v8, sized by `rajcellsizer size` (section Drivers of the sizing report) and held in the `drivers` section of `specs/gc3t_sizes.yaml`. Their schematics and symbols are typed out by `xschem/gc3t_drivers.py` from that file and committed. A word line rises only once both reference lines are high, and the reference lines fall only after the word line's far end is below 0.3 V (design review, R13); Periphery: row, write and reference drivers (sections Circuits and Bench) explains how, with the bench that holds it at every corner. The layouts are drawn by procedures of `layout/gates.tcl`, and each cell passes DRC, LVS and extraction in `signoff run signoff/gc3t_array.toml --only drc,lvs,pex`.

gc3t_rowdrv drives WWL[i] from WROW[i] and RWL[i] from RROW[i]. The first WWL stage takes its NMOS source from EN_N, so that WWL stays low until gc3t_refdrv has raised both reference lines. The cell takes its height and the word line tracks from the drawn gc3t_cell and is mirrored like the rows; its outputs leave its right edge on the cells' WWL and RWL tracks on metal 1, and VDD, VSS and EN_N run down the column on metal 2. VDD and VSS come in two labelled pieces each, one rail over each tap, which gc3t_array must join. gc3t_rowdrv_tile checks three rows, so that both of the driver's edges meet their mirror images, beside their cells for DRC and LVS.

| port | direction | does |
|---|---|---|
| WROW | input | write row select of the row |
| RROW | input | read row select of the row |
| EN_N | inout | the sources of the first WWL stage's NMOS; low from gc3t_refdrv once both reference lines are high |
| WWL, RWL | output | the row's word lines, on the metal 1 tracks of gc3t_cell |
| VDD, VSS | supply | two metal 2 rails each, joined by the block |

gc3t_wdrv drives WBL[j] from DIN[j]. It takes the column's width and the x of WBL from the drawn gc3t_cell, is mirrored like the columns, and drops WBL onto the cells' WBL track on metal 2 at its bottom edge, where its metal 1 VSS rail meets the cells' own. gc3t_wdrv_tile checks three columns, so that both side edges meet their mirror images, above the top row's cells for DRC and LVS.

| port | direction | does |
|---|---|---|
| DIN | input | write data of the column |
| WBL | output | the column's write bitline, on the WBL track of gc3t_cell |
| VDD, VSS | supply | metal 1 rails across the column, shared with the neighbours |

gc3t_refdrv drives WBL_REF and WBL_TIM high while any WROW is high, through a NOR of the eight WROW (eight parallel NMOS, eight series PMOS) and a NAND2 of its output and a copy delayed by the delay chain on each line, so that the lines rise one gate after the NOR falls and fall only after the NOR has risen through its PMOS stack and the chain has turned. A NAND2 of the two lines pulls EN_N low once both are high.

| port | direction | does |
|---|---|---|
| WROW0 to WROW7 | input | the block's write row selects |
| WBL_REF, WBL_TIM | output | the write lines of the reference and timing units |
| EN_N | output | low once both lines are high; the first WWL stages' NMOS sources |
| VDD, VSS | supply | metal 2 tracks across the cell |

| cell | device | kit model | W / L (um) |
|---|---|---|---|
| gc3t_rowdrv | MWI_P, MWI_N: first WWL stage | pfet_01v8, nfet_01v8 | 1 / 0.15, 2 / 0.15 |
| gc3t_rowdrv | MW_P, MW_N: WWL driver | pfet_01v8, nfet_01v8 | 4 / 0.15, 1 / 0.15 |
| gc3t_rowdrv | MRI_P, MRI_N: first RWL stage | pfet_01v8, nfet_01v8 | 1 / 0.15, 0.84 / 0.15 |
| gc3t_rowdrv | MR_P, MR_N: RWL driver, as wide as the WWL driver, with which it shares a slice | pfet_01v8, nfet_01v8 | 4 / 0.15, 1 / 0.15 |
| gc3t_wdrv | MI_P, MI_N: first stage; MO_P, MO_N: WBL driver | pfet_01v8, nfet_01v8 | 0.84 / 0.15 each |
| gc3t_refdrv | MNOR_N0 to MNOR_N7, MNOR_P0 to MNOR_P7: the NOR | nfet_01v8, pfet_01v8 | 6 / 0.15, 1 / 0.15 |
| gc3t_refdrv | MD0_P, MD0_N, MD1_P, MD1_N: the delay chain | pfet_01v8, nfet_01v8 | 0.42 / 0.15 each |
| gc3t_refdrv | MREF_PA, MREF_PB, MREF_NA, MREF_NB and the same for MTIM: the lines' NAND2 | pfet_01v8, nfet_01v8 | 8 / 0.15, 4 / 0.15 |
| gc3t_refdrv | MSEN_PA, MSEN_PB, MSEN_NA, MSEN_NB: the sense NAND2 onto EN_N | pfet_01v8, nfet_01v8 | 1 / 0.15, 3 / 0.15 |

`build/venv/bin/python -m rajcellsizer.drivers bench` runs the three drivers' schematics on 128 schematic gc3t_cell with RC ladders of the hand wiring at every corner of the lock and of the crossings, prints each edge and both order margins and writes `build/drivers/bench.md`; it exits 1 if the order breaks or an edge misses 0.5 ns at ss 85 C 1.62 V. `python -m rajcellsizer.drivers check DECK` runs one deck that prints the order figures and judges it. At ss_hot the far ends of WWL, RWL and WBL reach 90 % in 0.493, 0.199 and 0.334 ns, 1.28 to 1.33 times the hand figures, and the order holds at every corner with rise margins of 31 ps to 97 ps (Periphery: row, write and reference drivers, section Bench). The retention and refresh benches still drive their lines from ideal sources (`signoff/pending`).

### gc3t_timing

gc3t_timing times the read of the whole block. It opens the isolation switches of all eight gc3t_sa when RBL_TIM has fallen by its trip drop, raises their latch clock once every switch is off, and fires both from a timer when RBL_TIM never falls. `xschem/gc3t_timing.sch` is typed out by `xschem/gc3t_timing.py` from the `timing_detector` section of the sizes file, which `rajcellsizer size` writes, and committed; the symbol `xschem/gc3t_timing.sym` is hand-written. Its 56 devices are all sky130A transistors. `layout/gc3t_timing.tcl` draws them from the same section in the rows family of `layout/gates.tcl`, the 33 NMOS in one row over a p-tap strip and the 23 PMOS to their right under an n-tap strip in one n-well, each terminal on its own metal 1 stub to one of 25 metal 2 tracks between the rows, where the ports are labelled, and the lvt gates painted as such so that Magic grows their implant. The NMOS row runs in the reverse order of the PMOS row, so that the two halves of every gate face each other across the middle of the cell and RBL_TIM, nearest of all, carries 4.6 fF of wiring in signoff's extraction (260.1 fF over the whole cell, `signoff run signoff/gc3t_array.toml --only drc,lvs,pex` on commit d634532, in which every cell passed).

| port | direction | does |
|---|---|---|
| RBL_TIM | input | the timing bitline, on the detector's two gates (about 7 fF to 12 fF by hand, within the amplifier input that the sizing gives RBL_TIM for it) |
| PRE_N | input | low holds ISO low, so the switches are on while the lines precharge; high from the read's start |
| SAE | input | enables CLK; its rising edge starts the timer and its falling edge resets it and CLK |
| ISO_FAR | input | the far end of the ISO line, wired back from the last column, where the replica of a switch gate watches it |
| ISO | output | high isolates the amplifiers' inputs: ISO = PRE_N (DET + TIMEOUT) |
| ISO_N | output | the dummy switches' gates, falling once the replica has seen ISO_FAR high, so the dummies turn on after the switches are off |
| CLK | output | the latch clock, CLK = SAE SEEN, SEEN being the replica's view of ISO_FAR |
| VDD, VSS | supply | |

The detector is a pfet_01v8_lvt W 4 L 0.35 from VDD against an nfet_01v8 W 0.42 L 0.3 to VSS, both gates on RBL_TIM. An inverter, a NAND gate that adds the timeout and one that adds PRE_N drive ISO through four fingers of pfet_01v8 W 4 and nfet_01v8 W 2. A replica of a switch gate at the far end of ISO (the switch's PMOS at W 0.42 against an nfet_01v8 W 0.42 L 1) raises SEEN once ISO_FAR is nearly up, and SEEN drives ISO_N and, through a NAND gate with SAE, the clock driver. The clock waits for the replica rather than a fixed delay, because a PMOS switch turns off latest at ff_hot, where its gate must pass about 80 % of the supply (design review, R18), and a chain of gates sized at ss_cold does not follow that. The timer is a replica of a timing unit cell, MW, MS and MR of `specs/gc3t_sizes.yaml`: while SAE is high its MW, gate on SAE, writes its storage node as a 1 is written, and its read stack pulls TIMER, which carries seven nfet_01v8 W 2 L 1 capacitors, down to a sense inverter. Because its current is a cell's, the timeout follows the cells' read from corner to corner. While SAE is low the storage node is held at VSS and TIMER at VDD, so the timer draws no current. The trip drop is set by the threshold of the detector's PMOS and not by the timing drop, so the sizing holds it only from below, at 1.1 times the least drop that keeps the weakest-sample swing at its target at every condition, and chooses the pair of least greatest trip. Every choice and its hand equation is in section Timing detector of `build/size/gc3t_sizing.md`, and `rajcellsizer size` now also prints `timing_detector = pfet_01v8_lvt W 4 L 0.35 against nfet_01v8 W 0.42 L 0.3, 0 delay stages, 7 timer capacitors`. The sizing sweeps the pfet_01v8_lvt tables it needs itself, at L 0.35 um and longer, where the kit models that device.

`python -m rajcellsizer.timing bench` (`make timing`) runs the sequence on the schematic gc3t_timing driving eight schematic gc3t_sa along wires of 8 x 2.78 um of metal 2, whose resistance and capacitance come from the kit's magic extraction rules at each corner's res and cap, with the ISO line's far end wired back to ISO_FAR. RBL_TIM carries the four timing unit cells of every row, gc3t_cell from `build/netlist/gc3t_cell.spice`; row 0's are written with a 1 in the bench and read, and the line also holds four pfet_01v8 W 1 L 0.15 precharge devices and a capacitor for the rest of its amplifier-input load in the sizing, as do the data lines and RBL_REF. Each corner runs three reads: SAE with RWL (the natural read), SAE with RWL left low (the timeout) and SAE raised 10 ns after RWL (late). A switch counts as fully off once its gate is above VDD less 0.1 V. The bench judges every corner of the lock and the crossings, one ngspice run a corner, and writes `build/timing/timing_bench.txt`. On this design, outside CI, it passed at all 13: the detector fired at a drop of 454 mV (fs_hot_low) to 816 mV (ff_cold) against the 400 mV timing drop, 0.49 ns (ff_hot) to 5.35 ns (ss_cold) into the read, and the data lines stood 563 mV to 1103 mV down once the far switch was off; CLK reached half the supply at every latch 216 ps (ff_cold) to 438 ps (ss_hot) after its switch was fully off, and 257 ps to 505 ps after ISO's own midpoint; with RBL_TIM left up, ISO rose 3.96 ns (ff_cold) to 17.33 ns (ss_cold) after SAE and CLK 4.22 ns to 17.81 ns, against the 20 ns maximum delay on the schematic cell. The drawn cell misses the 20 ns at ss_hot, ss_cold and fs_hot_low (`rajcellsizer:bench:timing_extracted`). In the same run a late SAE gave CLK 126 ps to 239 ps after it, and every output was back at its idle level within 0.78 ns of the reset, and stayed within 0.1 V of it while RBL_TIM was precharged. The table of every corner is in `doc/periphery.md`, section Timing. One corner takes 10 s to 12 s on one core. The trip drop lies above the timing drop at every corner, by 13 % at fs_hot_low and twice at ff_cold, so the swings are larger and the sampling edges later than the sizing's, and a fresh 1's data line falls past the largest drop at which the sizing keeps MR saturated (`rajcellsizer:review:timing_trip`).

`tests/test_timing.py` runs the bench at ss_cold and holds the hand figures to it: the trip drop read 1.04 times the hand figure, the delay from ISO to CLK 1.49 times and the maximum delay, SAE to CLK, 1.13 times, and a hand figure half or twice as large fails each window. It judges the result file of `tests/cases/timing_result.txt` and its variants, in which a gap of -1 ps, a timeout 1 ps past 20 ns, a detector that never fired, each other limit just past, a missing figure and a garbled line fail.

`tests/test_timing_layout.py` builds the layout, checks its ports against the schematic's and holds the devices that Magic extracts from it to the generator's list, on the committed sizes and on a variant with fewer fingers, two delay stages and a regular-threshold detector. A sizes file that is missing or is not YAML, or whose timing_detector section is missing, is not a mapping, or has a device missing, a size that is no number, off the grid or 5 nm under the least size, an unknown model or a count out of range, stops the build with exit 1 and leaves no layout.

## Faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy of the project before it rebuilds what the patch touches (`make layout`, `make all` for a change of the sizes file or a schematic, or the one layout that a check reads). Each must turn a passing check or test into a failing one.

| fault | patch changes | must fail |
|---|---|---|
| sn_rbl_short | a local interconnect strap joins SN to RBL in gc3t_cell, so every cell of the array carries it | lvs |
| spacing_cut | the WWL strap on metal 1 is drawn 0.10 um from the bitline pads | drc |
| short_write_length | MW at L 0.15 um in the sizes file and the schematic, which the layout follows | spec:retention_85c, a listed miss |
| newton_sign | the shooting solver of `rajcellsizer pss` steps against its Newton update | the brute-force comparison test of `tests/test_pss.py` |
| missized_input | MIN of gc3t_sa half as wide: two of its four fingers become dummies on XN in the schematic, and their gates are tied to VSS in the layout; the sizes file holds one size for both input devices and is left as it is | spec:offset_total |
| no_guard_ring | the layout generator of gc3t_sa leaves out the p-tap ring round the input pair | the guard ring check, which must find no ring |

On a copy with missized_input applied, outside CI (`signoff sim signoff/gc3t_array.toml sa_offset --corner tt --samples 30` after `make all`), offset_mv ran from 57.9 to 93.5 mV over the 30 samples with a sigma of 8.96 mV, so offset_total read 53.4 mV to 107.1 mV against plus and minus 30 mV. On a copy with no_guard_ring applied the guard ring check printed `fail ring: no p-tap (tap under psdm) surrounds the pair` and failed the finger order and dummies as well, since the dummies' gates reach VSS through the ring. signoff's fault check runs both in CI.

short_write_length does not fail. The table gives the leakage factor of MW at L 0.15 um over the drawn L 0.30 um for a stored 1, from the sizing report at each corner's supply, beside the retention that signoff measured on the drawn cells and on its copy with the patch applied, in the signoff run recorded in `doc/ci_budget.md`:

| corner | leakage factor, stored 1 | drawn (us) | margin over the 10 us limit | with the fault (us) |
|---|---|---|---|---|
| ss_hot | 0.67 | 425.3 | 43 | 681.4 |
| ff_hot | 5.84 | 337.1 | 34 | 58.4 |
| sf_hot | 2.52 | 157.8 | 16 | 72.5 |
| fs_hot | 1.17 | 681.4 | 68 | 681.4 |

The margin exceeds the factor at every corner, so every retention row still holds under the fault. It stays in `signoff/pending` with these figures, because the design is not weakened to catch it.

## Benches

The retention bench `benches/retention.sch` is typed out by `build/venv/bin/python -m rajcellsizer.retention schematic` from the sizes file and the stand-ins of `specs/gc3t.yaml`, committed, and netlisted by `make benches` into `build/benches/retention.spice`, which signoff runs on the extracted gc3t_cell. It holds a block's worth of cells: 64 data cells on WBL0 to WBL7 and RBL0 to RBL7, the four reference unit cells of each row on WBL_REF and RBL_REF, and the four timing unit cells of each row on WBL_TIM and RBL_TIM, every one a gc3t_cell with its own MW on the row's WWL. RBL_REF also carries the eight nfet_01v8 MOS capacitors of the sizes file (W 4 L 0.8, gate on the line, source, drain and body at VSS). The rest of the block is stood in for until gc3t_sa, gc3t_ref and gc3t_array exist, and each stand-in is a row of `signoff/pending`.

| stand-in | in the bench | for |
|---|---|---|
| Cin_* | 10 fF on each amplifier input | the input pair of gc3t_sa |
| Miso_* | pfet_01v8 W 4 L 0.15 between each line and its amplifier input: one on each data bitline, eight on RBL_REF, one for each timing unit on RBL_TIM | the isolation switches |
| Mdum_* | pfet_01v8 W 2 L 0.15 on each amplifier input, source and drain on the input, gate ISO_N | the dummy switches that take back the isolation switches' channel charge |
| Mpre_* | pfet_01v8 W 1 L 0.15, gate PRE_N: one on each data bitline, one for each timing unit on RBL_TIM, and on RBL_REF the count of the sizes file (15), as many as the line carries data bitlines' load | the precharge devices |
| Bdet, Rdet, Cdet, Binv | opens the switches when RBL_TIM has fallen by the timing drop, through 50 ps of RC, and drives ISO_N as its complement | the timing detector |
| V* | ideal sources with 0.1 ns edges | the row and write drivers |

RBL_TIM carries an amplifier input and a precharge device for each timing unit, so it is as many data bitlines in parallel and falls by the timing drop when a data bitline holding a fresh 1 has. The first of its inputs stands for the detector's.

Each row is written with a 3 ns WWL pulse, with WBL_REF and WBL_TIM raised 0.5 ns before WWL and dropped 1 ns after it. The bench then holds and reads every row at 2.15 us to 2 ms after its write, two reads a decade, each read with RWL and PRE_N raised together and a window of 20 ns, the sizing's maximum delay. It runs two patterns in one transient:

| pattern | data | during the hold | rows read |
|---|---|---|---|
| leakage | 1 in even columns, 0 in odd | every WBL opposite to its data, WBL_REF and WBL_TIM low | all eight |
| held write | 1 in columns 0 to 6, 0 in column 7 | every WBL opposite to its data, row 7 written throughout (a 0 into every column storing 1), WBL_REF and WBL_TIM high | 0 to 6 |

The swing of a cell is taken at its amplifier inputs at the end of the window, V(IN_REF) - V(IN) for a stored 1 and the opposite for a 0. A read whose detector has not fired within the window is lost and ends the cell at the read before it. The post step (`build/venv/bin/python -m rajcellsizer.retention measure`) interpolates each cell's crossing of 60 mV linearly in time between reads, since its swing falls about linearly in time (design review, B7), and prints retention_us, the least over every cell and pattern, and the least of each pattern and stored value (retention_one_leakage_us, retention_one_held_us, retention_zero_leakage_us, retention_zero_held_us). A cell that never crosses reports its last read, about 2 ms, logged as a lower bound. The post step also prints each row's least first-read swing of a stored 1 and of a stored 0 as notes, and the least over the block as first_swing_one_mv and first_swing_zero_mv, which it leaves out when a first read was lost.

The deck sets ngspice's truncation tolerance trtol to 1. At the default of 7 the time step grows to about 1 ns across the isolation edge and the sampled swing moves with it, by about 30 mV at ss_cold (design review, B2). One run of the bench by `signoff sim` on nominal devices (`--samples 0 -j 1`, main at 7c0c391, wall time with its extraction), each on a core of its own beside CI and four other runs, took 62 s at sf_hot and 64 s at ss_cold, against the 25 s budget, because the bench now holds 128 cells, reads seven times a row, and the tighter tolerance takes about 1.4 times the time steps; this stands in `signoff/pending` as `rajcellsizer:budget:retention`.

The short form `benches/retention_short.sch` is the same bench read to 12 us (at 2.15 and 12 us), typed out with `--last-read-us 12`. No cell decays at -40 C, so the first reads decide retention there, and signoff runs it for the project's own row retention_cold_mismatch over the 30 mismatch samples of read_swing_mismatch at ss_cold, which holds every first read of a stored 0 and 1 to the 60 mV swing until the swing bench judges that row. One run of it took 22 s at ss_cold in the same way.

Signoff runs the bench at the four hot corners (retention_85c), at sf_hot_low and fs_hot_low (retention_85c_low_supply), over 30 mismatch samples at sf_hot with every device of the bench drawn (retention_85c_mismatch) and at tt (retention_25c, stretch), and the short form over 30 mismatch samples at ss_cold (retention_cold_mismatch). The figures below come from the signoff run recorded in `doc/ci_budget.md`:

| row | corner | retention_us | worst cell | least first-read swing of a 1 and a 0 (mV) |
|---|---|---|---|---|
| retention_85c | ss_hot | 425.3 | a stored 1, held write | 270.6 and 194.4 |
| retention_85c | ff_hot | 337.1 | a stored 1, held write | 315.0 and 294.8 |
| retention_85c | sf_hot | 157.8 | a stored 1, held write | 278.2 and 222.6 |
| retention_85c | fs_hot | 681.4 | a stored 1, leakage | 311.5 and 254.0 |
| retention_85c_low_supply | sf_hot_low | 128.6 | a stored 1, held write | 263.3 and 192.8 |
| retention_85c_low_supply | fs_hot_low | 578.7 | a stored 1, held write | 293.1 and 233.5 |
| retention_85c_mismatch | sf_hot, 30 samples | 79.2 at the worst sample (sample 12), 120.4 at the best | a stored 1, held write | 234.7 and 207.8 at the worst samples |
| retention_cold_mismatch | ss_cold, 30 samples | 12.1, a lower bound in every sample | no cell crossed | 74.2 and 123.1 at the worst samples |
| retention_25c (stretch) | tt | 2000.1, a lower bound | no cell crossed | 252.0 and 210.5 |

Under the leakage pattern the reference and timing cells decay with the data, so the swing holds until the timing cells no longer pull RBL_TIM down by the timing drop within the window, and the read is lost. Under the held-write pattern the reference and timing cells keep their charge while a stored 1 decays, which is the binding case at every hot corner but fs_hot. The configuration sets gmin and abstol to 1e-15. Before this design, on the cell of one reference and one timing unit (main at 38cf130), the same deck at sf_hot with ngspice's default gmin of 1e-12 S gave 215.5 us in place of 298.1 us: the added conductance drains the timing cells.

The same bench at ss_cold before this design (one reference and one timing unit, nfet_01v8 cells, main at 90cc60e) lost the first read of a stored 0 in 15 of the 30 samples (design review, R15). Its rows' reference and timing unit and the ratio of their currents set a 0's swing, and one of each spread that ratio too far; four of each, averaged, hold it.

The proof against the hand figures runs the bench at sf_hot (`tests/test_bench_proofs.py`), and reads signoff's run of the same deck when it is newer than the deck. The retention of a stored 1 under the held-write pattern, 157.8 us, lies between 1.0 and 1.9 times the hand figure of the sizing report, 137.7 us (1.15 times, on main at 7c0c391), as it must to within the test's rounding, which takes the worst leakage within 0.02 um of the MW length. A stored 0 fails neither in the bench nor by hand. The rise of that 0 over 1978 us, 77.5 mV in the bench against 214.5 mV by hand, misses the factor of 2, because the hand figure leaves out the body effect of MW, whose source is the storage node; that case stays in as a listed miss, and the hand rise is held as an upper bound.

The proof of the reference and timing units (`tests/test_units_proof.py`) holds the hand figures of the weakest sample at ss_cold to the worst first reads of signoff's run of the short form over the 30 samples, or of a run of its own when signoff's is missing or older than the deck. The worst first read of a stored 1, 74.2 mV, lies within 0.7 to 1.4 times the hand figure of the worst cell, 90.1 mV. The worst first read of a stored 0, 123.1 mV, lies within 1.0 to 3.0 times the hand figure of the worst row, 68.4 mV, which puts every device of the row's units at its z at once and so bounds it from below. A hand figure half or twice as large fails either window.

The offset bench `benches/sa_offset.sch` is typed out by `build/venv/bin/python -m rajcellsizer.sa_offset schematic` from the sizes file and committed, and signoff runs it on the extracted gc3t_sa and gc3t_cell. It holds the eight amplifiers of the block, each on its own data bitline of eight gc3t_cell with their wiring and its precharge device, and all eight on one RBL_REF with the block's 32 reference unit cells, its eight nfet_01v8 W 4 L 0.8 capacitors and fifteen W 0.42 L 0.15 precharge devices, so that eight reference switches share the line as in the block (design review, R17). The trip search runs on column 0. The cells' word lines and write bitlines are at VSS, so they load their lines without reading, and every line is held through an ideal switch at the reference's level at the sampling edge, VDD less the reference position times the timing drop (1.690 V at 1.8 V), with column 0's line moved by the search's difference dv, until 0.1 ns. The isolation switches open at 0.2 ns (ISO and ISO_N, 0.1 ns edges) and CLK rises 0.5 ns later, the block's order with a stand-in for its latch delay (`rajcellsizer:standin:sa_sequence`). The deck sets trtol 1 and reltol 1e-5, at which the trip point moved by less than 0.1 mV against a tenth of the largest step.

In one ngspice run, which keeps the sample's mismatch across its `reset`s, ten steps of bisection over dv within plus and minus 0.25 V each run one decision and judge it by the sign of OUTN less OUTP 1 ns after the clock. A step whose outputs lie within 0.1 mV of each other there, both below 0.75 of the supply, has its inputs at the trip point, far closer than the search's step, and ends the search; outputs that stand together above that have not fired, and they and a trip point outside the span fail the run. At the trip point it prints offset_mv, the difference of the latch inputs just before the clock, where the switches' charge has landed, and their common mode; line_mv, the same trip point as the lines' difference; and injection_mv, the first less the second, by how far the switches moved the inputs apart. The switches' charge is counted once, in the swing at the latch inputs, which the retention bench takes through switches of the same size, and offset_mv leaves it out. A last run 60 mV past the trip point, a 0 read, prints decision_ns, from the clock's middle until OUTP stands half the supply above OUTN, and fails unless DOUT has turned to 0. DOUT starts at 1.5 V (`.ic`), a held 1 below the lowest supply, since with the SR latch started at its metastable point the first decision read 27 mV off (design review, A2).

signoff runs it for offset_sigma and offset_total over 30 mismatch samples at tt, in the signoff run recorded in `doc/ci_budget.md`:

| row | limit | figure |
|---|---|---|
| offset_sigma | at most 10 mV | 5.92 mV, met (offset_mv from -13.77 to 10.99 mV) |
| offset_total | mean and three sigma within plus and minus 30 mV | -19.74 mV to 15.78 mV (mean -1.98 mV), met |

In the same run injection_mv went from 43.7 to 53.3 mV and decision_ns from 0.732 to 0.763 ns over the 30 samples, and the sigma is 1.13 times the sizing's hand sigma of 5.22 mV; the same 30 samples by `signoff sim signoff/gc3t_array.toml sa_offset --corner tt --samples 30` outside CI gave the same figures. One run at tt on nominal devices took 18.1 s on one core, its extraction included, against the 20 s budget of one run; at sf_hot, ff_cold, ss_cold and fs_cold it took 24 s to 69 s (doc/crossings.md), which stands in `signoff/pending` as `rajcellsizer:budget:sa_offset`. Once on nominal devices at every other corner and crossing (doc/crossings.md) the offset stayed within 6 mV and the decision took up to 1.039 ns, at ss_hot, against the 0.5 ns target (`rajcellsizer:target:sa_decision`, design review, A4). At ff_hot, where a PMOS switch turns off latest (design review, R18), it gave -5.8 mV, inputs moved apart by 67.7 mV and 0.654 ns.

The input common mode at the clock is the level of the lines less what the switches move: 1.669 V at tt, 1.497 V at ss_hot, 1.496 V at ss_cold and 1.866 V at ff_hot. The retention bench puts the reference input at its first read at 1.505 V at ss_cold and 1.841 V at ff_hot on nominal devices, with the data inputs from 1.240 V to 1.665 V and from 1.517 V to 2.143 V, the last above the supply (runs of this change outside CI).

Two proofs run the bench at ss_hot (`tests/test_amplifier.py`): its decision time, 1.039 ns, lies within 0.7 to 1.6 times the hand figure at the bench's common mode, 0.841 ns, and the inputs' moved difference, 34.7 mV, within 0.35 to 0.75 times the hand split of the switches' charge by capacitance, 68.8 mV, the bound of an instant edge; a hand figure half or twice as large, or an injection of the other sense, fails its window.

The refresh bench `benches/retention_refresh.sch` is typed out by `build/venv/bin/python -m rajcellsizer.refresh schematic` and committed, and `rajcellsizer pss` netlists it itself. It holds the victim cell of row 0 with the four reference and four timing unit cells of its row, and the same nine cells of row 1, which stands for the other rows. Rows 2 to 7 stand on each read line as one read device (nfet_01v8_lvt) as wide as their six rows' read devices on it, gate and source at ground as under a stored 1, beside their bitline wiring (6 x 0.57 fF a unit). The switches, dummies, amplifier inputs, capacitors, precharge, detector and drivers are those of the retention bench, with eight amplifier inputs on RBL_REF and four on RBL_TIM. The cells are the schematic gc3t_cell at sf_hot (sf, 85 C, 1.8 V), and gmin and abstol are 1e-15. Every source repeats with the period T, which the deck takes from the parameter `period`:

| time in the period | event |
|---|---|
| 0.1 T, 0.3 T and 0.9 T | row 1 is read, RWL1 and PRE_N high for 20 ns |
| 0.5 T to 0.8 T | row 1 is held written: a 0 into its data cell and a 1 into its reference and timing cells, WBL_REF and WBL_TIM high |
| T - 100 ns | refresh read of row 0 |
| T - 60 ns | refresh write of row 0: WBL to 1 (the value read), WBL_REF and WBL_TIM high, a 3 ns WWL0 pulse |
| the rest | WBL low, opposite to the victim's 1, with WBL_REF and WBL_TIM low |

The bench's `.ic` line names the state nodes and their start: the storage nodes of the eighteen cells, the internal read nodes (MS drain, MR source) of both data cells and the three read bitlines. The victim and the reference and timing unit cells, which store a 1, start at 1.0 V, near where a write through the unboosted NMOS leaves them; the other cell and the read nodes start at 0 V and the bitlines at 1.8 V. Its `.meas` lines print the amplifier inputs at the end of the refresh read's window (data, reference), their difference (swing) and the detector's output (fired, 1.8 V once RBL_TIM has fallen by the timing drop).

## Commands

| command | does |
|---|---|
| `rajcellsizer kit [--kit sky130A]` | checks and prints the kit the tool uses |
| `rajcellsizer tables [--corners ...] [--temps ...] [--jobs N]` | sweeps nfet_01v8, pfet_01v8 and nfet_01v8_lvt into gm/ID, leakage and follower tables under `build/tables/`, and measures pair mismatch at the kit's tt_mm corner; `make tables` |
| `rajcellsizer size --spec specs/gc3t.yaml --corners tt,ss,ff,sf,fs --temps -40,85` | chooses MW, MS, MR and their devices, the reference and timing units and the capacitors of the reference line, and the sense amplifier pairs, writes `build/size/gc3t_sizing.md` with its plots and `specs/gc3t_sizes.yaml`; `make size` |
| `python -m rajcellsizer.guard_ring GDS` | the guard ring check of gc3t_sa's input pair on a built GDS; `make guard_ring` runs it on `build/layout/gc3t_sa.gds` |
| `rajcellsizer pss BENCH --period T [--output build/pss]` | finds the periodic steady state of a bench by shooting-Newton and writes a report and a plot of its storage nodes; `make pss` runs the refresh bench at 10 us |
| `rajcellsizer offset BENCH --mc N --seed S [--output build/offset] [--input-mv 30] [--jobs N]` | fits the offset and noise sigma of gc3t_sa as a clocked comparator on N mismatch samples and writes a report, a JSON record and a plot; `make offset` runs `benches/sa_decision.sch` with 40 samples from seed 7 |

### Tables

Each device is swept at every corner (tt, ss, ff, sf, fs) and temperature (-40 C, 25 C, 85 C) through the kit's combined model library: drain current, gm, gds and cgg against VGS (0 to 1.98 V in 30 mV steps) and VDS (0 to 1.98 V in 90 mV steps); the off current, drain junction and overlap capacitance at VGS 0 against VDS in 20 mV steps, with gmin 1e-15; and, for NMOS, the follower current with gate and drain at 1.62, 1.80 and 1.98 V against the source. W runs over 0.42, 0.63, 0.84, 1, 2 and 4 um; L in 0.01 um steps from 0.15 um to 0.30 um, because the off current is not monotonic in L, and then 0.35 to 1 um. The pair mismatch is the gate-voltage difference sigma of 64 diode-connected pairs of each of eight sizes at 1 uA/um, with seeds 31, 37 and 41. The threshold sigma of a single cell device is the spread of the threshold shift (delvto) that the kit's tt_mm section gives 64 instances of each cell width (0.42 to 1 um) at every length, for nfet_01v8 and nfet_01v8_lvt, in three runs of 32 sizes each. One ngspice run sweeps one device at one corner over the temperatures, in its own folder with one thread, and the runs are spread over the cores with a progress bar. A table's header holds the kit's model library path, the device, corner, temperature, the ngspice version and a signature of the grid; a table is swept again only when one of them changes. The cold sizing run of the CI run of `doc/ci_budget.md` swept the 23 table runs it needs and sized in 296.9 s on two cores.

### Sizing

`specs/gc3t.yaml` names the kit, the rows of the locked specification whose limits it reads (retention_85c, write_time, read_swing, read_access, offset_sigma, cell_area, and the mismatch rows retention_85c_mismatch and read_swing_mismatch, whose 30 samples of 64 cells put the worst cell 3.28 sigma of each device's threshold from nominal and the worst of 240 rows 2.64 sigma), the supplies crossed with every corner and temperature, the design targets (hand retention three times its limit on nominal devices and one and a half times on the worst cell, hand write time half its limit, the weakest-sample swing 1.1 times its limit at ss -40 C 1.62 V and the limit elsewhere, offset sigma 6 mV, and for gc3t_sa a decision time of 0.5 ns at 60 mV held by hand to 0.8 of it, a switch lag of 0.05 of the sampling edge, recovery to 5 mV below the supply and 0.4 ns to DOUT), the choices (the cell device and nfet_01v8_lvt for MS and MR, at most four reference and four timing units, at most eight nfet_01v8 W 4 capacitors on RBL_REF) and the design assumptions (an 8 x 8 array, 3 ns write pulse, t_RS 3 ns at the read access corner, a 20 ns latest sampling edge, a 0.8 V least input of the amplifier, the wiring that signoff extracted from gc3t_cell and gc3t_sa and the benches' stand-ins for the amplifier side of each line, whose load the sizing takes from the pfet_01v8 tables). For every choice the report gives the equation, the table values used, the result and the condition that set it:

- MW length: the least off current of the worst cell, the worst within 0.02 um of each length raised by the cell's own threshold shift, at VGS 0 and VDS at the supply over every hot condition, up to 0.30 um; the longest length, of least threshold mismatch, is tried as well.
- MW width: the write time, the integral of C_SN / I over the storage node's own voltage. The write time of the least MS bounds each MW size's margin, so a size whose bound cannot beat the margin already kept is not sized.
- Timing drop D_T: the largest drop of the timing bitline, in 50 mV steps, that keeps MR of a fresh 1 saturated and the bitline above the amplifier's least input at every condition.
- Reference and timing units: for MS and MR in each device and each count of 1 to 4 reference units N and 1 to 4 timing units M, the least MS gate area that holds every target, with the capacitors on RBL_REF that balance the two swings (f = N C_RBL / C_RBL_REF). The weakest sample is the lesser of the worst cell of the block against a nominal row, (I_w1 - f I_1) t_S / C_RBL and (f I_1 - I_s0) t_S / C_RBL, and the worst row, whose units are each drawn against the weakest of its cells, (I_w1,row - f I_ref,s) t_S,early / C_RBL and (f I_ref,w - I_s0,row) t_S,early / C_RBL. Of the candidates that hold, the least block area (the rows' cells as drawn and the capacitors' gate area) is kept; every candidate is in the report.
- MS and MR: within that search, retention C_SN dV / I_off holds at every hot condition on nominal devices and on the worst cell, for each stored value with its own C_SN, the self-timed sampling edge t_S = min(D_T C_RBL_TIM / (M I_1), 20 ns) comes within t_RS at ss_hot, and the cell, drawn by the generator in Magic, fits the area limit.
- Sense amplifier: the least gate area with sigma_in^2 + (sigma_latch_n^2 + sigma_latch_p^2) / G^2 within 6 mV, latch devices at least W 1 L 0.5.
- Sense amplifier devices: every other device of gc3t_sa is the least width of the tables at L 0.15 that holds its figure at every condition. The isolation switch's lag tau = C_in / g_on is held to 0.05 of the sampling edge, and its channel charge, split between input and line by their capacitances with the half-width dummy taking half back, to 14.4 mV of difference between a data and a reference input (offset_total's 30 mV less three offset sigmas); the precharge device recharges RBL from the lowest level of a fresh 1 in the window, and the resets the X nodes and outputs, to 5 mV below the supply within the 3.9 ns recovery; the output inverters and NOR latch turn DOUT over within 0.4 ns with 10 fF on it; and the tail holds the decision time at 60 mV, t_1 + t_2 + t_3 of the StrongARM with floating inputs, to 0.8 of the 0.5 ns target at the read access corner. Each node counts its devices from the tables and its wiring from signoff's extraction of gc3t_sa (input 4.12 fF, X 3.62 fF, output 6.08 fF), carried back into `specs/gc3t.yaml` as for the cell.

`rajcellsizer size` with these arguments, with the tables in place, printed on main at fdf9776 (`make size` outside CI, two cores):

```
mw = W 1 L 0.3
ms = W 0.42 L 0.8
mr = W 0.42 L 0.15
sa_input = W 4 L 0.5
sa_latch_n = W 1 L 0.5
sa_latch_p = W 1 L 0.5
sa_tail = W 1 L 0.15
sa_reset = W 0.42 L 0.15
sa_isolation = W 4 L 0.15
sa_isolation_dummy = W 2 L 0.15
sa_precharge = W 0.42 L 0.15
sa_buffer_n = W 0.84 L 0.15
sa_buffer_p = W 0.84 L 0.15
sa_sr_n = W 0.84 L 0.15
sa_sr_p = W 0.84 L 0.15
read_device = nfet_01v8_lvt
reference_units = 4
timing_units = 4
reference_capacitors = 8 x nfet_01v8 W 4 L 0.8
reference_precharge = 15
reference_position = 0.274
timing_drop_mv = 400
row_driver_wwl_input_p = W 1 L 0.15
row_driver_wwl_input_n = W 2 L 0.15
row_driver_wwl_p = W 4 L 0.15
row_driver_wwl_n = W 1 L 0.15
row_driver_rwl_input_p = W 1 L 0.15
row_driver_rwl_input_n = W 0.84 L 0.15
row_driver_rwl_p = W 4 L 0.15
row_driver_rwl_n = W 1 L 0.15
write_driver_input_p = W 0.84 L 0.15
write_driver_input_n = W 0.84 L 0.15
write_driver_output_p = W 0.84 L 0.15
write_driver_output_n = W 0.84 L 0.15
reference_driver_nor_n = W 6 L 0.15
reference_driver_nor_p = W 1 L 0.15
reference_driver_delay_n = W 0.42 L 0.15
reference_driver_delay_p = W 0.42 L 0.15
reference_driver_delay_stages = 2
reference_driver_line_p = W 8 L 0.15
reference_driver_line_n = W 4 L 0.15
reference_driver_sense_p = W 1 L 0.15
reference_driver_sense_n = W 3 L 0.15
timing_detector = pfet_01v8_lvt W 4 L 0.35 against nfet_01v8 W 0.42 L 0.3, 0 delay stages, 7 timer capacitors
report = build/size/gc3t_sizing.md
sizes = specs/gc3t_sizes.yaml
unmet: write time of a 1 at fs 85 C 1.62 V is 1.61 ns
unmet: isolation of the sense amplifier: tau / t_S = C_in / (g_on t_S) is 0.0575 of t_S at sf -40 C 1.98 V against 0.05 of t_S
unmet: isolation dummy of the sense amplifier: dV = Q_ch (C_in / (C_in + C_line) - 1/2) / C_in, reference less data is -122 mV at ff 85 C 1.98 V against 14.4 mV
unmet: tail of the sense amplifier: t_1 + t_2 + t_3 of the StrongARM with floating inputs is 0.842 ns at ss 85 C 1.62 V against 0.4 ns
seconds = 134.0
```

The sizes file it wrote equals the committed one, and the CI run of `doc/ci_budget.md` wrote it again from fresh tables. Figures of that report:

| figure | value | where |
|---|---|---|
| worst-cell threshold shift, z = 3.28 of 1920 draws | 30.9 mV for MW, 29.9 mV for MS, 73.6 mV for MR | tt_mm sigma at the cell's sizes |
| judged MW leakage at L 0.30, W 1, worst cell | 16.5 pA (8.16 pA nominal) | sf 85 C 1.98 V |
| worst write time | 1.61 ns, over the 1.5 ns target and within the 3 ns limit | a 1 at fs 85 C 1.62 V |
| timing drop D_T | 400 mV, the largest with MR saturated | set at sf 85 C 1.62 V |
| reference and timing units | 4 and 4 with MS and MR in nfet_01v8_lvt, f = 0.274 (0.267 to 0.279 over the conditions), 784 um2 of block | no nfet_01v8 candidate holds fs -40 C 1.62 V within the area limit |
| weakest-sample swing | 60.5 mV for a stored 0 at fs -40 C 1.62 V against 60 mV; at ss -40 C 1.62 V 90.1 mV for a 1 (worst cell) and 68.4 mV for a 0 (worst row) against 66 mV | fs -40 C 1.62 V |
| sampling edge at ss_hot | 2.23 ns, against t_RS 3 ns | ss 85 C 1.62 V |
| shortest hand retention | 110.1 us nominal and 36.8 us for the worst cell, against targets of 30 us and 15 us | sf 85 C 1.62 V, a stored 1 |
| short_write_length leakage factor | 0.67 to 9.24 (stored 1 and 0), below the margin at every hot condition | ss 85 C 1.62 V to ff 85 C 1.98 V |
| offset sigma | 5.22 mV (input pair 3.93 mV, latch pairs 9.66 and 9.71 mV over a gain of 4) | tt_mm, 25 C |
| isolation switch | W 4 with a W 2 dummy; lag 0.0575 of t_S against 0.05, unmet; charge split 121.7 mV against 14.4 mV, unmet | sf -40 C 1.98 V and ff 85 C 1.98 V |
| precharge, reset, output | W 0.42 (3.17 ns), W 0.42 (1.39 ns) against 3.9 ns; W 0.84 (0.351 ns) against 0.4 ns | sf -40 C 1.62 V |
| decision time at 60 mV | 0.842 ns with the tail at W 1, against 0.8 of 0.5 ns, unmet | ss 85 C 1.62 V |
| drawn cell area | 5.928 um2 (2.920 x 2.030 um bounding box), against 6 um2 | as drawn |

The unmet targets are the design's own, not the specification's: the write time target is half its limit, and the three of gc3t_sa stand in `signoff/pending` (`rajcellsizer:target:sa_isolation_lag`, `rajcellsizer:target:sa_injection`, `rajcellsizer:target:sa_decision`) with the bench's figures. The tail is the width of least hand decision time, W 1 (0.842 ns; W 0.63 gives 0.889 ns and W 2 0.845 ns), since the latch's regeneration, not the tail, sets it (design review, A4). A stored 0 is the source of MW, so its leakage falls as it rises and its hand retention runs to seconds; the retention bench agrees that no stored 0 fails within its window. The search over the two devices, sixteen pairs of counts and the capacitors takes most of the command's time.

The storage node capacitance counts the overlap of the MS gate to its drain and source (twice cgdo, 0.2 fF at W 0.42), which the model's cgg leaves out: the proof against a simulated charge of the storage node at 0 V (`tests/test_proofs.py`) found C_SN 22.9 % low without it.

### Periodic steady state

`rajcellsizer pss` finds the periodic steady state of a bench by the shooting method of Lecture 8, Introduction to RF Simulation (Jaeha Kim, Seoul National University), sections Periodic Steady-State (PSS) Analysis and PSS Method 2: Shooting Newton, since ngspice has no such analysis. It netlists the bench with xschem in batch and takes the state nodes and their start from the bench's `.ic` line. Each run is one period of `.tran` from the iterate x, in one deck that holds the circuit once more for each state, that state perturbed by 1 mV, so that every column of the Jacobian J = dx(T)/dx(0) comes from the same time steps. The deck is one ngspice run with one thread. Newton solves (J - I) dx = -F with F = x(T) - x(0), cuts a step to 1 V in its largest component, and stops when every component of F is below 0.1 mV, or fails after 20 updates, or sooner once the largest component of F has grown at three updates running, because Newton's updates shrink it near a periodic state and each update costs a run of every copy. The cell with its word-line clocks is a linear periodically time-varying system about that state (the same lecture, sections RF Characteristics II: Linear Time-Varying and Linear Time-Varying System Basics). J is its monodromy matrix, so its eigenvalues, the Floquet multipliers, are what is left of a deviation from the periodic state after one period. A multiplier of magnitude 1 or more, no convergence, a period that is not a positive time, or a missing or garbled bench stops the command with a message and exit status 2, and leaves no report or plot. Every source of a bench must repeat with the period, as the lecture's section Dealing with PSS Convergence Issues requires.

Once converged, the periodic state is run for two more periods in a deck of one copy. The first gives the bench's `.meas` figures, and the second is the waveform that the report (`build/pss/BENCH.md`) plots, because its time steps carry a whole period's history as those of a long run do. `make pss` on the sizes of this README printed, in 129.1 s on one core:

```
bench = benches/retention_refresh.sch
period_us = 10
iterations = 4
simulated_periods = 122
residual_mv = 0.02298
largest_multiplier = 0.7070
multipliers = 0.7070 0.7070 0.7070 0.7067 0.7067 0.7067 0.7067 0.7064 0.6454 0.6454 0.6454 0.6454 0.6453 0.6452 0.6452 0.6452 0.6265 0.0379 0.0001 -0.0000 0.0000 -0.0000 -0.0000
state xvictim.sn = 1.04237
state xother.sn = -0.06520
state xref0_0.sn = 1.05279
state xref0_1.sn = 1.05279
state xref0_2.sn = 1.05279
state xref0_3.sn = 1.05279
state xref1_0.sn = 1.29849
state xref1_1.sn = 1.29849
state xref1_2.sn = 1.29849
state xref1_3.sn = 1.29849
state xtim0_0.sn = 1.05276
state xtim0_1.sn = 1.05276
state xtim0_2.sn = 1.05276
state xtim0_3.sn = 1.05276
state xtim1_0.sn = 1.29846
state xtim1_1.sn = 1.29846
state xtim1_2.sn = 1.29846
state xtim1_3.sn = 1.29846
state xvictim.mid = 0.00000
state xother.mid = 1.11302
state rbl = 1.79999
state rbl_ref = 1.80000
state rbl_tim = 1.79999
data = 1.39001
reference = 1.6786
swing = 0.288591
fired = 1.8
seconds = 129.1
report = build/pss/retention_refresh.md
plot = build/pss/retention_refresh_sn.png
```

The slowest modes are the reference and timing cells of row 0 (0.707, eight of them), then those of row 1 (0.646) and the victim (0.627). The bitlines and the victim's read node are driven at the period's start and have multipliers near 0. The units of a row are alike cells with alike stimuli, so their states agree and their multipliers repeat. A storage node keeps part of a deviation through its refresh because a write of 1 ends with MW in subthreshold: the less a cell loses between writes, the less its write moves it. The victim's WBL is low through the whole period, so it loses and regains the most and keeps the least of a deviation. The reference and timing cells of row 0 are held by WBL_REF and WBL_TIM through row 1's held write. With 23 states each Newton run holds 24 copies of the circuit, so shooting simulated 122 periods.

The proof in `tests/test_pss.py` runs the bench from the same start as a brute-force `.tran` of 50 periods, beside the shooting run. The victim's storage node in the last of the 50 periods must agree with the shooting's periodic waveform within 1 mV at every sample of that waveform. The largest Floquet multiplier must agree within 10 % with the ratio of successive deviations of the brute-force run from the periodic state, read at the first period whose deviation is below 5 mV. The swing of the bench's `.meas` must agree within 1 mV with the swing read from the brute-force run's last period. The newton_sign fault patches the Newton update's sign, after which the largest component of F grows at every update and the shooting stops with no periodic state (on the cell of one reference and one timing unit, before the stop at three growing updates, F grew to 21.3 V in 20 updates, with steps cut to 1 V), and the comparison test fails. The proof printed, on the sizes of this README, in the CI run of `doc/ci_budget.md` (main at 324703b), with the two runs side by side on its two cores:

```
pss proof: xvictim.sn of the periodic state against period 50 of a brute-force run: 0.0008 mV at most, at 9.9001 us; simulated periods 50 against 122, a ratio of 0.41; run times 12.4 s against 86.9 s
pss proof: largest Floquet multiplier 0.7070; brute-force deviation ratio 0.6943 after period 6 (3.914 mV); within 0.1 mV of the periodic state after 17 periods, 0.14 of the shooting's periods
```

On this bench shooting simulates more periods than brute force needs. Its multipliers are at most 0.71, so a long run settles within 0.1 mV of the periodic state in 17 periods, while each Newton run costs as much as its 24 copies. Shooting pays where a multiplier lies near 1, which here would mean a cell that loses almost nothing between refreshes.

The waveform compared comes from a deck of one copy, as the brute-force run does. On the cell of one reference and one timing unit (main at b63d4d8), copy 0 of the last Newton run, which shares its time steps with the eleven perturbed copies, differed at the fast edges of the refresh from the brute-force run's last period by up to 1.02 mV on the victim's storage node, just after RWL0 rises. The first period of a one-copy deck from the periodic state differed by 0.016 mV at ngspice's default tolerances, and the second by 0.012 mV. Tighter tolerances made it worse, because they change the steps without making two runs alike: the first period differed by 0.89 mV with reltol 1e-4, and by 1.7 mV with chgtol 1e-18 (design review, P1).

The refresh period that the bench can use at sf_hot follows from the swing of the periodic state's refresh read. The table below was made on the cell of one reference and one timing unit (nfet_01v8 MS and MR W 0.84, main at b63d4d8), each period by `rajcellsizer pss benches/retention_refresh.sch --period T`, eight at once on separate cores, and has not been made again on the cell of this README, whose 10 us run gives a swing of 288.6 mV:

| period T (us) | swing (mV) | detector fired | victim SN at the period's start (V) | largest multiplier | iterations | simulated periods |
|---|---|---|---|---|---|---|
| 10 | 483.9 | yes | 1.1157 | 0.766 | 5 | 74 |
| 30 | 456.8 | yes | 1.0835 | 0.474 | 4 | 62 |
| 100 | 368.1 | yes | 1.0649 | 0.098 | 3 | 50 |
| 200 | 317.9 | yes | 1.0624 | 0.015 | 3 | 50 |
| 300 | 164.1 | yes | 1.0617 | 0.019 | 3 | 50 |
| 350 | 64.7 | yes | 1.0616 | 0.012 | 3 | 50 |
| 400 | -1.0 | yes | 1.0616 | 0.002 | 3 | 50 |
| 500 | -27.1 | yes | 1.0608 | 0.004 | 3 | 50 |
| 1000 | -2.5 | no | 1.0605 | 0.000 | 3 | 50 |

On nominal devices the refresh read keeps its 60 mV up to a period of about 350 us. Past that the victim, whose WBL stays low, decays below its reference and timing cells, which row 1's held write keeps charged for 30 % of each period, so the swing falls through zero while the detector still fires. At the refresh read the victim's storage node stands at 0.577 V against 0.711 V for its reference cell with a 350 us period, and at 1.101 V against 1.116 V with a 10 us period. At 1 ms the timing cell has decayed too far to fire it. The block's usable refresh period at sf_hot is set lower than this by its worst cell: the retention bench's worst cell over 30 mismatch samples at sf_hot holds 131.7 us under a held write that lasts the whole hold. A 10 us refresh leaves that cell 13 times its period. Refresh also raises the stored 1 itself. At a 10 us period the victim starts each hold at 1.116 V against 1.061 V when each write starts from a decayed cell, because the write of a 1 is not finished in 3 ns and each refresh begins where the last left off. The retention bench writes each cell once, from 0 V, so its figures understate the 1 that a block refreshed every 10 us holds.

### Offset and noise

`rajcellsizer offset` measures gc3t_sa as a clocked comparator that decides at random near its trip point, after J. Kim et al., "Simulation and Analysis of Random Decision Errors in Clocked Comparators" (IEEE Transactions on Circuits and Systems I, 2009). The amplifier is clocked for many decisions at one input difference with its noise as random sources, the fraction of decisions that read high is counted at a few inputs about the trip point, and P(high) = Phi((v - offset) / sigma_n) is fitted to the counts. Its noise is that of a time-varying circuit, whose gain from a noise source to the decision changes through the clock period (Lecture 8, Introduction to RF Simulation, section RF Analysis Modes: Periodic Noise), so the transient with the noise as a source weighs it where `.noise` at one operating point cannot.

The bench `benches/sa_decision.sch` is typed out by `python -m rajcellsizer.offset schematic` and committed. It holds one schematic gc3t_sa, a capacitor on its data line for the column of eight cells (5.738 fF) and one on RBL_REF for the line less the one amplifier drawn (402.4 fF), both from the sizing's hand figures at tt, 25 C, 1.8 V. Both lines are held through ideal switches at the reference's level at the sampling edge and let go at every multiple of the 2.5 ns period. The isolation switches open 0.1 ns later, CLK rises 0.5 ns after them, the outputs are judged 1.7 ns after the release, CLK falls at 1.8 ns and the switches close at 1.95 ns, before the lines are set again. High is the decision for a data line above the reference (a 0 read), and the input v is V(RBL) - V(RBL_REF) on the lines, so the offset holds the switches' charge injection.

| source | where | sigma | sized from |
|---|---|---|---|
| Vnoise_sn | in series with the data line's level | sqrt(kT / C_SN), one value a period, changing mid-period | C_SN at the operating point of magic's extraction of gc3t_cell, the least over stored levels of 0 V to 1.2 V |
| Inoise_cmp | a current between the integrating nodes X_N and X_P of gc3t_sa | sqrt(S_i / (2 NT)), one value every NT = 19.7 ps | `.noise` of gc3t_sa at its sampling operating point |

The sampling operating point has CLK high, the switches on, both inputs at the lines' level and both X nodes held at the supply by noiseless 100 ohm probes, as at the start of integration, where the input pair is saturated. The white input noise S_in is the least of `.noise`'s input-referred spectrum between 100 MHz and 10 GHz, and S_i = S_in |H|^2 / |Z|^2 refers it back to a current between the X nodes, with H the gain from the data line to V(X_N) - V(X_P) and Z the transimpedance between them at 1 GHz. A white source of one value every NT has the one-sided density 2 sigma^2 NT below 1 / NT, which `tests/test_trnoise.py` proves on an RC filter at 10 fF and 40 fF: the transient's output variance agrees with `.noise`'s integrated output noise and with kT/C within four standard errors of its batch means (about 2.5 %), a source of twice the power fails, and the variance ratio of the two capacitances is 4. The sources are ngspice's `trrandom`, whose Gaussian values repeat under `setseed`; `trnoise` drew a new sequence on every run of one deck under `set rndseed`, `.option seed` and `setseed` alike, so it cannot serve fixed seeds. The test also runs `trnoise` and prints its figures as a score that gates nothing. The comparator's sigma that `.noise` predicts is sqrt(S_in / (2 t_int)), with t_int from the clock's middle until the X nodes' common level has fallen by the threshold of the latch NMOS.

On each mismatch sample (seeds S to S + N - 1, the kit's tt_mm section) a trip search of 14 bisection steps over plus and minus 250 mV finds the trip point with both sources removed, then seven steps 0.8 predicted sigma apart about it each count 10 decisions with both sources on. The tail of gc3t_sa recovers from a decision only through its input pair, so a decision 2.5 ns after another meets a tail about 0.5 V lower than one from rest and its trip point differs (25 mV in one sample, design review, A6). The first decision of every run only sets that state and is not counted, and the trip search judges the second. The fit is by maximum likelihood with scipy, and its standard errors come from the expected information. A sample with fewer than two steps strictly between all low and all high stops the command with an error. The error probability at an input is read from the fit against the correct decision for that input, high above the trip point, and the report gives it 30 mV past each sample's trip point (`--input-mv`). The comparator alone (Vnoise_sn off) is measured on nominal devices with 30 decisions a step, twice as wide. Samples run on the cores with a progress bar, one ngspice run with one thread in each sample's own folder. A missing or garbled bench, a bench without the two sources or with its own analysis, `--mc` below 1, a seed that is not a whole number or a sample that cannot be fitted stops it with exit status 2 and no report.

`rajcellsizer offset benches/sa_decision.sch --mc 40 --seed 7`, run outside CI on main at 2c7b093 on four cores, printed (progress lines left out):

```
bench = benches/sa_decision.sch
samples = 40
first_seed = 7
last_seed = 46
kt_c_mv = 1.3484
storage_capacitance_ff = 2.2640
comparator_noise_mv = 0.7953
offset_mean_mv = -75.3107
offset_sigma_mv = 7.3164
noise_mean_mv = 1.8986
noise_sigma_mv = 0.4160
noise_largest_mv = 2.9309
error_past_trip_mv = 30
error_probability = 6.859e-25
comparator_alone_noise_mv = 1.3477
seconds_sizing = 53.8
seconds_samples = 172.6
seconds_fit = 473.4
seconds_trip = 203.9
report = build/offset/offset.md
plot = build/offset/offset.png
```

The `make offset` step of CI on main at eec0eb4, on two cores while other runs loaded the machine, printed every figure above to the last digit, with seconds_sizing 86.0, seconds_samples 392.0, seconds_fit 552.3 and seconds_trip 225.0.

seconds_fit and seconds_trip are the sums over the samples of the sweeps with their fits and of the trip searches, in seconds of one core: 11.8 s and 5.1 s a sample on four cores, the fit 2.3 times the trip search, and 13.8 s and 5.6 s a sample in CI, 2.5 times. The sizing covers the 8 corners of the specification and the 5 crossings. The offset here is the line's trip point with the bench's line capacitances, -75.3 mV in the mean because the data line holds 5.7 fF against RBL_REF's 402 fF and takes far more of the switches' charge; sa_offset gives the offset at the latch inputs. C_SN is 2.264 fF at 0 V, against 2.263 fF by hand in the sizing. The sigma that the sources predict is 1.565 mV, and the samples' fitted sigma is 1.21 times that; the comparator alone fitted 1.348 mV against 0.795 mV from `.noise`, 1.69 times (design review, A7).

The proof (`tests/test_offset_proof.py`) reads the report of `make offset`. Every sample's fitted offset lies within four of its standard errors (0.30 mV to 0.50 mV), plus the search's last step of 0.03 mV, of the trip search's on the same seed, the largest distance 2.7 standard errors; the same offsets with their sign turned or doubled fail on every sample. The comparator alone lies between 1 and 2.5 times the `.noise` figure and the samples' mean sigma between 0.75 and 1.6 times the predicted one, so a source off by a factor of 2 fails either window. The kT/C source is held to sqrt(kT / C_SN) at 25 C, and C_SN to the sizing's hand figure within 5 %.

The decision bench is `python -m rajcellsizer.decision measure`, which signoff runs at every corner for the stretch row decision_error. At each corner it runs `.noise` and the integration time of a noiseless decision on signoff's extracted gc3t_sa, with the latch NMOS threshold of the offset run's sizing there, and takes the sigma the sources predict there, hypot(kT/C, comparator), times the largest fitted sigma of `build/offset/offset.json` over the sigma predicted at tt. It prints error_probability = Phi(-(swing - 30 mV) / sigma) at the corner's least first-read swing of a stored 1 or 0. Until the swing bench exists, those swings are the retention bench's on nominal devices at each corner, written to `specs/gc3t_swings.yaml` by `python3 -m rajcellsizer.decision swings` from `signoff sim signoff/gc3t_array.toml retention --corner C --samples 0` on main at d3f1baa and, for the crossings, of `signoff/gc3t_crossings.toml` at e7c55da (`rajcellsizer:standin:decision_swing`). At ss_cold, with the run above, the extracted comparator gave 0.615 mV against 0.655 mV on the schematic, the noise sigma was 2.52 mV and the least swing, 150.9 mV, lay 48 sigma past the 30 mV allowance, so the error probability printed as 0, below the smallest number a double holds. Every corner and crossing gave 0, more than 48 sigma past the allowance on nominal devices (doc/crossings.md).

## Repository

| folder | holds |
|---|---|
| `rajcellsizer/` | the Python package: kit, tables, hand equations, sizing of the cell and the sense amplifier, report, drawn area, the bench generators, the periodic steady state, the guard ring check, the offset and noise fit and the decision bench |
| `specs/` | the sizing specification, the generated sizes file and the swings that the decision bench stands in for |
| `xschem/` | cell schematics and symbols, the scripts that type out the tile's, gc3t_sa's and the drivers' schematics (and the drivers' symbols), and the xschem rc file |
| `layout/` | Magic Tcl generators and their rules |
| `benches/` | the retention bench and its short form, the refresh bench, the offset bench and the decision bench of `rajcellsizer offset` (sa_decision), typed out by `rajcellsizer.retention`, `rajcellsizer.refresh`, `rajcellsizer.sa_offset` and `rajcellsizer.offset`, and `benches/probes/`, short ngspice probes of the cell for the design review, run outside CI by `benches/probes/run` |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
| `doc/` | design review table, probe report, CI budget, corner crossings and the periphery |
| `tests/` | pytest tests, cases written here (`tests/cases/`), fixtures from elsewhere (`tests/fixtures/`) and fault patches (`tests/faults/`) |

Built files go to `build/` and are never committed.
