# erdkeep

erdkeep is a 256-bit (32 words x 8 bits) low-leakage 6T SRAM macro on SKY130 for a microcontroller
that sleeps with its data held. Its main figure is standby current at the fast corner, 1.98 V and
85 C. The array, the replica column, the wake block and a PMOS header stay on the supply; the
periphery (decoder, control, column slices) sits on a gated rail, VDDP, that the `sleep` pin opens
and that a discharge device holds at 0 V in sleep. While asleep the macro may also take a lowered
retention supply, V_ret = 0.55 V (datasheet, Sleep and wake). All circuits are hand-written SPICE
for ngspice on the kit's sky130_fd_pr devices (kit standard cells serve as flops and small logic
in the periphery). The bitcell is sized by a cell-level sweep at the best ratio of the cell's read
current (ss, -40 C, 1.62 V) to its standby current in the sleep state (ff, 85 C, 1.98 V):
docs/sweep.md. The bitcell and the array block (the 16 x 16 cells, the replica column and bit 7's
column slice) are drawn by one klayout.db script (layout/), clean in Magic's DRC and netgen's LVS,
and the macro's benches simulate the array's extraction. The same script draws three blocks of
the periphery, each with its own configuration: the header with the VDDP discharge and the decap
(signoff/header.toml, SIGNOFF PASS: 61.02 pA off at ff, extracted), the row decoder pitch-matched
to the array's rows (signoff/decoder.toml, SIGNOFF PASS: wordline rise 0.591 ns at ss, extracted,
limit 0.6) and the column slice as a tile two cell columns wide with its leaf of seven
(signoff/colslice.toml, SIGNOFF PASS: its offset sigma at ff on the extracted tile, 6.17 mV in
30 samples against 10). The macro's benches simulate all of them from their extraction (bits 0 to
6 as seven extracted tiles); only the control, the column registers and the wake block, kit cells
and small hand-written gates, stay schematic, with estimated wires between the blocks
(cells/wires.spice). docs/plots/core_layout.png shows the drawn blocks side by side.

```
          a4..a1      clk ce we a0 d7..d0                        VDD (always on; V_ret in sleep)
            |              |                                       |
   +--------v--------+  +--v-----------------------+        +------+------ sleep (pin)
   | row decoder     |  | control: capture latches |        | header PMOS  |<-- wake (VDD):
   | NAND2 predecode |  | open in precharge, read  |        | VDDP dischg. |    ready after 2 clk falls
   | NOR3 with wl_en |  | gate, ordered precharge, |        +------+-------+
   | inverter drivers|  | pch_b = nor(slp, pch_en) |               | VDDP (periphery, 0 V in sleep)
   +--------+--------+  +--+---------------+-------+
      wl0..wl15|  rwl      |pch_b, wl_en   |sen_b, rsel_b, wsel
   +--------v-----------v--+               |
   | 16 x 16 bitcell array | replica col   |   clamps on wl, rwl, q, wsel (slp, VDD);
   | (VDD)                 | (16 on rwl)   |   pch_b and rsel_b at 0 V in sleep
   +--------+--------------+------+--------+
       bl/blb x16 (floating in sleep)  | rbl -> det -> sae (with sen_b)
   +--------v-----------------------------------------+
   | 8 column slices (2 columns each), on VDDP:       |
   | hvt precharge+equalise, 2:1 hvt PMOS read mux,   |
   | NMOS write mux (L 0.25) + driver, latch sense    |
   | amp, d capture flop, q latch set/reset by the    |
   | sense latch's outputs, Q driver                  |
   +--------+-----------------------------------------+
            q7..q0 (clamped low in sleep)
```

## Results

