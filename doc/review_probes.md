# Review probes

The probes simulate the gc3t_array bit cell on its own, before the reference column, the sense amplifiers and the array exist. They test those cases of the second design review (S1 to S6 in the design review table) that one cell can show. The cell is the 3T NMOS gain cell of the gc3t_array architecture, built from the kit's nfet_01v8 with every bulk at VSS.

| device | W / L (um) | gate | drain | source |
|---|---|---|---|---|
| MW | 0.42 / 0.18 | WWL | WBL | SN |
| MS | 0.42 / 0.5 | SN | MID | VSS |
| MR | 0.42 / 0.15 | RWL | RBL | MID |

In the written cells every diffusion has an area of 0.1218 um2 and a perimeter of 1.42 um, which is a contacted end 0.29 um long. The off-current devices have no diffusion area, so their current is the channel current alone, as in the first leakage probe of the gc3t_array architecture (section Cell).

A write first holds WWL high with WBL low to store a 0. WBL then rises and WWL is pulsed for 3 ns (0.1 ns edges, 3 ns between the 50 % points). The written 1 is the SN voltage 1.9 ns after WWL has fallen, so it includes the step caused by the falling WWL. The read current is the DC current into RBL of an MS and MR stack whose SN is forced to the written 1 of the same corner, with RWL and RBL at VDD. The MW off current is taken with gate, source and bulk at VSS and the drain either at 1.1 V or at the corner's written 1.

## Runs

Every figure below was printed by `benches/probes/run`, started from the repository root, under the name given in the last column of each table. The runner gives each deck its own folder under `build/probes/`, writes a `.spiceinit` there (`ngbehavior=hsa`, `ng_nomodcheck`, `num_threads=1`), runs `ngspice -b benches/probes/DECK.spice` in that folder with at most three runs at a time, and keeps the log beside it. The eleven decks took 35 s together on this machine. The runner stops and names the deck if ngspice fails, if a figure it uses is missing, or if a figure it uses does not read as one number, in which case it also names the log line. Every deck sets gmin to 1e-15 S. The decks name the kit as `$PDK_ROOT/sky130A`, which ngspice 45 expands from the environment in the `.lib` line.

| deck | kit section | temperature | VDD | contains |
|---|---|---|---|---|
| cell_tt | tt | 25 C | 1.80 V | written cell, forced read stack, MW off |
| cell_ss_cold | ss | -40 C | 1.62 V | same |
| cell_ss_hot | ss | 85 C | 1.62 V | same |
| cell_ff_hot | ff | 85 C | 1.98 V | same |
| cell_sf_hot | sf | 85 C | 1.80 V | same |
| cell_sf_hot_1v62 | sf | 85 C | 1.62 V | same |
| cell_fs_hot | fs | 85 C | 1.80 V | same |
| cell_fs_hot_1v62 | fs | 85 C | 1.62 V | same |
| mw_off_mismatch | sf_mm | 85 C | none | 64 MW off at 1.1 V, seed 7 |
| write_one_mismatch | tt_mm | 25 C | 1.80 V | 64 written cells and 64 MW-sized pairs, seed 11 |
| sn_capacitance | tt | 25 C | 1.80 V | written cells and driven SN, MS W 0.42 and 1.26 |

The kit's combined model library switches mismatch on in its `_mm` sections, which set `MC_MM_SWITCH` to 1. The nfet_01v8 mismatch term is then a threshold shift (the instance parameter `delvto`) of 3.356 mV um times a unit Gaussian over the square root of L W, scaled by the model's geometry factors, and it is drawn once for each instance as the netlist is read. The seed is fixed in each deck with `.option seed`, and two runs of the same deck gave identical figures. Threshold shifts below are the instance's `delvto` read back from the model, less the nominal `delvto` of the plain section at the same size.

The plain sections shift the MW threshold as follows, which is why sf is the leakiest and fs the slowest section for these devices.

| section | MW threshold shift | printed as |
|---|---|---|
| tt | 0 mV | cell_tt_delvto_mv |
| ss | +54.5 mV | cell_ss_cold_delvto_mv |
| ff | -54.5 mV | cell_ff_hot_delvto_mv |
| sf | -98.0 mV | cell_sf_hot_delvto_mv |
| fs | +98.0 mV | cell_fs_hot_delvto_mv |

