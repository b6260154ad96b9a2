* erdkeep column slice: one bit of the word, at the pitch of two bitcell columns (c = a0).
* Precharge and equalise, a 2:1 read mux of PMOS that also isolates the sense amplifier, a 2:1
* write mux of NMOS with its write driver, and a cross-coupled latch sense amplifier: drawn as a
* tile of its own (layout/erdkeep_layout.py, colslice; seven abutted in cells/colslices.spice) and,
* for bit 7, inside the array block's band (cells/array.spice). The slice's data-in capture
* flop, q register and Q driver are kit cells in their own leaf, cells/colreg.spice.
* Everything is on the gated rail vddp, which is held at 0 V in sleep; pch_b, rsel0_b and rsel1_b
* fall with it, so the precharge, equaliser and read mux have their gates at 0 V in sleep. At sleep
* entry the bitlines (precharged to vddp) discharge through the precharge PMOS into the collapsing
* vddp and then float; the open read mux joins sa/sab to them.
* n-wells: a PMOS keeps its n-well on vdd where one of its diffusions can sit above vddp in sleep,
* at sleep entry or while vddp rises at wake (a bitline, or sa/sab through the open read mux); a
* well on vddp there would be forward-biased. Every other PMOS n-well is on vddp (0 V in sleep, no
* junction current).
* dq: the captured data bit (colreg); dout, doutb: the sensed bit (= stored bit) and its complement,
* both low while the latch is precharged; the one that rises sets or resets colreg's q latch.
* Junctions (ad, as, pd, ps) are the drawn tile's (layout/erdkeep_layout.py, colslice; the same
* devices as bit 7's slice in the array block): each source and drain end 0.285 um deep, so
* 0.285 W and 2 (W + 0.285), the foot's for its two fingers of W 2.0.
.subckt colslice bl0 blb0 bl1 blb1 dq dout doutb pch_b rsel0_b rsel1_b wsel0 wsel1 sae vdd vddp vss
* --- precharge and equalise (pch_b low): restore a bitline (~27 fF with the slice's junctions,
* measured by the offset bench's probe) within the clock's low half at every corner (function bench).
* n-well on vdd: a diffusion on a bitline, which holds its precharge at sleep entry and floats after.
* pfet_01v8_hvt (so are the read mux and the latch precharge): in sleep the bitlines float where
* the cells' pass-gate leakage balances, and every sink on a bitline lowers that level, which
* raises exponentially the current of each cell on its 1 side (its pass gate sees Vgs = -Vbl). A
* pfet_01v8 W 0.84 L 0.15 here, gate 0 V and its end on vddp = 0 V, sinks 8.6 pA from a bitline
* at 56 mV; the hvt one sinks none and its drain junction feeds 0.42 pA (ff 85 C, 1.98 V, an
* operating-point probe on the benches' models). On-resistance 5430 against 4408 ohm*um at ss
* -40 C (header_sweep, L 0.15): 23% more, inside the precharge's time (function, read_access).
Xp0a bl0 pch_b vddp vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
Xp0b blb0 pch_b vddp vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
Xe0 bl0 pch_b blb0 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
Xp1a bl1 pch_b vddp vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
Xp1b blb1 pch_b vddp vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
Xe1 bl1 pch_b blb1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
* --- read mux (rsel<c>_b low selects column c; it rises with sae and isolates the latch). PMOS
* pass the split near vddp with no threshold loss. n-well on vdd: a diffusion on a bitline.
* pfet_01v8_hvt: its gate is at 0 V in sleep, so it joins each bitline to sa/sab and to the sinks
* there; hvt cuts its own leakage as the precharge's.
Xr0a bl0 rsel0_b sa vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
Xr0b blb0 rsel0_b sab vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
Xr1a bl1 rsel1_b sa vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
Xr1b blb1 rsel1_b sab vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
* --- sense amplifier. Its nodes precharge and equalise with the bitlines. The latch PMOS and
* the latch precharge keep their n-wells on vdd: diffusions on sa/sab, which the read mux, open in
* sleep, joins to the bitlines. The latch precharge (Xsq1-3) is pfet_01v8_hvt: its gate is at 0 V
* in sleep and its end on vddp, a sink on the bitlines through the open read mux, as the
* precharge. The latch PMOS pair stays pfet_01v8 (gates near the bitlines' level, so no sink).
* Latch NMOS W 3.5 L 0.3 (was W 2.0): the NMOS pair sets the offset (sigma ~ 1/sqrt(WL)). At ff
* on the schematic, 30 samples, the NMOS at W 4.0 read 5.30 mV and the PMOS at W 2.0 8.24 mV,
* against 8.23 mV at the old sizes; a longer L instead (W 2.0 L 0.5) took 284 ps to decide at ss
* against 179 (no mismatch), its pair weaker (docs/failures.md CT3). At W 3.5 the offset
* sigma at ff reads 6.17 mV on the extracted tile in 30 samples (`signoff run
* signoff/colslice.toml`, row sa_sigma_tile; 10.11 before) and 6.28 in 120 (`signoff sim
* signoff/colslice.toml sa_offset --corner ff --samples 120`; 9.43 before); on the schematic
* 5.67 mV in 30 samples at ff and 5.39 at ss (`signoff sim signoff/erdkeep.toml sa_offset
* --corner ff`, and ss: row sa_sigma; 8.19 and 7.49 before), 6.12 in 120 at ff (the tile's
* command with --schematic; 8.78 before).
* Latch PMOS W 1.5 L 0.2 (was W 1.0 L 0.3): the same gate area, so its small share of the offset
* is kept, and ~2.25 times the drive: the read mux is still open while the latch decides (rsel0_b
* follows sae through a buffer), so the high side pulls its bitline back up with it, and that
* restore sets the end of the decision. Foot W 4.0 (was 3.0) for the wider pair. sae to 80% of
* vddp across sa/sab at a 100 mV split, mean of 30 samples on the schematic (`signoff sim
* signoff/colslice.toml sa_offset --corner ss --samples 30 --schematic`): 194.4 ps at ss (183.1 at
* the old sizes), 114.9 ps at ff.
Xsn1 sa sab foot vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 ad=0.9975 as=0.9975 pd=7.57 ps=7.57
Xsn2 sab sa foot vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 ad=0.9975 as=0.9975 pd=7.57 ps=7.57
Xsp1 sa sab vddp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.4275 as=0.4275 pd=3.57 ps=3.57
Xsp2 sab sa vddp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.4275 as=0.4275 pd=3.57 ps=3.57
* the foot: drawn as two fingers of W 2.0, one each side of the pair (junctions of the two)
Xsf foot sae vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.14 as=1.14 pd=9.14 ps=9.14
* dummies: the drawn tile puts one at each end of the latch rows, so both halves of each pair
* see a like neighbour outside; gate, source, drain and body on one rail (vss for the nfet, vdd
* for the pfet in the vdd well), so they carry no current and have no bias across a junction.
* Same W and L as the pair beside them. The array block's band draws none (signoff's LVS drops
* a device shorted on every terminal, so bit 7's slice still matches).
Xdn1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 ad=0.9975 as=0.9975 pd=7.57 ps=7.57
Xdn2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 ad=0.9975 as=0.9975 pd=7.57 ps=7.57
Xdp1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.4275 as=0.4275 pd=3.57 ps=3.57
Xdp2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.4275 as=0.4275 pd=3.57 ps=3.57
Xsq1 sa pch_b vddp vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
Xsq2 sab pch_b vddp vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
Xsq3 sa pch_b sab vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
* output inverters, one on each latch node so both carry the same load; dout = stored bit.
* n-well on vddp: the PMOS's diffusions are on vddp and on dout/doutb, driven only from vddp.
Xon1 doutb sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
Xop1 doutb sa vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
Xon2 dout sab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
Xop2 dout sab vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
* --- write driver from the captured bit dq (wd = d, wdb = not d). n-well on vddp: its PMOS
* diffusions are on vddp or on dqb, wd, wdb, driven only from vddp; wd and wdb reach a bitline
* only through the write-mux NMOS, whose gate is clamped to vss in sleep.
Xwn1 dqb dq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
Xwp1 dqb dq vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
* drivers: twice the mux NMOS, so the series pair pulls a bitline to 0 well inside the write pulse
Xwn2 wd dqb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
Xwp2 wd dqb vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xwn3 wdb dq vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
Xwp3 wdb dq vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
* --- write mux (wsel<c> high in a write to column c; held at vss in sleep by the control block)
* L 0.25: off with its other end on wd/wdb (~0 V) in sleep, it sinks a bitline at 56 mV by
* 3.4 pA at L 0.15 and 1.2 pA at L 0.25 (the same probe); W 1.0 kept (the write is in function).
Xw0a bl0 wsel0 wd vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xw0b blb0 wsel0 wdb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xw1a bl1 wsel1 wd vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xw1b blb1 wsel1 wdb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.285 as=0.285 pd=2.57 ps=2.57
.ends colslice
