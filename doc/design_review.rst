Design review
=============

The gc3t_array architecture went through four design reviews. The first, recorded in Design review of the gc3t_array plan (R1 to R9), was made before design work by reviewers who had no part in the architecture. The second raised six more cases (S1 to S6) by reading the architecture and the specification, with no simulation. The third, recorded in Review of the changed read sequence and reference (R10 to R14), read the read sequence and reference that the second review changed. The fourth, recorded in Review of the sense amplifier step (R15 to R18), read the gc3t_array architecture and the measured figures of the drawn cell and the retention bench before gc3t_sa is drawn. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A key such as ``gc3t_array:spec:read_swing`` is a row of the pending list and stays listed until the covering test exists and passes. Figures quoted from the review probes were simulated on one cell, and figures from extraction come from signoff's extraction of gc3t_cell, gc3t_tile and gc3t_sa. The other figures are the reviews' own and were not simulated here.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - R1
     - A reference gate charged through a diode-connected device sees only leakage, so it settles 0.4 V to 0.6 V above a written 1 (near 1.4 V against 0.9 V at ss_hot). The reference then draws about three times its intended current and weak 1s read as 0.
     - high
     - The reference cell is written like a data cell, through a replica of MW on the row's WWL from WBL_REF, which is high only during write pulses. Its position is reported at every corner as a fraction of a 1's drop.
     - Reference position f in the sizing report (section Read and storage devices) and tests/test_size.py, the reference cell (``rajcellsizer:cell:gc3t_ref``) and the swing at every corner (``gc3t_array:spec:read_swing``).
   * - R2
     - When SAE fires, the falling tail node pulls every input down through its gate capacitance. RBL_REF carries eight inputs, so it drops 0.1 V to 0.2 V more than a data bitline and a 1 read at 60 mV swing becomes a 0. Neither the swing row nor an offset bench with ideal sources can see this.
     - high
     - Matched isolation switches open as SAE rises, so each latch kicks only its own sampled inputs. sa_offset runs with the extracted line capacitances, the swing is taken at the latch inputs, and the pattern bench reads at the smallest swing after a 10 us hold.
     - The sense amplifier (``rajcellsizer:cell:gc3t_sa``), ``gc3t_array:spec:offset_total``, ``gc3t_array:spec:read_swing`` and ``gc3t_array:spec:pattern_errors``.
   * - R3
     - The nfet_01v8 off current is not monotonic in L, so the short_write_length patch may raise the leakage too little for retention to fail. From the first MW length of 0.5 um the factor at sf_hot was only 1.2.
     - high
     - size sweeps L in 0.01 um steps and judges each length by the worst leakage within 0.02 um. The sizing report gives the fault's leakage factor against the measured retention margin. If the margin is larger, the fault stays as a listed miss, because the design is not weakened to catch it.
     - ``gc3t_array:faults:short_write_length``, a listed miss; the window in tests/test_size.py (a spike on either side, one just past it). Review probes (Case 1) measured 1.65 pA for MW at L 0.18 um, sf and 85 C. The sizing report now draws MW at L 0.30 um for the least threshold mismatch and puts the fault's factor at 0.68 to 6.78 over the hot conditions. On a patched copy the retention bench gave 100.0 us at ff_hot and 36.3 us for the worst cell of 30 mismatch samples, so no retention row fails.
   * - R4
     - With the reference at the midpoint, the swing is half the difference of the two bitline drops. Sizing on I_read t_RS / C_RBL overstates the swing by a factor of two.
     - medium
     - MR and MS are sized on min((1 - f) I_1, f I_1 - I_0) t_S / C_RBL, which at f = 1/2 is half the drop of a 1 less the drop of a 0, and that hand figure is to be compared with the swing bench at one point.
     - tests/test_size.py (the swing at f = 1/2 is half the drop) and ``gc3t_array:spec:read_swing``.
   * - R5
     - Judged against the level at the end of a 3 ns pulse, SN always enters its 10 % band before the pulse ends, so a write device ten times too weak still passes.
     - medium
     - The write bench uses a 20 ns pulse, and write time ends when SN is within 10 % of its swing at the end of that pulse. A 1 written through an unboosted NMOS keeps rising by tens of millivolts a decade, so a weak device reports a long time.
     - ``gc3t_array:spec:write_time``.
   * - R6
     - The wrong-decision fraction is not monotonic in the input around a nonzero offset, so a Gaussian CDF fitted to it gives a wrong offset. A sweep with one decision throughout has no likelihood maximum and still returns an edge value.
     - high
     - The trip point is found by bisection, the sweep is centred on it and P(high) is fitted. Fewer than two steps strictly between all low and all high is a failed measurement.
     - ``rajcellsizer:command:offset``, ``rajcellsizer:proof:offset_vs_trip``, ``rajcellsizer:fault:missized_input`` and ``gc3t_array:spec:offset_sigma``.
   * - R7
     - Reading every microsecond until the swing falls below 60 mV costs about 300 us of clocked reads at ss_hot and tens of milliseconds at 25 C. A shorter window leaves no crossing, and a good design fails a binding row.
     - high
     - The retention bench holds under the leakage pattern and reads at log-spaced times up to 2 ms, interpolating the crossing in log time (linearly in time since B7). A crossing beyond the window is printed as the window and logged as a lower bound. The dynamic pattern runs over the 10 us hold of the swing and pattern benches.
     - ``gc3t_array:spec:retention_85c``.
   * - R8
     - The first input pair used the whole offset target. A minimum-size latch pair (86 mV difference sigma at W 0.42 L 0.15) over a gain of about 4 exceeds the 10 mV limit on its own.
     - medium
     - The offset budget adds the input pair and each latch pair over its gain in quadrature, aimed at 6 mV, with coefficients measured from the kit. The input pair starts at W 4 L 0.5 and no latch device is minimum size.
     - The sense amplifier section of the sizing report, tests/test_size.py and tests/test_proofs.py (the pair sigma against a second Monte Carlo), ``rajcellsizer:cell:gc3t_sa`` and ``gc3t_array:spec:offset_sigma``.
   * - R9
     - The CI steps summed to 50 minutes on 8 cores. The bench and fault steps run in parallel, so on a 2-core machine CI takes over two hours against the 60 minute limit.
     - high
     - The budget is set for 2 cores and measured on each issue. Fast and cold moved to the crossings run outside CI, which leaves six corners in CI.
     - The measured CI time in the CI budget report, from a run of ``.ci/run`` under ``taskset -c 0,1``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - S1
     - Every binding row runs nominal cell devices, while mismatch alone moves the worst cell of the array far from nominal. At sf and 85 C the leakiest of 64 MW samples leaks 31.3 pA against 1.65 pA nominal (19 times, threshold 109 mV low), which would take 155 mV from a stored 1 on 2.02 fF in 10 us against 8.2 mV. At tt the lowest of 64 written 1s is 84.8 mV below nominal.
     - high
     - The retention and swing benches run fixed-seed mismatch samples of every cell and reference device and report the worst cell as their figure. MW, MS and the reference are sized from those samples.
     - The rows ``retention_85c_mismatch`` (30 samples at sf_hot) and ``read_swing_mismatch`` (30 samples at ss_cold) of the project's configuration, pending as ``gc3t_array:spec:retention_85c_mismatch`` and ``gc3t_array:spec:read_swing_mismatch``. Figures from Review probes (Case 1).
   * - S2
     - t_RS comes from the user with no maximum, and RBL and RBL_REF both keep falling while RROW is high, so a late SAE finds no swing. The read current of a stored 1 rises 85.5 times from ss_cold (0.404 uA) to ff_hot (34.5 uA), so no single t_RS gives a usable drop at ss_cold without emptying both lines at ff_hot.
     - high
     - The sampling edge is generated inside the block when a replica bitline has fallen by a fixed drop, and SAE only enables it. The swing, read and pattern benches run with SAE at one timing for every corner, and also late.
     - ``rajcellsizer:review:sense_timing``, with ``gc3t_array:spec:read_swing``, ``gc3t_array:spec:read_access`` and ``gc3t_array:spec:pattern_errors``. Figures from Review probes (Case 2).
   * - S3
     - A reference whose MS and MR are scaled up while MW stays a replica has a larger storage node and the same leakage, so it decays more slowly than the 1 it should follow. With MS three times as wide, C_SN of a stored 1 is 5.44 fF against 2.02 fF (2.70 times), and the falling WWL takes 36.5 mV instead of 96.4 mV.
     - high
     - The reference is built from unit cells repeated in parallel, each with its own MW and storage node, so that leakage, storage capacitance and WWL coupling scale with the read current.
     - ``rajcellsizer:review:reference_tracking``, with ``rajcellsizer:cell:gc3t_ref`` and ``gc3t_array:spec:retention_85c``. Figures from Review probes (Case 3).
   * - S4
     - The leakage pattern holds WBL_REF low, so the reference decays along with the stored 1. Writes of 0 to rows 1 to 7 back to back keep WBL low but WBL_REF high three quarters of the time, so the reference of row 0 hardly decays while its 1 does. The second review estimates 8.6 us where the specification's leakage pattern would report 15 us. This was not probed, because it needs the reference cell and the retention bench.
     - high
     - For a stored 1, retention and swing are also run with WBL low and WBL_REF high for the whole hold, and the worse of the two patterns is reported.
     - ``rajcellsizer:review:reference_pattern``, with ``gc3t_array:spec:retention_85c`` and ``gc3t_array:spec:read_swing``.
   * - S5
     - WBL runs beside RBL on metal 2 through all eight rows. About 1 fF of coupling on a 20 fF read bitline moves RBL by about 90 mV when DIN falls during a read of a 0, which is more than the 60 mV swing. This was not probed, because it needs the extracted array.
     - high
     - gc3t_cell places a VSS line on metal 2 between WBL and RBL. Extraction gives 0.027 fF from WBL to RBL per cell, against 0.107 fF before the shield was drawn, so eight rows couple about 0.2 fF. The swing and pattern benches must put opposing DIN edges and a write of another row inside the read window.
     - ``rajcellsizer:review:bitline_coupling``, with ``gc3t_array:spec:read_swing``, ``gc3t_array:spec:pattern_errors`` and ``rajcellsizer:proof:pattern_extracted``.
   * - S6
     - The leakiest process is never run at minimum supply and 85 C. At sf the written 1 is 156 mV lower at 1.62 V than at 1.80 V (970 mV against 1126 mV) while MW leaks 88 % as much, and the read current falls to 59 %. At fs and 1.62 V the read current is 2.12 uA, below the 3.38 uA of ss_hot.
     - high
     - sf_hot_low and fs_hot_low (sf and fs at 1.62 V and 85 C) are corners of the locked specification, so every row without its own corner list runs there too, and the locked row ``retention_85c_low_supply`` holds retention at both. rajcellsizer size crosses every process corner with 1.62 V, 1.80 V and 1.98 V at -40 C and 85 C.
     - ``gc3t_array:spec:retention_85c_low_supply``, ``gc3t_array:spec:read_swing`` and ``gc3t_array:spec:pattern_errors``. Figures from Review probes (Case 6).

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - R10
     - Eight corners, three 30-sample rows and the first one-run budgets make about 5,600 core-seconds of benches, about 47 minutes on two cores, so CI would take about 77 minutes against 60.
     - high
     - One-run budgets of 25 s (retention), 15 s (swing), 60 s (pattern) and 20 s (decision), measured on one core before a bench lands. A bench over its budget is made cheaper, never its row weaker, and the sample counts stay at 30.
     - The retention bench runs both patterns in one transient, 14.0 s for one ngspice run at sf_hot under ``taskset`` on one core. The CI budget report gives the spec step of ``.ci/run`` under ``taskset -c 0,1``.
   * - R11
     - At ss_cold MS is near threshold, so a written 1 about 28 mV low halves its read current and sits on a midpoint reference. The worst of 64 cells then reads below the reference, and the timing drop cannot help, because it scales both swings alike.
     - high
     - The reference count places RBL_REF between the weakest 1 and the strongest 0 over the mismatch samples. The timing drop is the largest that keeps MR in saturation and the amplifier inputs in range. MS and MR are compared on nfet_01v8 and nfet_01v8_lvt at ss_cold, and the swing equation takes the reference position f.
     - The reference count, timing drop and device comparison sections of the sizing report, with their tests in tests/test_size.py. With one reference unit (f = 0.18) and a 500 mV drop, the weakest-sample swing at ss_cold is 65.6 mV by hand with nfet_01v8 and 160 mV with nfet_01v8_lvt, so nfet_01v8 is kept; at fs -40 C 1.62 V, outside the specification's corners, it is 36.6 mV and stays unmet in the report. ``gc3t_array:spec:read_swing_mismatch`` stays pending until the swing bench exists.
   * - R12
     - The leakiest of 64 write devices at sf_hot leaks about 31 pA, and 30 samples reach about 3.3 sigma, so a 1 read against a midpoint reference lasts about 2.4 us. A WBL_REF held high for a whole hold is also not a state that the ports can force.
     - high
     - MW is sized on the worst cell over the samples, and C_SN, the reference position and the timing drop are sized together. The opposite reference pattern is a write of 0 to another row held through the hold, which the ports can apply and which bounds back-to-back writes.
     - The retention bench on the extracted cells (``retention_85c_mismatch``, 30 samples at sf_hot, every device with its own mismatch, worst cell of each sample) gave 131.7 us at the worst sample. The held-write pattern is the bench's second phase. The sizing report's worst-cell hand retention is 42.4 us at sf 85 C 1.62 V.
   * - R13
     - A row whose timing cells hold no 1 (after power-up, or never written) discharges RBL_TIM only by leakage, so a latch gated by the detector never fires. A WBL_REF that falls 20 ps to 50 ps before WWL drains the reference and timing 1s of the row being written.
     - high
     - The latch fires at a maximum delay after SAE when the detector has not, every row is written after power-up before it is read, and WBL_REF and the timing write line rise before WWL and fall only after the far end of WWL is below 0.3 V.
     - The retention bench raises WBL_REF and WBL_TIM 0.5 ns before WWL and drops them 1 ns after it, which tests/test_retention.py holds, and counts a read whose detector has not fired within the maximum delay as lost, never as a pass. The write bench that reports the reference and timing storage nodes is pending (``gc3t_array:spec:write_time``).
   * - R14
     - Opening the switches on SAE in one place and on the detector in another, with the latch fired from the switch edge, puts about 0.8 fC of kickback into every input. Eight of them on RBL_REF leave the reference about 15 mV low, taken straight off a 60 mV swing.
     - high
     - One sequence: the detector opens the switches, and after a fixed delay sized at ss_cold the latch clock follows, gated by SAE. gc3t_sa has separate isolation and clock inputs, and sa_offset drives them in that order.
     - ``rajcellsizer:cell:gc3t_sa`` and ``gc3t_array:spec:offset_total``. The retention bench takes the swing at the latch inputs once its detector has opened the switches, with no latch (``rajcellsizer:standin:timing_detector``).

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - R15
     - A stored 0's swing is the reference's drop at the edge that the timing units set, so with one reference unit and one timing unit a row its spread is that of the ratio of two cells' read currents. At ss_cold the retention bench over the 30 mismatch samples of read_swing_mismatch, with those counts, gave a stored 0 below 60 mV at its first read in 15 of 30 samples (main at 90cc60e, ngspice's default truncation tolerance). With the tolerance of B2 the worst of the 240 rows was -1.2 mV, while every stored 1 held at least 126.5 mV.
     - high
     - ``rajcellsizer size`` takes the weakest sample as the lesser of two cases: the worst cell of the block against a nominal row, and the worst row, whose reference units are weaker for a 0 and stronger for a 1 and whose timing units are stronger, every device of the units at the row's z (2.64 of 240 rows) over the square root of its count, read with the weakest of its row's cells (z = 1.15). It tries 1 to 4 reference and 1 to 4 timing units with MS and MR in nfet_01v8 and in nfet_01v8_lvt, loads RBL_REF with nfet_01v8 MOS capacitors chosen for the best balance of the two swings, loads RBL_TIM as that many data lines, and keeps the least block area that holds every target, the weakest-sample swing at least 1.1 times the limit at ss_cold and the limit at every other condition. No nfet_01v8 candidate holds fs -40 C 1.62 V within the area limit. It chose MS and MR in nfet_01v8_lvt (MS W 0.42 L 0.8), MW W 1 L 0.3, four reference and four timing units, eight W 4 L 0.8 capacitors and a 400 mV timing drop.
     - The own row ``retention_cold_mismatch`` (the retention bench read to 12 us over 30 samples at ss_cold), met in every sample with a worst first read of 74.2 mV for a 1 and 123.1 mV for a 0 in the signoff run of CI on main at 7c0c391. tests/test_units_proof.py holds the hand figures of the weakest sample at ss_cold (90.1 mV for a 1, 68.4 mV for a 0) to those worst first reads. ``gc3t_array:spec:read_swing_mismatch`` stays pending until the swing bench exists.
   * - R16
     - An ABBA input pair in one diffusion row gives A's drain both end strips, so the two drains differ by about 1 fF of junction and dummy overlap, about 26 mV of systematic offset at gm/ID near 7.
     - high
     - gc3t_sa draws its pair in one row of four fingers a side, in the order TAIL DUM TAIL A XN A TAIL B XP B TAIL B XP B TAIL A XN A TAIL DUM TAIL, so that every drain strip lies between two gates of one device and each dummy beside a tail strip, inside a closed contacted p-tap ring on VSS. The guard ring check (``python -m rajcellsizer.guard_ring``, ``make guard_ring``) reads the built GDS, confirms the ring, its contacts on every side, its net, the order and the dummies, and compares the two drains' extracted capacitance: 5.2660 fF on XN and 5.2530 fF on XP, 0.25 % apart against its 2 % limit (CI on main at 324703b).
     - The guard ring check in CI and tests/test_guard_ring.py, whose broken layouts (a ring with a gap, a side without contacts, fingers out of order, a dummy missing, a widened drain strip, a missing and a garbled file) each fail; the no_guard_ring fault; ``gc3t_array:spec:offset_total``, met over 30 samples on the extracted cell (mean -1.98 mV, sigma 5.92 mV).
   * - R17
     - Eight reference switches share RBL_REF, so at the isolation edge a reference input rises about 1.5 times as far as a data input, and at ss_cold a 0 keeps about 41 mV of swing on nominal devices.
     - high
     - gc3t_sa keeps the W 4 L 0.15 switches that the lag on its line asks for (B1), with W 2 dummies on the amplifier side driven by ISO_N. The sa_offset bench puts all eight amplifiers' reference switches on one RBL_REF with every reference unit, and prints the inputs' difference less the lines' at the trip point (injection_mv): the data input rose 48.1 mV more than the reference input at tt, 34.7 mV at ss_hot and 67.7 mV at ff_hot, half the hand split of an instant edge (68.8 mV at ss_hot). The charge is counted once, in the swing at the latch inputs, which the retention bench takes through switches of the same size; offset_mv is the inputs' difference at the trip point and leaves it out.
     - tests/test_amplifier.py (the injection against its hand figure at ss_hot), ``rajcellsizer:target:sa_injection``, ``rajcellsizer:standin:isolation_switches`` and ``gc3t_array:spec:read_swing``.
   * - R18
     - A PMOS switch is off against its line only once its gate passes the line less its threshold, about 80 % of the supply at ff_hot, so a latch delay sized at ss_cold alone fires the latch while the switches still conduct.
     - high
     - The delay is sized at ff_hot and sf_hot as well as ss_cold, or the latch clock waits for a replica switch gate. gc3t_sa takes ISO and CLK on separate ports; the sa_offset bench raises CLK 0.5 ns after ISO from ideal sources. Run once at ff_hot outside CI (``signoff sim signoff/gc3t_array.toml sa_offset --corner ff_hot --samples 0``), it gave an offset of -5.8 mV, inputs moved apart by 67.7 mV and a decision of 0.654 ns, with the switches off well before the clock; the delay that gc3t_array generates is not built.
     - ``rajcellsizer:cell:gc3t_array``, ``rajcellsizer:standin:sa_sequence`` and the sequence bench of the periphery.

