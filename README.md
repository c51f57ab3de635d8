# rajcellsizer

rajcellsizer sizes gain-cell eDRAM on the SKY130 1.8 V devices. It is proved on one block, gc3t_array: an 8x8 array of three-transistor NMOS gain cells with separate write and read ports, a reference column and clocked sense amplifiers, for microcontrollers that need dense scratch memory without foundry bit cells. Cells are drawn from xschem schematics and Magic Tcl, and every layout and netlist is built from source.

`rajcellsizer size` chooses the sizes of the cell and of the sense amplifier from device tables that `rajcellsizer tables` sweeps from the kit's models, and writes them to `specs/gc3t_sizes.yaml`. The first cell, gc3t_cell, is drawn from that file and is clean in DRC, LVS and extraction. The retention bench holds a block's worth of extracted cells with the reference and timing unit cells of every row, and signoff runs it for every retention row of the specification. `rajcellsizer pss` finds the periodic steady state of a cell under a repeating refresh, read and disturb pattern by shooting-Newton, and a test holds it to a brute-force run of 50 periods. Everything not yet built or not yet met is listed, with its reason, in `signoff/pending`.

## Set-up

On a fresh machine two commands do all the set-up, from the repository root:

| command | does |
|---|---|
| `make signoff` | builds every layout and netlist from source and runs `signoff run signoff/gc3t_array.toml` |
| `make test` | installs the package with its test extras into `build/venv` and runs the tests |

Both need `PDK_ROOT` to name the folder that holds sky130A, and these tools on the PATH: Magic, Netgen, KLayout, xschem, ngspice and `signoff`. `make` stops with a plain message when the kit is not where `PDK_ROOT` says. CI runs `.ci/run`, which installs what it uses, sweeps the tables and runs `make size` on a clean tree and fails if the committed sizes file or bench schematic differs from what its generator writes, builds every layout and netlist, runs `make test` and then `signoff run` whole, and prints the pending list.

## Sign-off

