# Design failures met, with cause and fix

Each entry: what was seen, why, what changed. Figures are schematic simulations through
`signoff sim`, at the corner named.

## F1. The function bench's operating point left every cell metastable (tt)
- Seen: with sleep high at the start, the operating point drew 0.81 mA from vdd; every bitcell
  sat with q = qb near mid-rail (1.58 uA through each device), and the transient crawled.
- Cause: nothing set the cells' states, and the symmetric latch's metastable point is a valid DC
  solution.
- Fix: every transient bench of the macro sets each cell's q and qb by .ic (tools/stimulus.py,
  initial_content); the operating point then draws 0.16 nA from vdd at tt.

## F2. The transient benches ran 10x slower than needed
- Seen: 60 ns of the macro took 560 s at tt.
- Cause: `tran 20p ...` caps ngspice's step at 20 ps for the whole run (TMAX defaults to TSTEP),
  and the default sparse solver; 90% of the rest was the first operating point.
- Fix: `tran 0.2n`, truncation-error control sets the step at the edges; `.option klu`.

## F3. bits_ok read 0 with every read right
- Seen: the function bench's debug run printed bits_ok = 0 while read_access read the same words.
- Cause: in ngspice's control language a `>` in `let` is output redirection (`let bit = v(q0)[n]
  > vsup / 2` wrote a file named vsup); and vectors made before `linearize` belong to the old plot.
- Fix: comparisons in `let` use gt/lt/eq; the supply is read again after linearize.

## F4. gmin outweighed the leakage at tt (DR-4)
- Seen: an off nfet_01v8 W 1 L 0.5 at tt read 1.92 pA at ngspice's default gmin 1e-12 and 0.124 pA
  at 1e-18 (bench gmin).
- Cause: gmin x V flows across each junction.
- Fix: `[spice] options = "gmin=1e-16"` (0.15% from 1e-19 at tt); the leakage benches set 1e-18.

## F5. The write margin read 5 mV high at fs_cold
- Cause: a 2 us wordline ramp was not quasi-static for the cell's slow cold flip.
- Fix: a 10 us ramp, within 1 mV of a 20 us one.

## F6. The wake block's leakage read 1 nA and fell for hundreds of ns
- Cause: at ngspice's default vntol of 1 uV, the integration error across each on device of a
  few kOhm reads as nA.
- Fix: the wake bench sets vntol 1e-9 and abstol 1e-14, and takes its sleep window 125 ns after
  the entry; the block then reads 0.21 nA at ff.

## F7. The first operating point took up to 12 minutes at the cold corners
- Seen: read_access took 14 min at ss (dynamic gmin stepping failed, true gmin stepping followed)
  and 4.4 min at tt, nearly all of it in the operating point.
- Cause: .ic on the 512 storage nodes holds them through the whole operating-point search, which
  then fights the floating gated rail in sleep.
- Fix: .nodeset in place of .ic: the same figures to the last digit at tt and ss (tacc 2.874 /
  2.936 ns at tt, 4.127 / 4.307 ns at ss), 3.3 min for both corners together.

## F8. A nodeset did not hold the cells at ff: every word read 0xFF after the wake
- Seen: the retention bench at ff read 128 of 256 bits right; every read returned 0xFF. The cells
  already held 1 everywhere before the wake (bench debug at ff, x0_0.q = 1.98 V at 47 ns).
- Cause: a .nodeset only guides the first Newton iterations; with gmin stepping at ff the
  operating point settled every cell at q = 1, also a valid DC solution.
- The standby bench met the same: with nodesets every cell sat at its metastable point (q = qb =
  0.79 V at ff) and the macro read 405 uA; it sets its cells by .ic (tools/gen_standby.py).
- Fix: the retention bench starts with `uic` from .ic values: each cell's q and qb, the gated
  rail and the periphery at 0 V, the wake block in sleep. That is the collapsed sleep the wake must
  survive, and it needs no operating point. Benches that write every word before reading keep the
  nodeset (function, read_access).

## F9. At gmin 1e-16 the cold corners' first operating point fell back to a transient one
- Seen: in a whole `signoff run`, the function bench at ss and fs_cold and read_access at ss
  failed dynamic and true gmin stepping and source stepping ("Transient op started"); read_access
  at ss then ran past 26 minutes, against 3 minutes for the same deck at gmin 1e-15.
- Cause: at -40 C, in sleep, the gated rail's nodes are held by currents of 1e-20 A and less;
  with gmin 1e-16 the Newton iterations find no foothold there.
- Fix: the benches that read no leakage (function, read_access) set gmin 1e-15 in the deck
  (2 fA a junction at vdd); leakage benches keep 1e-18, and retention starts with uic, with no
  operating point to find.

## F10. split_mv read 1000 with both splits near 0.5 V
- Seen: read_access at tt printed split_mv = 1000 while the two measured splits were 0.55 and
  0.48 V.
- Cause: the ternary `let worst = split < worst ? split : worst` in ngspice's control language did
  not give the lesser value (the `<` of a `let` line is also a redirection, F3).
- Fix: every such choice is an `if ... lt ... end` block; the same run then read 495.8 mV.

## F11. The gated rail is not at 0 V when the first wake starts
- Seen: the retention bench starts from 0 V on the rail (uic), yet reads 0.26 V at tt, ss and ff
  when sleep first falls, 60 ns later. A first bench check at 100 mV failed the run for that.
- Traced (retention deck at tt cut to its first 62 ns, vddp, i(vdd), i(vbs), hdr_off, pch_b and
  the pins written every 0.1 ns): the rail is at 0.239 V at the first time point, t = 0, when the
  supply source draws 1.4 A; it then creeps to 0.267 V by 60 ns. The header's gate, set to VDD by
  .ic, stands at 2.92-3.09 V in the same first point and falls back to 1.80 V over ~5 ns; the
  bench buffers' supply (i(vbs)) carries only 4-50 uA and the header stays off throughout.
- Cause: with uic, ngspice starts every node without an .ic, the supply node included, at 0 V,
  so VDD steps 0 -> 1.8 V in the first step. The step divides over the capacitance from VDD's
  nets (every periphery PMOS n-well, the header's source, channel and n-well) to the gated rail's
  nets (their p+ drains and sources on VDDP, the header's 87 um2 drain) against VDDP's ~5 pF
  decap: 0.239 / 1.8 = 0.13, about 0.8 pF of coupling. The same coupling lifts the header's gate
  1.1-1.3 V above its .ic. It is the bench's start, not a path that charges the rail; a supply
  ramp at power-up meets the same capacitance (no ramped start was simulated).
- Fix: none needed in the circuit; the bench's check stands at 350 mV, below the kit's nfet
  threshold, where no periphery latch holds a state. Since the VDDP discharge device
  (cells/header.spice, on while hdr_off is high) the rail reads 0.009 mV at fs_cold and 0.03 mV at
  ss when sleep first falls (`signoff sim signoff/erdkeep.toml retention --corner fs_cold`, ss).

## F12. Device currents in cell_leak came out as whole waveforms
- Cause: a `let` on device currents after a transient takes the whole time vector.
- Fix: the six lone devices are read from an operating point, the cells from the transient.

## F13. The standby bench's held-high operating point took 7.6 minutes at ff
- Cause: the held-high bitlines back-feed the gated rail to ~1.3 V through the precharge and
  read-mux PMOS; the default 100 Newton iterations then gave way to gmin stepping.
- Fix: `option itl1=300` for that run only (3.0 min for all three states at ff).

## F14. The cell sweep's deck grew quadratic in its run time
- Seen: a deck with one subcircuit a candidate (or one flat copy a candidate) took minutes before
  its first operating point at ~100 candidates, and each added candidate slowed all the others.
- Cause: not traced inside ngspice; the time grew faster than the number of candidates, in the
  deck's reading and expansion, not in the operating points.
- Fix: tools/cell_sweep.py writes one parameterised cell and one column, and a control loop that
  sets each candidate with `alterparam`, `reset` and an operating point: 366 candidates in 34 s at
  ss and ff.

## F15. alterparam set one size and silently kept the old one
- Seen: candidates that differed in two sizes printed the same read current as their neighbour.
- Cause: an `alterparam` line with two assignments takes the first and drops the second, without
  a message.
- Fix: one parameter a line (tools/cell_sweep.py); the sweep's table then moved with each size.

## F16. vddp_lag_mv failed its row at 0.354 mV, far under its limit of 50
- Seen: the retention bench printed vddp_lag_mv = 0.354 at a supply and temperature crossing, and
  signoff failed the row, taking the figure for one printed without its unit's prefix.
- Cause: the bench prints the figure in mV on purpose; the gated rail is within a millivolt of vdd
  when ready rises.
- Fix: the bench's `as_printed` in signoff/erdkeep.toml lists it, and with it every other figure
  that can print below 1 in its unit: function's power_mw (0.211 mW at tt), pch_after_wl_ns
  (0.215 ns at tt), wl_glitch_mv and vddp_droop_mv; retention's wl_wake_mv and vddp_wake_start_mv;
  standby's vddp_drift_mv; sa_offset's offset_mv; gmin's changes; header's and wake's currents.

## F17. split_mv read 1000 with both splits above 1 V
- Seen: with the bitcell of the cell-level sweep, read_access at tt printed split_mv = 1000 while
  one bitline of the pair had fallen to about 0.2-0.3 V and the other stood near 1.79 V when sae
  rose, in both reads.
- Cause: the least split started at 1 V, so no larger split could replace it: the figure was a
  ceiling, not a measure (under its row's minimum it would still have failed, as it should).
- Fix: the least split starts at 10 V; the same run at tt then reads 1483.8 mV (signoff sim
  signoff/erdkeep.toml read_access --corner tt, schematic).

## L1. The first bitcell drawing had a varactor where the n-tap meets the gate pad (Magic DRC)
- Seen: `signoff run signoff/bitcell.toml --only drc,lvs` failed both: Magic read var.1, var.2,
  var.4, varac.7, licon.10 and licon.16 at the n-tap under the vdd line, and LVS found a
  cap_var_lvt with two nodes; li.3 failed at a 0.09 um notch in node q's li.
- Cause: the poly from PU1's gate ran on to its contact pad in the middle of the cell through the
  n-tap at the cell's lower edge; poly over a tap in the n-well is a varactor in Magic's rules.
  Node q's li was drawn as three overlapping pieces that left a notch.
- Fix: the gate poly keeps to the pull-up's width (L 0.5) until it clears the tap, then a narrower
  piece (0.33 tall) runs on to the pad 0.11 um above the tap, which shrank to 0.41 x 0.25; node
  q's li is one bracket (along PD1, up past PU1's drain, across to the other half's pad).

## L2. The first periphery band kept every met1 column apart in x, and the n row ran off the end
- Seen: the array block's first DRC: difftap.3, nsdm/psdm overlap and poly.7 where n devices lay
  on the p row's end tap, LU.3 (p diffusion over 15 um from an n-tap), and via.5a at every via
  (met1 column ends 0.075 um past the via).
- Cause: the n row's device columns had to keep clear of every p-row column, so its devices found
  no room under the p row and ran past it onto its tap; taps stood only at the row ends; the
  column ends were drawn 0.15 um past the via centre.
- Fix: a met1 column clashes only with a column of another net that overlaps it in y (the p row's
  sources and drains go down, its gates up; the n row's the other way), taps after every six
  devices, with each item's implant reaching halfway to its neighbours, and columns 0.2 um past
  the via centre.

## L3. The array read bench stopped at ss with "timestep too small" while nothing switched
- Seen: `signoff sim signoff/array.toml array_read --corner ss` (extracted block): the first read
  was right, then ngspice stopped at 10.6 ns, between the two reads, with "timestep too small"
  at the read-mux source; before that, with no state set, its first operating point at ss fell to
  gmin stepping and did not finish (the cells at their metastable point, as in F1).
- Cause: the trapezoidal rule on the extracted block's capacitances, during a quiet precharge
  (not traced further); the metastable operating point of 272 symmetric cells.
- Fix: every cell starts from the physical checkerboard with `tran ... uic` (1.5 ns of precharge
  first), and Gear integration.

## L4. The array read bench's second read came out wrong at ss: the sense nodes not restored
- Seen: with 0.8 ns of precharge between the two reads, the read of column 14 (holding 1, split
  373 mV the right way at sae) gave dout7 = 0 at ss.
- Cause: the latch nodes sa and sab, left at 0 and 1.6 V by the first read, were at 1.18 and
  1.54 V when the second read began: the 0.42 um precharge devices restore them in nanoseconds
  at ss, not in 0.8 ns. The macro precharges for the clock's low half (10 ns at 50 MHz).
- Fix: one read a run, of the column that the parameter col names (the configuration runs 14
  and 15); with a 4.3 ns precharge between two reads the run crawled at ss (90 s for 7.5 ns,
  the step cut again and again in the quiet precharge, not traced further).

## F18. The standby bench ran past its time-out on the extracted array
- Seen: with the array taken from its extraction, the standby bench at ff finished the floating
  state in ~7 minutes (0.00246 uA, 256 cells held), then the held-high state's operating point
  went into gmin stepping and ran for over 20 minutes; the bench's 40-minute time-out failed the
  locked standby row. itl1 = 3000 in place of 300 did not end the stepping within 12 minutes.
- Cause: not isolated. In the held-high state the bitlines back-feed VDDP to ~1.3 V through the
  precharge and read-mux PMOS (F13), which Newton from a zero start did not reach on the
  schematic either within 100 iterations; on the extracted array 300 were not enough, and the
  gmin stepping that follows, down to 1e-18, did not end within the time-out.
- Fix: the product's state (floating) is the standby row's bench, benches/standby.sp; the two
  states set aside are a bench of their own, benches/standby_states.sp (tools/gen_standby.py
  writes both), run outside the rows for the datasheet.

## F19. A faster read timing chain lost bits in the tt function run
- Tried: capture latches open during precharge (the address decoded before the edge), wl_en from
  one gate, a replica row leading the wordlines by the sense enable's stages (F23, F25), sae from
  a skewed detector and a read gate, and a q latch set and reset by the sensed bit with no delay
  gate. On the schematic, read access at ss fell from 4.13 / 4.31 ns to 2.07 / 2.26 ns
  (read_access), and the least split at sae over 30 mismatch samples a corner was 63.1 mV (7.2
  offset sigma) in the short bench.
- Failed: the function bench at tt read 488 of 512 bits (472 with three more nets saved).
- Cause: the replica row's lead. A copy of the function deck on this tree (array from its
  schematic, the bitcell from its drawing) printed each wrong bit and saved sae, the wordlines
  and the sense nodes: it read 504 of 512, all eight bits of the first read after the writes
  (word 0) wrong. There sae rose 13 ps after wl0's midpoint, while both bitlines were still
  falling together and their split was a few mV, and the latch resolved the wrong way; over the
  other reads sae rose 8-11 ps *before* the selected wordline's midpoint. The lead was set in the short bench on row
  15 with the predecode held; in the macro the selected row's wordline trails rwl by 46 to 106 ps
  with the row and the address change, and at ~2-7 mV/ps of bitline slew that skew is the whole
  window. The short bench itself, rerun with the bitcell from its drawing, read 0.43 mV at ss and
  0.47 mV at fs_cold (signoff sim sense_split, nominal).
- Fix: the replica row is again a row like the others (cells/decoder.spice), so rwl rises with
  the selected wordline; the rest of the chain is kept. Function reads 512 of 512 at tt and ss
  (array from its schematic, signoff sim function), read access at ss is 2.90 ns on the drawn
  array (signoff sim read_access --corner ss), and the least split at sae is 546 mV (fs_cold,
  bench sense_split on the drawn array, nominal), 62 offset sigma: far over the 10 sigma that
  the plan aims at (the goal sense_split_sigma stays open, signoff/pending).

## F20. Runs on the extracted array were killed for memory
- Seen: with the array taken from its extraction, each macro run (function, retention, standby,
  read_access) holds ~2.3-2.4 GB from its start. A whole sign-off (eight such runs at once)
  started beside other macro runs: the kernel killed eight ngspice runs (exit code -9), one of
  them the sign-off's read_access at ss. Later two function runs (tt and ss) were killed the same
  way when a dozen other simulations of 1.6-2.4 GB shared the machine.
- Cause (traced): the kit's transistors are subcircuits (sky130_fd_pr__nfet_01v8 and the others)
  that hold the kit's binned BSIM4 model cards inside them (180 for nfet_01v8, 108 for
  pfet_01v8, 198 for pfet_01v8_hvt), and ngspice expands a subcircuit's model cards once for each
  instance. The function deck has 3,231 kit transistors (1,768 nfet_01v8, 825 pfet_01v8, 538
  pfet_01v8_hvt, 100 special_nfet_01v8), ~530,000 model cards between them; the expanded deck is
  512,555 lines. A deck of N kit nfets alone (tools/model_memory.py: ngspice-45 in signoff's hsa
  mode, tt) peaks at 25 MB for N = 1, 32 MB for 10, 99 MB for 100 and 251 MB for 300: 0.75 MB a
  transistor, 4.2 kB a model card, ~2.2 GB for the macro's cards. The same 300 nfets through a
  copy of the subcircuit cut to the one bin they use hold 26 MB (a diagnostic by hand, not a
  model the project may use). The memory is held from the parse to the end of the run (2,341 MB
  at the end of the function run).
  ngspice's hs mode, which signoff's init sets, lowers it only a little (100 nfets: 119 MB without
  it, 97 MB with hs or hsa).
- Project side: nothing found that lowers it. The extracted array's netlist (written by signoff)
  and the periphery's schematics call the kit's transistors as they must; the bench's own
  transistors (the q loads and the pin buffers, 118) are 4% of them; a model card shared by all
  instances would make the device load only ~5% faster (300 nfets, 3.4 against 3.6 us a device
  and iteration), so the copies cost memory, not time. The fix would be in the kit (one model
  card a bin outside the subcircuit) or in ngspice (bins chosen before the copy).
- Fix: the Makefile gives erdkeep's sign-off six cores (six runs at once, ~14 GB) and each drawn
  block's configuration one; nothing else runs beside CI.

## F21. vddp_lag_mv came out negative
- Seen: in the sign-off run with the array from its extraction, retention at tt printed
  vddp_lag_mv = -0.006: the gated rail stood 6 uV over vdd when ready rose. signoff fails a
  figure that meets a lone maximum only by being negative.
- Cause: the figure was vdd minus the rail; with the header fully on and the rail's decap
  charged, the rail settles within microvolts of vdd, on either side.
- Fix: the figure is the rail's distance from vdd, |vdd - vddp| (tools/gen_benches.py), which is
  what the row's 50 mV bounds.

## F22. The replica's NOR detector fired sae 319 ps after the wordline: split 1254 mV at ss
- Seen: sense_split at ss (schematic; replica with det = nor(rbl, sen_b), two series PMOS of
  W 2 on top, then two inverters to sae): sae 319 ps after wl15's midpoint, split at sae 1254 mV
  (1083 mV, 202 ps at tt). rbl passed 1.0 V 62 ps after the wordline's midpoint, but det rose
  only when rbl was near 0.1 V, 120 ps later.
- Cause: det's NMOS on rbl (W 0.42) held det low against the two series PMOS until rbl was
  below that NMOS's threshold; the NOR tripped near vss, not |Vtp| below vddp.
- Fix: det is a skewed inverter on rbl (PMOS 3, NMOS 0.42), and the read gate moved to the
  next stage (saeb = nand(det, not sen_b)): sae 224 ps after the wordline, split 788 mV at ss.

## F23. Three stages after the replica's trip are slower than the bitline's split
- Seen: with F22's fix, split at sae 788 mV at ss (sense_split, schematic), against 7 to 10
  sigma of the sense amp's offset (61 to 87 mV).
- Cause: the read bitline (16 cells, the bitcell's 120 uA at ss) falls about 4.5 mV/ps at ss,
  so it reaches 10 sigma about 55 ps after the wordline's midpoint, while the replica's trip
  (rbl, 16 cells on rwl, falls about 20 mV/ps after a 0.05 V kick from rwl's coupling) and the
  three stages to sae take 224 ps. No replica on the same wordline can fire that soon; each
  stage saved (one stage as wide as sae took 0.24 ns from the trip) leaves the rest slower.
- Fix: the replica wordline rises ahead of the wordlines by about the three stages' delay: the
  decoder's replica row (dec_rrow) takes an early path from wl_en (two minimum inverters into a
  NOR2 with the row's own NOR3) and falls only with a row (DR-7 kept). The replica's trip still
  times the read; the advance and the three stages, both gate delays, cancel over the corners.
  First form: two minimum inverters from wl_en into the NOR2. With their second PMOS at W 0.84
  the split at sae read 71.8 (tt), 63.9 (ss), 96.5 (ff), 62.0 (sf_hot) and 53.7 mV (fs_cold);
  at W 0.6, 99.7 mV at fs_cold and 159 mV at ss (sense_split, nominal). F24 and F25 follow.
- Later: the lead was taken out again (F19): it left no margin against the skew between rows.

## F24. The short bench read a third of the macro's split at ss
- Seen: with F23's first form (W 0.6), sense_split at ss read 159 mV while read_access at ss
  read 530 mV (both schematic). A debug copy of read_access at a 20 ps step (inner nets saved)
  gave sae 146 ps after wl15 and rwl only 67 ps ahead of wl15, against 155 ps ahead in the bench;
  wl_en to rwl took 402 ps in both, wl_en to wl15 469 ps in the macro and 558 ps in the bench.
- Cause: the bench stood for the fifteen other rows' NOR3 inputs on en_b with a 45 fF capacitor.
  In the macro those rows are unselected: the PMOS on en_b sits under an off series PMOS and
  carries no channel, so en_b's real load is smaller and the wordline rises sooner.
- Fix: the bench instantiates the fifteen rows (three sharing row 15's pa, three its pb, nine
  neither), and drives wl_en from the control's and4_2; it then read 369 mV and sae 140 ps after
  wl15 at ss, against 397 mV and 146 ps in the macro.

## F25. The lead's one device set the split's spread
- Seen (sense_split, schematic, after F24): a lead from one NMOS on wl_en into the replica row's
  driver. W 0.55 L 0.15: sae 13 ps after wl15 at ss, split 3 mV. W 0.42 L 0.35: 141 mV at ss
  nominal, and 76 to 205 mV over six mismatch samples at fs_cold (split sigma 49 mV, sae-wl sigma
  11 ps). W 0.84 L 0.8: 180 (fs_cold), 193 (ss), 332 (tt), 402 (sf_hot) and 461 mV (ff) nominal.
- Cause: the single device's Vt mismatch moves the lead by ~10 ps, ~30 mV of split at fs_cold;
  and a long-L device's drive falls faster with temperature than the minimum-L chain's, so the
  hot corners' split grows (sf_hot 2.2 times fs_cold at L 0.8).
- Fix: W 0.84 L 0.7, four times the area of W 0.42 L 0.35 at the same W/L: split sigma 31 mV over
  the same six samples (91 to 166 mV), 124 mV nominal at fs_cold, 331 at sf_hot. A wider det
  NMOS (W 0.84 L 0.3) did not narrow it (sigma 33 mV) and was not kept. Not met: 7 to 10 sigma
  of the sense amp's offset is a 26 mV window, narrower than the split's own spread under
  mismatch; the least split stays above 7 sigma, and the rest is margin paid in time (sae
  70-100 ps after the wordline's midpoint).
- Later: the lead is gone (F19); these figures are of the short bench with the schematic bitcell.

## F26. The replica bitline undershot to -0.29 V when rwl fell
- Seen: in read_access at ss with the earlier chain (schematic), rbl fell to -0.29 V as the
  replica wordline fell.
- Cause: rbl floated at 0 V once discharged, and the falling rwl pulled it below vss through the
  16 replica pass gates' channel charge and overlap.
- Fix: an rbl holder (cells/replica.spice: hold = nor(rbl, not pch_b) on an NMOS W 3) keeps rbl at
  vss from its fall to the precharge; rbl's lowest level then reads -16 to -26 mV over the five
  corners (sense_split, rbl_min_mv, nominal).

## L5. The redrawn band's sense enable fired 0.5 ns after the wordline: its nets ran to far risers
- Seen: the first drawing of the band with the replica's sense enable (detector, read gate,
  saeb NAND, sae driver) passed DRC and LVS, but array_read at tt (`signoff sim
  signoff/array.toml array_read --corner tt`, extraction) gave sae 0.50 ns after wl15: sen rose
  about 0.37 ns after sen_b fell, and saeb fell 0.24 ns after det rose. The band had grown from
  21.8 to 25.8 um deep.
- Cause: each net on more than one channel got its met1 riser at the first free x scanning
  right from the mean of its joins, and the rows leave no free x, so sen, saeb and det each ran
  their tracks in all three channels to a riser beyond the rows' end (sen's spanned 46 to 95 um
  in x, against a 0.84 um PMOS); det also crossed the whole slice, the detector under the
  replica column and the NAND left of the slice.
- Fix: risers at the nearest free x on either side; the sense enable's devices together between
  the slice and the replica column's devices, the sae driver's NMOS beside the foot; a 2.8 um
  gap in both rows (RISER_GAPS) for the sense enable's risers; nets whose spans do not meet share
  a track. sae 0.23 ns after wl15 at tt, the band 18.2 um deep and within the array's width
  (`signoff run signoff/array.toml`).

## L6. The array read bench stopped at 1.25 ns with "timestep too small" once sae came from the block
- Seen: `signoff sim signoff/array.toml array_read --corner tt` (extraction), with the
  behavioural wordline, rwl and read-mux sources of the earlier bench now reading the block's own
  sae: both runs stopped in the quiet precharge at 1.25 ns, "trouble with node brs0#branch".
- Cause: not traced further; the same deck ran through with those sources made constant, or
  without KLU.
- Fix: the wordline, rwl and the read-mux selects come from kit gates on a bench supply apart
  (nor2_4, inv_1, nand2_2), as sense_split's do; tsense_ns is measured from wl15's own crossing.

## L7. The band's p row, cut into wells in nearly its old order, ran 5.2 um past the block
- Seen: the p row in four n-wells along the old order (the slice's write driver and output
  inverters on vddp, the rest of the slice on vdd, the sense enable and the rbl holder on vddp,
  the replica's precharge and dummy read mux on vdd) ended at x = 106.0 um in the layout
  script's placement, 5.2 um past the replica column's right edge; started one column further
  left, it stayed within 0.7 um of the edge but packed into 29 tracks against 27, and the drawn
  block came to 4638.8 um2 against 4521.5 (the script's drawing, before sign-off).
- Cause: every change of well net along the row costs about 3.2 um: an end tap on each side,
  0.5 um of well past each, and the 1.27 um between wells (nwell.2a).
- Fix: three wells, vddp, vdd, vddp: the replica's precharge, equaliser and dummy read mux join
  the slice's vdd well, the rbl holder's PMOS the sense enable's vddp well, and the p row starts
  under column 6. It ends at 97.6 um, the band packs into 25 tracks, and the block is 4436.5 um2
  (`signoff run signoff/array.toml`, SIGNOFF PASS).

## L9. The planted fault replica_wl_open stopped applying once rwl ran to the decoder
- Seen: the CI run of commit 1aa846c (`.ci/run` on a clean clone): signoff/array.toml ended
  SIGNOFF FAIL, faults "patch exited with 1: 1 out of 1 hunk FAILED" for replica_wl_open.
- Cause: the patch's context was the line drawing the met3 rwl spine up the replica column,
  which the extension of the rwl line along the array's lower edge (to the decoder's rwl pin)
  replaced; the patch was not tried against the new drawing before that run.
- Fix: the patch made again against the new drawing (the same one change: no via to row 9's
  replica wordline), and every planted patch dry-run against the tree (`patch -p1 --dry-run` on a
  copy) after a change to the files they touch.

## B1. The BIST's reset test counted 15 unknown output bits with every flop reset
- Seen: the first run of rtl/tb/bist_reset_tb.sv (Icarus, logic simulation) printed
  reset_unknown = 15: ce, we, a and d were x at the first sample, inside the reset.
- Cause: the test bench declared `rst_n = 1'b0`; a declaration's initial value makes no event, so
  the asynchronous reset never fell, and the falling-edge output flops took the reset only at
  the clock's first fall.