Found in the retention bench
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - B1
     - At the fast hot corners the timing bitline falls by the timing drop in about 0.17 ns, so the isolation switch must pass the whole drop to the amplifier input in a small part of that time. With a pfet_01v8 W 1 L 0.15 switch on a 10 fF input, the inputs lag their lines, the reference inputs (eight switches on one line) lag least, and the reference sits close to the 1. With the cell sized before this bench (MW 0.84 / 0.23, MS and MR 0.42 wide), three reference units and a 300 mV timing drop, the least swing of a fresh 1 at sf_hot was 99 mV with a W 1 switch, 157 mV with W 2 and 228 mV with W 4 (W 0.42 gave 15.8 mV), and the nominal retention 30.6 us, 62.3 us and 72.8 us. Over the 30 mismatch samples the W 1 switch left the worst cell below 60 mV at its first read, and the W 4 switch gave 22.3 us at the worst sample.
     - high
     - The bench stands in for the switches of gc3t_sa with pfet_01v8 W 4 L 0.15. The switches of gc3t_sa must keep their RC on the amplifier input well below the sampling edge at ff_hot and sf_hot, and the swing bench must judge them on the extracted array.
     - ``rajcellsizer:standin:isolation_switches`` and ``rajcellsizer:cell:gc3t_sa``. Runs of ``signoff sim signoff/gc3t_array.toml retention --corner sf_hot`` with each switch size.

   * - B2
     - ngspice's default truncation tolerance (trtol 7) lets the time step grow to about 1 ns across the isolation edge, so the switch turns off at the wrong moment and the sampled swing moves with the step. At ss_cold, on the first reads of a bench with two reference and two timing units, the swings of a 1 and a 0 came out 391 and 166 mV against 363 and 150 mV with a 5 ps step, and 357 and 201 mV against 326 and 187 mV on the next rows.
     - high
     - The retention bench sets trtol to 1, which came within 5 mV of the 5 ps step (363 and 150, 325 and 184 mV) at about 1.4 times the time steps. reltol 1e-4 agreed as well at twice the steps, and trtol 2 missed by 20 mV.
     - The retention bench's control block. One run of the full bench on one core (``signoff sim``, main at 7c0c391) took 64 s at ss_cold and 62 s at sf_hot with the chosen design, against the 25 s budget of R10; see ``rajcellsizer:budget:retention``.
   * - B3
     - A pfet_01v8 W 4 L 0.15 switch turning off puts its channel charge on its amplifier input, and the input of a line near the supply takes the most. With four reference and four timing units at ss_cold on nominal devices the first read of a 1 and a 0 gave 241 and 161 mV, where the ideal sampling of the hand equations gives about 300 mV between them.
     - medium
     - Each amplifier input carries a half-width dummy switch (W 2 L 0.15, source and drain on the input) driven by the inverted isolation signal, as R17 plans for gc3t_sa. The same read then gave 192 and 129 mV.
     - The retention and refresh benches, ``rajcellsizer:standin:isolation_switches``.
   * - B4
     - The sizing took 12 fF for an amplifier input, its switch and a precharge drain on each line, while the benches' stand-ins, with the switch on, hang 22.8 fF (tt 85 C 1.8 V) on it: the switch's gate and junctions join line and input. The timing line, loaded by MOS capacitors sized for 12 fF a unit, then fell 1.32 times as fast as a data line.
     - medium
     - The sizing takes each line's load from the stand-in devices' tables at every condition, and RBL_TIM carries an amplifier input and a precharge device for each timing unit, so that it is that many data lines in parallel whatever the stand-ins are.
     - The line capacitances in section Reference and timing units of the sizing report, tests/test_size.py, and the netlist test of tests/test_retention.py.
   * - B5
     - A 3 ns write of a 1 is not finished at ss_cold, so a 1 written over a 0 stands lower than the reference and timing units' 1, which every write of the row rewrites over a 1. With the chosen design on nominal devices the first read of a 1 written over a 0 (the held-write pattern's odd columns) gave 179 mV against 255 mV for a 1 written over a 1.
     - medium
     - None yet in the sizing, whose 1 is written from 0 V for cells and units alike; the bench's held-write pattern carries the case. At ss_cold its worst first read of a 1 over the 30 samples, 74.2 mV (CI on main at 7c0c391), came 18 % below the hand figure of 90.1 mV, but at fs_cold, a crossing, it was 44.4 mV against 64.2 mV by hand, in 7 of 30 samples below 60 mV, while every 0 kept 148 mV or more.
     - ``retention_cold_mismatch``, tests/test_units_proof.py, doc/crossings.md and ``rajcellsizer:crossings:fs_cold``.
   * - B6
     - The weakest read of the kit's process corners at -40 C and 1.62 V is fs, not ss: a fresh 1 reads 1.95 uA at fs against 2.54 uA at ss with the chosen cell, while read_swing_mismatch runs its samples at ss_cold only.
     - medium
     - ``rajcellsizer size`` holds the weakest sample to the limit at fs -40 C 1.62 V as at every other condition, which sets the counts of units; no row of the specification runs mismatch there.
     - Section Reference and timing units of the sizing report, and ``rajcellsizer:review:mismatch_corner``.
   * - B7
     - The gc3t_array architecture (Benches) interpolates a cell's crossing of 60 mV in log time between reads a third or half a decade apart, but a cell's leakage current changes little over its decay, so its swing falls about linearly in time and the geometric mean of two reads lies below the crossing. At sf_hot on nominal devices, in a run of this repair before it landed on main, with three reads a decade, the worst cell read 278.7, 267.2, 214.1, 136.6 and -19.1 mV at 2.25, 10.1, 46.5, 100.1 and 215.5 us, a fall of 1.45, 1.45 and 1.35 mV/us between the last four reads. Interpolated in log time, three reads a decade gave 146.0 us and two a decade 137.3 us (both runs of this repair before it landed), the second below the hand figure of 137.7 us, which bounds the bench from below, while the short form read twelve times a decade to 464 us gave 155.0 us, interpolated in log time between reads 1.21 times apart. Three reads a decade took the spec step of a CI run of this repair, before it landed, to 2784 s on two cores, and that run to 63.7 minutes, over the 60.
     - medium
     - The post step interpolates linearly in time, and the bench reads twice a decade from 2.15 us. Between the same two reads of the run above, linear interpolation gives 156.9 us, 1.2 % above the twelve-a-decade run, and the bench read twice a decade gives 157.8 us, 1.8 % above; the fall slows a little as the storage node drops, so a straight line between reads reads slightly long, by far less than the log interpolation read short.
     - tests/test_retention.py (interpolation), the proof against the hand figures in tests/test_bench_proofs.py, and the runs above, outside CI.

