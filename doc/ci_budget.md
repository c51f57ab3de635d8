# CI budget

CI must end within 60 minutes on a machine with two cores. Each step of `.ci/run` is timed by the script itself, and the sign-off checks by `signoff run`. The figures below come from one run of `.ci/run` with `CI=true` and an empty HOME, under `taskset -c 0,1`, on a clean clone of main at commit ad75e4e, with the locked specification beside it. The machine had an AMD EPYC processor, and the run took 45 s of wall time in all.

| step | budget on 2 cores | measured |
|---|---|---|
| install (apt, pip) | 5 min | 11 s |
| layout and netlists | 2 min | 1 s |
| unit tests (50 tests) | 3 min | 19 s |
| signoff drc, lvs, pex (gc3t_cell and the 3x3 tile) | 5 min | 7 s |
| signoff spec benches | 20 min | 0 s, no bench exists yet |
| signoff faults (sn_rbl_short, spacing_cut) | 15 min | 8 s |

The install step found make and patch present, so it ran no apt command, and spent its time on the Python virtual environment and pytest. The unit tests include one ngspice run of the storage-node capacitance by two methods and about twenty Magic runs of the cell and tile generators. Every later block adds its benches to the spec step, which will hold most of the budget.
