# erdkeep datasheet

256-bit (32 words x 8 bits) single-port 6T SRAM macro, SKY130 (sky130_fd_pr nfet_01v8, pfet_01v8,
pfet_01v8_hvt),
1.62 to 1.98 V, -40 to 85 C, 50 MHz. The array holds its data with the periphery's rail switched
off; its main figure is standby current at ff, 1.98 V, 85 C. The bitcell holds its data down to the
retention supply V_ret = 0.55 V (hold SNM, extraction; Retention supply below).

Each section names the source of its figures, schematic or extraction, and the run that made
them: `signoff sim signoff/erdkeep.toml BENCH --corner C`, or `signoff run` in CI, with the kit's
models of that corner. Figures (extraction), Read path and Layout are of the drawn bitcell, array
block, header, decoder and column-slice tile (the crossings, of the drawn bitcell and array block
with the rest schematic: their section names its circuits); the bitcell sizing and the bitline states in sleep were measured on the
schematic, before the blocks were drawn, with the estimated wire loads of that time. Corners: tt
(1.8 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 85 C), sf_hot (kit sf, 1.62 V, 85 C), fs_cold
(kit fs, 1.62 V, -40 C).

## Pins

| pin | dir | function |
|---|---|---|
| clk | in | rising edge starts an access; 50 MHz, 50% duty |
| ce, we | in | access this cycle; 1 write, 0 read; taken at the rising edge |
| a0..a4 | in | word address: a4..a1 row, a0 the column of each pair |
| d0..d7 | in | write data, taken at the rising edge |
| q0..q7 | out | read data, valid tacc after the rising edge of a read; held otherwise; 0 in sleep |
| sleep | in | 1: periphery off, data held, q = 0; changes only while clk is low; driven from vdd's rail |
| vdd, vss | supply | vdd feeds the array, the replica, the wake block and the header; VDDP is internal; 1.62-1.98 V, or down to V_ret = 0.55 V while sleep is high |

Inputs are taken at the rising edge; the benches change them at the clock fall before it (half a
period of setup and hold); the least setup and hold are under Pin timing. Bit b of word w = 2r + a0 is in row r, column 2b + a0.

## Sleep and wake

Sleep: raise sleep while clk is low after a cycle with ce = 0; ready falls at once (clamps on,
header off and VDDP discharged, control reset). Wake: lower sleep while clk is low; the header
turns on at once and ready rises at the second clock fall after; the first access is at the rising
edge after that.

Retention supply: while sleep is high, vdd may be lowered to the retention supply V_ret = 0.55 V
(or any level between V_ret and 1.98 V), no sooner than t_ret = 100 ns after sleep rises, in
ramps of 100 ns or slower, and must be back within 1.62-1.98 V before sleep falls. sleep follows
the supply (it is driven from the same rail, at most vdd). Below 1.62 V only retention is
promised: no access is made or taken. The macro holds itself through the mode: the wake block's
flops are cleared by sleep, the header's gate hdr_off and the clamps' gate slp are vdd itself (off
and on at any vdd), and VDDP is held at 0 V by the header's discharge device, which brings it
under 50 mV within 13-17 ns of sleep's rise at every corner (bench vddp_discharge). The
retention bench drives it so: its second sleep ramps vdd and the pins' supply to V_ret 100 ns
after sleep rises, with clk stopped low and every pin but sleep at 0 V until the supply is back
(figures under Retention supply).

## Pin timing

Setup and hold of each input group to the rising clock edge, from the pin-timing benches
(benches/pins_a.sp, pins_d.sp, pins_we.sp, pins_ce.sp, written by tools/gen_pins.py; `signoff sim
signoff/erdkeep.toml pins_G --corner C`, or `make pins`; the array from its extraction, the
periphery schematic; one run each at ss and ff, on commit 40bc30b, before the retention work's
changes to the control and the bitline devices; not rerun on this tree). Each bench moves
one group's edge across a ladder of offsets, six for each kind of test (writes and reads; ce and
we rising and falling), with every other pin at the clock fall; a test passes when its written
word holds the new byte, the word it must leave alone keeps its own, and its reads give the
stored byte. Offsets are measured at the macro's pins (the pin's and clk's crossings of vdd/2,
both driven through kit buffers); each cell gives the least offset that passed, with every larger
one, and the next offset of the ladder, which failed: the pin's true setup or hold lies between.

| pin group | setup at ss: passed / failed (ns) | setup at ff | hold at ss: passed / failed (ns) | hold at ff |
|---|---|---|---|---|
| a0..a4 | 0.035 / -0.221 | 0.023 / -0.229 | 0.432 / 0.231 | 0.198 / -0.002 |
| d0..d7 | -0.032 / -0.220 | 0.003 / -0.228 | 0.370 / 0.222 | 0.198 / -0.024 |
| we | 0.035 / -0.221 | 0.023 / -0.229 | 0.433 / 0.221 | 0.199 / -0.002 |
| ce | 0.035 / -0.221 | 0.023 / -0.229 | 0.433 / 0.221 | 0.198 / -0.002 |

The capture latches of ce, we and a close when pch_en falls, one clock buffer and one NOR3 after
the clock's rise, so an input needs no setup before the edge and must hold until that gate has
switched: 0.43 ns at ss, 0.20 ns at ff. d goes to a flop on the buffered clock. The datasheet's
figures with margin: setup 0.25 ns, hold 0.75 ns. Clock to q: at most 2.896 ns (ss, the read
access row), at least 1.332 ns (ff, the earliest q edge of read_access; CI run of c6d05f2); q
changes only in reads (q_hold_in_writes, 0). The BIST's flow holds its outputs to 0.04 ns of setup
and 0.44 ns of hold at the macro's pins (flow/erdkeep_bist.sdc); launched at the falling edge,
they meet both with ~9.5 ns to spare.

## Figures (extraction)

The bitcell, the array block, the header, the row decoder and the column-slice tile from their
extraction (Magic, capacitance only; bits 0 to 6 as seven extracted tiles); the control, the
column registers and the wake block (kit cells and small hand-written gates) from their
schematics, with estimated wires between the blocks (cells/wires.spice). One CI run of commit
417ea16: `.ci/run` on a clean clone on eight cores, `signoff run -j 5 signoff/erdkeep.toml` beside
the drawn blocks' own configurations, 4,289 s wall and 372.9 CPU minutes. Its verdicts: bitcell,
array, header, decoder and colslice SIGNOFF PASS; erdkeep failed on one item only, a pending row
under which nothing failed (the model's 5% aim at V_ret is a stretch row, which gates nothing: its
key was moved to the project's own, commit d96e4b7, whose CI run is the next); every other item
that failed is on signoff/pending (standby_ret, the goal sense_split_sigma's ceiling, the fault
strong_pullup). signoff marks the macro's rows "on the schematic" because those three blocks
are.

| figure | tt | ss | ff | sf_hot | fs_cold | limit | bench |
|---|---|---|---|---|---|---|---|
| function, bits right of 512 | 512 | 512 | 512 | 512 | 512 | 512 | function |
| read-write power at 50 MHz (mW) | 0.267 | 0.209 | 0.348 | 0.212 | 0.212 | <= 0.5 at tt | function |
| read access, clk to loaded q7 (ns), 1 after 0 / 0 after 1 | 1.755 / 1.900 | 2.818 / 3.068 | 1.326 / 1.435 | 2.138 / 2.326 | 2.191 / 2.365 | <= 6 at ss (stretch 4) | read_access |
| bitline split at sae (mV) | 853.4 | 969.8 | 842.3 | 910.0 | 660.2 | >= 60 | read_access |
| split at sae, least of 30 mismatch samples (mV) | 596.1 | 712.0 | 612.2 | 610.4 | 502.1 | >= 61.3 (7 sigma) | sense_split |
| sense amplifier offset sigma, 30 samples (mV), extracted tile | 6.12 | 5.96 | 6.17 | 5.99 | 5.97 | <= 10 | sa_offset |
| read SNM, mean - 3 sigma, 50 samples, 1.62 V (mV) | 236.5 | 275.7 | 182.0 | 160.6 | 304.3 | >= 60 | read_snm |
| write margin, 1.62 V (mV) | 751.2 | 699.9 | 809.4 | 871.9 | 623.7 | >= 250 | write_margin |
| write margin, mean - 3 sigma of 50, 1.62 V (mV) | | | | | 505.6 (least) | >= 250 | write_margin |
| VDDP droop in the function run (mV) | 23.0 | 16.4 | 26.1 | 19.9 | 19.1 | <= 90 | function |
| unselected wordline peak (mV) | 25.1 | 16.7 | 29.1 | 18.4 | 19.8 | <= 150 | function |
| wordlines low to precharge start (ns) | 0.400 | 0.730 | 0.272 | 0.573 | 0.489 | > 0 | function |
| retention, bits right of 256 / lost over 3 wakes, one from the V_ret sleep | 256 / 0 | 256 / 0 | 256 / 0 | 256 / 0 | 256 / 0 | 256 / 0 | retention |
| wordline peak while waking (mV) | 18.5 | 13.7 | 25.4 | 12.6 | 15.8 | <= 150 | retention |
| VDDP distance from vdd when ready rises (mV) | 0.184 | 0.344 | 1.938 | 0.058 | 0.560 | <= 50 | retention |
| VDDP when the supply starts down to V_ret (mV) | 0.152 | 0.085 | 0.141 | 0.171 | 0.095 | <= 50 | retention |
| wordline peak through the V_ret sleep and its wake (mV) | 5.3 | 5.6 | 11.8 | 2.8 | 14.4 | <= 150 | retention |
| sleep's rise to VDDP under 50 mV (ns) | 14.0 | 15.8 | 13.6 | 17.8 | 14.1 | <= 50 | vddp_discharge |
| VDDP's highest while vdd ramps to V_ret and back (mV) | 8.6 | 6.1 | 9.9 | 9.0 | 5.3 | <= 50 | vddp_discharge |
| through charge at wake over the header's in-rush (%) | 0.070 | 0.054 | 0.138 | 0.063 | 0.054 | <= 1 | vddp_discharge |
| standby current, periphery gated, bitlines floating (uA) |  |  | 0.001844 |  |  | <= 2 at ff (stretch 0.5) | standby |
| standby current at V_ret = 0.55 V (uA) |  |  | 0.001077 |  |  | <= 0.0008 at ff (missed: signoff/pending) | standby |
| header off-current, VDDP at 0 V (uA) |  |  | 0.0000610 |  |  | <= 0.15 at ff | header |
| wake block current, sleep or active (uA), schematic |  |  | 0.000212 |  |  | <= 0.02 at ff | wake |
| one bitcell in standby, bitlines high (pA) |  |  | 18.38 |  |  | <= 1000 at ff | cell_leak |
| standby model against the transistors, 1.8 / 1.98 V (%) | 0.22 |  | 0.04 |  |  | <= 15 at tt and ff | model |
| standby model against the transistors at V_ret (%) | 6.18 |  | 0.014 |  |  | <= 15 (aim 5, missed at tt: signoff/pending) at tt and ff | model |

**What the drawn periphery changed.** The worst-corner figures of the CI run of 5d0d2f3 (the
array block extracted, the rest of the periphery schematic with estimated wires, the smaller
latch pair, pch_b's driver at W 6) beside those of 417ea16:

| figure (worst corner) | periphery schematic, 5d0d2f3 | periphery drawn, 417ea16 |
|---|---|---|
| read access at ss, 0 after 1 (ns) | 2.893 | 3.068 |
| split at sae at ss, nominal (mV) | 818.2 | 969.8 |
| least split of the mismatch samples (mV), fs_cold | 510.8 | 502.1 |
| offset sigma, worst (mV) | 8.18 (ff) | 6.17 (ff) |
| split over offset sigma (goal sense_split_sigma) | 62.4 | 81.4 |
| read-write power at tt (mW) | 0.198 | 0.267 |
| standby at ff 1.98 V (nA) | 1.844 | 1.844 |
| standby at V_ret, ff (nA) | 1.071 | 1.077 |
| sleep's rise to VDDP under 50 mV, worst (ns) | 17.1 (sf_hot) | 17.8 (sf_hot) |
| through charge at wake, worst (%) | 0.134 (ff) | 0.138 (ff) |
| the model at V_ret, tt (%) | 2.75 | 6.18 |
| CI on eight cores: wall, CPU | 3,015 s, 263.7 min | 4,289 s, 372.9 min |

Read access, step by step at ss (`signoff sim signoff/erdkeep.toml read_access --corner ss` on
each tree): 2.893 ns with the periphery schematic; 3.012 with the header and decoder from their
extraction (the decoder's wordline 0.60 ns from wl_en, 0.50 on its schematic); 3.052 with the rwl
line run along the array's lower edge to the decoder (13.5 fF more on rwl); 3.313 with the tiles
extracted and the larger latch pair (wl_en 0.235 ns later: pch_b's drawn wiring, Read path);
3.068 with pch_b's driver at W 12. Power at tt (function, `signoff sim ... function --corner tt`
on copies of the tree): 0.209 mW with the header and decoder extracted; 0.212 with the larger
latch and the tiles' schematic; 0.264 with the tiles extracted (pch_b's driver at W 6) and 0.267
at W 12: the tiles' drawn wiring, on the control nets (pch_b 9.23 fF a tile, the read and write
selects and sae 3.1-4.7 fF each) and on the bitlines (6.1-10.1 fF each, 28 of them), which swing
every cycle, takes the function run's power up by a quarter. The standby parts at ff 1.98 V (the model
bench's transistor parts in the CI run of 417ea16): the header 60.9 pA (60.8 on its schematic),
the periphery's vdd pins 83.2 pA (the larger latch PMOS in their vdd wells; 79.4 pA with the
smaller pair, a model run on commit 39825c5), the array block 1.615 nA, the wake block 88.5 pA.