## Case 1 (S1), cell mismatch

| figure | value | deck | printed as |
|---|---|---|---|
| MW off current at sf, 85 C, nominal | 1.65 pA | cell_sf_hot | case1_ioff_nominal_pa |
| median of 64 samples | 1.64 pA | mw_off_mismatch | case1_ioff_median_pa |
| worst of 64 samples | 31.3 pA | mw_off_mismatch | case1_ioff_worst_pa |
| worst over nominal | 19.0 | mw_off_mismatch, cell_sf_hot | case1_ioff_worst_ratio |
| threshold shift of the worst sample | -109 mV | mw_off_mismatch, cell_sf_hot | case1_vth_shift_worst_mv |
| threshold sigma, one MW | 49.1 mV | mw_off_mismatch | case1_vth_sigma_device_mv |
| threshold difference sigma, W 0.42 L 0.18 pair | 76.5 mV | write_one_mismatch | case1_vth_sigma_pair_mv |
| written 1 at tt, 25 C, nominal | 999 mV | cell_tt | case1_sn_one_nominal_mv |
| median of 64 cells | 1003 mV | write_one_mismatch | case1_sn_one_median_mv |
| lowest of 64 cells | 914 mV | write_one_mismatch | case1_sn_one_lowest_mv |
| sigma of 64 cells | 36.0 mV | write_one_mismatch | case1_sn_one_sigma_mv |
| nominal less lowest | 84.8 mV | write_one_mismatch, cell_tt | case1_sn_one_loss_lowest_mv |
| MW threshold shift of the lowest cell | +94.3 mV | write_one_mismatch | case1_sn_one_lowest_vth_shift_mv |
| loss of a stored 1 in 10 us, nominal MW | 8.2 mV | cell_sf_hot, sn_capacitance | case1_droop_10us_nominal_mv |
| loss of a stored 1 in 10 us, worst MW | 155 mV | mw_off_mismatch, sn_capacitance | case1_droop_10us_worst_mv |

The two losses are hand figures, the off current at 1.1 V times 10 us over the stored-1 capacitance of 2.02 fF that case 3 found at tt and 25 C. The case holds at cell level. The leakiest of 64 MW samples leaks 19 times the nominal current and would lose 19 times as much of its stored 1, and the weakest write leaves a 1 85 mV low. What this does to retention and swing cannot be shown until the reference cell and the retention and swing benches exist.

## Case 2 (S2), one read timing for every corner

| corner | written 1 | read current of a stored 1 | printed as |
|---|---|---|---|
| ss_cold (ss, -40 C, 1.62 V) | 733 mV | 0.404 uA | case2_sn_one_ss_cold_mv, case2_iread_ss_cold_ua |
| ff_hot (ff, 85 C, 1.98 V) | 1251 mV | 34.5 uA | case2_sn_one_ff_hot_mv, case2_iread_ff_hot_ua |
| ff_hot over ss_cold | | 85.5 | case2_iread_ratio |

The decks are cell_ss_cold and cell_ff_hot. The current of a stored 1 rises 85 times from ss_cold to ff_hot, more than the 30 times estimated in the second review. A t_RS that gives a 1 a usable drop at ss_cold lets RBL fall, at the initial rate, 85 times as far at ff_hot, so the case holds for the cell. Whether the swing survives depends on the reference and the sampling, which cannot be shown until gc3t_ref and gc3t_sa exist.

## Case 3 (S3), reference tracking

The storage-node capacitance comes from a small-signal run at 1 MHz. SN is driven by a source at its DC level with a 1 V AC part, and C is the imaginary part of the source current over 2 pi f. It contains everything on SN, which is the MS gate, the MW overlap and the MW source junction. WWL, WBL and RWL are at VSS and RBL at VDD. A stored 1 is taken at each node's own written 1 and a stored 0 at 0 V. The wide case has MS at W 1.26 um, three times the cell's, with MW and MR unchanged.

A charge step checks the stored-1 figure of the cell. The deck sn_capacitance_step writes the same cell, steps the driven SN of a held cell from 2.5 mV below that written 1 to 2.5 mV above it in 0.5 ns, and takes C as the charge drawn, less the steady leakage, over 5 mV. It gave 2.016798 fF against 2.016802 fF from the small-signal run, which agree within 0.001 %. The test `tests/test_probes.py::test_storage_node_capacitance_by_charge_step` runs both decks and requires 10 %.

