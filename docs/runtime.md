# erdkeep run time

A design note on where the sign-off's time goes: CI's time by bench and configuration, each
bench's budget, what a machine with fewer cores would take, and the studies of the macro
decks' run time (profiles, settings tried and kept or not). The datasheet (docs/datasheet.md)
holds the product's figures; the design failures met on the way are in docs/failures.md.

CI's limit is 120 minutes, on whatever machine it lands, down to two cores; its aim is 30 minutes
(DR-18). `.ci/run` prints each configuration's seconds (make signoff), each bench's core-minutes
(tools/ci_times.py: the span of each run folder's files, summed over the bench's runs, one
ngspice process a folder), its own CPU time (bash's `times`: user and system of every process it
waited for) and its wall time.

## CI's time by bench, and each bench's budget

The CI run of commit d5c1cec (`.ci/run` on a clean clone bound to six cores with taskset, erdkeep
on five jobs beside bitcell and array on one each): 3,501 s wall, 286.8 CPU minutes; erdkeep
3,491 s, bitcell 635 s, array 147 s. The same commit bound to two cores (erdkeep on two jobs):
8,463 s (141 minutes) and 281.0 CPU minutes; for its first 50 minutes the six-core run shared the
machine. A run folder's span counts the time its process waited for a core, so on two cores
(four processes at once) the spans add up to more than the CPU time; the six-core run's spans
(309.9 core-minutes in all) are the ones below.

| configuration: bench (runs) | core-minutes, d5c1cec | budget (core-minutes) | what sets it |
|---|---|---|---|
| erdkeep: function (5) | 86.6 | 95 | 2.6 us of the macro, array extracted, 16-19 min a corner |
| erdkeep: sense_split (150) | 62.8 | 70 | 30 mismatch samples a corner, ~25 s each: 6 s reading the deck, 9.5 ns at 20 ps steps |
| erdkeep: retention (5) | 47.6 | 55 | 1.85 us from collapsed sleep, 9-11 min a corner; the V_ret sleep's 0.4 us add ~1 min (clk stopped) |
| erdkeep: model (4) | 37.2 | 12 | tt, ff and both at V_ret; the reference's operating point took 8 and 24 min at ff and tt: since d5c1cec one ammeter on VDDP, not 25 (failure M6), 3.3 min for both tt points |
| erdkeep: sa_offset (150) | 15.9 | 18 | 30 samples a corner, a bisection of 14 transients each |
| erdkeep: read_access (5) | 12.7 | 15 | |
| erdkeep: faults swapped_pg_pu, strong_pullup (2 x 250) | 12.8 | 1 | since d5c1cec aimed at the nominal write_margin row, 5 runs each |
| bitcell: hold_snm (510) | 11.5 | 13 | 50 samples, five corners, two temperatures, and the nominal row |
| bitcell: read_snm (250) | 8.6 | 0 | since d5c1cec run once, in erdkeep (the locked row on the same extracted cell) |
| array: array_read (10) | 4.1 | 5 | |
| erdkeep: write_margin (255), read_snm (250), standby (2), bist_flow, the rest | 9.7 | 12 | |
| all | 309.9 | 226 | |

The six-core run's CPU time was 93% of its spans; the budgets come to ~210 CPU minutes, 105
minutes on two cores, if the work packs onto them without a gap.

## On two cores

The CI run of commit 89d7939 (`.ci/run` on a clean clone bound to two cores with `taskset -c
0,1`, erdkeep on two jobs beside bitcell and array on one each; the machine's other six cores ran
other work, none on these two): 7,722 s wall (128.7 minutes) and 256.5 CPU minutes; erdkeep
7,702 s, bitcell 714 s, array 239 s. It passes the 120 minutes by 9. On two cores CI's floor is
its CPU time over two, 128 minutes here, so the run packed the cores with no gap worth naming;
to land on two cores CI needs at least ~20 CPU minutes fewer (to ~235, 118 minutes), with the
2-minute margin of nothing else. The spans of that run (on two cores they count the waits for a
core, so the sum, 285.1, is above the CPU time):