The read SNM and write-margin rows are of the bitcell, unchanged since the CI run of 2c2af1d;
this run gave the same worst figures (160.58 mV at sf_hot, 505.58 mV at fs_cold). The hold SNM at
V_ret is signoff/bitcell.toml's (Retention supply). The least split at sae over the largest offset
sigma (goal sense_ratio, read_access's split) is 107.0, against at least 6; the least split of the
mismatch samples (sense_split_mc) over that sigma is 81.4 (goal sense_split_sigma: at least 7,
met; at most 10, missed: signoff/pending). The CI run of 417ea16 gives them.

## Bitcell and the sizing technique

The cell is sized by a cell-level sweep (`make sweep`: bench cell_sweep written by
tools/cell_sweep.py, table, neighbours and plot in docs/sweep.md, schematic): 366 whole 6T cells on
the kit's characterised W and L, each ranked by its read current (pass gate and pull-down in
series, wordline and bitline at VDD, ss, -40 C, 1.62 V) over its standby current (its share of a
16-cell column in the sleep state, bitlines floating, ff, 85 C, 1.98 V). The best four went through
read_snm and write_margin, 50 mismatch samples at each of the five corners; the best ratio that
holds both limits at every corner is the cell:

| device | W/L (um) | why |
|---|---|---|
| pull-down nfet_01v8 | 1.0 / 0.25 | ratio 2.12e7 against 1.96e7 at L 0.18; L 0.15 leaks 48.5 pA a cell |
| pass gate nfet_01v8 | 0.55 / 0.15 | read current 120.1 uA at ss against 93.6 at W 0.42, standby unchanged (bitlines float) |
| pull-up pfet_01v8 | 0.42 / 0.5 | L 0.25 leaks 49.6 pA a cell; L 1.0 costs read SNM (138.3 mV) |

| figure (schematic) | this cell | first cut (PD 0.84/1.0, PG 0.42/1.0, PU 0.42/0.5) | run |
|---|---|---|---|
| read current, ss -40 C 1.62 V | 120.1 uA | 32.2 uA | cell_sweep --corner ss |
| standby a cell, sleep column, ff 85 C 1.98 V | 5.66 pA | 6.45 pA | cell_sweep --corner ff |
| ratio | 2.12e7 | 4.99e6 | docs/sweep.md |
| read SNM, mean - 3 sigma of 50 | 160.9 mV (sf_hot) | 278.5 mV (sf_hot) | read_snm --samples 50, five corners |
| write margin, mean - 3 sigma of 50 | 518.3 mV (fs_cold) | 503.7 mV nominal (fs_cold) | write_margin --samples 50, five corners |

![cell sweep](plots/cell_sweep.png)

Projected against whole (bench cell_leak, `signoff sim signoff/erdkeep.toml cell_leak --corner tt,ff`,
schematic): the sum of the six devices' terminal currents, each device alone at its state's ideal
terminal voltages, against the whole cell with word line low and bitlines high (the idle state,
not the sleep state): 17.109 pA at ff against 17.109 pA (+0.0002%), 0.5303 against 0.5304 pA at tt
(-0.005%). At ff the pass gate on the 0 side leaks most (13.0 pA, subthreshold, its drain on the
high bitline), then the off pull-down (2.8 pA) and the off pull-up (1.05 pA, mostly GIDL); at tt
the off pull-up's GIDL is 77% of the cell (0.408 pA). In sleep the bitlines float down to the
cells' level and the pass gates' share falls: 5.66 pA a cell at ff (cell_sweep).

Leakage the kit's models carry, read from the cards and measured by cell_leak: subthreshold;
junction (given ad/as/pd/ps); GIDL in the pfet_01v8 bins used (effective agidl 6.6e-10), not in the
nfet_01v8 bins used (agidl = 0). They carry no gate leakage: every nfet_01v8 and pfet_01v8 bin sets
igcmod = igbmod = 0. Each mechanism on one device of the cell at ff, 1.98 V, 85 C, each device
alone at the terminal levels of state 0 (q = 0, qb = vdd, wordline low, bitlines high), with the
cell's W/L and junction areas (bench cell_leak in the CI run of c6d05f2, schematic devices;
channel = the current at the high terminal less the bulk's, bulk = junction plus GIDL; the pull-up's
junction alone from a pull-up with drain, gate and source at 0 and body at vdd):

| device, state 0 | bias | subthreshold (pA) | junction (pA) | GIDL (pA) | gate (pA) |
|---|---|---|---|---|---|
| pass gate PG1, nfet 0.55/0.15 | off, drain on the high bitline, source on q = 0 | 12.85 | 0.120 | none in the card | none in the card |
| pull-down PD2, nfet 1.0/0.25 | off, drain on qb = vdd | 2.66 | 0.179 | none in the card | none in the card |
| pull-up PU1, pfet 0.42/0.5 | off, drain on q = 0, source and n-well on vdd | 0.057 | 0.079 | 0.918 | none in the card |
| pass gate PG2, nfet 0.55/0.15 | off, Vds = 0, both ends at vdd | 0.000 | 0.240 | none in the card | none in the card |
| pull-down PD1, nfet 1.0/0.25 | on, Vds = 0 | 0.000 | 0.000 | none in the card | none in the card |

In sleep the bitlines float down toward the cells' level, and the pass gates' subthreshold share
falls with them: the standby model below gives the parts at the sleep state's own biases.

gmin: an off nfet_01v8 W 1 L 0.5 at tt reads 1.92 pA at ngspice's default gmin (1e-12) and 0.124 pA
at 1e-18 (bench gmin); the project sets gmin 1e-16 in every simulation (0.15% from 1e-19 at tt),
1e-18 in the benches that read leakage (cell_leak, cell_sweep, standby), and 1e-15 in the two that
read none and must find a cold operating point (function, read_access: docs/failures.md, F9).

## Retention supply (V_ret)

While sleep is high the supply may be lowered to the retention supply V_ret; below 1.62 V only
retention is promised. V_ret is set by the drawn bitcell's hold static noise margin (DR-20): bench
hold_snm (benches/hold_snm.sp), one extracted cell with the wordline and both bitlines at 0 V (a
bitline at 0 is the worst case for the node holding 1: its off pass gate leaks it down against the
pull-up alone), both halves of the butterfly under one mismatch draw, Seevinck's square of the
smaller lobe (benches/snm.py hsnm). A lobe that has vanished at a low supply prints a side of
zero or below, so the statistics see the margin fall through zero.

**V_ret = 0.55 V** (extraction): the least supply on a 50 mV grid at and above which the hold SNM's
mean - 3 sigma of 50 mismatch samples is at least 60 mV at every corner's process (tt, ss, ff,
kit sf, kit fs) at both -40 and 85 C. The least is 70.9 mV, at kit sf and -40 C (the slow pull-up
at its coldest); at 0.50 V it is 35.6 mV there. The grid: `make vret-grid` (tools/vret_grid.py:
one `signoff sim -j 3 signoff/bitcell.toml hold_snm --corner tt,ss,ff,sf_hot,fs_cold --samples 50
--at vdd=0.1,...,0.7 --at temp=-40,85`), commit 54b6629, 6,630 runs in 1,297 s on three cores;
every figure in docs/vret.md.

Data-retention voltage DRV, the supply at which mean - 3 sigma of the hold SNM reaches 0
(interpolated linearly between the two grid supplies around the highest crossing; extraction,
docs/vret.md):

| process | DRV at -40 C (V) | DRV at 85 C (V) |
|---|---|---|
| tt | 0.312 | 0.230 |
| ss | 0.316 | 0.221 |
| ff | 0.325 | 0.248 |
| kit sf (sf_hot) | 0.455 | 0.383 |
| kit fs (fs_cold) | 0.232 | 0.135 |

At kit sf and -40 C both inverters of the nominal cell trip near 0.11 V at V_ret (a fifth of the
supply): in subthreshold the pull-down (W/L 4, fast n) far outdrives the pull-up (W/L 0.84, slow
p), so the lobes are narrow in the low node's direction. Cold is worse than hot at every process.

![hold butterfly at V_ret](plots/hold_butterfly_vret.png)

(`make hold-plot`: the nominal extracted cell at kit sf, -40 C, 0.55 V; hold SNM 107.7 mV.)

Rows (signoff/bitcell.toml, at = {vdd = 0.55, temp = [-40, 85]} at the five corners):
hold_snm_ret, mean - 3 sigma of 50 samples, least 70.9 mV (sf_hot process, -40 C; limit 60) and
hold_snm_ret_nominal, the nominal cell, least 107.7 mV (same place; limit 60). `signoff run -j 3
signoff/bitcell.toml` at commit 8aee29d: SIGNOFF PASS in 156 s (read_snm 160.6 mV at sf_hot, the
hold rows as above, the fault below caught); the two hold rows' CI budget is 6 core-minutes (510
runs at the grid's ~0.6 core-s a run; 11.5 core-minutes in the CI run of d5c1cec, beside the
macro's runs: docs/runtime.md).

