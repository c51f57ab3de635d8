# Periphery: drivers and timing

The row drivers, the write drivers and the drivers of the reference and timing write lines are drawn from transistors of sky130A (nfet_01v8 and pfet_01v8, L 0.15 um). Their sizes come from `rajcellsizer size` (section Drivers of the sizing report) and stand in the `drivers` section of `specs/gc3t_sizes.yaml`.

## Circuits

| cell | from | to | circuit |
|---|---|---|---|
| gc3t_rowdrv | WROW[i] | WWL[i] | inverter with its NMOS source on EN_N, then the WWL driver |
| gc3t_rowdrv | RROW[i] | RWL[i] | two inverters |
| gc3t_wdrv | DIN[j] | WBL[j] | two inverters |
| gc3t_refdrv | WROW[7:0] | WBL_REF, WBL_TIM | NOR of the eight WROW onto X, a delay chain from X to XD, and a NAND2 of X and XD on each line |
| gc3t_refdrv | WBL_REF, WBL_TIM | EN_N | NAND2 of the two lines |

The order that the design review asks for (R13) is built into the circuit rather than left to a race of delays. A word line rises only after both reference lines are high: the NMOS of a row's first WWL stage takes its source from EN_N, which the sense NAND2 pulls low only once WBL_REF and WBL_TIM have both passed its switching point, so WWL_N of the selected row cannot fall, and WWL cannot rise, before then. Until EN_N falls the selected row's WWL_N is held at VDD by its own charge, for about 0.3 ns. The lines rise one gate after X falls, through a NOR of eight parallel NMOS, and the hold-back costs the word line that gate, the lines' rise to the sense gate's switching point and the sense gate.

The lines fall only after the word line is off. When WROW falls, WWL falls through the two stages of its row. X must rise through the NOR's eight series PMOS, and the lines' NAND2 pulls them low only when both X and XD are high, so the lines stay high until X has risen and the delay chain (two inverters of W 0.42 um) has turned. The fall margin is therefore large at every corner (2.8 ns to 8.7 ns in the bench), and the lines stay high for that long after the last write. A write of another row inside that time finds the lines already high, and its word line rises without waiting for EN_N.

The gating sits in the first stage rather than in the driver's PMOS source. The WWL and RWL drivers of a row share one slice of gc3t_rowdrv and so one source strip, and a switched driver supply would also carry the drain junctions of every row's driver.

## Sizing

The word line's load is the MW gates of its eight data cells and its four reference and four timing units, with their wiring on metal 1; the write bitline's is the eight MW drains on it and its metal 2. The sizing report gives every equation. Each driver is the least of a ladder of widths whose far-end edge, by hand, is within 0.8 of the 0.5 ns target at ss 85 C 1.62 V. The hold-back path is sized in step with the WWL driver (the first stage's NMOS at half its width, the sense NMOS at three quarters and the lines' PMOS at twice), and the RWL and WWL drivers take the larger of their two widths because they share one slice.

| figure at ss_hot | hand | bench | bench over hand |
|---|---|---|---|
| WWL far end, WROW at 50 % to 90 % | 0.372 ns | 0.493 ns | 1.33 |
| RWL far end, RROW at 50 % to 90 % | 0.156 ns | 0.199 ns | 1.28 |
| WBL far end, DIN at 50 % to 90 % | 0.257 ns | 0.334 ns | 1.30 |

The hand edges take each stage from a step at its input, so they are short of the bench by about a third; `tests/test_drivers.py` holds each ratio between 0.7 and 1.45, which a hand figure half or twice as large fails. The hand rise margin of the reference lines is worse: it leaves out the lines' slow rise at the sense gate's input, and comes out between -30 ps and +23 ps over the sizing's conditions, against 31 ps to 97 ps in the bench. The order is therefore judged by the bench at every corner, and the hand figure is only reported.

## Bench