Found in the sense amplifier
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - A1
     - An SR latch of two NAND gates on the latch outputs loads OUTN and OUTP unequally, by what it holds, and the schematic amplifier's trip point moved by about 15 mV with the state of DOUT.
     - high
     - Each latch output drives one inverter, whose output sets a latch of two NOR gates, so both outputs carry one gate whatever DOUT holds. In signoff's extraction the outputs carry 6.005 fF and 6.078 fF of wiring (1.2 % apart).
     - The sa_offset bench and ``gc3t_array:spec:offset_total``.
   * - A2
     - Started with its SR latch at its metastable point, the bench's first decision read the trip point 27 mV off.
     - medium
     - The bench starts DOUT at 1.5 V, a held 1 below the lowest supply, and the decision 60 mV past the trip point must turn DOUT to 0.
     - The sa_offset bench's ``.ic`` line and its DOUT check.
   * - A3
     - Judged 0.3 ns after the clock, at ss_hot with a tail of W 0.63, both latch outputs still stood about 1.3 V in their common fall, and the trip search ended 183 mV from the trip point.
     - high
     - Each step is judged by the sign of the outputs' difference 1 ns after the clock. 1 ns after the clock the difference at ss_hot was about twelve times the input's distance from the trip point. A step whose outputs lie within 0.1 mV of each other there, below 0.75 of the supply, is taken as the trip point and ends the search; failing the run there instead, as first written, failed one of the 30 samples of a missized_input copy, whose step 8 fell about 8 uV from the trip point. Outputs together above 0.75 of the supply have not fired and fail the run.
     - The sa_offset bench's control block, at every corner and crossing once outside CI (doc/crossings.md).
   * - A4
     - The hand decision time took the latch's regeneration at the pair's current, 57 uA, and read 0.37 ns at ss_hot, while the bench's outputs reached half the supply apart 1.039 ns after the clock. After the common fall the outputs regenerate about the point where the two cross-coupled inverters balance, near 0.67 V with about 1.2 uA through them by hand, because the W 1 L 0.5 latch devices leave little supply above their two thresholds at ss 85 C 1.62 V.
     - high
     - The hand figure takes g_m of both latch devices at that balanced point, and the sizing counts the extracted wiring of the input, X and output nodes (4.12, 3.62 and 6.08 fF). It now reads 0.842 ns at ss_hot, 0.81 of the bench, and the 0.5 ns target is unmet. By hand a pfet_01v8 W 2 L 0.15 latch pair would take it to 0.28 ns, but the gc3t_array architecture (Reference column and sense amplifiers) sets the latch devices at least W 1 L 0.5; within that size an nfet_01v8_lvt NMOS latch pair gives 0.65 ns by hand, and a pfet_01v8_lvt pair is not in the tables.
     - tests/test_amplifier.py (the decision against its hand figure at ss_hot) and ``rajcellsizer:target:sa_decision``.
   * - A5
     - The amplifier's input carries 4.12 fF of extracted wiring besides its devices, so the W 4 switch's lag behind its line, 0.046 of the sampling edge by hand without it, is 0.0575 with it, against 0.05.
     - low
     - None within the tables, whose widest switch is W 4; a wider switch injects more (R17).
     - ``rajcellsizer:target:sa_isolation_lag``.
   * - A6
     - The tail of gc3t_sa recovers from a decision only through the input pair, whose gates stand at the line level, so 2.5 ns after one decision it stood at 0.94 V at the next clock against 1.41 V after a rest of 2.5 ns from the operating point, and the isolated inputs took 25 mV more of the switches' charge (one mismatch sample at tt in the sa_decision bench). The trip point of a decision therefore depends on how long the amplifier rested.
     - medium
     - rajcellsizer offset counts only decisions that follow another by one period, so every counted decision starts from the same state; sa_offset and the offset rows judge a decision from rest. The block's read rate sets which state a read meets, and the read bench must measure the offset there.
     - ``rajcellsizer:review:sa_memory``.
   * - A7
     - The comparator's noise sized from .noise at the sampling operating point, taken over the integration time to the X nodes' fall by an NMOS threshold (0.092 ns at tt), predicts 0.795 mV at tt; with that noise as a white current between the X nodes of the running amplifier the fitted sigma came out near 1.7 times higher, because the latch takes in noise while it regenerates, where the stationary figure does not look (Lecture 8, Introduction to RF Simulation, section RF Analysis Modes: Periodic Noise). A source of one value every 19.7 ps gave the same sigma as one of half that step, within its error.
     - medium
     - The bench keeps the white source, so the transient weighs the noise by the amplifier's own time-varying gain, and the fitted sigma, not the .noise figure, feeds the decision bench. The proof holds the fitted sigma of the comparator alone between 1 and 2.5 times the .noise figure.
     - tests/test_offset_proof.py.