Two sources: the schematic (every block from its SPICE netlist, with estimated wire loads), and
extraction (the bitcell, the array block, the header, the row decoder and the column-slice tile
from their drawings, Magic's capacitance extraction; the control, the column registers and the
wake block stay schematic). The extracted figures are from one CI run of commit 417ea16 (`.ci/run`
on a clean clone, eight cores: `signoff run` of every configuration in signoff/; the circuits and
drawing are this tree's), the schematic ones from the runs named; the datasheet
(docs/datasheet.md) gives the rest, each with its run, and in its Figures section the worst-corner
figures with the periphery schematic (CI run of 5d0d2f3) beside these.

| figure | schematic | extraction (CI run) | corner | limit |
|---|---|---|---|---|
| function: checkerboard and inverse, 32 words, 50 MHz | 512 of 512 bits at tt and ss (first read chain; array from its schematic) | 512 of 512 bits | tt, ss, ff, sf_hot, fs_cold | 512 |
| standby current, periphery gated, bitlines floating | | 1.844 nA (3.65 nW); 2.52 nA before the retention work (CI run of 2c2af1d) | ff, 1.98 V, 85 C | <= 2 uA (stretch 0.5) |
| standby current at the retention supply V_ret = 0.55 V | | 1.077 nA, 0.592 nW | ff, 85 C | <= 0.8 nA (project's own row; missed, signoff/pending) |
| hold SNM at V_ret (wordline and bitlines at 0 V), mean - 3 sigma of 50 | | 70.9 mV (signoff/bitcell.toml; V_ret and the data-retention voltages from the grid in docs/vret.md) | kit sf, -40 C (worst of five processes at -40 and 85 C) | >= 60 |
| through a sleep at V_ret and back (retention bench's second sleep) | | 0 bits lost; VDDP 0.08-0.17 mV when the supply starts down, 100 ns after sleep rises | every corner | 0 lost, <= 50 mV |
| read access, clk to loaded q7, far cell | 2.285 ns (first read chain, array from its schematic) | 3.068 ns (2.893 with the periphery schematic, CI run of 5d0d2f3) | ss, 1.62 V, -40 C | <= 6 (stretch 4) |
| bitline split at sae, least of 30 mismatch samples a corner | | 502.1 mV, 81.4 offset sigma | fs_cold (least) | >= 7 sigma (aim <= 10, missed) |
| read SNM, mean - 3 sigma, 50 samples | 160.9 mV (make sweep) | 160.6 mV | sf_hot, 1.62 V (worst) | >= 60 |
| write margin, nominal / mean - 3 sigma of 50 | 518.3 mV under mismatch (make sweep) | 623.7 / 505.6 mV | fs_cold, 1.62 V (worst) | >= 250 |
| read-write power at 50 MHz | 0.146 mW (first read chain, array from its schematic) | 0.267 mW (0.198 with the periphery schematic, CI run of 5d0d2f3: the tiles' drawn wiring, datasheet Figures) | tt | <= 0.5 |
| retention after collapsed sleep, 3 wakes | | 256 bits, 0 lost | every corner | 256, 0 lost |
| sense amplifier offset sigma, 30 samples | 5.67 mV (the larger latch pair, `signoff sim signoff/colslice.toml sa_offset --corner ff --schematic`; 8.18 mV with the smaller one, CI run of 5d0d2f3) | 6.17 mV (the extracted tile) | ff (worst) | <= 10 |
| array block area | | 4394.0 um2 (101.1 x 43.4 um; 4521.5 um2 before its band's wells were split and its bitline devices changed) | | printed |
| drawn area, the blocks' own figures | | 9903.7 um2: array 4394.0, decoder 1147.4, header 1452.5, seven tiles 2909.8 (the tile 415.7) | | none |
| model's standby against the transistors (bench model) | | +0.04% at ff, +0.22% at tt; at V_ret +0.014% at ff, -6.18% at tt (8.18 against 8.72 pA; the aim of 5% missed, signoff/pending) | tt, ff; and at 0.55 V | <= 15% (aim 5% at V_ret) |
| setup / hold at the pins, worst group | | 0.035 / 0.433 ns passed, -0.22 / 0.22 ns failed (a, we, ce; benches pins_*, outside CI, on commit 40bc30b's circuits) | ss (worst) | none |
| energy a write / a read at 50 MHz | | 3.51 / 4.45 pJ on commit c6d05f2's circuits with the periphery schematic (bench power, outside CI); not this tree's: its drawn periphery draws about a third more (read-write power 0.198 against 0.267 mW, CI runs of 5d0d2f3 and 417ea16) | tt | none |
| March C- BIST: clean array, stuck-at bit, unknowns after reset (bench bist) | logic (Icarus, cocotb, CI run): passes, flags word 13 bit 5, 0 unknown | | no corner | 1, 1, 0 |
| BIST flow (bench bist_flow: OpenROAD, sky130hd, 20 ns, 5% derate): setup / hold slack, route violations | | 4.663 / 0.475 ns slow, 5.512 / 0.276 ns fast, 0 violations (routed block, its parasitics) | slow, fast Liberty | >= 0, 0 |

"First cut" and "first read chain" mark figures of earlier circuits, kept for comparison; the
macro's decks name the extracted array's nets, so they run on the schematic array only in a copy
whose node names are changed. The CI run of 417ea16 took 4,289 s on eight cores and 372.9 CPU
minutes (on two cores at least 186 minutes, over CI's 120: signoff/pending, ci_time;
docs/runtime.md). Its verdicts: SIGNOFF PASS for the bitcell, the array block, the header, the
decoder and the column slice; erdkeep failed on one item, a pending row under which nothing
failed (the model's 5% aim at V_ret is a stretch row; its key was then moved to the project's
own, commit d96e4b7); everything else that failed there is on signoff/pending: the row
standby_ret at V_ret, out of reach with this cell after three recorded attempts, the split's
10-sigma ceiling, and the planted fault strong_pullup, a listed miss that does not reach the
drawn bitcell (the faults swapped_pg_pu, pullup_min_l and bist_q_same_edge are caught).

Open items, each with its reason and best figure: `signoff/pending` (CI prints it).

## Running it

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`); it
runs the benches at the specification's corners and holds each figure to its limit. Its last line
is the verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means everything that failed is
on the pending list. It also needs ngspice and the SKY130 kit under `$PDK_ROOT`, and Python 3.11
with pytest, numpy, scipy, matplotlib and cocotb (`.ci/run` installs the Python packages).
The BIST bench (`bist`: rtl/erdkeep_bist.sv in Icarus, its reset test and cocotb cases) needs
iverilog and cocotb (`python3 -m pip install cocotb`).
The BIST's flow bench (bist_flow, `flow/run.sh`) uses OpenROAD-flow-scripts at `$FLOW_HOME` (platform sky130hd), with OpenROAD and Yosys.

The main job, the function bench (checkerboard and its inverse over all 32 words at 50 MHz,
512 bits) at the typical corner:

    make function

The tests (pytest on the project's own scripts, then `signoff run` on every configuration in
`signoff/`, side by side, each into its own log in build/logs, printed when all have ended), as CI
runs them: `.ci/run` calls this command, then prints each bench's minutes from signoff's run
folders (tools/ci_times.py), `signoff/pending`, its CPU time and its wall time.

    make test

Other targets: `make bench BENCH=read_access CORNER=ss` (one bench at one corner; an unknown name
stops with the list), `make sweep` (the cell sweep, docs/sweep.md and its plot), `make vret-grid`
(the hold SNM grid that sets V_ret and the data-retention voltages, docs/vret.md; ~22 minutes on
three cores), `make hold-plot` (the hold butterfly at V_ret), `make benches`,
`make array`, `make wires` (the generated decks and netlists), `make layout` (the drawn bitcell,
array block, header, row decoder, column-slice tile and its leaf of seven, build/gds/),
`make layout-plots`, `make header-plot` (the header's on/off sweep at ss and ff, its plot),
`make pin-benches` and `make pins` (the pin-timing benches and their runs at ss and ff),
`make curve-plots`, `make standby-temp` and `make standby-supply` (the model and the transistors
over temperature at ff 1.98 V, and over the supply at ff 85 C and tt 27 C), `make flow` and
`make flow-plot` (the BIST's OpenROAD flow), `make signoff`, `make pending`.

## Layout of the repository

- `cells/` one subcircuit a file: bitcell, array (generated), replica, decoder, colslice,
  colslices (the seven drawn tiles of bits 0 to 6), colreg, control, wake, header (with the VDDP
  discharge), wires (estimated wire loads, generated), erdkeep (the top).
- `benches/` plain ngspice decks; function, read_access, retention, array_read and sense_split are
  generated from `tools/stimulus.py` by `tools/gen_benches.py` (with power), pins_a, pins_d,
  pins_we and pins_ce by `tools/gen_pins.py`, standby and standby_states by `tools/gen_standby.py`;
  hold_snm (the hold SNM that sets V_ret), vddp_discharge, header, wake and the cell benches are
  written by hand; bist.py runs the BIST's logic benches.
- `layout/` the klayout.db script that draws the bitcell, the array block, the header, the row
  decoder and the column-slice tile (with the leaf of seven abutted tiles).
- `model/` the standby model (numpy, scipy): its equations, its tables and the command bench
  that simulates them at a corner beside the macro's reference.
- `flow/` the BIST controller's OpenROAD flow: config.mk, the SDC, the runner and its slack judge.
- `signoff/` the locked limits (an unchanged copy), the configurations (erdkeep, and bitcell,
  array, header, decoder and colslice for the drawn blocks), and `pending`.
- `docs/` datasheet, W/L sweep, the V_ret grid (vret.md), design failures, the design notes on
  standby in sleep (standby_notes.md) and on run time (runtime.md), the review table (review.md)
  and the cases of the second reading of the plan (design_review.md).
- `rtl/` the March C- BIST controller (SystemVerilog); `rtl/tb/` its Icarus reset test, its cocotb
  cases and the Python array model they run on.
- `tools/`, `tests/` generators, plots, the V_ret grid's runner (vret_grid.py), CI's time by bench
  (ci_times.py), and the tests of the project's own measurement scripts.