`build/venv/bin/python -m rajcellsizer.drivers bench` netlists the driver schematics and gc3t_cell with xschem and runs, at every corner of the lock and of `signoff/gc3t_crossings.toml`, one transient of 20 ns with a time step of at most 5 ps: gc3t_refdrv, eight gc3t_rowdrv and eight gc3t_wdrv on 128 schematic gc3t_cell (eight rows of eight data cells, four reference and four timing units), with each word line, bitline and reference line an RC ladder of the hand figures (per cell, signoff's extracted wiring of gc3t_cell and the kit's metal sheet resistance, both moved by the corner's res and cap). Row 0 is written from 2 ns to 5 ns with DIN0 high, and read from 14 ns to 17 ns. It writes `build/drivers/bench.md` and `bench.json`, and exits 1 if the order breaks at any corner or an edge misses the target at ss 85 C 1.62 V.

The rise margin is the time from the later line's far end at 90 % to the WWL near end at 0.3 V, the fall margin the time from the WWL far end at 0.3 V to the earlier line's near end below 90 %. Each line is judged at its worse end, and the write device counts as off below 0.3 V. The storage nodes of row 0's first data cell, reference unit and timing unit are read 2 ns after the write.

The table was made by `build/venv/bin/python -m rajcellsizer.drivers bench --jobs 2` on this change, two runs at once on two cores (2 min 52 s). Times are in ns.

| corner | WWL rise | WWL fall | RWL rise | RWL fall | WBL rise | WBL fall | rise margin | fall margin | SN data / REF / TIM (V) | run (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.350 | 0.304 | 0.142 | 0.219 | 0.234 | 0.133 | 0.055 | 4.351 | 0.916 / 0.916 / 0.916 | 21.2 |
| ss_hot | 0.493 | 0.435 | 0.199 | 0.321 | 0.334 | 0.192 | 0.097 | 6.532 | 0.789 / 0.789 / 0.789 | 21.9 |
| ff_hot | 0.268 | 0.250 | 0.106 | 0.170 | 0.164 | 0.102 | 0.036 | 2.789 | 1.116 / 1.117 / 1.117 | 23.4 |
| sf_hot | 0.353 | 0.311 | 0.146 | 0.224 | 0.230 | 0.130 | 0.050 | 3.986 | 0.991 / 0.991 / 0.991 | 24.4 |
| fs_hot | 0.357 | 0.331 | 0.141 | 0.233 | 0.228 | 0.145 | 0.068 | 4.265 | 0.916 / 0.916 / 0.916 | 22.2 |
| ss_cold | 0.518 | 0.403 | 0.212 | 0.304 | 0.383 | 0.187 | 0.088 | 8.662 | 0.704 / 0.704 / 0.704 | 22.1 |
| sf_hot_low | 0.414 | 0.352 | 0.168 | 0.255 | 0.269 | 0.148 | 0.067 | 5.021 | 0.846 / 0.846 / 0.846 | 27.6 |
| fs_hot_low | 0.416 | 0.379 | 0.161 | 0.268 | 0.260 | 0.168 | 0.090 | 5.279 | 0.770 / 0.770 / 0.770 | 21.9 |
| ff_hot_low | 0.347 | 0.306 | 0.133 | 0.211 | 0.208 | 0.127 | 0.062 | 4.029 | 0.826 / 0.827 / 0.827 | 30.2 |
| ss_hot_low_rc | 0.461 | 0.403 | 0.170 | 0.278 | 0.301 | 0.180 | 0.097 | 6.550 | 0.790 / 0.790 / 0.790 | 29.3 |
| ff_hot_high_rc | 0.288 | 0.270 | 0.125 | 0.196 | 0.185 | 0.109 | 0.035 | 2.776 | 1.116 / 1.116 / 1.116 | 24.1 |
| ff_cold | 0.249 | 0.228 | 0.102 | 0.160 | 0.169 | 0.097 | 0.031 | 3.042 | 1.031 / 1.031 / 1.031 | 25.2 |
| fs_cold | 0.411 | 0.343 | 0.162 | 0.248 | 0.275 | 0.158 | 0.081 | 6.220 | 0.684 / 0.684 / 0.684 | 26.9 |

The drivers cost the bench about a third of its time. At ss_hot, run alone on one core, the deck took 24.9 s and 25.1 s with the drawn drivers and 18.1 s and 18.7 s with ideal sources of 0.1 ns edges on WWL0, RWL0, the eight WBL and the two reference lines in their place (1.35 times). The retention bench, whose lines are driven by ideal sources, was not run with the drivers.

The order holds at every corner, the least rise margin being 31 ps at ff_cold and the least fall margin 2.78 ns at ff_hot_high_rc. At ss_hot every edge is within 0.5 ns, the WWL rise by 7 ps. At ss_cold the WWL rise takes 0.518 ns; the target is set at ss_hot only, and write_time (3 ns from WROW at 50 %) is the specification's limit on the whole write. Each reference and timing unit stores the same level as the data cell of its row to within 1 mV at every corner.

## Layout

`layout/gates.tcl` draws CMOS devices from `layout/rules.tcl` in two families. Rows place single-finger devices with vertical gates in an NMOS row over a p-tap strip and a PMOS row under an n-tap strip in its own n-well, and run each terminal on its own metal 1 stub to a metal 2 track of its net in a channel between the rows. Slices stack one or two inverters along y with horizontal gates, the NMOS and PMOS side by side between a p-tap column and an n-tap column, for a cell whose height is fixed by the array; the two inverters of a slice share their source strip, and their gate contacts sit in two slots between the NMOS and the PMOS. Both families can be drawn mirrored or turned through a frame.

| cell | drawn as | size (um) | signoff area figure (um2) |
|---|---|---|---|
| gc3t_rowdrv | three slices: the first WWL stage, the first RWL stage mirrored onto its n-tap, and the two drivers on the second's p-tap | 16.680 x 1.780 | 35.963 |
| gc3t_wdrv | one slice of stage 1 and the driver, turned so that its taps run across the column | 2.780 x 4.500 | 14.13 |
| gc3t_refdrv | rows and a channel of 26 tracks | 43.880 x 26.845 | 1190.2 |
| gc3t_timing | rows and a channel of 25 tracks, the NMOS row in the reverse order of the PMOS row | 82.910 x 20.445 | 1710.6 |
| gc3t_rowdrv_tile | three gc3t_rowdrv, the middle one upside down, each with its gc3t_cell on the right | 19.460 x 5.340 | 111.72 |
| gc3t_wdrv_tile | three gc3t_wdrv, the middle one sideways, each above its gc3t_cell turned upside down as the top row is | 8.340 x 6.280 | 55.724 |

The sizes are those the generators print in `make all`, and the area figures come from `signoff run signoff/gc3t_array.toml --only drc,lvs,pex` on the same build, in which every cell passed DRC, LVS and extraction.

gc3t_rowdrv takes its height and the y of the WWL and RWL tracks from the drawn gc3t_cell, and its outputs run out to its right edge on those metal 1 tracks. Its taps run the full height, so that the rows of a column share them, and its n-wells reach 0.18 um past its top and bottom edges, where they meet those of the mirrored rows. VDD, VSS and EN_N run down the column on metal 2, one rail over each tap. The pieces of VDD and VSS are not joined inside the cell, and signoff takes them as joined by the level above (`joined` in `signoff/gc3t_array.toml`), so gc3t_array must strap them. gc3t_wdrv takes the column's width and the x of WBL from the drawn gc3t_cell, drops WBL onto the cell's WBL track on metal 2 at its bottom edge, and keeps its p-tap 0.3 um above that edge, where the top row's cells put diffusion; its VSS rail on metal 1 runs to that edge and meets the cells' VSS rail.

## Timing

gc3t_timing opens the isolation switches of the block's eight sense amplifiers when RBL_TIM has fallen by its trip drop, raises the latch clock once a replica of a switch gate at the far end of the ISO line has seen it nearly up, and fires both from a replica of a timing unit cell when RBL_TIM never falls. The table below was made by `python -m rajcellsizer.timing bench` on commit 6ccb7c0, outside CI, on two cores, from the schematic gc3t_timing, gc3t_sa and gc3t_cell at every corner of the lock and the crossings, and is the bench's own table (`build/timing/timing_bench.md`). The trip drop is RBL_TIM's drop below the supply when DET, the detector's output, stands at half the supply, and the hand figure is that of the sizing's equation at the corner. A switch counts as fully off once its gate is above VDD less 0.1 V, and the gap is the least over the eight columns from that moment to CLK at half the supply at the same latch. The timeout columns come from a read with RBL_TIM left at the supply, and the late column from SAE raised 10 ns after RWL, once the detector has fired. Reset is the time from PRE_N and SAE falling until every output is back within 0.1 V of its idle level at both ends of its line.

| corner | trip drop (mV) | hand trip drop (mV) | firing (ns) | drop at the far switch off (mV) | switch off to CLK, least (ps) | ISO to CLK (ps) | SAE to ISO, timeout (ns) | SAE to CLK, timeout (ns) | late SAE to CLK (ps) | reset (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 708 | 652 | 1.01 | 900 | 288 | 349 | 6.72 | 7.06 | 166 | 0.56 |
| ss_hot | 605 | 566 | 2.20 | 717 | 438 | 505 | 11.60 | 12.10 | 239 | 0.72 |
| ff_hot | 712 | 635 | 0.49 | 1030 | 235 | 283 | 4.28 | 4.56 | 134 | 0.47 |
| sf_hot | 783 | 710 | 0.83 | 1029 | 300 | 362 | 5.97 | 6.33 | 163 | 0.59 |
| fs_hot | 535 | 489 | 1.01 | 702 | 312 | 365 | 7.30 | 7.66 | 178 | 0.56 |
| ss_cold | 701 | 675 | 5.35 | 760 | 425 | 487 | 17.33 | 17.81 | 239 | 0.78 |
| sf_hot_low | 705 | 647 | 1.19 | 885 | 356 | 420 | 7.70 | 8.12 | 188 | 0.66 |
| fs_hot_low | 454 | 424 | 1.70 | 563 | 364 | 426 | 10.14 | 10.56 | 209 | 0.63 |
| ff_hot_low | 556 | 507 | 0.92 | 726 | 303 | 360 | 6.75 | 7.11 | 168 | 0.55 |
| ss_hot_low_rc | 605 | 566 | 2.20 | 717 | 435 | 502 | 11.60 | 12.10 | 236 | 0.72 |
| ff_hot_high_rc | 712 | 635 | 0.49 | 1031 | 236 | 284 | 4.28 | 4.56 | 136 | 0.47 |
| ff_cold | 816 | 739 | 0.51 | 1103 | 216 | 257 | 3.96 | 4.22 | 126 | 0.44 |
| fs_cold | 540 | 526 | 5.27 | 588 | 345 | 402 | 15.55 | 15.95 | 205 | 0.61 |

The timing drop of the sizing is 400 mV. The trip drop follows the threshold of the detector's pfet_01v8_lvt and lies above it at every corner, least at fs_hot_low and greatest at ff_cold, where the cold raises the PMOS threshold, the fast pull-down asks more current of it and the fast read carries RBL_TIM further during the detector's own delay. SAE to ISO through the timer comes 2.95 times (fs_cold) to 8.7 times (ff_hot and ff_hot_high_rc) as long after SAE as the natural firing does in the same bench, and SAE to CLK at most 17.81 ns (ss_cold) against the sizing's maximum delay of 20 ns on the schematic cell. The drawn cell misses it at ss_hot, ss_cold and fs_hot_low. A corner's res and cap move only the bench's wires, so ss_hot_low_rc and ff_hot_high_rc differ from ss_hot and ff_hot by a few picoseconds.
