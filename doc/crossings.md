# Corner crossings

CI runs the corners of the locked specification. The crossings that its ranges also allow are run once outside CI, each with the shortest bench of every block, from `signoff/gc3t_crossings.toml`, which adds these corners to the sign-off configuration:

| corner | process | VDD | temperature | res and cap |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 | 85 | low |
| ss_hot_low_rc | ss | 1.62 | 85 | low |
| ff_hot_high_rc | ff | 1.98 | 85 | high |
| ff_cold | ff | 1.98 | -40 | low |
| fs_cold | fs | 1.62 | -40 | nominal |

The only benches so far are the retention bench of gc3t_cell and its short form. Each was run at each crossing with `signoff sim signoff/gc3t_crossings.toml BENCH --corner NAME --out build/crossings/NAME`, on main at 7c0c391 and the sizes of `specs/gc3t_sizes.yaml` (MS and MR in nfet_01v8_lvt, four reference and four timing units a row): the retention bench on nominal devices (`--samples 0`) at the first four, and the short form over the 30 mismatch samples of read_swing_mismatch at fs_cold, which the sizing found to be the weakest read of the kit's corners at -40 C and 1.62 V (design review, B6).

| corner | bench | retention_us | limit | least first-read swing of a 1 and of a 0 (mV) |
|---|---|---|---|---|
| ff_hot_low | retention | 187.8 | at least 10 us | 281.1 and 242.4 |
| ss_hot_low_rc | retention | 425.3 | at least 10 us | 270.6 and 194.4 |
| ff_hot_high_rc | retention | 337.1 | at least 10 us | 315.0 and 294.9 |
| ff_cold | retention | 2000.1, a lower bound | none at -40 C | 254.8 and 235.7 |
| fs_cold | retention_short, 30 samples | 0 in 7 of 30 samples, 12.1 (a lower bound) in the others | none at -40 C; 10 us in the own row at ss_cold | 44.4 and 148.0 at the worst samples |

The hot crossings hold the retention limit. The bench carries no kit resistor, so the res and cap choice moves only the kit's capacitor models, which the bench does not use. At fs_cold a stored 1 misses 60 mV at its first read in 7 of the 30 samples, each a 1 of the held-write pattern written over a 0, while every stored 0 keeps at least 148 mV. The hand figure of the worst cell there is 64.2 mV, and the bench's worst first read 44.4 mV: the 3 ns write of a 1 is not finished at -40 C and 1.62 V, so a 1 written over a 0 stands below the reference and timing units, which every write rewrites over a 1 (design review, B5), and the sizing writes both from 0 V. No row of the specification runs mismatch at fs_cold; the miss stands in `signoff/pending` as `rajcellsizer:crossings:fs_cold` until the sizing takes the write history into the reference position. gc3t_ref, the periphery and their benches have not been run at the crossings, because they do not exist yet.

The shortest bench of gc3t_sa is sa_offset, one trip search and one decision on the extracted cell. It was run once on nominal devices at each crossing with `signoff sim signoff/gc3t_crossings.toml sa_offset --corner NAME --samples 0`, and at the hot corners of the specification and ss_cold with `signoff sim signoff/gc3t_array.toml sa_offset --corner NAME --samples 0`, on the working tree of this change (sizes of `specs/gc3t_sizes.yaml`, tail W 1). offset_mv is the inputs' difference at the trip point, injection_mv what the switches moved it by from the lines' difference, and decision_ns the time from the clock's middle until the outputs stand half the supply apart, 60 mV past the trip point:

