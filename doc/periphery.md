# Periphery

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

The timing drop of the sizing is 400 mV. The trip drop follows the threshold of the detector's pfet_01v8_lvt and lies above it at every corner, least at fs_hot_low and greatest at ff_cold, where the cold raises the PMOS threshold, the fast pull-down asks more current of it and the fast read carries RBL_TIM further during the detector's own delay. SAE to ISO through the timer comes 2.95 times (fs_cold) to 8.7 times (ff_hot and ff_hot_high_rc) as long after SAE as the natural firing does in the same bench, and SAE to CLK at most 17.81 ns (ss_cold) against the specification's maximum delay of 20 ns. A corner's res and cap move only the bench's wires, so ss_hot_low_rc and ff_hot_high_rc differ from ss_hot and ff_hot by a few picoseconds.
