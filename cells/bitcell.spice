* erdkeep bitcell: 6T, sized by the drawn W/L sweep (make sweep, docs/sweep.md) for the best
* ratio of read current at ss -40 C 1.62 V to off-current at ff 85 C 1.98 V, within the limits
* that read stability, writability and mismatch set.
* Ports: bl blb wl vdd vss. The storage nodes are q (on bl's side) and qb; benches reach them as
* inner nets, v(x...xc.q).
* Junctions: each storage node shares its diffusion between PD, PG and PU of its side, so each
* device takes half of a 0.29 um deep contacted end there; the bitline end of PG is shared with
* the mirrored cell above (half of it here), the supply ends are shared with the neighbours.
.subckt bitcell bl blb wl vdd vss
* pull-down: nfet 0.84/1.0. Longest L of the sweep gives the best on/off ratio of W 0.84
* (3.7e7) and the least mismatch (1/sqrt(WL)); twice the pass gate's W sets the cell ratio ~2
* for read stability.
Xpd1 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpd2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pass gate: nfet 0.42/1.0. Half the pull-down (cell ratio), the same L so both track over
* corners; read current with the pull-down in series is far above the 8 uA budget at ss.
Xpg1 bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.061 as=0.061 pd=0.71 ps=0.71
Xpg2 blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.061 as=0.061 pd=0.71 ps=0.71
* pull-up: pfet 0.42/0.5. Least W for writability; L 0.5 is the best on/off ratio of W 0.42 in
* the sweep (9.2e6): a minimum-L pfet_01v8 leaks ~3.7 nA at ff 85 C, L 0.5 1.2 pA.
Xpu1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
Xpu2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
.ends bitcell