The macro through a sleep at V_ret (bench retention, its second sleep: 100 ns after sleep rises
vdd and the pins' supply ramp to 0.55 V in 100 ns, hold 100 ns and ramp back in 100 ns, clk
stopped and every pin but sleep at 0 V, then the wake at a clock phase of its own; the 8 words
written before that sleep and 8 others are read after its wake and after the next; the array
from its extraction; CI run of d5c1cec):

| figure | tt | ss | ff | sf_hot | fs_cold |
|---|---|---|---|---|---|
| VDDP when the supply starts down (mV; row vddp_at_ramp <= 50) | 0.183 | 0.057 | 0.116 | 0.157 | 0.068 |
| highest VDDP - vdd over the ramps (mV) | -554.2 | -563.0 | -552.0 | -549.7 | -565.4 |
| highest bitline when vdd reaches 0.55 V (mV) | 512.7 | 743.4 | 298.2 | 483.7 | 572.3 |
| highest wordline, V_ret sleep and its wake (mV; row wl_ret <= 150) | 4.2 | 5.2 | 8.7 | 2.0 | 11.5 |
| highest q pin from the ramp's start to the wake (mV) | 1.0 | 0.2 | 2.6 | 0.4 | 3.1 |
| bits lost over the run's 48 reads (row retention_lost) | 0 | 0 | 0 | 0 | 0 |

VDDP stays at least 550 mV under vdd over the ramps, so no diffusion on VDDP forward-biases an
n-well on vdd. The bitlines discharge through the precharge into the collapsing rail at sleep
entry only to about a threshold of the hvt precharge over it, and then drift down by leakage: at
ss -40 C they still stand 193 mV over the lowered supply when it reaches V_ret (at fs_cold 22 mV),
which forward-biases the drains of the precharge, equaliser and read-mux PMOS (n-wells on vdd) by
that much; at -40 C a junction carries nothing measurable at 0.19 V, and the same PMOS, their
gates at 0 V, keep draining the bitlines into VDDP. Every bit read after the V_ret sleep is right
at every corner.

Standby at V_ret (bench standby at `--at vdd=0.55`, the array from its extraction; power =
vdd x current): at ff 85 C 1.072 nA, 0.590 nW (CI run of d5c1cec; row standby_ret asks at most
0.8 nA and is missed: signoff/pending), against 1.847 nA and 3.657 nW at 1.98 V (the standby row)
and 2.52 nA and 5.0 nW before the retention work (CI run of 2c2af1d): the power is 8.5 times lower
at V_ret than then. At tt 27 C: see Standby in sleep. The 272 cells are 915 of the 1,072 pA
(standby model): at V_ret the bitlines float at 41 mV at ff and the pass gates' flow through them
is the cells' largest term (docs/standby_notes.md).

The planted circuit fault tests/faults/pullup_hvt.patch makes the cell's pull-ups
sky130_fd_pr__pfet_01v8_hvt, a slip made to cut leakage, in both cell netlists and in the drawing
(hvtp over the n-well; DRC and LVS of the bitcell and the array block stay clean, `signoff run
signoff/bitcell.toml --only drc,lvs` and the same for signoff/array.toml on a patched copy; the
array's extraction holds 544 pfet_01v8_hvt). Only the hold at V_ret sees it. Figures on a patched
copy after `make layout` against this tree, extraction:

| row (run) | with pullup_hvt | without | limit |
|---|---|---|---|
| hold_snm_ret_nominal, kit sf -40 C, 0.55 V (signoff sim signoff/bitcell.toml hold_snm --corner tt,ss,ff,sf_hot,fs_cold --samples 50 --at vdd=0.55 --at temp=-40,85) | 56.6 mV | 107.7 mV | >= 60 |
| hold_snm_ret, mean - 3 sigma of 50, kit sf -40 C, 0.55 V (same run) | 2.5 mV | 70.9 mV | >= 60 |
| hold_snm_ret, kit sf 85 C, 0.55 V (same run) | 39.1 mV | 110.1 mV | >= 60 |
| read_snm, mean - 3 sigma of 50, 1.62 V, least of five corners (signoff sim signoff/bitcell.toml read_snm --corner tt,ss,ff,sf_hot,fs_cold --samples 50 --at vdd=1.62) | 149.1 mV (sf_hot) | 160.6 mV (sf_hot) | >= 60 |
| write_margin_mc, mean - 3 sigma of 50, 1.62 V, least of five corners (signoff sim signoff/erdkeep.toml write_margin, same options) | 510.3 mV (ss) | 505.6 mV (fs_cold) | >= 250 |
| cell_leak at ff, 1.98 V, 85 C (signoff sim signoff/erdkeep.toml cell_leak --corner ff) | 19.19 pA | 18.38 pA | <= 1000 |

The hvt pull-ups do not even cut the cell's standby at ff: its current from vdd rose from 4.85 to
5.67 pA, since the off pfet_01v8 pull-up leaked mostly by GIDL (0.92 of 1.05 pA, table above) and
its subthreshold part, which a higher threshold cuts, was 0.057 pA. signoff's faults check of
signoff/bitcell.toml reran hold_snm_ret_nominal on the patched copy: caught, 56.558 mV at sf_hot,
-40 C, 0.55 V.

## Circuit notes

- Array and replica on vdd; decoder, control and column slices on VDDP behind a pfet_01v8_hvt
  header W 600 L 0.25 (60 fingers of 10 um), sized by its own on/off sweep (bench header_sweep:
  the least on-resistance x off-current of both PMOS flavours and every L, 0.101 pA/um at ff);
  VDDP decap 30 nfet_01v8 W 5 L 5 gates, 4.7-5.2 pF; an nfet_01v8 W 4 L 0.25 from VDDP to vss,
  gated by hdr_off, collapses VDDP at sleep entry and holds it at 0 V in sleep (DR-21).
- The wake block (always on, pfet_01v8_hvt and nfet_01v8 at L 0.25, no kit standard cells) clears
  ready when sleep rises and sets it at the second clock fall after sleep falls.
- In sleep the precharge enable pch_b = nor(slp, pch_en) and the read-mux selects (NAND3 gates
  with ready) come from gates on VDDP and sit at 0 V: the precharge, equaliser and read-mux PMOS
  have gate and far end at 0 V, so they neither leak GIDL into their drains nor hold the
  bitlines; at sleep entry the bitlines discharge into the collapsing rail and then float, and at
  wake the precharge is on while VDDP rises, before the clamps release. Wordlines, the replica
  wordline, the write-mux selects and q are clamped to vss by NMOS on slp.
- Periphery n-wells: on vdd only for a PMOS with a diffusion that can stand above VDDP in sleep, at
  sleep entry or while VDDP rises (the slice's precharge, equalisers and read mux, its sense
  latch's PMOS and latch precharge, the replica column's precharge, equaliser and dummy read mux:
  on a bitline, or on sa/sab, which the open read mux joins to the bitlines); every other n-well
  and kit cell's VPB is on VDDP, 0 V in sleep (decoder, control, column registers, the slice's
  write driver and output inverters, the sense enable, the rbl holder).
- The devices on a bitline are chosen for the floating bitlines' level in sleep: the precharge,
  equalisers, read mux and latch precharge of each slice, and the replica column's precharge,
  equaliser and dummy read mux, are pfet_01v8_hvt (L 0.15: 5.7 pA/um off at ff against 43 nA/um
  for pfet_01v8); the write mux and the replica's dummy write devices are nfet_01v8 W 1.0 L 0.25.
  A device that sinks a floating bitline lowers it and raises the cells' current; the study is in
  docs/standby_notes.md. The sense latch's PMOS pair stays pfet_01v8 L 0.3 (matching, speed).
- Timing: the capture latches (ce, we, a0..a4) are open while the precharge is on and close at
  the clock's rise (pch_en = nor(cclk, rwl, sae) falls one gate after it), so the row address is
  decoded before the edge and only the enable moves at it: pch_b rises, then wl_en = cclk and
  pch_b and not sae and ce. The latches open again only once rwl, a row like the others, is low,
  so no address change reaches the rows while a wordline is open. Reads: sen_b = nand(cclk, ce,
  not we) lets the replica column (all 16 cells on rwl) fire sae = buffered and(not rbl, sen)
  three stages after rbl falls; sae ends wl_en, closes the read mux (which is also the latch's
  isolation) and fires the latches, whose two outputs (both low while precharged) set or reset
  each bit's q latch with no delay gate, so q changes only in reads (DR-8); sen_b clears sae at
  the clock's fall. Writes: the write-mux select is wl_en and write, so drivers act only while the
  wordline is open. The precharge returns only when cclk, sae and the replica wordline are low.
- Departures from the plan: the capture registers are latches open in the precharge, not flops;
  the read mux doubles as the isolation device; the write pulse ends at the clock fall; q is a
  set/reset latch on the sense latch's outputs, not a register on a delayed clock; in sleep pch_b
  and the read-mux selects sit at 0 V with VDDP, not at vdd from NAND gates on vdd (DR-2's first
  fix), once the discharge holds VDDP at 0 V (docs/standby_notes.md).

## Read path: the sense enable and its split

The replica column (16 cells, all on rwl) fires the sense enable three stages after its bitline
falls; rwl comes from a decoder row like the others, so the timer starts from the selected
wordline's own edge (cells/replica.spice, cells/decoder.spice). Bench sense_split: the drawn array
block from its extraction with the decoder, row 15 read in column 15 (holding 1) and column 14
(holding 0), every other cell of both columns holding the opposite value. Its row
sense_split_mc (30 mismatch samples a corner, CI run of d5c1cec): least split at sae 606.3 (tt),
666.6 (ss), 629.9 (ff), 605.0 (sf_hot) and 509.0 mV (fs_cold), the least 62.1 sigma of the latch's
largest offset sigma (8.19 mV at ff, row sa_sigma; with the drawn periphery and the larger latch
pair, CI run of 417ea16: least 502.1 mV at fs_cold, 81.4 sigma of 6.17 mV): the row's 7-sigma floor has a wide margin,
and the plan's 10-sigma ceiling (goal sense_split_sigma) is missed, with its analysis and attempts
on signoff/pending and in docs/failures.md (F19, F22 to F25).

The read of word 31 bit 7 (the far cell, row 15, column 15) as 1 after a 0, at ss -40 C 1.62 V: a
copy of the read_access deck that `signoff sim signoff/erdkeep.toml read_access --corner ss`
writes on this tree, with the read path's nets saved and their vdd/2 crossings measured (ngspice
-b on it; the array from its extraction). Times from the clk pin's rise:

| net | cclk | wl_en | wl15 | rwl | rbl (falling) | det | sae | dout7 | q7 (pin) | wl15 falls |
|---|---|---|---|---|---|---|---|---|---|---|
| ns | 0.257 | 1.204 | 1.699 | 1.709 | 1.808 | 1.934 | 2.098 | 2.464 | 2.725 | 2.897 |

Two things that bear on the next change to the read path, neither a fault today:
- The read bitline discharges fully in every read: the wordline stays open 0.80 ns past sae (it
  closes through wl_en, whose fall sae starts, and the wordline driver), and blb15 reaches -37 mV
  (the unselected column 14 on the same row, -23 mV). Each read thus costs the whole swing of one
  bitline in every column of the row, 16 bitlines, in read energy (Power per access).
