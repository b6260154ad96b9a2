* erdkeep replica column: the read timer, and the sense enable it fires.
* 16 replica cells on rbl/rblb, the same devices and junctions as the bitcell with the bl-side node
* wired to 0; all 16 on the replica wordline rwl, so rwl carries a row's load (32 pass-gate gates,
* half of them with a channel from a 0 side, as a row of cells) and rises as a real wordline does.
* With rwl high, rbl falls 16 cells' current at once, far faster than a read bitline, so the
* timer's delay is mostly the three stages from rbl to the sense amplifiers' feet: sae = buffered
* and(not rbl, not sen_b). rwl comes from a decoder row like the others (cells/decoder.spice), so
* it rises with the selected wordline and the timer starts from the same edge. The split that the
* read bitline develops in those stages is far over the latch's offset at every corner (bench
* sense_split, row sense_split_mc); a replica row that led the wordlines to cut it had no margin
* left against the skew between rows (docs/failures.md F19).
* sen_b (control) is low only in a read while the access is open; it clears sae at the clock fall.
* rbl holder: once rbl is low it is held at vss until precharge (hold = nor(rbl, not pch_b)). Without
* it rbl floats at 0 V when rwl falls, and the replica pass gates' channel charge and overlap
* pushed it to -0.29 V (docs/failures.md F26). The holder also keeps sae high until sen_b clears it.
* rbl and rblb carry the same precharge and the same off mux devices as a column, so their load
* matches a bitline's. Periphery devices are on vddp (held at 0 V in sleep; pch_b falls with it).
* n-wells: on vdd for the PMOS with a diffusion on rbl or rblb, which hold their precharge at sleep
* entry and float after it (a well on vddp there would be forward-biased); on vddp for every other
* PMOS, whose diffusions are on vddp or on nodes driven only from vddp.
.subckt replica rwl rbl rblb sae sen_b pch_b vdd vddp vss
xr0 rbl rblb rwl vdd vss rcell
xr1 rbl rblb rwl vdd vss rcell
xr2 rbl rblb rwl vdd vss rcell
xr3 rbl rblb rwl vdd vss rcell
xr4 rbl rblb rwl vdd vss rcell
xr5 rbl rblb rwl vdd vss rcell
xr6 rbl rblb rwl vdd vss rcell
xr7 rbl rblb rwl vdd vss rcell
xr8 rbl rblb rwl vdd vss rcell
xr9 rbl rblb rwl vdd vss rcell
xr10 rbl rblb rwl vdd vss rcell
xr11 rbl rblb rwl vdd vss rcell
xr12 rbl rblb rwl vdd vss rcell
xr13 rbl rblb rwl vdd vss rcell
xr14 rbl rblb rwl vdd vss rcell
xr15 rbl rblb rwl vdd vss rcell
* precharge and equaliser, as in a column slice: pfet_01v8_hvt, so rbl/rblb float in sleep as a
* column's bitlines do, with no sink to the collapsed vddp (cells/colslice.spice has the figures),
* and rbl keeps a column's load; n-well on vdd: diffusions on rbl/rblb
Xpc1 rbl pch_b vddp vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpc2 rblb pch_b vddp vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xeq rbl pch_b rblb vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* dummy mux devices, held off: a column's read-mux PMOS (far end on vddp, as the precharged
* sense node) and write-mux NMOS (far end on vss, as a write driver at 0). The PMOS's gate is on
* vddp, as a column's read select, which falls with vddp in sleep: a gate held at vdd over a drain
* near 0 V leaks GIDL into the well (pfet_01v8: from vdd 2.5 pA each against 0.7 pA with the gate
* at 0 V; ff 85 C, drain 0.1 V, source 0 V, an operating-point probe). n-well on vdd: a diffusion
* on rbl/rblb. A column's flavours and lengths: the read-mux PMOS pfet_01v8_hvt, the write-mux
* NMOS L 0.25.
Xdr rbl vddp vddp vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdw rbl vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrb rblb vddp vddp vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdwb rblb vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sense enable: det = not rbl, skewed high so it trips early in rbl's fall; saeb = nand(det, sen)
* with sen = not sen_b, the read gate; sae = not saeb drives the 8 latch feet (~65 fF with wire, by estimate).
* Three stages from rbl, each at a fan-out of about four. Their PMOS n-wells are on vddp: every
* diffusion is on vddp or on det, sen, saeb, sae, driven only from vddp (det's gate is on rbl,
* its diffusions are not).
* det: PMOS 3 against NMOS 0.42, skewed so det rises early in rbl's fall, with no series device on
* the way: det's midpoint 55 ps after rbl's 1.0 V at ss (sense_split), where a NOR with two series
* PMOS held det low until rbl was near 0.1 V and rose 120 ps after it (docs/failures.md F22).
Xd1 det rbl vddp vddp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xd3 det rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* read gate: sen settles at the clock's rise, long before rwl rises, so it is off the timed path
Xg1 sen sen_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xg2 sen sen_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* saeb: its fall is the edge that counts; two series NMOS at twice the width of one
Xe1 saeb det n1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xe5 n1 sen vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xe2 saeb det vddp vddp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xe6 saeb sen vddp vddp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* sae driver: its PMOS lifts sae
Xe3 sae saeb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xe4 sae saeb vddp vddp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* rbl holder: npc = not pch_b; hold = nor(rbl, npc) drives the holder NMOS. The holder sinks the
* channel charge of 16 pass gates (~30 fC over the ~60 ps of rwl's fall) within ~0.1 V: W 3.
* Its PMOS n-wells are on vddp: diffusions on vddp, npc, hn and hold, driven only from vddp.
Xhi1 npc pch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhi2 npc pch_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhp1 hn npc vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xhp2 hold rbl hn vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xhn1 hold rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhn2 hold npc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhd rbl hold vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends replica

* replica cell: the bitcell's six devices, the bl-side node held at 0 by its pull-down (gate on
* vdd) and its pull-up held off (gate on vdd); the blb side holds 1.
.subckt rcell rbl rblb wl vdd vss
Xpd1 q vdd vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.145 as=0.145 pd=1.29 ps=1.29
Xpd2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.145 as=0.145 pd=1.29 ps=1.29
Xpg1 rbl wl q vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0798 as=0.0798 pd=0.84 ps=0.84
Xpg2 rblb wl qb vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0798 as=0.0798 pd=0.84 ps=0.84
Xpu1 q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
Xpu2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
.ends rcell
