# Corner crossings

CI runs the corners of the locked specification. The crossings that its ranges also allow are run once outside CI, each with the shortest bench of every block, from `signoff/gc3t_crossings.toml`, which adds these corners to the sign-off configuration:

| corner | process | VDD | temperature | res and cap |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 | 85 | low |
| ss_hot_low_rc | ss | 1.62 | 85 | low |
| ff_hot_high_rc | ff | 1.98 | 85 | high |
| ff_cold | ff | 1.98 | -40 | low |

The only bench so far is the retention bench of gc3t_cell. It was run at each crossing with `signoff sim signoff/gc3t_crossings.toml retention --corner NAME --samples 0 --out build/crossings/NAME`, on nominal devices, at the sizes of commit e072f0c:

| corner | retention_us | limit | least first-read swing of a 1 and of a 0 (mV) |
|---|---|---|---|
| ff_hot_low | 277.6 | at least 10 us | 339.2 and 247.2 |
| ss_hot_low_rc | 464.2 | at least 10 us | 537.2 and 86.4 |
| ff_hot_high_rc | 366.5 | at least 10 us | 320.8 and 307.7 |
| ff_cold | 2000.1, a lower bound | none at -40 C | 551.5 and 133.5 |

Every crossing holds the retention limit. The bench carries no kit resistor or capacitor, so the res and cap choice leaves ss_hot_low_rc and ff_hot_high_rc equal to ss_hot and ff_hot. The smallest first-read swing, 86.4 mV for a stored 0 at ss_hot_low_rc, is the reference's own drop, 0.18 of a 500 mV drop, and the swing bench must judge it at every corner once it exists. The crossings stay open in `signoff/pending` until gc3t_sa, gc3t_ref, the periphery and their benches have been run there too.
