# Review table

Each finding of the design review of the plan (DR-n, "erdkeep — design review of the plan") with
the test or run that shows it and its status in this tree. Runs are `signoff sim` or
`signoff run signoff/erdkeep.toml`; the rows up to DR-14 were first shown on the schematic, before
the bitcell and the array block were drawn, and the figures there are of that time unless a row
says extraction. "CI" means the row is in signoff/erdkeep.toml and every landing runs it at the
corners named there, now on the array's extraction.

| finding | what shows it | status |
|---|---|---|
| DR-1 wake can open a wordline onto low bitlines | retention bench: starts from collapsed sleep (uic, rail and periphery at 0 V, cells set), wakes at three clock phases with ce = we = 1 and pins toggling; rows retention (bits_ok >= 256), retention_lost (0), wl_wake (<= 150 mV), vddp_at_ready (<= 50 mV), every corner, CI | met at every corner (signoff run in CI): 256 bits, 0 lost, wordline peak 15.3 mV worst (ff), VDDP 0.26 V at the first wake |
| DR-2 bitline state in sleep could not be chosen | first fix: pch_b, rsel0_b, rsel1_b driven by NAND gates on vdd with ready as enable; write-mux selects and q clamped to vss. Since the header's discharge holds VDDP at 0 V in sleep (DR-21), pch_b = nor(slp, pch_en) and the read-mux selects come from gates on VDDP and sit at 0 V in sleep (cells/control.spice): the bitlines then float with nothing driving them, and no gate at vdd leaks GIDL into a bitline's drain (docs/standby_notes.md); the standby benches print the three states | met: floating 1.072 nA, held high 63.2 nA, held low 1.563 nA at ff 0.55 V (standby, standby_states); floating 1.847 nA at ff 1.98 V (CI run of d5c1cec); floating chosen |
| DR-3 standby measured the decap's discharge | standby bench starts in the settled sleep state (operating point, cells set), prints vddp start/end; row standby_vddp_drift <= 1 mV at ff, CI | met: 2.1e-5 mV at ff and tt |
| DR-4 gmin outweighs leakage at tt | bench gmin: off nfet W 1 L 0.5 at tt, gmin 1e-16 against 1e-19: 0.146% (signoff sim gmin --corner tt); row gmin_masking <= 1%, CI; `[spice] options = "gmin=1e-16"`; leakage benches set 1e-18 | met |
| DR-5 the model counted only off devices | model/: per-state tables of the full terminal currents (drain, source, bulk) of all six cell devices, on and off, at the floating bitlines' voltages, with the array's junction areas (model/decks.py); the leakage list from the cards, each mechanism measured on one device at ff (cell_leak; docs/datasheet.md); pytest known sum and swapped order (tests/test_model.py) | met: row model_standby, -1.20% at ff and +3.53% at tt (bench model, CI run of 2c2af1d) |
| DR-6 address against wl_en at the rising edge | capture latches (ce, we, a0..a4) open while the precharge is on and closed at the clock's rise, so the row address is decoded before the edge and only wl_en moves at it; they reopen only once rwl, a decoder row like the others, is low (cells/control.spice); function bench's wl_glitch_mv, row wl_glitch <= 150 mV, every corner, CI | met: 24.2 mV worst (ff), extraction (CI run of c6d05f2) |
| DR-7 the end of a write had no order | pch_en = nor(cclk, rwl, sae): precharge starts only after the replica wordline, which falls with the wordlines, is low; function bench's pch_after_wl_ns, row pch_after_wl > 0, every corner, CI | met: 0.164 ns least (ff), extraction (CI run of c6d05f2) |
| DR-8 sae had no defined end; q could take the reset value | sae = buffered and(not rbl, sen), made in the array block from the replica, ends when sen_b rises at the clock's fall; the read mux opens only in reads; each q is a latch set or reset by the sense latch's two outputs, both low while it is precharged, so q changes only in reads; read_access bench's q_write_changes, row q_hold_in_writes = 0, every corner, CI | met: 0 at every corner, extraction (CI run of c6d05f2) |
| DR-9 the word checkerboard is physically stripes | function bench writes the physical checkerboard (words 0x00/0xFF by r + a0), a0 the slow address bit; retention writes a distinct word per address | met at tt: 512 bits |
| DR-10 tacc could measure nothing or the easy case | read_access bench: word 31 bit 7 read as 1 after 0 and as 0 after 1, each after a write of the opposite value on column 15; a failed measure prints `failed` | met: 2.896 ns at ss, extraction (CI run of c6d05f2); every process at the supply and temperature crossings in the datasheet |
| DR-11 the standby split could not add up | header off-current (row header_off <= 0.15 uA), wake block (row wake_leak <= 0.02 uA), one cell (row cell_leak <= 1000 pA), all at ff, CI; the standby bench's breakdown | met at ff: header 0.19 nA, wake 0.09 nA, cells 1.13 nA (array pull-ups) in the standby breakdown; header_off 2.1e-4 uA, wake_leak 2.1e-4 uA (benches header, wake) |
| DR-12 CI did not fit 30 minutes | .ci/run prints its wall time; make test runs the configurations side by side; the generated decks check in control-language loops, save only the nodes the checks read, TMAX 2 ns | open: the tt function run took 21 min in the CI run of 2c2af1d (one thread, four other macro runs beside it), against the 12 planned; the whole CI 4,189 s (signoff/pending, tt_function_time and ci_time; docs/runtime.md) |
| DR-13 the BIST drives the macro on the edge it samples | rtl/erdkeep_bist.sv launches ce, we, a, d from falling-edge flops and compares q at the rising edge after the read's; bench bist's cocotb monitor counts macro-pin changes within half a cycle of a rising edge; the planted fault bist_q_same_edge (q compared at the read's own edge) fails bist_clean; flow/erdkeep_bist.sdc holds the macro's pins to their measured setup (0.04 ns) and hold (0.44 ns) (pin-timing benches at ss and ff, outside CI) and q to 0.5-3.0 ns | met: 0 edge violations (bench bist, logic), hold slack 0.475 ns slow and 0.276 ns fast, setup 4.663 and 5.512 ns (bench bist_flow, routed block; CI run of 2c2af1d) |
| DR-14 sf and fs cards skewed the other way | read_snm (50 samples) and write_margin, nominal and under mismatch (row write_margin_mc, 50 samples), at every locked corner, sf_hot and fs_cold among them, CI | met: read SNM mean - 3 sigma 160.9 mV worst (sf_hot), write margin mean - 3 sigma 518.3 mV worst (fs_cold) (tools/sweep_table.py's runs, docs/sweep.md) |
| DR-15 the model misses the periphery's n-well current | bench model: each periphery block's vdd-pin (n-well, VPB) and vddp-pin currents tabled against V_ddp, the balance I_header + I_nwell = I_periphery solved by brentq, cell states at the floating bitlines' voltages, parts printed beside the macro's own (each block's supply on an ammeter of the bench's reference deck) | met: n-wells 638.0 pA model against 662.0 macro, header 186.3 against 188.1, array block 1578.3 against 1582.9, total -1.20% at ff; +3.53% at tt (CI run of 2c2af1d; docs/datasheet.md, Standby model) |
| DR-16 the standby bench cannot run extracted | benches/standby.sp reads i(vdd) and v(xdut.vddp) alone (tools/gen_standby.py); no device probes; the two states set aside in benches/standby_states.sp | met: 0.00246 uA floating at ff on the extracted array (signoff sim standby --corner ff, extraction; 0.00223 on the schematic array); row standby in CI |
| DR-17 the drawn array has no schematic to match | cells/array.spice (tools/gen_array.py) is the drawn block: 16 x 16 cells, the replica column with the sense enable it fires, bit 7's column slice; colreg a leaf of its own; wire loads split (the array's dropped once drawn) | met: LVS of the array matches, 1,688 devices and 64 ports (signoff run signoff/array.toml, SIGNOFF PASS, CI run of c6d05f2); read_access at ss on the extracted array 2.896 ns |
| DR-18 CI passes 30 minutes | .ci/run prints its wall time; configurations side by side (Makefile: five cores for erdkeep, one for each drawn block); decks with checks as control loops, only the checked nodes saved; the access decks' operating point straight to gmin stepping (noopiter); circuit faults aimed at write_margin (strong_pullup, schematic only, a listed miss; swapped_pg_pu, drawn as well, caught) | open: 4,189 s on 8 cores (.ci/run on a clean clone, commit 2c2af1d; 3,434 s at c6d05f2 before the model, BIST and flow benches): the function runs on the extracted array take 20-26 minutes each, the model at tt 14, and the 150 runs of sense_split ~47 s each; where the time and memory go is in the docs/runtime.md and docs/failures.md, F20 (signoff/pending, ci_time) |
| DR-19 the cell is not sized at the technique's best ratio | cell-level sweep, 366 candidates, neighbours one grid step away (make sweep, docs/sweep.md, docs/plots/cell_sweep.png); read_snm and write_margin under mismatch on the four best | met: PD 1.0/0.25, PG 0.55/0.15, PU 0.42/0.5 adopted at 2.12e7 (read 120.1 uA at ss, 5.66 pA a cell at ff), against 4.99e6 for the former cell (32.2 uA, 6.45 pA) |
| DR-20 V_ret is set over the wrong corners | bench hold_snm (wordline and bitlines at 0 V) on the extracted bitcell, 50 samples, every corner's process at -40 and 85 C, 0.10 to 0.70 V (make vret-grid, docs/vret.md); rows hold_snm_ret and hold_snm_ret_nominal at V_ret at both temperatures (signoff/bitcell.toml, CI); planted fault pullup_hvt caught by the nominal row | met: V_ret = 0.55 V, least mean - 3 sigma 70.9 mV at kit sf -40 C (35.6 mV at 0.50 V); DRV 0.135 to 0.455 V (kit sf -40 C the highest); signoff run signoff/bitcell.toml SIGNOFF PASS at 8aee29d and in the CI run of d5c1cec (hold_snm_ret 70.9 mV, the fault caught) |
| DR-21 VDDP is not collapsed when vdd is lowered soon after sleep rises | cells/header.spice: nfet_01v8 W 4 L 0.25 from VDDP to vss, gate hdr_off; bench vddp_discharge (the wake block driving the header, ~6 pF on VDDP; sleep entry, vdd ramped to V_ret 100 ns after sleep rises and back, wake, settled sleep) with rows vddp_discharge (<= 50 ns), vddp_retention (<= 50 mV), vddp_through (<= 1%); the retention bench's second sleep at V_ret (t_ret = 100 ns, 100 ns ramps, the array extracted) with rows vddp_at_ramp (<= 50 mV) and wl_ret (<= 150 mV), printing max(VDDP - vdd), the bitlines at the ramp's end and the q peaks; every corner, CI | met (CI run of d5c1cec): VDDP under 50 mV 13.1-17.1 ns after sleep rises; 0.06-0.18 mV when the supply starts down; VDDP at least 550 mV under vdd over the ramps; wordlines under 11.5 mV; 256 bits and 0 lost at every corner. The bitlines stand up to 193 mV over the lowered supply at ss -40 C (datasheet, Retention supply). The floating latches of failure M3 now sit at the rail's 0 V: the model's error at ff from -1.20% to +0.04%. On the drawn header (its extraction; the discharge's current read on a copy of the device in the bench, failure HD1), CI run of 417ea16: 13.6-17.8 ns, VDDP at most 9.9 mV through the V_ret ramps, through charge at most 0.138%, 0.08-0.17 mV when the supply starts down |
| DR-22 The views and the V_ret rows push CI to its 120-minute limit | the V_ret sleep is the retention bench's second sleep (no new macro bench; +0.4 us of quiet transient, clk stopped); the V_ret grid, the hold butterfly and the supply and temperature curves are make targets with recorded runs; .ci/run prints each configuration's seconds, each bench's core-minutes (tools/ci_times.py, from signoff's run folders) and CI's CPU time; each bench's budget in docs/runtime.md | open: CI run of d5c1cec 3,501 s on six cores, 286.8 CPU-minutes; a clean-clone run of 89d7939 bound to two cores took 7,722 s (128.7 minutes, 256.5 CPU minutes; docs/runtime.md): over the 120 minutes on two cores, on signoff/pending (ci_time); with the periphery drawn and simulated from its extraction, the CI run of 417ea16 took 4,289 s on eight cores and 372.9 CPU minutes (at least 186 minutes on two cores) |
| DR-23 The standby budgets do not follow from their parts | the model prints the periphery's vdd pins block by block (decoder, control, slices, registers) beside the transistors' and the discharge device's current; the vdd NANDs are gone (pch_b and the read-mux selects come from gates on VDDP, 0 V in sleep; the NAND's NMOS at L 0.25 is moot); the budget at V_ret tested against cell_leak's and the model's cell parts | met at 1.98 V: 1.847 nA at ff (budget 1.9; 2.52 before), the cells 1600 pA, header 60.8, vdd-well devices 95, wake 88.5 (model, CI run of d5c1cec). Missed at V_ret: 1.072 nA at ff 0.55 V against 0.8 (signoff/pending, standby_ret): the cells alone draw 915 pA there, because the floating bitlines' pass-gate flow, not the pull-down's subthreshold current, is the cell's largest term (docs/standby_notes.md); power 0.590 nW, 8.5 times under 5.0 nW, not 10 |
| DR-24 A behavioural model with x on an access while not ready fails the bench it is checked against | the Verilog model of the macro (architecture, integrator's views) | open: not built yet; it comes with the integrator's views, after the periphery is drawn |