The project needs the machine's `signoff` command, which runs the kit's DRC decks in Magic and KLayout, netgen LVS, extraction and the specification benches on the extracted netlists, and plants the faults listed in `signoff/gc3t_array.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which is where the project stands now. The limits are the locked specification, copied unchanged to `signoff/gc3t_array.limits.toml` by `make lock` and compared on every run.

## Cells

| cell | contents | pitch (um) | signoff area figure |
|---|---|---|---|
| gc3t_cell | MW, MS and MR, a contacted p-tap, WWL and RWL on metal 1, WBL, RBL and two VSS shields on metal 2 | 3.040 x 1.580 (4.803 um2) | 5.819 um2 |
| gc3t_tile | nine gc3t_cell mirrored about both axes as in the array, so that every edge and corner meets its mirror image | 9.120 x 4.740 | 46.21 um2 |

| device | role | W / L (um) |
|---|---|---|
| MW | write, gate WWL, WBL to SN | 0.84 / 0.30 |
| MS | storage and gain, gate SN, source VSS | 0.84 / 0.60 |
| MR | read, gate RWL, drain RBL | 0.84 / 0.15 |

The sizes are those of `specs/gc3t_sizes.yaml`. The signoff area figure is the bounding box of the GDS, which includes the implants that Magic grows 0.125 um past the diffusion shared at the cell edges. In the array those implants overlap their mirror images, so the cell occupies its pitch. The pitches are those the generators print in `make all`, and the area figures come from `signoff run signoff/gc3t_array.toml` on the same build, in the CI run of commit 38cf130.

The cell is mirrored about both axes in the array. Shapes of a net that the mirrored neighbour shares (VSS, the word lines along a row, the bitlines along a column) are drawn up to the cell edge, and every other shape keeps half a spacing rule from it. The VSS line on metal 2 between WBL and RBL shields the read bitline from write data, and the second VSS line on the right edge separates the read bitlines of two mirrored columns. Signoff's extraction of the first drawing (MW 0.42 / 0.18, MS 0.42 / 0.5, in the CI run of commit ad75e4e) gave a coupling per cell of 0.027 fF from WBL to RBL, against 0.107 fF in a drawing without the middle shield, and 0.015 fF between facing read bitlines of a row, against 0.070 fF in a drawing without the edge shield.

`layout/gc3t_cell.tcl` takes its sizes from `specs/gc3t_sizes.yaml`, or from another sizes file of the same form named in `GC3T_SIZES`, and grows the cell to fit longer or wider devices. It refuses a missing or garbled file, a cell device other than nfet_01v8, a length under 0.15 um, a width under 0.42 um, a size off the 5 nm grid, an unknown or missing transistor or size, and MS and MR of unequal width, because the two share one diffusion strip. The schematic `xschem/gc3t_cell.sch` is held to the same file by a test.

## Faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy of the project before it rebuilds what the patch touches (`make layout`, or `make all` for a change of the sizes file). Each must turn a passing check or test into a failing one.

| fault | patch changes | must fail |
|---|---|---|
| sn_rbl_short | a local interconnect strap joins SN to RBL in gc3t_cell, so every cell of the array carries it | lvs |
| spacing_cut | the WWL strap on metal 1 is drawn 0.10 um from the bitline pads | drc |
| short_write_length | MW at L 0.15 um in the sizes file and the schematic, which the layout follows | spec:retention_85c, a listed miss |
| newton_sign | the shooting solver of `rajcellsizer pss` steps against its Newton update | the brute-force comparison test of `tests/test_pss.py` |

short_write_length does not fail. The table gives the leakage factor of MW at L 0.15 um over the drawn L 0.30 um for a stored 1, from the sizing report at each corner's supply, beside the retention that the bench measured on the drawn cells and on a copy with the patch applied (`signoff sim signoff/gc3t_array.toml retention` in each):

| corner | leakage factor, stored 1 | drawn (us) | margin over the 10 us limit | with the fault (us) |
|---|---|---|---|---|
| ss_hot | 0.68 | 464.2 | 46 | 1000.1 |
| ff_hot | 4.48 | 366.5 | 37 | 100.0 |
| sf_hot | 2.18 | 298.1 | 30 | 166.6 |
| fs_hot | 0.99 | 1000.1 | 100 | 1373.8 |
| sf_hot_low | 1.98 | 212.5 | 21 | 128.2 |
| fs_hot_low | 0.93 | 795.5 | 80 | 1000.1 |
| sf_hot, worst of 30 samples | 2.18 nominal | 131.7 | 13 | 36.3 |

The margin exceeds the factor at every corner, so every retention row still holds under the fault. It stays in `signoff/pending` with these figures, because the design is not weakened to catch it.

## Benches

The retention bench `benches/retention.sch` is typed out by `python3 -m rajcellsizer.retention schematic` from the sizes file and the stand-ins of `specs/gc3t.yaml`, committed, and netlisted by `make benches` into `build/benches/retention.spice`, which signoff runs on the extracted gc3t_cell. It holds a block's worth of cells: 64 data cells on WBL0 to WBL7 and RBL0 to RBL7, the reference unit cells of each row on WBL_REF and RBL_REF, and one timing unit cell a row on WBL_TIM and RBL_TIM, every one a gc3t_cell with its own MW on the row's WWL. The rest of the block is stood in for until gc3t_sa, gc3t_ref and gc3t_array exist, and each stand-in is a row of `signoff/pending`.

| stand-in | in the bench | for |
|---|---|---|
| Cin_* | 10 fF on each amplifier input | the input pair of gc3t_sa |
| Miso_* | pfet_01v8 W 4 L 0.15 between each bitline and its amplifier input, eight on RBL_REF | the isolation switches |
| Mpre_* | pfet_01v8 W 1 L 0.15 on every read bitline, gate PRE_N | the precharge devices |
| Bdet, Rdet, Cdet | opens the switches when RBL_TIM has fallen by the timing drop, through 50 ps of RC | the timing detector |
| V* | ideal sources with 0.1 ns edges | the row and write drivers |

Each row is written with a 3 ns WWL pulse, with WBL_REF and WBL_TIM raised 0.5 ns before WWL and dropped 1 ns after it. The bench then holds and reads every row at 2.15 us to 2 ms after its write, three reads a decade, each read with RWL and PRE_N raised together and a window of 20 ns, the latch's maximum delay. It runs two patterns in one transient:

| pattern | data | during the hold | rows read |
|---|---|---|---|
| leakage | 1 in even columns, 0 in odd | every WBL opposite to its data, WBL_REF and WBL_TIM low | all eight |
| held write | 1 in columns 0 to 6, 0 in column 7 | every WBL opposite to its data, row 7 written throughout (a 0 into every column storing 1), WBL_REF and WBL_TIM high | 0 to 6 |

The swing of a cell is taken at its amplifier inputs at the end of the window, V(IN_REF) - V(IN) for a stored 1 and the opposite for a 0. A read whose detector has not fired within the window is lost and ends the cell at the read before it. The post step (`python3 -m rajcellsizer.retention measure`) interpolates each cell's crossing of 60 mV in log time and prints retention_us, the least over every cell and pattern, and the least of each pattern and stored value (retention_one_leakage_us, retention_one_held_us, retention_zero_leakage_us, retention_zero_held_us). A cell that never crosses reports its last read, about 2 ms, logged as a lower bound. One ngspice run of the deck that signoff wrote at sf_hot took 14.0 s under `taskset` on one core, against the 25 s budget.

Signoff runs the bench at the four hot corners (retention_85c), at sf_hot_low and fs_hot_low (retention_85c_low_supply), over 30 mismatch samples at sf_hot with every device of the bench drawn (retention_85c_mismatch) and at tt (retention_25c, stretch). The figures below come from `signoff sim signoff/gc3t_array.toml retention` on the sizes of this README, and the signoff run in the CI run of commit 38cf130 gave the same for every row:

| row | corner | retention_us | worst cell |
|---|---|---|---|
| retention_85c | ss_hot | 464.2 | a stored 1 and 0 under the leakage pattern, ended by a lost read |
| retention_85c | ff_hot | 366.5 | a stored 1, held write |
| retention_85c | sf_hot | 298.1 | a stored 1, held write |
| retention_85c | fs_hot | 1000.1 | ended by a lost read |
| retention_85c_low_supply | sf_hot_low | 212.5 | a stored 1, held write |
| retention_85c_low_supply | fs_hot_low | 795.5 | a stored 1, held write |
| retention_85c_mismatch | sf_hot, 30 samples | 131.7 at the worst sample (sample 8), 202.4 at the best | a stored 1, held write |
| retention_25c (stretch) | tt | 2000.1, a lower bound | no cell crossed |

Under the leakage pattern the reference and timing cells decay with the data, so the swing holds until the timing cell no longer pulls RBL_TIM down by 500 mV within the window, and the read is lost. Under the held-write pattern the reference and timing cells keep their charge while a stored 1 decays, which is the binding case at every hot corner but ss_hot and fs_hot. The configuration sets gmin and abstol to 1e-15. The same deck at sf_hot with ngspice's default gmin of 1e-12 S (abstol kept) gave 215.5 us in place of 298.1 us: the added conductance drains the timing cells, so the leakage pattern loses its reads earlier, and the held-write 1 lasts 250.3 us in place of 298.1 us.

The proof against the hand figures runs the bench at sf_hot (`tests/test_bench_proofs.py`). The retention of a stored 1 under the held-write pattern, 298.1 us, lies between 1.0 and 1.9 times the hand figure of the sizing report, 195.1 us, which takes the worst leakage within 0.02 um of the MW length. A stored 0 fails neither in the bench nor by hand, whose figure is 18 s. The rise of that 0 over 1990 us, 95.7 mV in the bench against 216.6 mV by hand, misses the factor of 2, because the hand figure leaves out the body effect of MW, whose source is the storage node; that case stays in as a listed miss, and the hand rise is held as an upper bound.

The refresh bench `benches/retention_refresh.sch` is typed out by `python3 -m rajcellsizer.refresh schematic` and committed, and `rajcellsizer pss` netlists it itself. It holds the victim cell of row 0 with the reference and timing unit cells of its row, and the same three cells of row 1, which stands for the other rows. Rows 2 to 7 stand on each read bitline as one nfet_01v8 as wide as their six read devices, gate and source at ground as under a stored 1, beside their bitline wiring (6 x 0.49 fF). The switches, amplifier inputs, precharge, detector and drivers are those of the retention bench, with eight amplifier inputs on RBL_REF. The cells are the schematic gc3t_cell at sf_hot (sf, 85 C, 1.8 V), and gmin and abstol are 1e-15. Every source repeats with the period T, which the deck takes from the parameter `period`:

| time in the period | event |
|---|---|
| 0.1 T, 0.3 T and 0.9 T | row 1 is read, RWL1 and PRE_N high for 20 ns |
| 0.5 T to 0.8 T | row 1 is held written: a 0 into its data cell and a 1 into its reference and timing cells, WBL_REF and WBL_TIM high |
| T - 100 ns | refresh read of row 0 |
| T - 60 ns | refresh write of row 0: WBL to 1 (the value read), WBL_REF and WBL_TIM high, a 3 ns WWL0 pulse |
| the rest | WBL low, opposite to the victim's 1, with WBL_REF and WBL_TIM low |

The bench's `.ic` line names the state nodes and their start: the storage nodes of the six cells, the internal read nodes (MS drain, MR source) of both data cells and the three read bitlines, at 0 V but for the bitlines at 1.8 V. Its `.meas` lines print the amplifier inputs at the end of the refresh read's window (data, reference), their difference (swing) and the detector's output (fired, 1.8 V once RBL_TIM has fallen by the timing drop).

## Commands

| command | does |
|---|---|
| `rajcellsizer kit [--kit sky130A]` | checks and prints the kit the tool uses |
| `rajcellsizer tables [--corners ...] [--temps ...] [--jobs N]` | sweeps nfet_01v8, pfet_01v8 and nfet_01v8_lvt into gm/ID, leakage and follower tables under `build/tables/`, and measures pair mismatch at the kit's tt_mm corner; `make tables` |
| `rajcellsizer size --spec specs/gc3t.yaml --corners tt,ss,ff,sf,fs --temps -40,85` | chooses MW, MS, MR and the sense amplifier pairs, writes `build/size/gc3t_sizing.md` with its plots and `specs/gc3t_sizes.yaml`; `make size` |
| `rajcellsizer pss BENCH --period T [--output build/pss]` | finds the periodic steady state of a bench by shooting-Newton and writes a report and a plot of its storage nodes; `make pss` runs the refresh bench at 10 us |

The command `offset` is not built yet and stands in `signoff/pending`.

### Tables

Each device is swept at every corner (tt, ss, ff, sf, fs) and temperature (-40 C, 25 C, 85 C) through the kit's combined model library: drain current, gm, gds and cgg against VGS (0 to 1.98 V in 30 mV steps) and VDS (0 to 1.98 V in 90 mV steps); the off current, drain junction and overlap capacitance at VGS 0 against VDS in 20 mV steps, with gmin 1e-15; and, for NMOS, the follower current with gate and drain at 1.62, 1.80 and 1.98 V against the source. W runs over 0.42, 0.63, 0.84, 1, 2 and 4 um; L in 0.01 um steps from 0.15 um to 0.30 um, because the off current is not monotonic in L, and then 0.35 to 1 um. The pair mismatch is the gate-voltage difference sigma of 64 diode-connected pairs of each of eight sizes at 1 uA/um, with seeds 31, 37 and 41. The threshold sigma of a single cell device is the spread of the threshold shift (delvto) that the kit's tt_mm section gives 64 instances of each cell width (0.42 to 1 um) at every length, for nfet_01v8 and nfet_01v8_lvt, in three runs of 32 sizes each. One ngspice run sweeps one device at one corner over the temperatures, in its own folder with one thread, and the runs are spread over the cores with a progress bar. A table's header holds the kit's model library path, the device, corner, temperature, the ngspice version and a signature of the grid; a table is swept again only when one of them changes. The cold sizing run below swept the 20 table runs it needs and sized in 173.5 s on two cores.

### Sizing

`specs/gc3t.yaml` names the kit, the rows of the locked specification whose limits it reads (retention_85c, write_time, read_swing, read_access, offset_sigma, cell_area, and the mismatch rows retention_85c_mismatch and read_swing_mismatch, whose 30 samples of 64 cells put the worst cell 3.28 sigma of each device's threshold from nominal), the supplies crossed with every corner and temperature, the design targets (hand retention three times its limit on nominal devices and one and a half times on the worst cell, hand write time half its limit, offset sigma 6 mV) and the design assumptions (an 8 x 8 array, 3 ns write pulse, t_RS 3 ns at the read access corner, a 20 ns latest sampling edge, a 0.8 V least input of the amplifier, the wiring that signoff extracted from gc3t_cell and a 12 fF stand-in for the amplifier and precharge on each bitline). For every choice the report gives the equation, the table values used, the result and the condition that set it:

- MW length: the least off current of the worst cell, the worst within 0.02 um of each length raised by the cell's own threshold shift, at VGS 0 and VDS at the supply over every hot condition, up to 0.30 um; the longest length, of least threshold mismatch, is tried as well when a target is missed.
- MW width: the narrowest whose write time, the integral of C_SN / I over the storage node's own voltage, stays within its target everywhere.
- Timing drop D_T: the largest drop of the timing bitline, in 50 mV steps, that keeps MR of a fresh 1 saturated and the bitline above the amplifier's least input at every condition.
- Reference unit count N: the count whose position f = N C_RBL / C_RBL_REF gives the greatest margin, with C_RBL_REF the N unit cells of every row and the eight amplifier loads.
- MS and MR: the least MS gate area whose swing of the weakest sample, min(I_w1 - f I_1, f I_1 - I_s0) t_S / C_RBL, holds everywhere, whose retention C_SN dV / I_off holds at every hot condition on nominal devices and on the worst cell, for each stored value with its own C_SN, whose self-timed sampling edge t_S = min(D_T C_RBL / I_1, 20 ns) comes within t_RS at ss_hot, and whose cell, drawn by the generator in Magic, fits the area limit. The report compares MS and MR in nfet_01v8 with nfet_01v8_lvt at ss_cold.
- Sense amplifier: the least gate area with sigma_in^2 + (sigma_latch_n^2 + sigma_latch_p^2) / G^2 within 6 mV, latch devices at least W 1 L 0.5.

`rajcellsizer size` with these arguments, in the CI run of commit 38cf130, swept its 20 table runs from nothing on two cores and printed:

```
mw = W 0.84 L 0.3
ms = W 0.84 L 0.6
mr = W 0.84 L 0.15
sa_input = W 4 L 0.5
sa_latch_n = W 1 L 0.5
sa_latch_p = W 1 L 0.5
reference_units = 1
reference_position = 0.181
timing_drop_mv = 500
report = build/size/gc3t_sizing.md
sizes = specs/gc3t_sizes.yaml
unmet: swing of the weakest 1 at fs -40 C 1.62 V is 0.61 of its target
unmet: write time of a 1 at fs 85 C 1.62 V is 1.77 ns
seconds = 173.5
```

The sizes file it wrote equals the committed one. With the tables in place the same command takes about 35 to 60 s. Figures of that report:

| figure | value | where |
|---|---|---|
| worst-cell threshold shift, z = 3.28 of 1920 draws | 36.4 mV for MW, 26.7 mV for MS, 85.3 mV for MR | tt_mm sigma at the cell's sizes |
| judged MW leakage at L 0.30, W 0.84, worst cell | 21 pA (9.21 pA nominal) | sf 85 C 1.98 V |
| worst write time | 1.77 ns, over the 1.5 ns target and within the 3 ns limit | a 1 at fs 85 C 1.62 V |
| timing drop D_T | 500 mV, the largest with MR saturated | set at sf 85 C 1.62 V |
| reference units N and position f | 1 unit, f = 0.181 (0.177 to 0.188 over the conditions) | N = 2 fails the weakest 1 |
| weakest-sample swing | 36.6 mV against 60 mV, unmet; 65.6 mV at ss -40 C 1.62 V, the corner of row read_swing_mismatch | a stored 1 at fs -40 C 1.62 V |
| nfet_01v8_lvt for MS and MR | 160 mV of weakest-sample swing at ss -40 C 1.62 V, not needed there | ss -40 C 1.62 V |
| sampling edge at ss_hot | 1.08 ns, against t_RS 3 ns | ss 85 C 1.62 V |
| shortest hand retention | 144.6 us nominal and 42.4 us for the worst cell, against targets of 30 us and 15 us | sf 85 C 1.62 V, a stored 1 |
| short_write_length leakage factor | 0.68 to 6.78 (stored 1 and 0), below the margin at every hot condition | ss 85 C 1.62 V to ff 85 C 1.98 V |
| offset sigma | 5.22 mV (input pair 3.93 mV, latch pairs 9.66 and 9.71 mV over a gain of 4) | tt_mm, 25 C |
| drawn cell area | 5.819 um2 (3.180 x 1.830 um bounding box), against 6 um2 | as drawn |

The two unmet targets are the design's own, not the specification's: fs -40 C 1.62 V is no corner of a row, and the write time target is half its limit. The report shows every attempt made on them (six MW sizes, every MS area, N from 1 to 7, D_T from 50 to 500 mV). A stored 0 is the source of MW, so its leakage falls as it rises and its hand retention runs to seconds; the retention bench agrees that no stored 0 fails within its window.

The storage node capacitance counts the overlap of the MS gate to its drain and source (twice cgdo, 0.2 fF at W 0.42), which the model's cgg leaves out: the proof against a simulated charge of the storage node at 0 V (`tests/test_proofs.py`) found C_SN 22.9 % low without it.

### Periodic steady state

`rajcellsizer pss` finds the periodic steady state of a bench by the shooting method of Lecture 8, Introduction to RF Simulation (Jaeha Kim, Seoul National University), sections Periodic Steady-State (PSS) Analysis and PSS Method 2: Shooting Newton, since ngspice has no such analysis. It netlists the bench with xschem in batch and takes the state nodes and their start from the bench's `.ic` line. Each run is one period of `.tran` from the iterate x, in one deck that holds the circuit once more for each state, that state perturbed by 1 mV, so that every column of the Jacobian J = dx(T)/dx(0) comes from the same time steps. The deck is one ngspice run with one thread. Newton solves (J - I) dx = -F with F = x(T) - x(0), cuts a step to 1 V in its largest component, and stops when every component of F is below 0.1 mV, or fails after 20 updates. The cell with its word-line clocks is a linear periodically time-varying system about that state (the same lecture, sections RF Characteristics II: Linear Time-Varying and Linear Time-Varying System Basics). J is its monodromy matrix, so its eigenvalues, the Floquet multipliers, are what is left of a deviation from the periodic state after one period. A multiplier of magnitude 1 or more, no convergence, a period that is not a positive time, or a missing or garbled bench stops the command with a message and exit status 2, and leaves no report or plot. Every source of a bench must repeat with the period, as the lecture's section Dealing with PSS Convergence Issues requires.

Once converged, the periodic state is run for two more periods in a deck of one copy. The first gives the bench's `.meas` figures, and the second is the waveform that the report (`build/pss/BENCH.md`) plots, because its time steps carry a whole period's history as those of a long run do. `make pss` at commit b63d4d8 printed, in 31.0 s on one core:

```
bench = benches/retention_refresh.sch
period_us = 10
iterations = 5
simulated_periods = 74
residual_mv = 0.007832
largest_multiplier = 0.7659
multipliers = 0.7659 0.7658 0.7171 0.7170 0.6959 0.4071 0.0001 -0.0000 0.0000 0.0000 -0.0000
state xvictim.sn = 1.11569
state xother.sn = -0.07324
state xref0_0.sn = 1.12663
state xref1_0.sn = 1.36951
state xtim0.sn = 1.12664
state xtim1.sn = 1.36952
state xvictim.mid = 0.00000
state xother.mid = 1.02793
state rbl = 1.80000
state rbl_ref = 1.80000
state rbl_tim = 1.80000
data = 1.41945
reference = 1.90334
swing = 0.483887
fired = 1.8
seconds = 31.0
report = build/pss/retention_refresh.md
plot = build/pss/retention_refresh_sn.png
```

The slowest modes are the reference and timing cells of row 0 (0.766) and of row 1 (0.717), then the victim (0.696) and the internal read node of row 1's stored 0 (0.407). The bitlines and the victim's read node are driven at the period's start and have multipliers near 0. A storage node keeps part of a deviation through its refresh because a write of 1 ends with MW in subthreshold: the less a cell loses between writes, the less its write moves it. The victim's WBL is low through the whole period, so it loses and regains the most and keeps the least of a deviation. The reference and timing cells of row 0 are held by WBL_REF and WBL_TIM through row 1's held write.

The proof in `tests/test_pss.py` runs the bench from the same start as a brute-force `.tran` of 50 periods, beside the shooting run. The victim's storage node in the last of the 50 periods must agree with the shooting's periodic waveform within 1 mV at every sample of that waveform. The largest Floquet multiplier must agree within 10 % with the ratio of successive deviations of the brute-force run from the periodic state, read at the first period whose deviation is below 5 mV. The swing of the bench's `.meas` must agree within 1 mV with the swing read from the brute-force run's last period. The newton_sign fault patches the Newton update's sign, after which the shooting reaches no periodic state in 20 updates (F grew to 21.3 V, with steps cut to 1 V) and the comparison test fails. The proof printed, in the CI run of commit b63d4d8 under `taskset -c 0,1`, with the two runs side by side:

```
pss proof: xvictim.sn of the periodic state against period 50 of a brute-force run: 0.0118 mV at most, at 9.9004 us; simulated periods 50 against 74, a ratio of 0.68; run times 7.3 s against 36.4 s
pss proof: largest Floquet multiplier 0.7659; brute-force deviation ratio 0.7529 after period 9 (4.030 mV); within 0.1 mV of the periodic state after 22 periods, 0.30 of the shooting's periods
```

On this bench shooting simulates more periods than brute force needs. Its multipliers are at most 0.77, so a long run settles within 0.1 mV of the periodic state in 22 periods, while each Newton run costs as much as its twelve copies. Shooting pays where a multiplier lies near 1, which here would mean a cell that loses almost nothing between refreshes.

The waveform compared comes from a deck of one copy, as the brute-force run does. Copy 0 of the last Newton run shares its time steps with the eleven perturbed copies, and at the fast edges of the refresh it differs from the brute-force run's last period by up to 1.02 mV on the victim's storage node, just after RWL0 rises. The first period of a one-copy deck from the periodic state differed by 0.016 mV at ngspice's default tolerances, and the second by 0.012 mV. Tighter tolerances made it worse, because they change the steps without making two runs alike: the first period differed by 0.89 mV with reltol 1e-4, and by 1.7 mV with chgtol 1e-18 (design review, P1).

The refresh period that the bench can use at sf_hot follows from the swing of the periodic state's refresh read. The 10 us row is the `make pss` run above, and each other period was run by `rajcellsizer pss benches/retention_refresh.sch --period T` at commit b63d4d8, eight at once on separate cores:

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

## Repository

| folder | holds |
|---|---|
| `rajcellsizer/` | the Python package: kit, tables, hand equations, sizing, report and drawn area |
| `specs/` | the sizing specification and the generated sizes file |
| `xschem/` | cell schematics and symbols, the script that types out the tile's schematic, and the xschem rc file |
| `layout/` | Magic Tcl generators and their rules |
| `benches/` | the retention and refresh bench schematics, typed out by `rajcellsizer.retention` and `rajcellsizer.refresh`, and `benches/probes/`, short ngspice probes of the cell for the design review, run outside CI by `benches/probes/run` |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
| `doc/` | design review table, probe report and CI budget |
| `tests/` | pytest tests, cases written here (`tests/cases/`), fixtures from elsewhere (`tests/fixtures/`) and fault patches (`tests/faults/`) |

Built files go to `build/` and are never committed.
