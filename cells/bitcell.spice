* erdkeep bitcell: 6T, sized by the cell sweep (make sweep, docs/sweep.md): of 366 candidate
* cells on the kit's characterised W and L, the best ratio of the cell's read current (ss -40 C
* 1.62 V) to its standby current in the sleep state (ff 85 C 1.98 V), 2.12e7, that holds read SNM
* and write margin under mismatch at every corner (read_snm 160.9 mV at sf_hot, write_margin_mc
* 518.3 mV at fs_cold, mean - 3 sigma of 50 samples, schematic, docs/sweep.md).
* Ports: bl blb wl vdd vss. The storage nodes are q (on bl's side) and qb; benches reach them as
* inner nets, v(x...xc.q).
* Junctions: each storage node shares its diffusion between PD, PG and PU of its side, so each
* device takes half of a 0.29 um deep contacted end there; the bitline end of PG is shared with
* the mirrored cell above (half of it here), the supply ends are shared with the neighbours.
.subckt bitcell bl blb wl vdd vss
* pull-down: nfet 1.0/0.25. L 0.25 over 0.18: the cell's ratio 2.12e7 against 1.96e7 (its
* standby 5.66 pA against 6.59 pA, L 0.18 read current 7% higher); L 0.15 leaks 48.5 pA a cell.
* W 1.0 (the widest of the sweep) carries the read current and sets cell ratio 1.09 by W/L.
Xpd1 q qb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.145 as=0.145 pd=1.29 ps=1.29
Xpd2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.145 as=0.145 pd=1.29 ps=1.29
* pass gate: nfet 0.55/0.15. The read current (120 uA at ss with the pull-down, against 93.6 uA
* at W 0.42) with no more standby: the wordline is low and the bitlines float in sleep. Read SNM
* holds through PD's longer L (160.9 mV at sf_hot against the 60 mV limit).
Xpg1 bl wl q vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0798 as=0.0798 pd=0.84 ps=0.84
Xpg2 blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0798 as=0.0798 pd=0.84 ps=0.84
* pull-up: pfet 0.42/0.5. Least W for writability; L 0.5 over 0.25 cuts the cell's standby from
* 49.6 pA to 5.66 pA; over L 1.0 it keeps read SNM (138.3 mV at L 1.0) and standby (6.57 pA).
Xpu1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
Xpu2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
.ends bitcell
