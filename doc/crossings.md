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

The hot crossings hold the retention limit. The bench carries no kit resistor, so the res and cap choice moves only the kit's capacitor models, which the bench does not use. At fs_cold a stored 1 misses 60 mV at its first read in 7 of the 30 samples, each a 1 of the held-write pattern written over a 0, while every stored 0 keeps at least 148 mV. The hand figure of the worst cell there is 64.2 mV, and the bench's worst first read 44.4 mV: the 3 ns write of a 1 is not finished at -40 C and 1.62 V, so a 1 written over a 0 stands below the reference and timing units, which every write rewrites over a 1 (design review, B5), and the sizing writes both from 0 V. No row of the specification runs mismatch at fs_cold; the miss stands in `signoff/pending` as `rajcellsizer:crossings:fs_cold` until the sizing takes the write history into the reference position. gc3t_sa, gc3t_ref, the periphery and their benches have not been run at the crossings, because they do not exist yet.
