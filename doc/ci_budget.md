# CI budget

CI must end within 60 minutes on a machine with two cores. Each step of `.ci/run` is timed by the script itself, and the sign-off checks by `signoff run`. The figures below come from one run of `.ci/run` with `CI=true` and an empty HOME, under `taskset -c 0,1`, on a clean clone of main at commit b63d4d8, with the locked specification beside it. The machine had an AMD EPYC processor, and the run took 15 min 46 s of wall time in all.

| step | budget on 2 cores | measured |
|---|---|---|
| install (apt, pip) | 5 min | 15 s |
| sizing (cold tables, `make size` and the two bench schematics) | 8 min | 191 s |
| layout and netlists | 2 min | 1 s |
| unit tests (342 passed, 1 listed miss) | 5 min | 140 s |
| signoff drc, lvs, pex (gc3t_cell and the 3x3 tile) | 5 min | 6 s |
| signoff spec benches (37 retention runs) | 20 min | 379 s |
| signoff faults (sn_rbl_short, spacing_cut, short_write_length, newton_sign) | 15 min | 219 s |

The install step found make and patch present, so it ran no apt command. The sizing step starts from no tables: `rajcellsizer size` swept its 20 table runs (nfet_01v8 and pfet_01v8 at five corners, nfet_01v8_lvt at two, the pair mismatch runs and six runs of single-device mismatch at the cell's sizes) on the two cores and then sized, 189.6 s by its own count, and the two bench schematics were typed out again and compared with the committed ones. The unit tests include the proofs against simulation, about 30 s of ngspice on one core, one run of the retention bench at sf_hot, about 16 s, and the proof of `rajcellsizer pss`, whose shooting run (36.4 s) and 50-period brute-force run (7.3 s) go side by side.

The spec step ran the retention bench 37 times: the four hot corners, the two low-supply corners, 30 mismatch samples at sf_hot and tt. One ngspice run of the bench takes 14.0 s on one core against its 25 s budget, so the 37 runs on two cores come to the 379 s measured with signoff's own overhead. The faults step reran retention_85c at its four corners for short_write_length, rebuilt the cell for the two layout faults, and ran the brute-force comparison test on a clean copy and on the copy with newton_sign, whose shooting makes its 20 Newton updates before it stops, about 21 runs of 5 s. Every later block adds its benches to the spec step, which has about 13 minutes of its budget left.