- The high bitline follows the falling one down through the drawn array's coupling: bl15 falls
  from 1.620 V to 1.442 V at sae and to 1.232 V at its lowest (bl14 to 1.096 V). The extraction
  couples bl15 to blb15 by 4.33 fF and to blb14 (the next pair's) by 3.38 fF, of the bitline's
  ~27 fF (19 fF of wire and coupling in the extraction, the rest the cells' and the slice's
  junctions and gates). The split at sae, 769 mV here, is the two lines' difference: a timer
  aimed at a split near the latch's offset must count the high line's fall.

With the periphery drawn (the header, the decoder and the seven column-slice tiles from their
extraction, the larger latch pair, the rwl line run along the array's lower edge to the decoder;
the circuits of commit ee5adfa, the same copy of the read_access deck at ss with the nets saved):

| net | wl_en | wl15 | rwl | sae | dout7 | q7 (pin) | wl_en falls | wl15 falls |
|---|---|---|---|---|---|---|---|---|
| ns, 1 after 0 | 1.451 | 2.054 | 2.104 | 2.543 | 2.906 | 3.155 | 2.937 | 3.476 |
| ns, 0 after 1 | 1.457 | 2.060 | 2.111 | 2.546 | 2.889 | 3.312 | 2.942 | 3.486 |

- Where the time went: wl_en rises 0.235 ns later than with the slices' schematics (1.217 ns on
  the tree before, commit 39825c5, with the decoder and header already extracted): wl_en waits
  for the precharge's release (pch_b), and pch_b now carries 64.6 fF of drawn wiring in the seven
  tiles (9.23 fF a tile, `signoff extract signoff/colslice.toml colslice`) and 26.2 fF in the
  band, against the 14.8 fF estimated for it before; its driver (ctl_nor2 in the control, PMOS
  W 6) was sized for ~75 fF. From wl_en on: the decoder 0.60 ns (0.50 on
  its schematic, the table above), rwl 0.05 ns after the wordline (the rwl line's 13.5 fF along the array's lower
  edge: 40.3 against 26.8 fF on rwl in the array's extraction), sae 0.44 ns after rwl, the latch
  and its inverters 0.36 ns, q7's register 0.25-0.42 ns. The pch_b driver's PMOS then went from W 6 to W 12
  (cells/control.spice): read access at ss 3.068 ns against 3.313 (`signoff sim
  signoff/erdkeep.toml read_access --corner ss` on each tree).
- Read energy: the wordline still closes 0.93 ns after sae (0.39 ns from sae to wl_en's fall
  through the control's inverter and and4, 0.54 ns through the decoder's rows), and the read
  bitline is at 0 V before it closes. Closing the wordline at sae would save at most the second
  half of each of the 16 read bitlines' swing; with 0.54 ns of the 0.93 in the drawn decoder's
  NOR3, inverter and driver, it needs a path from sae into the decoder's rows (a change to the
  drawn decoder), which was not made; a faster gate in the control alone would take off at most
  ~0.2 ns, while the bitline reaches 0 V ~0.5 ns after sae.

## Standby in sleep

In sleep the header is off and its discharge device holds VDDP within a few uV of 0 V; the
periphery's gates sit at 0 V and the wordlines, the replica wordline, the write selects and q are
clamped to vss; the bitlines float. The standby bench (benches/standby.sp, tools/gen_standby.py)
starts the macro in the settled sleep state (an operating point with every cell set by .ic), runs
3 us and averages the macro's vdd current over 2-3 us, with the physical checkerboard stored; it
reads i(vdd) and v(xdut.vddp) alone, so it runs on the extracted array (DR-16). Figures, the array
from its extraction (ff: CI run of d5c1cec; tt: `signoff sim signoff/erdkeep.toml standby --corner
tt --at vdd=1.8,0.55` on this tree):

| corner, supply | current (nA) | power (nW) |
|---|---|---|
| ff 85 C, 1.98 V (row standby <= 2000, stretch 500) | 1.847 | 3.657 |
| ff 85 C, V_ret 0.55 V (row standby_ret <= 0.8, missed) | 1.072 | 0.590 |
| tt 27 C, 1.8 V | 0.1403 | 0.2526 |
| tt 27 C, V_ret 0.55 V | 0.00775 | 0.00426 |

Floating is the bitline state of least current and the product's: with nothing but the cells on
a bitline it settles where the cells on its 1 side, feeding it from vdd through their off pass
gates, balance those on its 0 side; held above that level it costs the current that holds it, held
below it the 1 side's flow grows. The two states set aside, with the bench devices that make them
(bench standby_states, outside the rows, `signoff sim signoff/erdkeep.toml standby_states --corner
ff --at vdd=0.55` on commit d5c1cec's circuits): at ff 0.55 V held high (a pfet_01v8 W 0.42 L 1
keeper from vdd on each bitline) 63.2 nA, the keepers feeding VDDP through the precharge, which is
open in sleep; held low (an nfet_01v8 W 0.42 L 1 clamp on each) 1.563 nA; floating 1.072 nA.

### The standby model

