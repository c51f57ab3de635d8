# CI budget

CI must end within 60 minutes on a machine with two cores. Each step of `.ci/run` is timed by the script itself, and the sign-off checks by `signoff run`. The figures below come from one run of `.ci/run` with an empty HOME, under `taskset -c 0,1`, on a clean clone of main at commit 7c0c391. The clone had no locked specification beside it, so signoff's lock check was not applicable in that run. The machine had an AMD EPYC processor, and the run took 40 min 23 s of wall time in all, with other simulations running on the machine's other cores.

| step | budget on 2 cores | measured |
|---|---|---|
| install (apt, pip) | 5 min | 18 s |
| sizing (cold tables, `make size` and the three bench schematics) | 8 min | 298 s |
| layout and netlists | 2 min | 2 s |
| unit tests (380 passed, 1 listed miss) | 3 min | 274 s |
| signoff drc, lvs, pex (gc3t_cell and the 3x3 tile) | 5 min | 7 s |
| signoff spec benches (37 retention runs, 30 of its short form) | 25 min | 1494 s |
| signoff faults (sn_rbl_short, spacing_cut, short_write_length, newton_sign) | 8 min | 337 s |

The unit tests took 1.5 times their share and the spec step all of its own; the run as a whole kept 19 minutes of the 60. The install step found make and patch present, so it ran no apt command. The sizing step starts from no tables: `rajcellsizer size` swept its 23 table runs on the two cores and then sized, 296.9 s by its own count, and the bench schematics were typed out again and compared with the committed ones. The unit tests include the proofs against simulation, one run of the retention bench at sf_hot, about 60 s on one core, and the proof of `rajcellsizer pss`, whose shooting run (161.4 s) and 50-period brute-force run (18.0 s) go side by side.

The spec step ran the retention bench 37 times (the four hot corners, the two low-supply corners, 30 mismatch samples at sf_hot and tt) and its short form 30 times (the mismatch samples at ss_cold). One run of the full bench takes about 62 s on one core and one of the short form about 22 s, against the 25 s budget of a retention run (`rajcellsizer:budget:retention` in `signoff/pending`), so the 67 runs on two cores come to the 1494 s measured. The faults step reran retention_85c at its four corners for short_write_length, rebuilt the cell for the two layout faults, and ran the brute-force comparison test on a clean copy and on the copy with newton_sign, whose shooting stops after three growing updates.

An earlier CI run of this design, before it landed, read the retention bench three times a decade; its spec step took 2784 s and the run 63.7 minutes, over the 60, which set the two reads a decade of the bench (design review, B7).
