* erdkeep replica column: the read timer. 16 replica cells on rbl/rblb, the same devices and
* junctions as the bitcell with the bl-side node wired to 0; K = 4 of them on the replica
* wordline rwl, the other 12 with their wordline on vss. With rwl high, rbl falls about K times as
* fast as a read bitline; a skewed inverter senses it and raises rbl_det, which sets the sense enable.
* The real bitline split when rbl_det rises is about (vddp - trip) / K.
* rbl and rblb carry the same precharge and the same off mux devices as a column, so their load
* matches a bitline's (their wire loads are in wires.spice, so they are ports). Periphery devices
* are on vddp with n-wells on vdd.
.subckt replica rwl rbl rblb rbl_det pch_b vdd vddp vss
* K = 4 cells on rwl
xr0 rbl rblb rwl vdd vss rcell
xr1 rbl rblb rwl vdd vss rcell
xr2 rbl rblb rwl vdd vss rcell
xr3 rbl rblb rwl vdd vss rcell
* 12 cells off: their wordline on vss, as the unselected rows of a column
xr4 rbl rblb vss vdd vss rcell
xr5 rbl rblb vss vdd vss rcell
xr6 rbl rblb vss vdd vss rcell
xr7 rbl rblb vss vdd vss rcell
xr8 rbl rblb vss vdd vss rcell
xr9 rbl rblb vss vdd vss rcell
xr10 rbl rblb vss vdd vss rcell
xr11 rbl rblb vss vdd vss rcell
xr12 rbl rblb vss vdd vss rcell
xr13 rbl rblb vss vdd vss rcell
xr14 rbl rblb vss vdd vss rcell
xr15 rbl rblb vss vdd vss rcell
* precharge and equaliser, as in a column slice
Xpc1 rbl pch_b vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpc2 rblb pch_b vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xeq rbl pch_b rblb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* dummy mux devices, held off: a column's read-mux PMOS (far end on vddp, as the precharged
* sense node) and write-mux NMOS (far end on vss, as a write driver at 0)
Xdr rbl vdd vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdw rbl vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrb rblb vdd vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdwb rblb vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* skewed sense inverter: PMOS four times the NMOS, so it trips above vddp/2 (not measured alone;
* read_access measures the split it gives, split_mv)
Xsn rbl_det rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsp rbl_det rbl vddp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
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