Found in the periodic steady state
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - P1
     - The first review left open whether ngspice's default tolerances allow a pointwise agreement of 1 mV between the shooting result and a brute-force run. At the fast edges of the refresh bench the waveform depends on the time steps. Copy 0 of a Newton run, which shares its steps with eleven perturbed copies, differs from the brute-force run's last period by up to 1.02 mV on the victim's storage node just after RWL0 rises. Tighter tolerances do not help: a one-copy deck from the periodic state differed by 0.89 mV with reltol 1e-4 and by 1.7 mV with chgtol 1e-18, against 0.016 mV at the defaults.
     - medium
     - The periodic state is run for two periods in a deck of one copy at the bench's own tolerances (ngspice's defaults, gmin and abstol 1e-15), and the second period is the waveform reported and compared. It agrees with the brute-force run to 0.012 mV. The Jacobian still comes from the deck of copies, whose shared steps keep its differences free of step noise.
     - ``tests/test_pss.py`` (the brute-force comparison).
   * - P2
     - The first review found that a flipped Newton sign doubles the error each iteration and cannot converge in 20.
     - medium
     - Held as found. With the sign flipped the largest component of F grew to 21.3 V after 20 updates, each cut to 1 V, and pss stopped with no periodic state.
     - The newton_sign fault, which fails the brute-force comparison test.
   * - P3
     - The retention bench writes each cell once from 0 V. A write of 1 ends with MW in subthreshold and is not finished in 3 ns, so a cell refreshed every 10 us at sf_hot starts each hold at 1.116 V, against 1.061 V after a write from a decayed cell. The retention bench therefore understates the 1 that a refreshed block holds, which makes it conservative, not wrong.
     - low
     - None. A single write is the block's state after power-up, when every row is written once before it is read (R13), so the retention rows keep it.
     - ``rajcellsizer pss`` at 10 us and 1 ms (README, Periodic steady state).

Found in layout
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - D1
     - Columns are mirrored, so the read bitlines of two neighbouring columns face each other across the cell edge with nothing between them. Extraction of a 2x2 tile of an earlier drawing gave 0.070 fF between them per row, about 0.56 fF over eight rows. A column reading a 1 then pulls down its neighbour reading a 0 by a share of its own drop, which eats the swing of the 0.
     - medium
     - A second VSS line on metal 2 runs along the cell's right edge, shared with the mirrored column. Extraction of gc3t_tile now gives 0.015 fF per row. The write bitlines face each other across the left edge with 0.071 fF per row, which is left unshielded because they are driven.
     - Extraction of gc3t_tile in ``signoff run`` (pex), and the swing and pattern benches on the extracted array (``gc3t_array:spec:read_swing``, ``gc3t_array:spec:pattern_errors``).

   * - D2
     - Assembled from the drawn cells, the extracted gc3t_timing raises CLK long after ISO, so read access fails, and its timeout misses the sizing's 20 ns at ss_hot, ss_cold and fs_hot_low.
     - high
     - None yet.
     - ``gc3t_array:spec:read_access``, ``rajcellsizer:bench:timing_extracted``.