| figure | MS W 0.42 | MS W 1.26 | ratio | printed as |
|---|---|---|---|---|
| C_SN, stored 1 | 2.02 fF | 5.44 fF | 2.70 | case3_csn_one_unit_ff, case3_csn_one_wide_ff, case3_csn_one_ratio |
| C_SN, stored 0 | 1.05 fF | 2.32 fF | 2.21 | case3_csn_zero_unit_ff, case3_csn_zero_wide_ff, case3_csn_zero_ratio |
| SN at the end of the 3 ns pulse | 1095 mV | 1057 mV | | case3_sn_pulse_unit_mv, case3_sn_pulse_wide_mv |
| written 1 | 999 mV | 1020 mV | | case3_sn_one_unit_mv, case3_sn_one_wide_mv |
| step from the falling WWL | 96.4 mV | 36.5 mV | | case3_wwl_fall_unit_mv, case3_wwl_fall_wide_mv |

All figures come from sn_capacitance at tt and 25 C. The case holds. With the same MW leakage the wider node decays 2.70 times more slowly for a stored 1, and the falling WWL takes 36.5 mV from it instead of 96.4 mV, so a reference built this way does not track a data 1. It also charges more slowly and ends the 3 ns pulse 38 mV lower. A reference that scales MW and SN with MS and MR can only be shown with gc3t_ref.

## Case 6 (S6), sf and fs at 1.62 V and 85 C

| corner | written 1 | read current | MW off current at the written 1 | printed as |
|---|---|---|---|---|
| ss, 85 C, 1.62 V (ss_hot) | 831 mV | 3.38 uA | 0.0224 pA | case6_ss_1v62_* |
| ff, 85 C, 1.98 V (ff_hot) | 1251 mV | 34.5 uA | 1.08 pA | case6_ff_1v98_* |
| sf, 85 C, 1.80 V (sf_hot) | 1126 mV | 23.8 uA | 1.68 pA | case6_sf_1v80_* |
| sf, 85 C, 1.62 V | 970 mV | 14.1 uA | 1.48 pA | case6_sf_1v62_* |
| fs, 85 C, 1.80 V (fs_hot) | 953 mV | 7.41 uA | 0.0177 pA | case6_fs_1v80_* |
| fs, 85 C, 1.62 V | 797 mV | 2.12 uA | 0.0166 pA | case6_fs_1v62_* |

| ratio, 1.62 V against 1.80 V | sf | fs | printed as |
|---|---|---|---|
| drop of the written 1 | 156 mV | 156 mV | case6_sf_sn_one_drop_mv, case6_fs_sn_one_drop_mv |
| read current | 0.593 | 0.286 | case6_sf_iread_ratio, case6_fs_iread_ratio |
| MW off current | 0.881 | 0.937 | case6_sf_ioff_ratio, case6_fs_ioff_ratio |

The decks are cell_ss_hot, cell_ff_hot, cell_sf_hot, cell_sf_hot_1v62, cell_fs_hot and cell_fs_hot_1v62. The case holds at device level. At sf and 1.62 V the written 1 is 156 mV lower than at sf_hot while MW still leaks 88 % as much, and every listed hot corner has either a higher written 1 or far less leakage. The read current at sf falls to 59 %, not to the 36 % given in the second review. The weakest read of these hot corners is at fs and 1.62 V, where the current is 2.12 uA against 3.38 uA at ss_hot. Retention and swing at these corners can only be measured with the retention and swing benches.

## Cases 4 and 5 (S4, S5)

Case 4 (the reference kept high by WBL_REF while a 1 decays) depends on the reference cell and the retention pattern, so it cannot be shown until gc3t_ref and the retention bench exist. Case 5 (WBL and DIN coupling onto a floating RBL) depends on the extracted bitline capacitances of the array and was not probed by simulation. The gc3t_cell layout places a VSS line on metal 2 between WBL and RBL. Signoff's extraction of gc3t_cell (`signoff run signoff/gc3t_array.toml`, check pex) gives 0.027 fF from WBL to RBL per cell, against 0.107 fF in a drawing of the cell without that line, so eight rows couple about 0.2 fF. What that does to the swing can only be shown on the extracted array.