| configuration: bench (runs) | core-minutes, 89d7939 on two cores | budget |
|---|---|---|
| erdkeep: function (5) | 100.9 | 95 |
| erdkeep: sense_split (150) | 54.5 | 70 |
| erdkeep: retention (5) | 49.8 | 55 |
| bitcell: hold_snm (510) and its fault (10) | 22.7 | 13 |
| erdkeep: sa_offset (150) | 15.9 | 18 |
| erdkeep: read_access (5) | 13.0 | 15 |
| erdkeep: model (4) | 8.6 | 12 |
| array: array_read (10) | 6.6 | 5 |
| erdkeep: the rest (standby, write_margin and its faults, bist_flow, read_snm, vddp_discharge, wake, ...) | 12.9 | 12 |

The model bench is inside its new budget (8.6 core-minutes, from 37.2 at d5c1cec: failure M6)
and the faults' write-margin runs are 0.2 (from 12.8). What is over its budget is what shared a
core: function (100.9 against 86.6 in the six-core run of d5c1cec) and hold_snm (22.7 against
11.5) ran beside three other processes on two cores. What sets the floor is the same as before:
five function runs on the extracted array, the 150 sense_split samples, five retention runs.
The drawn header, decoder and column-slice tile came after this run, each with its own
configuration (signoff run -j 1, one core, beside CI's others): header 8 s and decoder 12 s
(budget 1 core-minute each), colslice 239 s, nearly all of it its offset row's 30 samples at ff
(budget 5). With them, the CI run of 5d0d2f3 on all eight cores (a clean clone, nothing else
heavy on the machine) took 3,015 s and 263.7 CPU minutes; on two cores that is at least 132
minutes. On signoff/pending (ci_time).

## The periphery drawn

The CI run of commit 417ea16 (`.ci/run` on a clean clone, all eight cores, nothing else heavy on
the machine; the header, the decoder and the seven column-slice tiles simulated from their
extraction in every macro deck): 4,289 s wall and 372.9 CPU minutes, 382.9 core-minutes in run
folders; erdkeep 4,278 s, bitcell 480 s, colslice 308 s, array 152 s, decoder 17 s, header 14 s.
On two cores that is at least 186 minutes: over CI's 120 (signoff/pending, ci_time).

| configuration: bench (runs) | core-minutes, 417ea16 | 5d0d2f3's periphery schematic (d5c1cec's spans) | budget |
|---|---|---|---|
| erdkeep: function (5) | 118.2 (22.0-25.3 a corner) | 86.6 | 125 |
| erdkeep: sense_split (150) | 90.9 | 62.8 | 95 |
| erdkeep: retention (5) | 72.7 | 47.6 | 75 |
| erdkeep: sa_offset (150) | 24.4 | 15.9 | 26 |
| erdkeep: read_access (5) | 19.9 | 12.7 | 21 |
| bitcell: hold_snm (510) and its fault | 15.2 | 11.5 | 16 |
| erdkeep: model (4) | 9.9 | 8.6 (89d7939) | 12 |
| colslice: sa_offset (30) | 9.8 | | 11 |
| array: array_read (10) | 4.4 | 4.1 | 5 |
| erdkeep: the rest | 17.0 | 12.9 | 18 |
| all | 382.9 | 263.7 CPU minutes | |

Every macro bench grew by 40-60%: each deck now holds the decoder's extracted nets (645
capacitors), the seven tiles' (about 120 fF of wiring each on their own nets) and the header's,
in place of the schematic blocks with one estimated capacitor a control net; the devices are the
same. The budgets above are the new figures with a few percent over; the function bench's
time-out (90 minutes a corner) stands. Nothing here was cut to win the time back.

## Studies of the macro decks' run time

