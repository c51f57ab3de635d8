# CI budget

CI must end within 60 minutes on a machine with two cores. Each step of `.ci/run` is timed by the script itself, and the sign-off checks by `signoff run`. The figures below come from one run of `.ci/run` with `CI=true` and an empty HOME, under `taskset -c 0,1`, on a clean clone of main at commit 38cf130, with the locked specification beside it. The machine had an AMD EPYC processor, and the run took 10 min 56 s of wall time in all.

| step | budget on 2 cores | measured |
|---|---|---|
| install (apt, pip) | 5 min | 17 s |
| sizing (cold tables, `make size` and the bench schematic) | 8 min | 175 s |
| layout and netlists | 2 min | 1 s |
| unit tests (269 passed, 1 listed miss) | 5 min | 96 s |
| signoff drc, lvs, pex (gc3t_cell and the 3x3 tile) | 5 min | 6 s |
| signoff spec benches (37 retention runs) | 20 min | 300 s |
| signoff faults (sn_rbl_short, spacing_cut, short_write_length) | 15 min | 67 s |

The install step found make and patch present, so it ran no apt command. The sizing step starts from no tables: `rajcellsizer size` swept its 20 table runs (nfet_01v8 and pfet_01v8 at five corners, nfet_01v8_lvt at two, the pair mismatch runs and six runs of single-device mismatch at the cell's sizes) on the two cores and then sized, 173.5 s by its own count, and the bench schematic was typed out again and compared with the committed one. The unit tests include the proofs against simulation, about 30 s of ngspice on one core, and one run of the retention bench at sf_hot, about 16 s.

The spec step ran the retention bench 37 times: the four hot corners, the two low-supply corners, 30 mismatch samples at sf_hot and tt. One ngspice run of the bench takes 14.0 s on one core against its 25 s budget, so the 37 runs on two cores come to the 300 s measured with signoff's own overhead. The faults step reran retention_85c at its four corners for short_write_length, and rebuilt the cell for the two layout faults. Every later block adds its benches to the spec step, which has about 15 minutes of its budget left.
