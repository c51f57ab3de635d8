# CI budget

CI must end within 60 minutes on a machine with two cores. Each step of `.ci/run` is timed by the script itself, and the sign-off checks by `signoff run`. The figures below come from one run of `.ci/run` with an empty HOME, under `taskset -c 0,1`, on a clean clone of main at commit 324703b, placed beside the locked specification, so signoff's lock check ran and passed. The machine had an AMD EPYC processor, and the run took 35 min 14 s of wall time in all (rc 0), with little else running on the machine's other cores.

| step | budget on 2 cores | measured |
|---|---|---|
| install (apt, pip) | 5 min | 12 s |
| sizing (cold tables, `make size` and the five typed-out schematics) | 8 min | 189 s |
| layout and netlists, and the guard ring check of gc3t_sa | 2 min | 2 s and under 1 s |
| unit tests (463 passed, 1 listed miss) | 3 min | 217 s |
| signoff lock, drc, lvs, pex (gc3t_cell, the 3x3 tile and gc3t_sa) | 5 min | 5 s |
| signoff spec benches (37 retention runs, 30 of its short form, 30 of sa_offset) | 25 min | 1158 s |
| signoff faults (sn_rbl_short, spacing_cut, short_write_length, newton_sign, missized_input, no_guard_ring) | 8 min | 535 s |

The unit tests took 1.2 times their share and the faults step 1.1 times its own; the spec step kept 6 of its 25 minutes, and the run as a whole kept 24 minutes of the 60. The install step found make and patch present, so it ran no apt command. The sizing step starts from no tables: `rajcellsizer size` swept its 23 table runs on the two cores and then sized, 187.6 s by its own count, and the schematics that the package types out (gc3t_sa and the four benches) were typed out again and compared with the committed ones. The guard ring check printed every one of its items as passed, with the drains' capacitance 5.2660 fF on XN and 5.2530 fF on XP, 0.25 % apart. The unit tests include the proofs against simulation, one run of the retention bench at sf_hot and one of sa_offset at ss_hot, and the proof of `rajcellsizer pss`, whose shooting run (86.9 s) and 50-period brute-force run (12.4 s) go side by side.

The spec step ran the retention bench 37 times (the four hot corners, the two low-supply corners, 30 mismatch samples at sf_hot and tt), its short form 30 times (the mismatch samples at ss_cold) and sa_offset 30 times (the mismatch samples at tt). One run of the full bench takes about 62 s on one core and one of the short form about 22 s, against the 25 s budget of a retention run (`rajcellsizer:budget:retention` in `signoff/pending`), and one of sa_offset about 18 s against its 20 s. The spec step of main at a8b600e, the design before gc3t_sa, took 1704 s without sa_offset, in a CI run while other simulations ran on the machine's other cores, so the step's time moves with the machine's load by a third or more. The faults step reran retention_85c at its four corners for short_write_length, rebuilt the cells for the layout faults, ran the guard ring check on the copy without the ring, ran offset_total over its 30 samples on the copy with missized_input, and ran the brute-force comparison test on a clean copy and on the copy with newton_sign, whose shooting stops after three growing updates.

An earlier CI run of this design, before it landed, read the retention bench three times a decade; its spec step took 2784 s and the run 63.7 minutes, over the 60, which set the two reads a decade of the bench (design review, B7).

## The run with the offset step

The offset step (`make offset`, 40 mismatch samples of `rajcellsizer offset`) came in at e7c55da. One run of `.ci/run` on a clean clone of main at eec0eb4, with an empty HOME, under `taskset -c 0,1`, ended with rc 0 in 67 min 15 s, over the 60 minutes. Six other cores of the machine ran other simulations and layout runs throughout, and every step took 1.5 to 2.2 times its time in the run above at 324703b, including steps that did not change (sizing 2.2 times, unit tests 1.7 times), so the figure does not say what a quiet two-core machine takes. The budgets above were set before the offset step and leave it 4 minutes of the 60.

| step | budget on 2 cores | 324703b, quiet | eec0eb4, loaded |
|---|---|---|---|
| install | 5 min | 12 s | 25 s |
| sizing | 8 min | 189 s | 415 s |
| layout and netlists, guard ring | 2 min | 2 s, under 1 s | 3 s, 2 s |
| offset | none set | not run | 515 s |
| signoff spec benches | 25 min | 1158 s | 1841 s |
| signoff faults | 8 min | 535 s | 862 s |
| unit tests | 3 min | 217 s (463 passed) | 372 s (605 passed, 1 listed miss) |

The offset step spent 86 s sizing its sources at the 13 corners and 392 s on the samples. Before the project's next cells go in, the whole run must be timed once on a quiet machine; until then the budget is not shown to hold (`rajcellsizer:budget:ci` in `signoff/pending`).

## The run with the periphery cells

One run of `.ci/run` on a clean clone of main at 0afb4e7, with an empty HOME, under `taskset -c 0,1`, with nothing else running on the machine, ended with rc 0 in 88 min 43 s, far over the 60 minutes. Signoff's verdict was SIGNOFF OPEN (every failed item in `signoff/pending`), and the unit tests gave 795 passed and 1 listed miss.

| step | budget on 2 cores | 324703b, quiet | 0afb4e7, quiet |
|---|---|---|---|
| install | 5 min | 12 s | 22 s |
| sizing | 8 min | 189 s | 436 s |
| layout and netlists, guard ring | 2 min | 2 s, under 1 s | 9 s, 3 s |
| periphery benches (`make timing drivers`) | none set | not run | 376 s |
| offset | none set | not run | 594 s |
| signoff lock, drc, lvs, pex (11 cells) | 5 min | 5 s | 150 s |
| signoff spec benches | 25 min | 1158 s | 2219 s |
| signoff faults | 8 min | 535 s | 1165 s |
| unit tests | 3 min | 217 s (463 passed) | 498 s (795 passed) |

The steps that did the same work as at 324703b took 1.9 to 2.2 times as long (the spec benches 1.9 times, the faults 2.2 times), so the machine ran about half as fast as on that run. The new work adds about 17 minutes at this speed: the periphery benches, the offset step and the extra tests. At 324703b's speed the whole run would take about 45 minutes. The budget is not met on this machine as it ran, and it stays open (`rajcellsizer:budget:ci` in `signoff/pending`). The largest share is still the retention bench, over its own budget (`rajcellsizer:budget:retention`).