In the CI run of commit 2c2af1d (.ci/run on a clean clone, with the model, BIST and flow benches
and the faults pullup_min_l and bist_q_same_edge added, erdkeep's sign-off on five cores) the
whole run took 4,189 s: the five function runs 20-26 minutes each, the five retention runs
10-12, the model bench 14 minutes at tt and 3 at ff (file times of their run folders), bist_flow
2 minutes and bist under one; the figures of the rows are those of the run below.

In the CI run of commit c6d05f2 (.ci/run on a clean clone, the present read chain, noopiter in the
access decks) the whole run took 3,434 s: the five function runs on the extracted array 22-26
minutes each (file times of their run folders), the five retention runs next, then the 150
sense_split samples at about 47 s each, six at a time. The earlier run below is of the first
read chain.

In the CI run of commit 23f3489 (.ci/run on a clean clone, array from its extraction, erdkeep's
sign-off on six cores beside the drawn blocks' configurations on one each), the whole run took
3,428 s; the five function runs took 32-39 minutes each and the five retention runs 15-17, and
each macro run held ~2.4 GB (docs/failures.md, F20). The aim is 30 minutes (signoff/pending,
ci_time).

Wall times of one bench at tt through `signoff sim signoff/erdkeep.toml BENCH --corner tt`
(schematic, one thread a run), the old and the new decks run side by side on the same 8-core
machine with about six other simulations on it, so both are slower than on an idle machine:

| bench | decks with unrolled checks, TMAX = print step | generated loops, TMAX 2 ns | figures, old / new |
|---|---|---|---|
| function | 40.9 min | 32.7 min | bits_ok 512 / 512; power_mw 0.21056 / 0.21109; vddp_droop_mv 23.468 / 23.374; wl_glitch_mv 9.6413 / 9.6411; pch_after_wl_ns 0.2149 / 0.215 |
| retention | 17.0 min | 13.7 min | bits_ok 256 / 256; bits_lost 0 / 0; wl_wake_mv 14.624 / 14.623; vddp_wake_start_mv 267.08 / 267.09; vddp_lag_mv 0.059 / 0.057 (the old run failed its row for want of as_printed: docs/failures.md, F16) |
| read_access | 6.2 min | 6.5 min, 6.9 min with split_mv fixed | tacc_ns 2.6652, 2.7471 / the same; q_write_changes 0 / 0; split_mv 1000 / 1000, then 1483.8 with the fix of docs/failures.md, F17 (the same transient: its step settings are unchanged) |

What changed: the generated decks write their checks as control-language loops over vectors
built once (`compose`), with one measure a run of cycles that does not select a wordline in
place of one a cycle (function.sp from 12,431 lines to 683); they save only the nodes that the
checks read; and the transient's step cap TMAX is 2 ns. Left unset, TMAX is the print step
(0.2 ns), which holds the step in the quiet part of every cycle; the truncation-error control at
ngspice's default reltol and trtol still sets the step at every edge, and the reads are sampled
from the same 0.2 ns grid. The function figures move by 0.25% (power, an average over fewer points
in the quiet stretches) and 0.4% (droop) or less; every row keeps its margin.
The new function deck at ss (signoff sim signoff/erdkeep.toml function --corner ss, schematic,
the machine at a load of about 4) ran 27.4 minutes: 512 bits, 0.149 mW, droop 17.7 mV, wordline
glitch 6.2 mV, precharge 0.464 ns after the wordlines.

Where the time goes, on the extracted array (`python3 tools/profile_function.py --corner tt`: the
deck that `signoff sim signoff/erdkeep.toml function --corner tt` writes, cut to its first 16
accesses, 371 ns, the same figures over them, ngspice `rusage all`; one thread, with three to
five other simulations on the 8-core machine):

| part | time | what |
|---|---|---|
| reading the deck | 23 s | 16.4 s of it expanding subcircuits: every kit transistor brings its own copy of the kit's model bins (docs/failures.md, F20) |
| operating point | 155 s | ~135 s of it ngspice's first, plain Newton attempt: 100 iterations that fail (~1.35 s each, nearly all in the devices' load), then dynamic gmin stepping finds the point in ~20 s |
| transient | 216 s | 1,818 time points (240 rejected, 13%), 9,850 Newton iterations (5.4 a point), 21.9 ms an iteration on 17,229 equations: device load 153 s (71%), factorisation 39 s (18%), solve 6 s (3%), truncation error 7 s (3%) |

Over the whole 2.61 us the transient is ~90% of a run. A 20 ns cycle takes ~97 time points:
about half within 2.5 ns after the rising edge (the access, at ~110 ps steps set by the
truncation-error control) and within 1.5 ns after the falling edge (precharge, 45-70 ps); each of
the six PWL corners of a cycle (clock rise and fall, the inputs' change 0.5 ns after the fall)
restarts the step at 8-10 ps and costs 3-4 points. Rejected points are all the truncation-error
control's: with itl4 = 40 (from 10) the run is the same to every digit. The device load costs
~3.5 us a transistor and iteration; it is the BSIM4 evaluation itself, not the per-instance model
copies (a model card shared by 300 nfets loads only ~5% faster, F20).

Settings tried on the cut deck at tt, against its figures with today's settings (power_mw
0.215058, vddp_droop_mv 19.306, pch_after_wl_ns 0.1944, wl_glitch_mv 16.458):

| setting | run time | figures | kept |
|---|---|---|---|
| `.option noopiter` (the operating point starts at gmin stepping) | operating point 155 s to 20 s | the same point (every printed node) and the same figures to the last digit | yes |
| itl4 = 40 | the same | the same to the last digit | no: nothing gained |
| TMAX 5 ns (from 2 ns) | 1% fewer points, no time gained | glitch -0.13% | no |
| trtol 14 (ngspice's default 7) | 24% fewer points, transient 162 s | pch_after_wl_ns 0.1310 (-33%), glitch +12.6%, power -1.4% | no: moves the figures |
| abstol 1e-10 (from 1e-12) | no fewer iterations | power +0.12% | no |

Earlier, on the schematic array: Gear integration (52% more time points, a 41% longer transient)
and device bypass (5% on read_access, figures moved by 0.2 ps), not kept. Not tried: PWL pins
without breakpoints (a B-source) would draw each edge differently, and the stimulus is fixed;
looser reltol (it loosens every figure); a lighter array model for cells far from the accessed
ones (no longer the macro); noopiter in the standby decks, whose operating point with .ic on
every cell at gmin 1e-18 is what their leakage figures rest on.

The kept change, `.option noopiter`, is in the function and read_access decks (tools/gen_benches.py,
OP_START); retention starts from uic and has no operating point. The full function deck
(`signoff sim signoff/erdkeep.toml function --corner C`, extraction), before and after:

| run | before | after | figures, before / after |
|---|---|---|---|
| function tt | 29.2 min (load average ~5) | 36.1 min (load average 7-8) | bits_ok 512 / 512; power_mw 0.2162403 / 0.2162403; vddp_droop_mv 21.068 / 21.068; wl_glitch_mv 18.32514 / 18.32514; pch_after_wl_ns 0.194 / 0.194 |
| function ss | 37.3 min (load average 7-8) | 32.5 min (load average ~6) | bits_ok 512 / 512; power_mw 0.1496478078 / the same; vddp_droop_mv 17.165 / 17.165; wl_glitch_mv 11.63006 / 11.63006; pch_after_wl_ns 0.425 / 0.425; the logs are the same line for line from the operating point on |
| read_access tt | 7.9 min, of it 3.6 min to the end of the operating point | 4.3 min, of it 0.7 min (load 5-6 for both) | tacc_ns 2.74811, 2.825561 / the same; split_mv 937.7406 / 937.7406; q_write_changes 0 / 0; the logs are the same line for line |

The machine's load (other simulations beside these) moved the function runs' wall times by more
than the change: the tt run after it ran beside twice as many simulations as the one before. The
operating point's own time is the measure: 155 s to 20 s in the cut deck, and 3.6 to 0.7 minutes
(with the deck's parse) in the two read_access runs, one after the other at the same load.

Retention at tt (`signoff sim signoff/erdkeep.toml retention --corner tt` on a copy of the deck
with `rusage all` added, extraction, load average ~6): 14.9 minutes, of them 19 s reading the deck
and no operating point (uic); the transient of 1.43 us took 7,599 time points (1,111 rejected,
15%), 40,317 Newton iterations (5.3 a point) and 21.7 ms an iteration, device load 71%,
factorisation 17%, solve 3%, truncation error 4%: the function bench's profile, with nothing for
noopiter to take. Figures: bits_ok 256, bits_lost 0, wl_wake_mv 21.483, vddp_wake_start_mv
267.53, vddp_lag_mv 0.49.

A function run saves ~2.3 minutes of one core and a read_access run ~3; over the five corners of
each in CI that is ~26 core-minutes, ~4 minutes of the CI's wall time on six cores (an estimate:
the sign-off's ~320 core-minutes set its wall time, not its longest run; no CI run was made).
It does not reach the 30-minute aim (signoff/pending, ci_time): the transient, ~90% of a function
run, is set by the truncation-error control at the edges and by the cost of the BSIM4 load, and
nothing tried that keeps the figures shortens it.