| corner | offset_mv | injection_mv | common mode (V) | decision_ns | run time (s) |
|---|---|---|---|---|---|
| ff_hot_low | -4.35 | 45.7 | 1.499 | 0.857 | 15 |
| ss_hot_low_rc | -1.68 | 34.7 | 1.497 | 1.039 | 20 |
| ff_hot_high_rc | -5.82 | 67.7 | 1.866 | 0.654 | 19 |
| ff_cold | -4.71 | 62.9 | 1.839 | 0.501 | 25 |
| fs_cold | -1.65 | 35.2 | 1.491 | 0.696 | 69 |
| ss_cold | -1.89 | 21.8 | 1.496 | 0.745 | 61 |
| ss_hot | -1.68 | 34.7 | 1.497 | 1.039 | 19 |
| ff_hot | -5.82 | 67.7 | 1.866 | 0.654 | 16 |
| sf_hot | -3.51 | 45.6 | 1.674 | 0.832 | 24 |
| fs_hot | -4.54 | 56.3 | 1.685 | 0.816 | 16 |
| sf_hot_low | -2.13 | 33.8 | 1.496 | 0.960 | 15 |
| fs_hot_low | -2.42 | 45.7 | 1.502 | 0.934 | 16 |

Every run found its trip point inside the search span, decided each step, and turned DOUT to 0 past the trip point. The offset rows of the specification run at tt only; on nominal devices the offset stays within 6 mV everywhere. The decision is slowest at ss and 1.62 V, where it misses the 0.5 ns target (`rajcellsizer:target:sa_decision`). The res and cap choice moves only the kit's capacitor models, which the bench does not use, so ss_hot_low_rc repeats ss_hot and ff_hot_high_rc repeats ff_hot. Each run had a core of its own, beside CI and other runs. ss_cold took 61 s and fs_cold 69 s, against about 18 s at tt, a cause not looked into here; no row of the specification runs the bench there.

The decision bench of the stretch row decision_error was run at every crossing with `signoff sim signoff/gc3t_crossings.toml decision --corner NAME`, and at the corners of the specification with `signoff sim signoff/gc3t_array.toml decision`, on the working tree of this change after `rajcellsizer offset benches/sa_decision.sch --mc 40 --seed 7`, whose sizing covers the crossings too. The least first-read swings of the crossings in `specs/gc3t_swings.yaml` come from the retention bench on nominal devices (`signoff sim signoff/gc3t_crossings.toml retention --corner NAME --samples 0`, main at e7c55da), fs_cold included, and match the table above to 0.1 mV. The comparator's sigma is that of `.noise` on the extracted gc3t_sa, and the noise sigma scales the sources' prediction by the offset run's largest fitted sigma over its prediction at tt (1.87):

| corner | least swing (mV) | comparator, extracted (mV) | noise sigma (mV) | sigma past 30 mV | error probability |
|---|---|---|---|---|---|
| ff_hot_low | 242.4 | 0.839 | 3.197 | 66.4 | 0 |
| ss_hot_low_rc | 194.4 | 0.810 | 3.120 | 52.7 | 0 |
| ff_hot_high_rc | 294.8 | 0.891 | 3.245 | 81.6 | 0 |
| ff_cold | 235.7 | 0.672 | 2.649 | 77.6 | 0 |
| fs_cold | 160.7 | 0.565 | 2.467 | 53.0 | 0 |
| tt | 210.5 | 0.745 | 2.884 | 62.6 | 0 |
| ss_hot | 194.4 | 0.810 | 3.120 | 52.7 | 0 |
| ff_hot | 294.8 | 0.891 | 3.245 | 81.6 | 0 |
| sf_hot | 222.6 | 0.908 | 3.339 | 57.7 | 0 |
| fs_hot | 254.0 | 0.802 | 3.088 | 72.6 | 0 |
| ss_cold | 150.9 | 0.615 | 2.519 | 48.0 | 0 |
| sf_hot_low | 192.8 | 0.884 | 3.316 | 49.1 | 0 |
| fs_hot_low | 233.5 | 0.773 | 3.062 | 66.5 | 0 |

An error probability of 0 is below the smallest number a double holds. On nominal devices every corner holds the stretch limit of 1e-9 by more than 48 sigma. The bench does not run mismatch: at fs_cold the worst of the 30 samples' first reads of a stored 1, 44.4 mV (the table above), lies 5.8 sigma past the 30 mV allowance at 2.467 mV, an error probability of 2.7e-9 against 1e-9, on a read that already misses 60 mV (`rajcellsizer:crossings:fs_cold`).