- Fix: rst_n starts x and the test pulls it low at time 0, a real fall. The count reads 0; with
  d's reset left out of the RTL in a scratch copy it reads 136, so an unknown is counted.

## T1. The flow's slack judge read 0.000 ns for every slack, and the rows passed
- Seen: the first `signoff sim signoff/erdkeep.toml bist_flow --corner tt` printed 0.000 for all
  four slacks (rows at least 0: met), while the judge's own path reports beside them read 4.515 ns
  of setup and 0.538 ns of hold at the slow view.
- Cause: OpenSTA's `sta::worst_slack_cmd` returns seconds; formatted with three decimals in ns,
  every slack became 0.000.
- Fix: flow/judge.tcl converts with `sta::time_sta_ui`; it also refuses the slack when a loaded
  net lacks parasitics or an endpoint is unconstrained (flow/figures.py then exits 1).

## M1. The model's cells from the bitcell drawn alone put the bitlines 12 mV low (ff)
- Seen: the first model run at ff (model bench, cell devices from the bitcell's own extraction)
  read 2.602 nA against the reference's 2.523 nA (+3.1%), its bitlines floating at 93.8 and
  106.2 mV against the macro's 105.8 and 120.5 mV, its array block 1,649 pA against 1,585.
- Cause: the bitcell drawn alone holds every shared diffusion whole (a pass gate's bitline end
  0.157 um2), where the array's cells share it with their neighbour (0.077 um2 on average); the
  bitline's junctions to the substrate are part of its current balance, so the floating level
  and with it every pass gate's leakage moved.
- Fix: the model takes the cell's devices from the array block's extraction, each role's junction
  areas and perimeters the mean over the 256 cells (model/decks.py, array_cell_devices): 2.491
  against 2.521 nA (-1.2%), bitlines 105.5 and 121.1 mV against 105.8 and 120.6 mV.

## M2. The model's periphery sweep fell to gmin stepping at nearly every point (tt)
- Seen: the periphery deck's rail sweep (0 to 1.08 V) took 7 minutes at tt, 101 of its 121
  points solved by gmin stepping.
- Cause: abstol 1e-17 (the cell_leak bench's) is a tenth of the smallest current that the
  collapsed periphery's floating nodes settle to within a sweep step; Newton from the last point
  missed it and each point started afresh.
- Fix: abstol 1e-16, as the standby bench, and 10 mV steps on the rail: 43 points by gmin
  stepping, 4.7 minutes at tt, run beside the reference.
- Later, at ff 1.98 V and -40 C (tools/plot_standby.py, outside the rows' corners): first the
  sweep passed the bench's 20-minute limit for one deck; with the VDDP discharge the rail's sweep
  is 0 to 5 mV, and then every point of it failed dynamic and true gmin stepping and source
  stepping, and ngspice's transient op left 9 uA on the wake block's vdd pin where the settled
  block draws pA; the balance had no root. The transistor reference failed its operating point
  the same way and its transient op flipped 124 of the 256 cells; the standby bench at -40 C was
  still in true gmin stepping when it was stopped after 35 minutes. At gmin 1e-17 and 1e-16 the periphery still
  failed; at 1e-15 each point solved in ~10 s and the reference in 72 s with every cell held.
- Fix: the model's gmin ladder (model/decks.py, GMIN_LADDER 1e-18 to 1e-15): the periphery runs
  at the first gmin at which no point needs the transient op, the reference at the same, and the
  bench prints it (model_gmin). At -40 C model 302.5 pA, transistors 306.2 pA (-1.19%); at 0 C
  gmin 1e-15 moved the transistors' figure by +0.56% against 1e-18 (docs/datasheet.md). The rows'
  corners solve at the first step.

## M3. Two floating latches settle in different states in the model and in the macro
- Seen: at tt the model's replica bitline rbl rests at 0.02 mV, the macro's at 283 mV; at ff the
  sense latch of a column slice rests at 185 / 5 mV (sa / sab) in the model and at 53 / 53 mV in
  the macro (model bench, v_xcs0_sa_model_mv and v_xcs0_sa_xtor_mv).
- Cause: with VDDP collapsed to 0.1-0.4 V the rbl holder (hold = nor(rbl, npc) driving an NMOS on
  rbl) and the sense latch are each bistable or close to it, and nothing sets their state in
  sleep: the macro's operating point and the model's sweep along the rail take different
  branches.
- Fix: none in the circuit (the state holds no data); the parts of the model beside the macro's
  show the effect: the periphery's n-wells 638 against 662 pA at ff (-3.6%); the total is
  within 1.2% at ff and 3.5% at tt (model bench).

## P1. The pin-timing benches' hold offsets came out as 2.5 to 6 ns
- Seen: the first pins_d run at tt (`signoff sim signoff/erdkeep.toml pins_d --corner tt`) printed
  hold offsets of 6.05, 3.89 and 3.06 ns for tests launched 1.2, 0.8 and 0.6 ns after the edge,
  with "upper limit 6 should be 5" warnings from ngspice.
- Cause: the sign of each test's offset was a vector built by `compose ... values 1 1 ... -1 -1`;
  compose reads "1 -1" as the one expression 1 - 1, so the vector came out short and wrong.
- Fix: a 0/1 vector (is_hold) and the sign computed from it (tools/gen_pins.py); a pytest
  (tests/test_stimulus.py) fails if a pin deck composes a negative number.

## P2. A failed address test spoiled the verdict of the first one
- Seen: pins_a at ss failed its first test (write, address 0.97 ns before the edge: 3 wrong
  bits) while the tests at 0.54, 0.22 and 0.04 ns passed; the first two tests alone, run apart,
  passed.
- Cause: every test's words were read at the end of the run; the tests that failed later (the
  address after the edge) wrote into a half-decoded row, which can be any word, the first test's
  among them.
- Fix: each test is judged from its cells 1 ns before the edges around its own two cycles, a
  guarded word against what it held before them and a read against the cells it read
  (tools/gen_pins.py); the same run then passed at 0.97 ns.

## H1. The header sweep's per-um leakage was not the header's
- Seen: the sweep (W 100 in 20 fingers of 5 um) gave pfet_01v8 L 0.35 0.048 pA/um at ff; the same
  device in 10 um fingers, the header's own, reads 0.126 pA/um, and at 7 um 0.132 (`signoff sim
  signoff/erdkeep.toml header_sweep --corner ss,ff`, schematic).
- Cause: the kit's cards are binned on the finger's width (5-7 um and 7-100 um at these L), and
  the bins' GIDL and junction terms, 90% of the off-current at L 0.25 and up, differ; the first
  sweep also gave pd and ps without the gate edges, which the cards' permod = 1 expects.
- Fix: the sweep runs the header's own 10 um fingers with full perimeters, and repeats the three
  best lengths at 5, 7 and 20 um; the header takes pfet_01v8_hvt L 0.25, whose figure holds over
  7-20 um fingers (0.091-0.105 pA/um), not pfet_01v8 L 0.35, whose least figure is one bin's.

## H2. The VDDP discharge bench failed at the retention supply
- Seen: `signoff sim signoff/erdkeep.toml vddp_discharge --corner ff --at vdd=0.6` found no
  discharge and no settle: VDDP stayed at 0.6 V after sleep rose. hdr_off rose 8.5 mV in 130 ns:
  at 0.6 V the wake block's pfet_01v8_hvt driver (W 6) passes ~70 nA into the header's ~1 pF.
  header.sp at --at vdd=0.6 failed the same way (the hvt header does not turn on at 0.6 V).
- Cause: the bench entered and left sleep at the lowered vdd, which the retention mode never
  does (sleep changes only within 1.62-1.98 V; vdd falls t_ret after sleep rises).
- Fix: sleep entry, the ramp and the wake run at max(vdd, 1.62 V); only the settled-sleep copy
  runs at vdd, so `--at vdd=0.6` reads VDDP and the header's current at the retention supply.
  The wake block only holds hdr_off at V_ret (static), which it does.

## H3. The VDDP discharge bench's first time step failed at tt, 0.6 V
- Seen: "Timestep too small; initial timepoint: trouble with node sleep1" at tt --at vdd=0.6,
  after dynamic gmin stepping failed and true gmin stepping completed; the same deck ran when
  ngspice was called without the run's compatibility mode (hsa).
- Cause: at abstol 1e-16 A the operating point that true gmin stepping found did not pass the
  first transient step (with abstol 1e-15 A, or with gmin 1e-16, the same deck runs).
- Fix: abstol 1e-15 A (the header's current is 3.1 pA at the cold corners, so 0.001 pA of
  resolution); all ten runs (five corners, and each at 0.6 V) then complete.

## M4. The model's reference stalled on its first time step at the retention supply
- Seen: the model bench at tt 0.55 V (and ff 0.6 V with abstol 1e-16) failed: "Timestep too
  small; initial timepoint: trouble with node vsleep_s#branch", every figure void. The standby
  bench, the same macro in the same state, ran at both. The first sign was at ff 1.98 V, with a
  zero-volt ammeter added on the header's vss pin for the discharge's current: the same stall;
  that ammeter was dropped (the discharge's current is the header block's vdd and vddp pins'
  sum, by its own balance).
- Cause: the reference put every block's vdd pin on a zero-volt ammeter in series from one vdd
  source; with the periphery collapsed and fA flowing in most of those branches, Newton at the
  first, tiny time step did not settle the branch currents. Removing the vdd ammeters (and only
  those) let the same deck run; no single one of them was the culprit. abstol 1e-14 to 1e-15,
  itl4 40, Gear integration, a shorter first step and bitline ties of 1e15 ohm did not help.
- Fix: each block's vdd pin on a supply source of its own to ground at vdd (model/reference.py),
  the total their sum; abstol 1e-15 in the reference (1e-16 failed at ff 0.6 V).

## M5. At tt 0.55 V the macro's standby current was still rising when the benches read it
- Seen: the model's reference (100 ns, averaged over 50-100 ns) read 4.5 pA at tt 0.55 V against
  the model's 9.7 pA (116% apart); the standby bench (300 ns, 150-300 ns) read 7.0 pA.
- Cause: from the settled start the macro's current rose for about a microsecond: 4.96 pA over
  50-100 ns, 7.35 over 150-300 ns, 9.61 over 0.5-1 us, 9.85 over 1-2 us, 9.87 over 2-3 us (the
  reference run 3 us long), while the bitlines held to 0.1 uV and the storage nodes to a few nV:
  the operating point had left some node off its leakage balance by a few fA, and at tt 0.55 V the
  whole macro draws only pA, so that node's relaxation is a third of the current. At ff the
  currents are nA and the same start settles within 100 ns.
- Fix: the standby bench and the model's reference run 3 us (the step capped at 20 ns: nothing
  switches in sleep) and average over 2-3 us; model and reference then agree within 1.4% at tt
  0.55 V (9.73 against 9.87 pA).
## L8. The write mux at L 0.25 took the band three tracks taller
- Seen: with the write mux and the replica's dummy write devices drawn at L 0.25 (0.1 um longer
  each), the layout script's placement packed the band into 28 tracks against 25, and the block
  came to 4563.9 um2 against 4436.5 (`signoff run signoff/array.toml`, SIGNOFF PASS).
- Cause: the n row's later devices found their places elsewhere (the latch's NMOS group 2.8 um
  further left, the sae driver's NMOS with it), so under the n row saeb's track overlapped sae's,
  and over the p row det's riser came within a track's end gap (0.6 um) of vdd's; those nets no
  longer shared tracks. Placement and packing feed each other, so a small shift in x can change
  the count.
- Fix: the n row starts 0.7 um left of column 8. Starts 0.1 to 0.7 um left all pack into 24
  tracks (block 4394.0 um2); 0.1 to 0.6 left sab's wiring 2.3 fF over sa (22.9 against 20.6 fF,
  `signoff extract signoff/array.toml array`), against 0.2 fF before, and the two array_read
  columns' splits 130 mV apart at ff (577.5 / 447.1 mV, 61 mV apart before); at 0.7 sa and sab
  are 20.6 and 21.4 fF, and the splits 530.7 / 490.9 mV.

## S1. A device probe put the pfet_01v8 precharge's sink at 139 pA a bitline
- Seen: an operating-point probe of one precharge PMOS (gate and far end at 0 V, bitline at
  56 mV, ff 85 C) through the kit's sky130.lib.spice gave 139 pA from the bitline: the 32
  bitlines' precharge alone would then draw 4.4 nA, twice the macro's whole standby (2.28 nA).
- Cause: the .lib call loads the kit's binned cards; the benches include its continuous models
  (libs.tech/combined) in signoff's run header.
- Fix: the probe takes the standby run's header and its .spiceinit: 8.63 pA (8.64 without the
  .spiceinit), and the hvt PMOS and the L 0.25 NMOS likewise (datasheet, Bitline devices in
  sleep).

## S2. The periphery's n-well current, taken off vdd, reappeared in the cells
- Seen: with pch_b and the read-mux selects at 0 V in sleep and the periphery's n-wells on VDDP,
  the periphery's vdd pins fell from 774 to 88 pA at ff 1.98 V (bench model), but the 272 cells
  rose from 1466 to 2038 pA and the macro only from 2.521 to 2.424 nA (bench standby): the
  floating bitlines had fallen from 106-121 mV to 57 mV.
- Cause: the gates held at vdd had fed every bitline by GIDL from their n-wells (~60 pA a slice),
  which held the bitlines up and the cells' 1-side pass gates further off (Vgs = -Vbl); that feed
  was drawn from vdd either way. Without it, the pfet_01v8 precharge (43 nA/um off at ff) and the
  write mux's NMOS sank each bitline by ~15 pA toward VDDP and vss, and the cells' flow from vdd
  through the bitlines rose by what the wells no longer drew.
- Fix: the devices on a bitline sink nothing in sleep: the precharge, equalisers, read mux and
  latch precharge pfet_01v8_hvt, the write mux at L 0.25; the bitlines float at 89 mV and the
  cells draw 1600 pA; the macro 1.846 nA (docs/standby_notes.md).

## M6. The model's reference took eight minutes at ff for an operating point the standby bench finds in one
- Seen: in the CI run of d5c1cec the model bench took 8.1 minutes at ff and 23.7 at tt, against
  1.6 minutes for the standby bench at ff: the same macro in the same sleep state. With `rusage`,
  the reference's operating point took 1,638 Newton iterations (dynamic gmin stepping to 1e-18),
  the standby bench's 190; the transients were the same (323 iterations). At ff 1.2 V (the supply
  curve) its dynamic gmin stepping failed, true gmin stepping found a point with 128 of the 256
  cells flipped, and the bench's own check refused the run.
- Cause: the reference put a zero-volt ammeter between the rail and every block's vddp pin. In
  sleep VDDP is held only by the discharge device, and those 25 series sources on it slowed the
  gmin stepping eightfold (decks cut one difference at a time: per-block vdd sources, the vss
  node, the hierarchy, the saves, the bitline ties and abstol made no difference; removing the
  vddp ammeters, or all but the header's, gave 190 iterations and 1.2 minutes).
- Fix: only the header's vddp pin keeps its ammeter (the bench reads no other block's vddp
  current; model/reference.py, VDDP_METERED): the model bench at tt, both supplies, 3.3 minutes
  (27 before); the ff 1.2 V point runs and holds every cell.

## M7. The model bench stopped at tt once the slices came from the drawn tile
- Seen: `signoff sim signoff/erdkeep.toml model --corner tt` with the column slices from the
  tile's extraction: "KeyError: 'xsn1'" in model/readerr.py; the V_ret point, which has no read
  error part, ran.
- Cause: the read-error part took the latch pairs' W and L from the colslice subcircuit by the
  schematic's device names (Xsn1, Xsn2, Xsp1, Xsp2); the extraction names its devices in its own
  order (X0, X9, ...).
- Fix: the pairs found by their nets (gate on the other latch node, drain and source on its own
  node and on foot or vddp), fingers of one half taken together; tests/test_model.py holds a
  case with extraction-style names and a split half, and one with a half missing.

## HD1. The VDDP discharge bench stopped at its first time step on the drawn header (ss)
- Seen: benches/vddp_discharge.sp with the header block from its extraction (a configuration
  listing the header's layout and the wake block's schematic, `signoff sim ... vddp_discharge
  --corner ss`) aborted at 0.45 ps: "Timestep too small ... trouble with node xw1.rst", every
  figure void; on the schematic the same configuration ran. benches/header.sp ran on the
  extraction but lost vddp_cap_pf (its measure of the discharge's charge found nothing).
- Cause: both decks probe the discharge's drain current, @m.xh1.xdis...[id] (@m.x4.xdis in
  header.sp); the extracted block is flat and renumbered, so that device does not exist there,
  and the save of the missing vector in vddp_discharge.sp's .control stopped the transient. With
  the probe taken out of that save line the same run completed (sleep's rise to VDDP under 50 mV
  in 15.64 ns, 15.11 on the schematic).
- Fix: each deck reads the discharge's current on a copy of the device (nfet_01v8 W 4 L 0.25
  with its drawn junctions) in the bench, its gate and drain driven by unity voltage sources from
  the block's own hdr_off and VDDP, source and body at 0 V, loading nothing: its channel current
  (the probe on the copy) is the block's device's at the terminal voltages the block sees. From
  the pins alone it can't be read: at wake VDDP is already at 0.40 V when hdr_off falls through
  0.2 V (ss), so the vss pin's charge over that span, 658 fC, is mostly the rail's decap (the
  through charge is 4.9 fC). On the schematic the copy reads what the block's own probe read
  (ss: through 0.0437 against 0.0438%, peak 14.05 against 14.07 uA; header.sp's discharge charge
  23.738 pC against 23.738). With the macro on the drawn header (`signoff sim signoff/erdkeep.toml
  vddp_discharge --corner ss`): discharge 15.84 ns, through 0.0537%, VDDP's highest in the V_ret
  ramp 6.14 mV; header.sp: VDDP's capacitance 4.92 pF (4.70 on the schematic).

## DE1. The drawn decoder's predecode NAND2s did not match their schematic (LVS)
- Seen: the first `signoff run signoff/decoder.toml --only lvs` found ten NMOS "wired
  differently": each NAND2's series NMOS pair had input a on the device at vss and b on the one
  at the output.
- Cause: the slot drew its gates in input order up the strip (vss | a | n1 | b | y), while the
  schematic's pair is y | a | n1 | b | vss (Xn1 y a n1, Xn2 n1 b vss); a series stack's order is
  part of its wiring, which netgen compares.
- Fix: the slot puts b on the gate next to vss and a on the gate next to the output (the PMOS,
  in parallel, do not care); LVS matches.

## DE2. The wordline driver's gate pad left poly notches 0.09 um wide (DRC)
- Seen: poly.2 in both Magic and the KLayout deck at every row's driver gate: 34 places, then,
  with the first fix, 34 at the first inverter's gate end.
- Cause: the pad (0.33 wide) on the 0.15 um poly that joins the driver's two stacked gates
  stood out 0.09 um to the right between the two gate lines, leaving 0.09 um slots between it
  and each line. Widening the joint to the pad's full width closed the slots but brought its
  lower corner within 0.15 um of the first inverter's gate end, which stops 0.13 um past its
  NMOS.
- Fix: the joint runs from its own left edge to the pad's right edge (no slot on the right, the
  pad's left part only a step on the open side), 0.22 um from the inverter's gate end; DRC clean.

## DE3. Two tap mcons with no met1, and rwl's via2 outside its met2 (DRC)
- Seen: the first DRC of the decoder also gave m1.4 (mcon not enclosed by met1) at two tap
  slots in the predecode, via2.4 at rwl's via2 and m3.6 (met3 area 0.198 um2, under 0.24).
- Cause: the tap slots put an mcon under the first inverter's vddp line, which runs only up the
  rows; rwl's met2 stopped 0.015 um inside its via2, and its met3 was 0.6 um long.
- Fix: that mcon only in the tap slot under the rows; rwl's met2 reaches 0.085 um past the via2
  and its met3 is 0.75 um long (0.2475 um2).

## CT1. The first column-slice tile's latch read a 35 mV offset with no mismatch (tt)
- Seen: the extracted tile's sa_offset, nominal (`signoff sim signoff/colslice.toml sa_offset
  --corner tt --samples 0`), read offset_mv 35.2 and tdec_ps 278, against -0.14 mV and 144 ps
  on the schematic. The extraction without any capacitors read -0.14 mV; with only the
  capacitors on sa and sab, 37.7 mV (a copy of the extracted netlist with the others removed).
- Cause: the first placement filled the rows left to right and put each spine at its joins'
  mean, so sa carried 14.6 fF of wiring and sab 12.1 (sa's tracks 17.7 um long, sab's 9.4), and
  1.29 fF from blb0 to sa, which falls in a read of column 0, against 0.00 fF from bl0 to sab.
  2.5 fF more on sab alone brought the offset to 3.9 mV: about 13 mV a fF at tt in this bench.
  Mirrored rows alone (the step below without the shields) left sa's spine 0.3 um of met3 from
  blb0's for 20 um: 2.14 fF from blb0 to sa, sa 12.09 and sab 11.35 fF.
- Fix: every row that touches the latch nodes is drawn as its own mirror image with each net of
  a pair for the other (the read mux and latch precharge, the latch PMOS and NMOS with their
  dummies, the write mux, the output inverters and the write driver); sa's and sab's spines at
  mirrored x over the same y range, midway between their column's two bitline spines, with a
  vddp spine each side as a shield; each of their tracks spans the image of the other's. Now sa
  13.96 and sab 13.58 fF, blb0 to sa 0.26 fF (`signoff extract signoff/colslice.toml colslice`),
  and the nominal offset 1.67 mV at tt, 2.09 ss, 0.55 ff, 1.57 sf_hot, 1.61 fs_cold
  (extraction). Of the other track orders tried (sab over sa in the channel of the read mux, in
  either gate channel of the latch, or in both), none read less than 3.1 mV at tt.

## CT2. The tile's offset row read 10.11 mV at ff against 8.19 on the schematic
- Seen: `signoff run -j 1 signoff/colslice.toml`, row sa_sigma_tile (sigma of 30 samples at
  ff, at most 10 mV): 10.11 mV on the extracted tile; the same row on the schematic, 8.23 mV
  (the macro's CI row: 8.19).
- Cause: not the wiring. On the row's own draws, the extraction without the capacitors on sa
  and sab read 9.91 mV, without those on the bitlines 10.16 (copies of the extracted netlist).
  Each device's mismatch is drawn in the order the netlist lists the devices, so the extraction
  draws other numbers than the schematic: the extraction listed in reverse order read 8.04 mV,
  the schematic so reversed 8.76. 120 samples on the extraction read 9.43 mV (its four groups of
  30: 10.11, 6.98, 10.28, 9.67; `signoff sim signoff/colslice.toml sa_offset --corner ff
  --samples 120`), the schematic 8.78 mV (its groups: 8.18, 8.54, 10.19, 7.92; the same with
  `--schematic`): the latch's sizes sit within the 30-sample estimate's spread of the limit.
- Fix: none in the drawing (the row is open on signoff/pending). A larger latch pair (offset
  ~1/sqrt(WL)) would meet it with margin; that is a sizing change.
- Later: the latch pair made larger (CT3): the row reads 6.17 mV (`signoff run -j 2
  signoff/colslice.toml`, SIGNOFF PASS) and is off signoff/pending.

## CT3. The first larger latch pairs decided 40 to 60% slower at ss
- Seen: bench sa_offset at ss with no mismatch, schematic (`signoff sim signoff/colslice.toml
  sa_offset --corner ss --samples 0 --schematic`): sae to an 80% split in 179.4 ps at the old
  sizes (NMOS W 2.0 L 0.3, PMOS W 1.0 L 0.3, foot W 3.0); the NMOS at W 4.0 L 0.3, the rest
  kept, 254.4 ps; at W 2.0 L 0.5, 284.2 ps, and 276.9 with a foot of W 4.0. Both give the NMOS
  pair, which sets the offset, about twice its gate area (at ff, 30 samples, schematic: NMOS
  W 4.0 5.30 mV, PMOS W 2.0 8.24 mV, against 8.23 at the old sizes).
- Cause (sae, sa, sab, foot, bl0, blb0 and rsel0_b written from a copy of the deck at ss, split
  +100 mV): rsel0_b follows sae through a buffer and is still at 0.17 V 250 ps after sae's
  midpoint, so the read mux stays open and the latch moves its bitlines with its nodes. The pair
  first pulls both nodes down together (the high node to 1.32 V at the old sizes, to 1.17 V with
  the NMOS at W 4.0), and the 80% point then waits on the PMOS lifting the high node and its
  bitline back up. A wider NMOS deepens that dip; a longer L slows the regeneration itself (half
  the split at +185 ps against +135).
- Fix: NMOS W 3.5 L 0.3; PMOS W 1.5 L 0.2, the same gate area as W 1.0 L 0.3 (the same Pelgrom
  term in the kit's model) with about 2.25 times the drive; foot W 4.0. At ss 194.4 ps (mean of
  30 samples, schematic; 183.1 at the old sizes); offset sigma at ff 5.67 mV on the schematic and
  6.17 mV on the extracted tile (30 samples; 8.23 and 10.11 before).

## CT4. The band's n row with the wider latch NMOS ran past the array block's edge
- Seen: with the latch NMOS as two fingers of W 1.75 each (a group of four) and the foot as two
  of W 2.0, in the n row's old order (the write mux, on1, the latch, on2, the foot, the sae
  driver's NMOS, the rest of the sense enable), the layout script's placement ended the n row
  at x = 101.02 um against 98.48, and the block came to 101.65 um wide and one track deeper
  (4458.9 um2 against 4394.0, the script's drawing, before sign-off).
- Cause: the group grew 2.4 um and cannot start further left: above it the p row's bitline and
  rbl devices send their met1 columns down to tracks under sa's and sab's, so the group's sa and
  sab columns find room only from x = 64.8 on (64.83; 65.02 before). Everything after it moved
  right by its growth, and the read gate's NMOS e5b past the risers' gap under column 14. Starting
  the n row 0 to 3 um further left or moving the group along the row did not bring the row back;
  the foot's fingers split around the group ended it at 98.69 um, but two tracks deeper.
- Fix: the sae driver's NMOS (four fingers of 1.25) in two halves: two fingers and the foot
  before the output inverters and the pair, two after. The n row ends at 99.76 um, the band keeps
  its 24 tracks and depth, and the block is 4394.0 um2 as before (`signoff run -j 2
  signoff/array.toml`, SIGNOFF PASS).
- Then sa and sab were 23.28 and 24.97 fF (`signoff extract signoff/array.toml array`; 20.59 and
  21.37 before), 1.69 fF apart against L8's 0.8: the group (sn1's two fingers, then sn2's) puts
  sab's contacts right of sa's, and on2 (sab's gate) stood right of the group, so sab's tracks
  reached further right in both channels. With sn1's and sn2's fingers in turn, and on2 before the
  group and on1 after it, sa and sab are 23.91 and 24.61 fF (0.70 apart), the block the same.
  The sense enable's split driver carries sae over a longer track: 18.16 fF of wiring against
  11.54, and wl15 to sae moved by at most 1 ps (array_read, extraction).