model/ (Python on numpy and scipy; `python3 -m model.bench`, bench model, rows model_standby at
tt and ff and model_standby_ret at tt and ff at V_ret) projects the standby current from tables
that it simulates at the run's corner and supply through the same kit models and netlists as the
benches (model/standby.py has the equations):

    I_standby = 128 I_cell(0) + 128 I_cell(1) + 16 I_replica   (cells at the floating bitlines' voltages)
              + I_header(V_ddp) + I_nwell(V_ddp) + I_wake
    V_ddp:      I_header(V) = I_periphery(V)                     (scipy brentq on the tables)
    I_discharge = -I_header,vss(V_ddp)                           (where the rail's current goes)

I_header(V) is the header block's net current into the rail: its off PMOS's feed less what its
discharge device sinks; I_nwell the periphery blocks' vdd pins (the n-wells that stay on vdd),
printed block by block. The cell tables hold the full terminal currents (drain, source, bulk) of
the six devices in each state at each bitline voltage, with the junction areas of the array's
extraction (the mean over its 256 cells, docs/failures.md M1); the periphery deck sweeps the rail
over 0-5 mV with the cells on each bitline as table sources, so the floating bitlines' voltages
come out of the same balance. As its reference the bench runs the macro in sleep, the array block
extracted, each block's vdd pin on a supply source of its own and its vddp pin on an ammeter,
3 us from the settled start, averaged over 2-3 us, and prints the parts beside each other (DR-15).
CI run of d5c1cec (the parts of the rail, rail and discharge, are from the same tables solved on
this tree's model, which resolves the rail to 1e-15 V):

| part (pA) | ff 1.98 V model / transistors | tt 1.8 V | ff 0.55 V | tt 0.55 V |
|---|---|---|---|---|
| array block: 272 cells, bit 7's slice and the replica's vdd-well devices | 1615.4 / 1614.6 | 123.40 / 123.65 | 930.2 / 930.2 | 7.438 / 7.193 |
| of it, the cells alone (model) | 1600.0 | 123.37 | 914.8 | 7.409 |
| header, its vdd pin | 60.77 / 60.77 | 14.41 / 14.41 | 9.054 / 9.056 | 0.0133 / 0.0136 |
| the periphery's vdd-well devices outside the array block (seven slices) | 79.98 / 79.98 | 0.158 / 0.154 | 79.98 / 79.98 | 0.153 / 0.153 |
| of it: decoder, control, column registers | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| wake block (always on) | 88.49 / 88.49 | 1.940 / 1.939 | 52.97 / 52.97 | 0.566 / 0.565 |
| total (nA) | 1.8446 / 1.8438 | 0.13990 / 0.14015 | 1.0722 / 1.0722 | 0.00817 / 0.00792 |
| model against transistors | +0.04% | -0.17% | +0.001% | +3.10% |
| the discharge device's current, VDDP to vss | 116.2 / 116.1 | 14.82 / 14.82 | 71.91 / 71.90 | 0.350 / 0.350 |
| VDDP (uV) | 0.036 | 0.0043 | 2.7 | 0.045 |
| bl / blb floating (mV) | 89.6 / 88.3 | 69.4 / 69.0 | 41.0 / 40.2 | 33.3 / 33.0 |

A cell in the sleep state (model): 5.956 pA in state 0 and 5.915 in state 1 at ff 1.98 V; 3.399
and 3.380 pA at ff 0.55 V; 0.454 pA at tt 1.8 V, 0.0275 pA at tt 0.55 V. The discharge device
carries the header's feed and the current that the periphery's vdd-well devices and the bitlines
put into VDDP; it adds nothing to the vdd current. The two latches that floated in sleep before
the discharge (docs/failures.md M3) now sit at the rail's 0 V, and the model's error at ff went
from -1.20% to +0.04%.

Standby against supply (0.4 to 1.98 V) at ff 85 C and tt 27 C, model beside transistors, V_ret
and the highest data-retention voltage (0.455 V, kit sf -40 C) marked (`make standby-supply`:
tools/plot_standby.py, the model bench at each supply, run on commit f3267ee; the point at ff
1.2 V from a rerun of that point, `signoff sim -j 1 --out build/standby_supply/ff12
signoff/erdkeep.toml model --corner ff --at vdd=1.2`, after the first, made before the reference's
fix of failure M6, lost half its cells' states in the reference's operating point and failed the
bench's own check). At ff the model is within 0.06% of the transistors at every supply. At tt the
macro draws 4-12 pA below 1.2 V and the two part by up to 5% (at 0.4 V by 90%: the transistors
4.0 pA, the model 7.5): at these currents the reference's 3 us from the settled start are not
enough for its slowest nodes (failure M5), and the model's DC tables stand for the settled state.
At ff the cells' current falls only from 1.60 nA at 1.98 V to 0.86 nA at 0.4 V: the floating
bitlines' pass-gate flow (docs/standby_notes.md).

![standby against supply](plots/standby_supply.png)

Standby against temperature at ff 1.98 V (`make standby-temp`: tools/plot_standby.py, the model
bench at -40, 0, 27, 55 and 85 C with `--at vdd=1.98`, run on commit 89e36a8, array extracted):
transistors 0.306, 0.307, 0.334, 0.522 and 1.844 nA, the model within 1.2% at each (-1.19%,
-0.61%, -0.39%, +0.20%, +0.04%). Below 27 C the current is nearly flat: at -40 C the array block
draws 253 pA (0.92 pA a cell, nearly all of it from the off pull-up's n-well into its drain at
0 V, the kit's pfet card's drain-to-well term) and the header's off PMOS 49 pA, which its
discharge device sinks; at 85 C the cells draw 5.9 pA each. At -40 C no DC method of ngspice
solves the periphery or the macro at gmin 1e-18 (docs/failures.md, M2): that point's model and
reference run at gmin 1e-15, the first of the model's gmin ladder that solves (model_gmin,
marked on the plot); at 0 C, where both solve, gmin 1e-15 in place of 1e-18 moved the
transistors' figure by +0.56% (307.4 to 309.1 pA) and the model's by +0.13% (a run on a copy
of the tree with the ladder's first step at 1e-15). The floating bitlines at -40 C are not
settled in the reference's 3 us (the cells' pass gates move them by fA; model 416 mV, reference
288 mV), which their fA currents make no figure of.

![standby against temperature](plots/standby_temp.png)

The read error probability, Q(split / sigma) for one bit read: the split at sae from one nominal
sense_split transient at the corner, sigma from the kit's Pelgrom term for the latch's NMOS pair
(W 2, L 0.3): read_error_prob 0 in double precision at tt and ff (read_error_log10 -1473 and
-1486, CI run of d5c1cec). Below 1.62 V, at V_ret, no read is made and none is computed.

The planted circuit fault tests/faults/pullup_min_l.patch (the cell's pull-ups at the kit's least
L 0.15, in the netlists and the drawing; DRC and LVS clean) is caught by the row cell_leak: 3694.8
pA against its 1000 pA (18.38 pA without), `signoff sim signoff/erdkeep.toml cell_leak --corner ff`
on a patched copy after `make layout` (the cell alone, the same now as when it was planted); on the
macro of commit 99f91b6, before the retention work, it moved the model's cell from 5.294 to 3681.7
pA at ff, and model and macro both read 1.0025 uA (not rerun on this tree). The faults check of the
CI run of d5c1cec caught it again at cell_leak.

## Layout

Drawn with klayout.db by one script, layout/erdkeep_layout.py (`make layout` writes
build/gds/bitcell.gds, build/gds/array.gds, build/gds/header.gds, build/gds/decoder.gds,
build/gds/colslice.gds and build/gds/colslices.gds, not committed), under the kit's ordinary
logic rules (no SRAM rules), and judged by `signoff run` of signoff/bitcell.toml, array.toml,
header.toml, decoder.toml and colslice.toml: Magic's full DRC and the kit's KLayout deck, Magic
extraction with netgen LVS against the schematic, and Magic's capacitance extraction (C only),
which the other benches then simulate. Pictures: docs/plots/bitcell_layout.png,
array_layout.png, header_layout.png, decoder_layout.png, colslice_layout.png and
core_layout.png, the drawn blocks side by side (tools/plot_layout.py, `make layout-plots`).

| block | drawn | area (signoff figure) | DRC | LVS | run |
|---|---|---|---|---|---|
| bitcell | pitch 5.84 x 1.60 um (9.34 um2) | 15.6 um2 (bitcell.area_um2: the box of its shapes, which reach 0.33 um past the pitch to be shared) | 0 errors | match | signoff run signoff/bitcell.toml (SIGNOFF PASS) |
| array | 101.1 x 43.4 um: the cells 93.4 x 25.6 um, the replica column, a 17.0 um band under them | 4394.0 um2 (array.area_um2; 4436.5 before the bitline devices went hvt and L 0.25, commit 9dabe1f; 4521.5 with the band in one n-well, CI run of 2c2af1d) | 0 errors (Magic and the KLayout deck) | match: 1,703 devices drawn, 1,688 in the schematic (wide devices drawn as fingers), 18 of them pfet_01v8_hvt | signoff run signoff/array.toml -j 1 on commit d3a160d (SIGNOFF PASS, 103 s wall beside a macro run; 49 s with -j 2 alone on 9dabe1f) |
| header | 33.69 x 43.12 um: the header's 60 fingers (32.7 x 10 um of diffusion) in their n-well along the upper edge, the hdr_off bar and the discharge under it, the decap (five rows of six gates, 32.0 x 29.6 um) below | 1452.5 um2 (header.area_um2) | 0 errors (Magic and the KLayout deck) | match: 91 devices drawn (60 pfet_01v8_hvt fingers W 10 L 0.25, the discharge W 4 L 0.25, 30 decap gates W 5 L 5), 3 in the schematic (the header with nf = 60, the decap with m = 30) | signoff run -j 1 signoff/header.toml on commit d3ec7ba (SIGNOFF PASS, 8 s alone): off-current at ff, VDDP at 0 V, 61.02 pA extracted against 60.77 pA on the schematic (`signoff sim signoff/header.toml header_off --corner ff --schematic`), limit 70 pA |
| decoder | 20.4 x 56.3 um: 17 rows of 1.6 um (wl0..wl15 and the replica row, 27.2 um) with a tap strip over them, the predecode, address inverters and enable driver in 13 slots of 1.6 um (and three tap slots) under them | 1147.4 um2 (decoder.area_um2; 1251.0 with a met2 track for each of the 18 rails) | 0 errors (Magic and the KLayout deck) | match: 263 devices drawn, 229 in the schematic (each wordline driver's NMOS and PMOS as two stacked fingers) | signoff run -j 1 signoff/decoder.toml (SIGNOFF PASS, 12 s wall alone, with its planted fault); row decoder_wl_rise, wl_en to wl15 at half vddp into 60 fF at ss: 0.591 ns extraction, 0.485 ns schematic (`signoff sim signoff/decoder.toml decoder_wl --corner ss --schematic`), limit 0.6 |
| colslice (tile) | 11.68 x 35.59 um: two cell columns wide, seven rows (four p, three n) | 415.69 um2 (colslice.area_um2; 392.33 with the smaller latch pair, commit 6510b9b) | 0 errors (Magic and the KLayout deck) | match: 37 devices drawn (the foot as two fingers), 36 in the schematic with its 4 dummies, 13 of them pfet_01v8_hvt | signoff run -j 2 signoff/colslice.toml on commit da223a3 (SIGNOFF PASS, 158 s on two cores) |
| colslices (leaf) | 81.76 x 35.59 um: seven tiles abutted, bits 0 to 6 under columns 0 to 13 | 2909.8 um2 (colslices.area_um2) | 0 errors | match against cells/colslices.spice (seven colslice instances) | the same run |

**Bitcell.** Two inverter halves, the right one the left one turned by 180 degrees, so each storage
node reaches the other half's gate pad in the middle of the cell without a crossing: NMOS strip
(pull-down below, pass gate above) at each side, the two pull-ups in one n-well in the middle. In
the array the cell is mirrored in x and y, so the supply ends, the bitline ends, the wordline
contacts and the substrate and n-well taps on its edges are shared by two or four cells. bl, blb,
vdd and two vss lines run up the cell in met1; the wordline runs across in met2 over the cells,
reached from the pass gates' poly at each edge; a met2 vss strap on every second row edge meshes
the ground. Drawn junctions (extraction of the cell alone): the supply and bitline ends are each
0.285 um deep, half of it each cell's in the array, as the schematic has them; each storage node
is larger than the schematic's (PD and PG 0.236 um2 each against 0.145 and 0.080), because node q
runs from the pull-down's contacts up a 0.17 um neck to the pass gate.

Read SNM of the extracted cell (mean - 3 sigma of 50 samples, 1.62 V; `signoff run
signoff/bitcell.toml`, extraction): tt 236.5, ss 275.7, ff 182.0, sf_hot 160.6, fs_cold 304.3 mV
(limit 60; the schematic gave 160.9 at sf_hot). Write margin of the extracted cell at fs_cold,
1.62 V: 623.7 mV, and 505.6 mV mean - 3 sigma of 50 samples (limit 250; the schematic gave
518.3), `signoff sim signoff/erdkeep.toml write_margin --corner fs_cold`.

**Array block** (cells/array.spice's `array`). The 16 x 16 cells; 1.2 um to their right the
replica column (its wordlines differ from the array's), all 16 replica cells' wordline straps on
a met3 rwl line up the column, one via2 each; a met2 vdd strap over the top joins every column's
vdd line. Under the cells one band holds bit 7's column slice, the replica column's devices and
the sense enable they fire (cells/replica.spice: det = not rbl, sen = not sen_b, saeb =
nand(det, sen), the sae driver, the rbl holder), in a p row and an n row (p-taps among its
devices). The p row stands in three n-wells by net, each with its own n-taps among its devices,
1.27 um apart (nwell.2a) and 3.3 um below the cells' n-wells (the rule is in Circuit notes):
left to right, a vddp well under column 6 (the slice's write driver and output inverters), a vdd
well under columns 7 to 11 (the slice's latch PMOS pair, pfet_01v8, at its left end; then the
pfet_01v8_hvt: the slice's latch precharge, read mux, precharge and equalisers, and the replica
column's precharge, equaliser and dummy read mux), and a vddp well from column 12 to the replica
column (the sense enable's PMOS, the rbl holder's PMOS). The 18 hvt PMOS stand side by side under
one hvtp region (78/44, 21.6 x 1.86 um, over the three n-taps among them), which reaches 0.18 um
past their diffusions (hvtp.3 asks 0.18 around the gate) and is far over hvtp's 0.38 um width;
the latch pair's gates stand 0.46 um outside it (hvtp.4 asks 0.18), and Magic extracts the
devices under it as pfet_01v8_hvt. The vdd wells' taps reach up to the vdd track over the p row,
the vddp wells' down to the vddp track under it. The n row, from 0.7 um left of column 8: the
slice under columns 8 to 11, its write mux at L 0.25, with half the sae driver's NMOS on each
side of the latch, the rest of the sense enable under columns 12 to 14, then the replica column's dummy write devices
(L 0.25) and rbl holder under column 15 and the replica column. Each device sits on
its own diffusion; its terminals leave in met1 straight up or down to a met2 track of their net
in one of three channels (over the p row, between the rows, under the n row), and nets whose
spans in x do not meet share a track. A 2.8 um gap in both rows under column 14 carries the met1
risers of the sense enable's nets between the channels. The sense-amplifier latch pairs (PMOS W
1.5 L 0.2, NMOS W 3.5 L 0.3) are each placed as one group: side by side, the pair the mirror
image of itself, so both halves have the same orientation and wiring (the NMOS group is sn1's
two fingers of 1.75, then sn2's, their image). Devices wider than their row (p 1.5 um, n 2.0 um)
are drawn as equal parallel fingers, which LVS merges: the latch NMOS (W 3.5 each) as two of
1.75, the foot (W 4.0) as two of 2.0, the rbl holder (W 3.0) as two of 1.5, det's PMOS (W 3) as
two of 1.5, saeb's series NMOS (W 4 each) as two of 2.0, the sae driver's PMOS (W 12) as eight
of 1.5 and its NMOS (W 5) as four of 1.25, two of them before the slice's foot and two after its
output inverters (failures CT4).

Read of the extracted block alone (`signoff run signoff/array.toml` on commit d3a160d, bench
array_read, extraction; ideal sources through kit gates; the sense enable made by the block's own
replica column, with sen_b low over the read): row 15, the far cell (column 15, holding 0) and
its neighbour (column 14, holding 1), through bit 7's slice. Every read gave the stored bit on
dout7 and its complement on doutb7 at every corner. Split of the read pair when sae crosses
vdd/2, and time from wl15 at vdd/2 to sae at vdd/2, now and, in brackets, before the bitline
devices went hvt and L 0.25 (commit 9dabe1f, the band in three wells; the same figures on
commit 0fb63a4):

| corner | split, column 15 / 14 (mV) | wl15 to sae (ns) |
|---|---|---|
| tt | 529.5 / 503.7 (546.9 / 494.8) | 0.246 (0.243) |
| ss | 655.3 / 636.0 (643.4 / 596.6) | 0.452 (0.446) |
| ff | 530.7 / 490.9 (549.5 / 488.6) | 0.167 (0.163) |
| sf_hot | 533.6 / 509.5 (535.0 / 488.5) | 0.299 (0.295) |
| fs_cold | 510.0 / 488.5 (532.0 / 486.9) | 0.350 (0.344) |

sae now comes 3 to 7 ps later, and the least split, 488.5 mV at fs_cold, is 1.6 mV over the
least before. The band's tracks moved with the n row (extracted wiring, the sum of the
capacitors on each net in `signoff extract signoff/array.toml array`, now against 9dabe1f, fF):
sa 20.6 against 21.4, sab 21.4 against 21.6, bl15 19.5 against 19.0, blb15 20.0 against 19.3,
rblb 19.7 against 18.2, sae 11.5 against 11.8. The n row starts 0.7 um left of column 8: starts
0.1 to 0.6 um left pack the same 24 tracks but leave sab 2.3 fF over sa (failures L8).

With the larger latch pair (NMOS W 3.5 as two fingers of 1.75 each, in turn; PMOS W 1.5 L 0.2;
foot W 4.0; failures CT3, CT4), `signoff run -j 2 signoff/array.toml` on commit 7be85e2: SIGNOFF
PASS, 4394.0 um2 as before; every read right at every corner. Split, column 15 / 14 (mV), and
wl15 to sae (ns): tt 559.8 / 642.9, 0.247; ss 687.5 / 760.6, 0.451; ff 571.9 / 642.7, 0.168;
sf_hot 562.5 / 632.5, 0.299; fs_cold 538.2 / 623.7, 0.351. On the commit before the change
(6510b9b, the same command with --only spec) every figure was the table's above: sae within 1
ps of it, and the split now
30 to 135 mV larger; the latch's PMOS, 2.25 times stronger, may hold the high bitline nearer
vddp through the open read mux before sae, but that was not traced. Extracted wiring (`signoff
extract signoff/array.toml array`, fF, against 6510b9b): sa 23.91 against 20.59, sab 24.61
against 21.37, foot 3.65 against 2.23, sae 18.16 against 11.54 (the sae driver's NMOS now in two
halves around the latch).

When the band was split into three wells (commit 0fb63a4, against the one-well band of the CI
run of 2c2af1d: 504.3 / 523.8 mV and 0.234 ns at tt, 493.5 / 508.3 mV and 0.339 ns at fs_cold),
the sense enable moved further right and the replica's precharge further left, so sae, rbl and
rblb carried longer tracks (extracted wiring 11.8, 26.6 and 18.2 fF against 8.2, 24.9 and 11.6):
sae came 5 to 17 ps later, and the split moved by up to 46 mV either way between the two
columns, whose bitline tracks moved by under 1 fF.

In this bench rwl rises with the wordline, from a kit NOR2 of its own, as it does in the macro,
where the replica row is a decoder row like the others (bench sense_split, with the decoder,
gives the macro's timing: see Read path below). The drawn bitline is short (16 cells of 1.60 um): the
read gives 488 mV or more of split at sae, 8 times the 60 mV that sense_split asks.

The planted layout fault tests/faults/replica_wl_open.patch (the via from rwl down to the row-9
replica cell's wordline strap left out, so that cell's wordline floats) fails the array's LVS
(port rwl lacks two pass-gate gates), as signoff/array.toml's [[fault]] requires.

The planted circuit fault tests/faults/swapped_pg_pu.patch exchanges the pass gates' and
pull-ups' sizes (pass gate W 0.42 L 0.5, pull-up W 0.55 L 0.15) in the bitcell's and the replica
cell's netlists and in the drawing alike, so DRC and LVS of the bitcell and the array block stay
clean (`signoff run signoff/bitcell.toml --only drc,lvs`, the same for signoff/array.toml, on a
patched copy) and the extracted cell carries the slip. The pull-up then outdrives the pass gate,
and write_margin_mc, on the extracted bitcell, fails at four of the five corners (mean - 3 sigma
of 50 samples, 1.62 V, extraction: `signoff sim signoff/erdkeep.toml write_margin --corner C
--samples 50 --at vdd=1.62` on a patched copy after `make layout`; the fault's own run in
`signoff run signoff/erdkeep.toml --only faults` printed the same 94.7 mV at ff):

| corner | with swapped_pg_pu (mV) | without (mV) | limit |
|---|---|---|---|
| tt | 189.3 | 633.2 | >= 250 |
| ss | 317.1 | 581.4 | >= 250 |
| ff | 94.7 | 692.7 | >= 250 |
| sf_hot | 227.5 | 754.7 | >= 250 |
| fs_cold | 175.4 | 505.6 | >= 250 |

The faults check's clean leg reruns every row of signoff/erdkeep.toml (the function runs on the
extracted array among them), so the fault's verdict as a whole comes from the full run; the
column without the fault is the same `signoff sim` on this tree. Smaller slips are not caught:
the pull-up drawn at W 0.58 L 0.15 read 335.9 mV at fs_cold (extraction), and on the schematic
(the same command with `--schematic`, fs_cold, 50 samples) the pull-up at the pull-down's W 1.0
L 0.25 read 353.6 mV, the two lengths swapped (pass gate L 0.5, pull-up L 0.15) 331.9 mV, and the
pass gate at W 0.42 L 0.5 alone 512.1 mV; the full exchange read 175.5 mV there.

**Row decoder** (cells/decoder.spice's `decoder`; docs/plots/decoder_layout.png). Its right edge
is x = 0 and its rows stand at the array's y, so with both blocks placed at the origin the decoder
abuts the array's left edge and each row's wordline output (met2, 0.32 um tall as the array's
wordline, at y = 0.8 + 1.6 r) reaches x = 0 on its wordline's met2 in column 0; but for those
and rwl's met3 (below), nothing comes within 0.48 um of that edge. Every device is drawn with
its width along x and its gate across, so a row's 1.6 um holds the contacts and gates up the row
and the row grows along x.
Left to right: the met2 rails (en_b 0.9 um apart from the rest, then pa0-3, pb0-3, a1, a1b,
a2, a2b and wl_en; a3, a3b, a4 and a4b, which run only up to the pb NAND2s, share the tracks of
pa0-3, which run only down to the pa NAND2s above them), the NOR3's staggered input pads, its NMOS strip
(vss | pa | s | pb | vss | en_b | s up the row), n-well 1 with the NOR3's PMOS strip (vddp | pa |
pb | en_b | s, W 1.26, the series nodes not contacted) and the first inverter's PMOS, the first
inverter's NMOS, the driver's NMOS, n-well 2 with the driver's PMOS, the slp clamp, and the met1
slp rail over the clamps' gate pads (x = -0.67 um). As the array's cells, odd rows are mirrored:
the sources sit on the edges that two rows share, and the driver is drawn as two fingers stacked
up the row (source | gate | wl | gate | source, NMOS 2 x 0.75, PMOS 2 x 1.5), so each of its
diffusions is one strip up all 17 rows with a source row on every row edge. s and sb run in li;
vss and vddp are met1 lines up the columns, joined by two met2 straps over the top (the vss and
vddp pins); each input reaches its pad by a met1 tap from its met2 rail. The replica row is row
-1, under row 0, with its pa and pb gates on vss; its driver puts rwl on met3 at the right edge
at y = -0.8 um (pin rwl, met3 from x = -0.75 to 0): a met3 line straight along y = -0.8 under
the array's cells, where the array block has no met3, reaches the replica column's met3 rwl line
(x = 97.56 um) 1.35 um below that line's lower end (y = 0.55 um), which the macro extends to
meet it. Under the replica row, in slots of 1.6 um in the NOR's columns (the same mirroring): a
tap slot, the enable driver, the NAND2s pa0..pa3 and pb0..pb3 (NMOS vss | b | n1 | a | y, as
the schematic's series pair), a tap slot, the inverters of a1..a4 and a last tap slot; the pins
a1..a4 and wl_en are their rails' lower ends (met2, at y = -27.2 um). Taps: the rows hold none (a
tap in a row would break the pitch); tap strips over row 15 and under the replica row keep
every diffusion of the rows within 14.3 um of a tap licon (LU.2 and LU.3 ask under 15), and the
predecode's three tap slots keep its own within reach. Drawn junctions: the netlist's ad, as,
pd and ps are the drawing's, an inner row's and slot's (cells/decoder.spice).

Abutment: a GDS of both blocks placed at the origin, made for the check and not kept (the
array's and the decoder's top cells under one cell), reads 0 errors in the kit's KLayout deck
(`klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc` with feol, beol and
offgrid on) and in Magic's drc(full); the same with the decoder moved 0.25 um into the array
reads 18 and 32. The macro's own abutment, with its wiring, is not drawn yet.

The planted layout fault tests/faults/decoder_enb_open.patch (the via1 from row 9's en_b tap up
to the en_b rail left out) fails the decoder's LVS (row 9's enable gates on a net of their own),
as signoff/decoder.toml's [[fault]] requires.

Wordline rise of the extracted decoder alone (bench decoder_wl: row 15 selected, wl_en through a
kit buffer, 60 fF on every wordline and rwl standing for the array's wordline; `signoff run -j 1
signoff/decoder.toml`, row decoder_wl_rise at ss): 0.591 ns from wl_en to wl15 at half vddp,
against 0.485 ns on the schematic with the drawn junctions and no wire (0.494 with the earlier
estimated junctions), limit 0.6; rwl 0.594 ns (0.487 schematic); tt 0.385 ns extraction (`signoff sim
signoff/decoder.toml decoder_wl --corner tt`). wl15
ends at 1.62 V and wl14 stays under 0.4 mV. By stage at ss, extraction against schematic (a
copy of the deck with the inner nets saved, not kept): en_b falls 104 against 66 ps after
wl_en, s rises 149 against 110 ps later, sb falls 105 against 87 ps, wl15 rises 233 against 222
ps. The extracted wiring (sum of the capacitors on each net, `signoff extract
signoff/decoder.toml decoder`): en_b 14.4 fF (its met2 rail up 29 um and the 17 en_b poly lines,
3.4 um each), wl_en 4.5, pa3 13.3, pb3 12.8, a1 7.9, a3 4.8, slp 6.5, s and sb of a row 1.0 and 0.9, each
wordline's own wire 1.0 fF. The macro (signoff/erdkeep.toml) simulates this extraction since
commit 39825c5 (its read path: Read path and Figures).

Wire loads: the array's estimated loads (bitlines, wordlines, the replica lines) are gone from
cells/wires.spice; the decks that include erdkeep.spice simulate the array's extraction instead
(signoff/erdkeep.toml lists `array` with its layout; the periphery's loads stay estimated, now at
the drawn pitch). The macro's figures on the extracted array are in Figures (extraction) above.

**Header block** (cells/header.spice's `header`; signoff/header.toml). A rectangle 33.69 x
43.12 um with its ports on its edges: vdd and vddp on met3 straps across the whole width (both
side edges), hdr_off on a met1 bar across the whole width, vss on a met2 strap along the lower
edge; the n-well (on vdd) is the upper edge. From the top: an n-tap row on vdd; the header, one
row of 60 fingers of W 10 L 0.25 under one hvtp region, its 30 drain strips (vddp) and 31 source
strips (vdd) each 0.29 um wide and shared by two fingers, so the drawn junctions are the
schematic's (87 um2 and 617.4 um on vddp, 89.9 um2 and 637.98 um on vdd, in the extraction as
in cells/header.spice); the poly bar of hdr_off under the fingers, a licon at each; the VDDP
discharge, one finger W 4 L 0.25 across x, its drain on the top gate bar of the decap; the decap,
five rows of six gates W 5 L 5, each row one diffusion whose seven contact strips on vss are
shared by neighbouring gates (so each gate's drain and source are 0.846 um2 and 6.172 um, now in
the schematic too: their bias is nil), rows 1-2 and 3-4 sharing a vddp bar between their gates
and p-tap bars on vss under the strips. Sizing for the current through the header (14-28 mA peak
at wake, a few mA in a cycle; the kit's limits at Tj 90 C from the sky130_fd_sc_hd techlef):
vdd and vddp each a met2 strap 4.6 um wide under a met3 strap of the same width, joined by 448
via2, 44 mA average from one side edge (met2 2.8 and met3 6.8 mA/um); each drain or source strip
a met1 strip 0.26 um wide on 29 licon and 27 mcon, with 14 via1 (4.1 mA at 0.29 mA each) to its
strap, against two fingers' share of the peak, 0.93 mA; six met2 risers 1.0 um wide from the
vddp strap down to the decap's gate bars and six on vss to its p-taps. In all 2,972 licon, 2,866
mcon, 1,047 via1 and 896 via2. Extracted wiring (header.wiring_fF): 288 fF, of it 117 fF vdd to
vddp and 85 fF vddp to vss, beside the ~5 pF of the decap. The header's off-current on the
extracted block (bench header_off: hdr_off at vdd, VDDP held at 0 V, the vdd pin's current;
`signoff sim signoff/header.toml header_off --corner tt,ss,sf_hot,fs_cold`): tt 14.50, ss 3.39,
sf_hot 9.46, fs_cold 3.22 pA; the row is at ff only (61.02 pA, limit 70). netgen merges the
fingers and compares the summed W and L: a schematic header with nf = 30 also matches, so the
count of fingers (60 extracted devices of W 10) is the drawing's own.

**Column slice tile** (cells/colslice.spice's `colslice`; `make layout` writes
build/gds/colslice.gds). One bit at the pitch of two cell columns, 11.68 um wide and 35.59 um
tall (415.69 um2), so the eight slices of the word abut under the array. bl0, blb0, bl1 and blb1
enter on met1 at the top edge at the cells' bitline x (1.225, 4.615, 7.065 and 10.455 um, from
`bitline_x`) and go down on met3 spines; pch_b, rsel0_b, rsel1_b, wsel0, wsel1, sae, vdd, vddp
and vss cross the tile edge to edge on met2 (each on every track it has), so abutted tiles join
them; dq, dout and doutb leave on met3 at the bottom edge. Top to bottom, seven rows of devices
with met2 channels between them, every terminal in met1 straight up or down to its channel:
the precharge and equalisers; the read mux and the latch precharge; the latch PMOS pair
(pfet_01v8, W 1.5 L 0.2) with a dummy at each end of the row; the latch NMOS pair (W 3.5 L 0.3),
the foot as two fingers of W 2.0 (one each side) and a dummy at each end; the write mux (L 0.25); the output inverters' and
the write driver's NMOS; their PMOS. The first three rows stand in one vdd n-well and the last
in a vddp well, each edge to edge (abutted tiles share them), 18.7 um apart (nwell.2a asks 1.27);
the 13 pfet_01v8_hvt of the first two rows under one hvtp region, edge to edge, 0.18 um past their
diffusions, with the latch PMOS gates 3.9 um below it. The dummies (cells/colslice.spice, Xdn1,
Xdn2, Xdp1, Xdp2) have gate, source and drain on their body's rail; LVS passes with them. The
netlist's junctions are now the drawing's (0.285 um deep ends: ad = 0.285 W; 0.29 W before);
with them and the dummies, the macro's standby at ff 1.98 V 85 C read 1.8443 nA
(`signoff sim signoff/erdkeep.toml standby --corner ff`: the array extracted, bits 0 to 6's
slices from the schematic); with the larger latch pair (commit d2b9dbc, the same command)
1.8465 nA, and 1.0767 nA at V_ret 0.55 V (row standby_ret, 1.072 in the CI run of d5c1cec).

The latch decides on the split between sa and sab, so every row that touches them is its own
mirror image about the tile's centre line, with each net of a pair for the other (sa and sab,
bl0 and blb0, bl1 and blb1, wd and wdb, dq and dqb, dout and doutb); only the precharge row is
filled left to right. sa's and sab's spines stand at mirrored x (2.92 and 8.76 um, midway
between their column's bitline spines) over the same y range, with a vddp spine each side as a
shield, and each of their tracks spans the image of the other's. Extracted wiring
(`signoff extract signoff/colslice.toml colslice`, fF): sa 14.71, sab 14.45; blb0 to sa 0.26,
bl0 to sab 0.00; bl0 6.07, blb0 10.05, bl1 9.09, blb1 8.09 (the bitlines enter at the cells' x,
bl0 and bl1 outside, so the tracks of blb0 and bl1 to their mirrored mux devices are the longer);
foot 4.04, sae 4.73 (with the smaller latch pair, commit 6510b9b: sa 13.96, sab 13.58, bl0 5.83,
blb0 9.67, bl1 8.81, blb1 7.80, foot 2.92, sae 4.45). With no mismatch, bench sa_offset on the
extracted tile (`signoff sim signoff/colslice.toml sa_offset --corner tt,ss,ff,sf_hot,fs_cold
--samples 0`) reads offset_mv 0.83 at tt, 1.43 ss, -0.10 ff, 0.65 sf_hot, 1.18 fs_cold (1.67,
2.09, 0.55, 1.57 and 1.61 with the smaller pair), and tdec_ps 232 at tt and 204 at ff (293 at tt
with the smaller pair), where the bench's 100 mV target gives 73 mV on one side (dv100_mv; 99.8
on the schematic): the precharge's release lifts bl0 and blb0 unequally (68 and 95 mV at ff, a
copy of the deck with the smaller pair), likely the bitlines' unequal wiring (not traced
further). The first placement, filled left to right, read 35.2 mV (failures CT1).

The tile's row (signoff/colslice.toml, sa_sigma_tile: the locked row sa_sigma's bench and limit,
sigma of 30 samples at most 10 mV, at ff alone, its worst corner on the schematic):

| source | offset sigma at ff | command |
|---|---|---|
| extraction, the row's 30 samples | 6.17 mV (met) | signoff run -j 2 signoff/colslice.toml |
| extraction, 120 samples | 6.28 mV (samples 1-30 6.17, 31-60 5.98, 61-90 6.96, 91-120 5.92) | signoff sim signoff/colslice.toml sa_offset --corner ff --samples 120 |
| schematic, 30 samples | 5.67 mV | signoff sim signoff/colslice.toml sa_offset --corner ff --samples 30 --schematic |
| schematic, 120 samples | 6.12 mV (samples 1-30 5.67, 31-60 5.96, 61-90 7.06, 91-120 5.61) | signoff sim signoff/colslice.toml sa_offset --corner ff --samples 120 --schematic |

With the smaller latch pair (NMOS W 2.0 L 0.3, PMOS W 1.0 L 0.3, foot W 3.0; commit 6510b9b)
the same four read 10.11 (missed), 9.43 (groups 10.11, 6.98, 10.28, 9.67), 8.23 and 8.78 mV
(groups 8.18, 8.54, 10.19, 7.92) (failures CT2). The latch's NMOS pair sets the offset: at ff on
the schematic, 30 samples, the NMOS at twice its gate area read 5.30 mV and the PMOS at twice its
area 8.24 mV, against 8.23. So the NMOS went to W 3.5 L 0.3 (1.75 times its area), the PMOS to
W 1.5 L 0.2 (its area kept, about 2.25 times the drive) and the foot to W 4.0, so that the
decision stays near its old time: sae to an 80% split across sa/sab at a 100 mV split, mean of
30 samples on the schematic, 194.4 ps at ss against 183.1, and 114.9 ps at ff; a longer L in
place of the width held the split much longer (failures CT3). Each sample draws each device's
mismatch in the order the netlist lists them, so the extraction and the schematic draw
different numbers for the same samples.

The planted layout fault tests/faults/vddp_well_untied.patch (the vddp well of the bottom row
drawn without its n-taps, so the bodies of its five PMOS float) fails the tile's LVS, as
signoff/colslice.toml's [[fault]] requires (the run above: faults passed).

**Leaf of seven tiles** (cells/colslices.spice's `colslices`, build/gds/colslices.gds): the tile
seven times side by side, 81.76 x 35.59 um, bits 0 to 6 under columns 0 to 13, its ports named
as the word's (bl0 ... blb13, dq0 ... dq6, dout0 ... doutb6), the control nets and rails joined
at the tiles' edges; its DRC and LVS are in the same run. Bit 7's slice inside the array block
is still drawn in the band, beside the replica column's own devices. The macro's seven instances
of colslice each simulate the tile's extraction (signoff/erdkeep.toml lists the tile's layout);
the leaf adds only the coupling across the tiles' shared edges, which they do not carry.

**The drawn blocks side by side** (docs/plots/core_layout.png; tools/plot_layout.py writes
build/gds/core_view.gds, each block's drawing placed whole, and renders it): the decoder at the
array's left edge, its 16 wordline outputs on the array's wordline straps and its met3 rwl pin on
the array's rwl line, which turns under row 0 and runs left along the array's lower edge in met3
to x = 0 (40.3 fF on rwl in the array's extraction, 26.8 fF with the line up the replica column
alone); the seven tiles 2 um under the array's band, their columns under columns 0 to 13; the
header left of the decoder. No top-level drawing joins them yet: the bitlines of columns 0 to 13
from the array's edge through the band to the tiles, the rails, and the control nets between
the tiles, the band and the control are not drawn (cells/wires.spice estimates the control nets'
joins at 20 um each). Drawn area, the blocks' own figures: array 4394.0, decoder 1147.4, header
1452.5, the seven tiles 2909.8 um2, 9903.7 um2 in all (the control, the column registers and the
wake block are kit-cell schematics with no drawing).

Not checked: antenna rules (signoff runs none); density (no fill: the blocks, the column-slice
tile and its leaf are not filled).

## Power per access

Bench power (`signoff sim signoff/erdkeep.toml power --corner C`, the array from its extraction;
generated by tools/gen_benches.py; run on the circuits of commit c6d05f2, before the retention work,
with the periphery schematic). The figures do not hold for this tree: its drawn periphery raised the
function bench's read-write power at tt from 0.198 (CI run of 5d0d2f3) to 0.267 mW (CI run of
417ea16; Figures), and each access's energy rises by about the same third. The bench: after the wake
and four idle cycles, 8 writes that flip every bit of their word, the 8 words read back (q flips at
every read), then 8 cycles with ce low, at 50 MHz. Each figure is vdd times the charge drawn from
the macro's vdd from an access's rising edge to the next, the mean of 8; the pins are driven from
the bench's own supply, so their input capacitance is not in it (as in the function bench's
rw_power).

| corner | write (pJ) | read (pJ) | idle cycle, ce low (pJ) | write / read / idle a bit (pJ) | at 50 MHz: write / read / idle (mW) |
|---|---|---|---|---|---|
| tt | 3.513 | 4.454 | 0.893 | 0.439 / 0.557 / 0.112 | 0.176 / 0.223 / 0.045 |
| ss | 2.841 | 3.468 | 0.875 | 0.355 / 0.434 / 0.109 | 0.142 / 0.173 / 0.044 |
| ff | 4.818 | 6.623 | 1.370 | 0.602 / 0.828 / 0.171 | 0.241 / 0.331 / 0.069 |

On those circuits the function bench's rw_power at tt, 0.199 mW over as many reads as writes (CI run
of c6d05f2), matches the mean of the write and the read here (0.199 mW); at ff this bench's mean,
0.286 mW, is over the function bench's 0.264 mW, as every access here flips all eight bits and q. A
read costs more than a write: the replica column and the sense latches fire only in reads, and every
read swings the eight q latches and drivers. The idle cycle is the clock buffer, the capture latches
and the precharge enables.

## BIST (rtl/) and its flow (flow/)

rtl/erdkeep_bist.sv is a March C- controller for the macro (logic, SystemVerilog):
{any(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); any(r0)} over the 32 words, first with
the solid background (0x00), then with the physical checkerboard (word 0xFF where r + a0 is odd),
a0 as the slow address bit (DR-9): 640 accesses, done 642 rising edges after the edge that takes
start (12.84 us at 50 MHz). ce, we, a and d leave falling-edge flops, half a period before the
macro takes them; q is compared at the rising edge after the read's (DR-13). fail, fail_addr and
fail_bits hold the first mismatch.

Bench bist (`signoff sim signoff/erdkeep.toml bist --corner tt`, logic simulation in Icarus under
cocotb, around a Python model of the array with the macro's address map, q driven 3 ns after the
read's edge):

| case | fault in the array model | result |
|---|---|---|
| reset test (rtl/tb/bist_reset_tb.sv) | none | 0 output bits unknown over 24 samples (row bist_reset) |
| clean | none | completes, flags nothing (row bist_clean) |
| stuck | word 13 bit 5 stuck at 0 | flagged: 13 / 0x20 (row bist_stuck) |
| stuck1 | word 22 bit 2 stuck at 1 | flagged: 22 / 0x04 |
| stuck_far | word 31 bit 7 stuck at 1 | flagged: 31 / 0x80 |
| coupling_id | cell (5,8) rising forces (5,9) to 0 | flagged: 11 / 0x10 |
| coupling_in | cell (9,3) falling inverts (8,3) | flagged: 17 / 0x02 |
| npsf | cell (6,6) misreads under four opposite neighbours | flagged: 12 / 0x08, in the checkerboard pass only |
| start_level | start held high | one run; a new rise runs again |

The bench's monitor counted no macro-pin change within half a period of a rising edge. The
planted logic fault tests/faults/bist_q_same_edge.patch (q compared at the read's own edge, DR-13's
slip) fails bist_clean and bist_stuck (clean_pass 0, stuck_found 0 on a patched copy).

The flow (`flow/run.sh`, bench bist_flow: OpenROAD-flow-scripts on sky130hd, flow/config.mk,
flow/erdkeep_bist.sdc; the slack judged by flow/judge.tcl on the routed design with the flow's
extracted parasitics, one Liberty view a session, 5% derate early and late), `signoff sim
signoff/erdkeep.toml bist_flow --corner tt`, extraction of the routed block:

| figure | value | row |
|---|---|---|
| clock period | 20 ns | bist_period <= 20 |
| setup slack, slow view (ss, 1.60 V, -40 C) | 4.663 ns | >= 0 |
| setup slack, fast view (ff, 1.95 V, -40 C) | 5.512 ns | >= 0 |
| hold slack, slow view | 0.475 ns | >= 0 |
| hold slack, fast view | 0.276 ns | >= 0 |
| detailed-route violations | 0 | bist_route <= 0 |
| cells (no taps, fill or decap) / cell area / die area | 240 / 2,660.1 um2 / 5,597.3 um2 | printed |

The kit's Liberty views nearest the macro's corners are ss at 1.60 V and ff at 1.95 V (none at 1.62
or 1.98 V). The SDC holds the macro's pins to their measured setup and hold (Pin timing, below)
and q to the read access. The flow's `make lvs` fails as installed, so the BIST has no LVS row;
the judge uses the flow's one set of extracted parasitics at both views.

![BIST layout](plots/bist_layout.png)

## Supply and temperature crossings (outside CI)

Each corner's process with the supply and temperature at the other ends of the range (1.62 and
1.98 V, -40 and 85 C).

The blocks changed for the retention supply, by their own short benches on this tree (schematic;
`signoff sim -j 2 signoff/erdkeep.toml BENCH --corner tt,ss,ff,sf_hot,fs_cold --at vdd=1.62,1.98
--at temp=-40,85`, 20 runs each): header_off at most 66.5 pA (fs 85 C 1.98 V; row 150 nA at ff);
the header bench's droop under its 6 mA peaks at most 77.4 mV (sf -40 C 1.62 V) and its settle
at most 2.19 ns (ss -40 C 1.62 V); vddp_discharge at most 18.4 ns (ss 85 C 1.62 V; row 50),
vddp_retention at most 6.7 mV (sf 85 C 1.98 V; row 50), vddp_through at most 0.134% (ff 85 C
1.98 V; row 1); wake_leak at most 0.228 nA (fs 85 C 1.98 V; row 20 nA); the column slice's
nominal latch (sa_offset, no mismatch) within +-0.15 mV of 0, deciding in at most 208 ps (ss 85 C
1.62 V). Every row holds at every crossing.

The macro's benches at the crossings below ran once outside CI on the circuits before the
retention work (commit 22d5b6b: the pfet_01v8 header with no discharge, pch_b and the read-mux
selects held at vdd in sleep, every periphery n-well on vdd, the bitline devices pfet_01v8 and the
write mux at L 0.15); they were not rerun on this tree, whose access path differs in the bitline
devices (Circuit notes): `signoff sim signoff/erdkeep.toml read_access --corner C --at
vdd=1.62,1.98 --at temp=-40,85`, and the same for function at ss.

Read access, clk to loaded q7 (ns, the later of the two reads) / split at sae (mV); q changes in
writes were 0 in every run:

| process | -40 C 1.62 V | -40 C 1.98 V | 85 C 1.62 V | 85 C 1.98 V |
|---|---|---|---|---|
| ss | 2.896 / 687.9 | 1.839 / 802.2 | 2.679 / 473.4 | 1.894 / 562.5 |
| tt | 2.375 / 629.5 | 1.520 / 763.2 | 2.242 / 518.4 | 1.590 / 571.9 |
| ff | 1.952 / 752.5 | 1.334 / 787.1 | 1.899 / 509.8 | 1.398 / 617.8 |
| sf | 2.547 / 811.9 | 1.572 / 853.0 | 2.198 / 615.9 | 1.581 / 663.8 |
| fs | 2.360 / 514.0 | 1.528 / 633.5 | 2.301 / 415.8 | 1.593 / 510.1 |

The slowest crossing is the ss corner itself (-40 C, 1.62 V); the least split, 415.8 mV, is fs
at 85 C and 1.62 V, 48 sigma of the latch's offset.

Function at ss (checkerboard and inverse, 512 bits; power at 50 MHz, deepest VDDP dip,
highest unselected wordline, wordlines low to precharge start):

| ss at | bits right | power (mW) | VDDP dip (mV) | wordline peak (mV) | wl to precharge (ns) |
|---|---|---|---|---|---|
| -40 C 1.62 V | 512 | 0.156 | 19.2 | 11.0 | 0.530 |
| -40 C 1.98 V | 512 | 0.238 | 24.4 | 17.8 | 0.271 |
| 85 C 1.62 V | 512 | 0.163 | 21.0 | 22.4 | 0.391 |
| 85 C 1.98 V | 512 | 0.250 | 27.2 | 27.1 | 0.236 |

Function at the crossings of the other four corners, run once outside CI on commit a44db73 (the
circuits, drawing and decks of c6d05f2, before the retention work; the array from its extraction): `signoff sim -j 1
signoff/erdkeep.toml function --corner C --at vdd=V --at temp=T`, one crossing a run, six runs at
once, 22-41 minutes each. Every run read all 512 bits right and met every row of the bench:

| corner at | bits right | power (mW) | VDDP dip (mV) | wordline peak (mV) | wl to precharge (ns) |
|---|---|---|---|---|---|
| tt -40 C 1.62 V | 512 | 0.155 | 21.6 | 14.8 | 0.410 |
| tt -40 C 1.98 V | 512 | 0.239 | 25.7 | 19.4 | 0.232 |
| tt 85 C 1.62 V | 512 | 0.163 | 23.0 | 19.9 | 0.317 |
| tt 85 C 1.98 V | 512 | 0.254 | 28.5 | 23.5 | 0.198 |
| ff -40 C 1.62 V | 512 | 0.155 | 22.7 | 14.6 | 0.318 |
| ff -40 C 1.98 V | 512 | 0.238 | 28.8 | 17.9 | 0.188 |
| ff 85 C 1.62 V | 512 | 0.167 | 23.7 | 20.4 | 0.259 |
| ff 85 C 1.98 V | 512 | 0.264 | 30.8 | 24.2 | 0.164 |
| sf -40 C 1.62 V | 512 | 0.152 | 19.0 | 12.0 | 0.501 |
| sf -40 C 1.98 V | 512 | 0.234 | 23.9 | 16.5 | 0.271 |
| sf 85 C 1.62 V | 512 | 0.160 | 21.3 | 15.0 | 0.361 |
| sf 85 C 1.98 V | 512 | 0.246 | 27.6 | 24.0 | 0.214 |
| fs -40 C 1.62 V | 512 | 0.160 | 22.4 | 14.9 | 0.329 |
| fs -40 C 1.98 V | 512 | 0.243 | 27.8 | 21.8 | 0.192 |
| fs 85 C 1.62 V | 512 | 0.169 | 23.8 | 23.8 | 0.276 |
| fs 85 C 1.98 V | 512 | 0.261 | 29.8 | 30.2 | 0.167 |

Over the twenty crossings the highest power is 0.264 mW (ff 85 C 1.98 V; the row, 0.5 mW, is at
tt), the deepest VDDP dip 30.8 mV (limit 90), the highest unselected wordline 30.2 mV (fs 85 C
1.98 V, limit 150) and the least gap from the wordlines' fall to the precharge 0.164 ns (ff 85 C
1.98 V, > 0).

## Open items

What stays open is on signoff/pending: the row standby_ret (standby at V_ret, 1.077 nA at ff
against 0.8 nA, out of reach with this cell after three recorded attempts: docs/standby_notes.md);
the planted circuit fault strong_pullup, a listed miss (its patch reaches the bitcell's schematic,
not its drawing, which the benches simulate); the split's 10-sigma ceiling (goal
sense_split_sigma, missed after three recorded attempts); and three stretch rows, the model's 5%
aim at V_ret at tt (6.18%, cause not traced), the tt function run's time and CI's time
(docs/runtime.md; on two cores CI now needs at least 186 minutes). The header, the row decoder and
the column-slice tile are drawn, judged in their own configurations and simulated from their
extraction in every macro bench; the control, the column registers and the wake block stay
schematic. Not drawn yet: bit 7's slice as the tile (it is still drawn in the array block's band,
beside the replica column's own devices), a top level that joins the blocks (the bitlines from
the band to the tiles, the rails, the control nets' joins: cells/wires.spice), the tile's bitline
wiring balance (bl0 6.1 against blb0 10.1 fF), and a path from sae into the decoder's rows that
would end the read wordline at sae (Read path). The power per access does not hold for this tree
(its section says why); bench power was not run on it. Not rerun on this tree's circuits: the
pin-timing ladders and the macro's crossings (their sections say on which circuits they ran).
