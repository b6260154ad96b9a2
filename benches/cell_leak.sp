* cell_leak: standby current of one bitcell against its projection from its six devices
* Cells: WL at 0, BL and BLB at VDD, one instance holding each state (state 0: q = 0, qb = VDD;
* state 1: q = VDD, qb = 0), states set by .ic and read at the end of a 20 ns transient.
* Currents from VDD, from the bitlines and into VSS, each through its own source.
* Projection: each of the six devices alone, with the cell's W/L and junction areas, every terminal
* on its own source at the state's ideal voltage (0 or VDD); the current that flows in at the
* terminals held at VDD (rail, bitline, or the storage node that the on pull-up holds) is summed.
* Per device: total; bulk (junction, plus GIDL where the card carries it: the pfet_01v8 bin of the
* pull-up has agidl > 0, the nfet_01v8 bins agidl = 0); channel (subthreshold) = total - bulk.
* The pull-up's junction alone: a pull-up with drain, gate and source at 0 and body at VDD (two
* reverse junctions, no GIDL at Vgd = 0); the off pull-up's GIDL is its bulk less one junction.
* The cards set igcmod = igbmod = 0 in every nfet_01v8 and pfet_01v8 bin: no gate leakage.
* gmin 1e-18 (benches/gmin.sp: under 1% on an off nfet at every corner run); abstol for pA currents.
.include cells/bitcell.spice
.option gmin=1e-18 abstol=1e-17

vdd vdd 0 {vdd}

* ---- the cells
vdd_c0 vdd_c0 0 {vdd}
vbl_c0 bl_c0 0 {vdd}
vblb_c0 blb_c0 0 {vdd}
vss_c0 vss_c0 0 0
xc0 bl_c0 blb_c0 0 vdd_c0 vss_c0 bitcell
vdd_c1 vdd_c1 0 {vdd}
vbl_c1 bl_c1 0 {vdd}
vblb_c1 blb_c1 0 {vdd}
vss_c1 vss_c1 0 0
xc1 bl_c1 blb_c1 0 vdd_c1 vss_c1 bitcell
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0
.nodeset v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0

* ---- the pull-up's junctions alone
vjpu jpu 0 0
vb_jpu b_jpu 0 {vdd}
xjpu jpu jpu jpu b_jpu sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71

* ---- the devices alone: terminal levels of state 0 (1 = VDD); state 1 is its mirror
* state 0
vd_0_pd1 d_0_pd1 0 0
vg_0_pd1 g_0_pd1 0 {vdd}
vs_0_pd1 s_0_pd1 0 0
vb_0_pd1 b_0_pd1 0 0
x0_pd1 d_0_pd1 g_0_pd1 s_0_pd1 b_0_pd1 sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.145 as=0.145 pd=1.29 ps=1.29
vd_0_pd2 d_0_pd2 0 {vdd}
vg_0_pd2 g_0_pd2 0 0
vs_0_pd2 s_0_pd2 0 0
vb_0_pd2 b_0_pd2 0 0
x0_pd2 d_0_pd2 g_0_pd2 s_0_pd2 b_0_pd2 sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.145 as=0.145 pd=1.29 ps=1.29
vd_0_pg1 d_0_pg1 0 {vdd}
vg_0_pg1 g_0_pg1 0 0
vs_0_pg1 s_0_pg1 0 0
vb_0_pg1 b_0_pg1 0 0
x0_pg1 d_0_pg1 g_0_pg1 s_0_pg1 b_0_pg1 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0798 as=0.0798 pd=0.84 ps=0.84
vd_0_pg2 d_0_pg2 0 {vdd}
vg_0_pg2 g_0_pg2 0 0
vs_0_pg2 s_0_pg2 0 {vdd}
vb_0_pg2 b_0_pg2 0 0
x0_pg2 d_0_pg2 g_0_pg2 s_0_pg2 b_0_pg2 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0798 as=0.0798 pd=0.84 ps=0.84
vd_0_pu1 d_0_pu1 0 0
vg_0_pu1 g_0_pu1 0 {vdd}
vs_0_pu1 s_0_pu1 0 {vdd}
vb_0_pu1 b_0_pu1 0 {vdd}
x0_pu1 d_0_pu1 g_0_pu1 s_0_pu1 b_0_pu1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
vd_0_pu2 d_0_pu2 0 {vdd}
vg_0_pu2 g_0_pu2 0 0
vs_0_pu2 s_0_pu2 0 {vdd}
vb_0_pu2 b_0_pu2 0 {vdd}
x0_pu2 d_0_pu2 g_0_pu2 s_0_pu2 b_0_pu2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
* state 1
vd_1_pd1 d_1_pd1 0 {vdd}
vg_1_pd1 g_1_pd1 0 0
vs_1_pd1 s_1_pd1 0 0
vb_1_pd1 b_1_pd1 0 0
x1_pd1 d_1_pd1 g_1_pd1 s_1_pd1 b_1_pd1 sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.145 as=0.145 pd=1.29 ps=1.29
vd_1_pd2 d_1_pd2 0 0
vg_1_pd2 g_1_pd2 0 {vdd}
vs_1_pd2 s_1_pd2 0 0
vb_1_pd2 b_1_pd2 0 0
x1_pd2 d_1_pd2 g_1_pd2 s_1_pd2 b_1_pd2 sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.145 as=0.145 pd=1.29 ps=1.29
vd_1_pg1 d_1_pg1 0 {vdd}
vg_1_pg1 g_1_pg1 0 0
vs_1_pg1 s_1_pg1 0 {vdd}
vb_1_pg1 b_1_pg1 0 0
x1_pg1 d_1_pg1 g_1_pg1 s_1_pg1 b_1_pg1 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0798 as=0.0798 pd=0.84 ps=0.84
vd_1_pg2 d_1_pg2 0 {vdd}
vg_1_pg2 g_1_pg2 0 0
vs_1_pg2 s_1_pg2 0 0
vb_1_pg2 b_1_pg2 0 0
x1_pg2 d_1_pg2 g_1_pg2 s_1_pg2 b_1_pg2 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0798 as=0.0798 pd=0.84 ps=0.84
vd_1_pu1 d_1_pu1 0 {vdd}
vg_1_pu1 g_1_pu1 0 0
vs_1_pu1 s_1_pu1 0 {vdd}
vb_1_pu1 b_1_pu1 0 {vdd}
x1_pu1 d_1_pu1 g_1_pu1 s_1_pu1 b_1_pu1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71
vd_1_pu2 d_1_pu2 0 0
vg_1_pu2 g_1_pu2 0 {vdd}
vs_1_pu2 s_1_pu2 0 {vdd}
vb_1_pu2 b_1_pu2 0 {vdd}
x1_pu2 d_1_pu2 g_1_pu2 s_1_pu2 b_1_pu2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.061 pd=0.71 ps=0.71

.control
tran 0.1n 20n
* cells: currents in pA at the end, storage nodes in V
meas tran idd_0 find i(vdd_c0) at=20n
meas tran ibl_0 find i(vbl_c0) at=20n
meas tran iblb_0 find i(vblb_c0) at=20n
meas tran iss_0 find i(vss_c0) at=20n
meas tran q_state0_v find v(xc0.q) at=20n
meas tran qb_state0_v find v(xc0.qb) at=20n
let cell_vdd_state0_pa = -1e12*idd_0
let cell_bl_state0_pa = -1e12*(ibl_0 + iblb_0)
let cell_vss_state0_pa = 1e12*iss_0
let cell_ua_state0 = 1e-6*(cell_vdd_state0_pa + cell_bl_state0_pa)
meas tran idd_1 find i(vdd_c1) at=20n
meas tran ibl_1 find i(vbl_c1) at=20n
meas tran iblb_1 find i(vblb_c1) at=20n
meas tran iss_1 find i(vss_c1) at=20n
meas tran q_state1_v find v(xc1.q) at=20n
meas tran qb_state1_v find v(xc1.qb) at=20n
let cell_vdd_state1_pa = -1e12*idd_1
let cell_bl_state1_pa = -1e12*(ibl_1 + iblb_1)
let cell_vss_state1_pa = 1e12*iss_1
let cell_ua_state1 = 1e-6*(cell_vdd_state1_pa + cell_bl_state1_pa)
* devices alone, from an operating point (no latch among them): power in at the terminals over
* VDD is the current from the VDD-held terminals
op
let st0_pd1_pa = -1e12*(i(vd_0_pd1)*v(d_0_pd1) + i(vg_0_pd1)*v(g_0_pd1) + i(vs_0_pd1)*v(s_0_pd1) + i(vb_0_pd1)*v(b_0_pd1))/v(vdd)
let st0_pd1_bulk_pa = 1e12*abs(i(vb_0_pd1))
let st0_pd1_sub_pa = st0_pd1_pa - st0_pd1_bulk_pa
let st0_pd2_pa = -1e12*(i(vd_0_pd2)*v(d_0_pd2) + i(vg_0_pd2)*v(g_0_pd2) + i(vs_0_pd2)*v(s_0_pd2) + i(vb_0_pd2)*v(b_0_pd2))/v(vdd)
let st0_pd2_bulk_pa = 1e12*abs(i(vb_0_pd2))
let st0_pd2_sub_pa = st0_pd2_pa - st0_pd2_bulk_pa
let st0_pg1_pa = -1e12*(i(vd_0_pg1)*v(d_0_pg1) + i(vg_0_pg1)*v(g_0_pg1) + i(vs_0_pg1)*v(s_0_pg1) + i(vb_0_pg1)*v(b_0_pg1))/v(vdd)
let st0_pg1_bulk_pa = 1e12*abs(i(vb_0_pg1))
let st0_pg1_sub_pa = st0_pg1_pa - st0_pg1_bulk_pa
let st0_pg2_pa = -1e12*(i(vd_0_pg2)*v(d_0_pg2) + i(vg_0_pg2)*v(g_0_pg2) + i(vs_0_pg2)*v(s_0_pg2) + i(vb_0_pg2)*v(b_0_pg2))/v(vdd)
let st0_pg2_bulk_pa = 1e12*abs(i(vb_0_pg2))
let st0_pg2_sub_pa = st0_pg2_pa - st0_pg2_bulk_pa
let st0_pu1_pa = -1e12*(i(vd_0_pu1)*v(d_0_pu1) + i(vg_0_pu1)*v(g_0_pu1) + i(vs_0_pu1)*v(s_0_pu1) + i(vb_0_pu1)*v(b_0_pu1))/v(vdd)
let st0_pu1_bulk_pa = 1e12*abs(i(vb_0_pu1))
let st0_pu1_sub_pa = st0_pu1_pa - st0_pu1_bulk_pa
let st0_pu2_pa = -1e12*(i(vd_0_pu2)*v(d_0_pu2) + i(vg_0_pu2)*v(g_0_pu2) + i(vs_0_pu2)*v(s_0_pu2) + i(vb_0_pu2)*v(b_0_pu2))/v(vdd)
let st0_pu2_bulk_pa = 1e12*abs(i(vb_0_pu2))
let st0_pu2_sub_pa = st0_pu2_pa - st0_pu2_bulk_pa
let pu_junction_pa = 0.5e12*abs(i(vb_jpu))
let st0_pu1_gidl_pa = st0_pu1_bulk_pa - pu_junction_pa
let proj_bl_state0_pa = -1e12*(i(vd_0_pg1) + i(vd_0_pg2))
let proj_state0_pa = st0_pd1_pa + st0_pd2_pa + st0_pg1_pa + st0_pg2_pa + st0_pu1_pa + st0_pu2_pa
let proj_vdd_state0_pa = proj_state0_pa - proj_bl_state0_pa
let projected_ua_state0 = 1e-6*proj_state0_pa
let cell_ua_state0 = tran1.cell_ua_state0
let cell_vdd_state0_pa = tran1.cell_vdd_state0_pa
let cell_bl_state0_pa = tran1.cell_bl_state0_pa
let cell_vss_state0_pa = tran1.cell_vss_state0_pa
let error_pct_state0 = 100*(projected_ua_state0 - cell_ua_state0)/cell_ua_state0
let st1_pd1_pa = -1e12*(i(vd_1_pd1)*v(d_1_pd1) + i(vg_1_pd1)*v(g_1_pd1) + i(vs_1_pd1)*v(s_1_pd1) + i(vb_1_pd1)*v(b_1_pd1))/v(vdd)
let st1_pd1_bulk_pa = 1e12*abs(i(vb_1_pd1))
let st1_pd1_sub_pa = st1_pd1_pa - st1_pd1_bulk_pa
let st1_pd2_pa = -1e12*(i(vd_1_pd2)*v(d_1_pd2) + i(vg_1_pd2)*v(g_1_pd2) + i(vs_1_pd2)*v(s_1_pd2) + i(vb_1_pd2)*v(b_1_pd2))/v(vdd)
let st1_pd2_bulk_pa = 1e12*abs(i(vb_1_pd2))
let st1_pd2_sub_pa = st1_pd2_pa - st1_pd2_bulk_pa
let st1_pg1_pa = -1e12*(i(vd_1_pg1)*v(d_1_pg1) + i(vg_1_pg1)*v(g_1_pg1) + i(vs_1_pg1)*v(s_1_pg1) + i(vb_1_pg1)*v(b_1_pg1))/v(vdd)
let st1_pg1_bulk_pa = 1e12*abs(i(vb_1_pg1))
let st1_pg1_sub_pa = st1_pg1_pa - st1_pg1_bulk_pa
let st1_pg2_pa = -1e12*(i(vd_1_pg2)*v(d_1_pg2) + i(vg_1_pg2)*v(g_1_pg2) + i(vs_1_pg2)*v(s_1_pg2) + i(vb_1_pg2)*v(b_1_pg2))/v(vdd)
let st1_pg2_bulk_pa = 1e12*abs(i(vb_1_pg2))
let st1_pg2_sub_pa = st1_pg2_pa - st1_pg2_bulk_pa
let st1_pu1_pa = -1e12*(i(vd_1_pu1)*v(d_1_pu1) + i(vg_1_pu1)*v(g_1_pu1) + i(vs_1_pu1)*v(s_1_pu1) + i(vb_1_pu1)*v(b_1_pu1))/v(vdd)
let st1_pu1_bulk_pa = 1e12*abs(i(vb_1_pu1))
let st1_pu1_sub_pa = st1_pu1_pa - st1_pu1_bulk_pa
let st1_pu2_pa = -1e12*(i(vd_1_pu2)*v(d_1_pu2) + i(vg_1_pu2)*v(g_1_pu2) + i(vs_1_pu2)*v(s_1_pu2) + i(vb_1_pu2)*v(b_1_pu2))/v(vdd)
let st1_pu2_bulk_pa = 1e12*abs(i(vb_1_pu2))
let st1_pu2_sub_pa = st1_pu2_pa - st1_pu2_bulk_pa
let st1_pu2_gidl_pa = st1_pu2_bulk_pa - pu_junction_pa
let proj_bl_state1_pa = -1e12*(i(vd_1_pg1) + i(vd_1_pg2))
let proj_state1_pa = st1_pd1_pa + st1_pd2_pa + st1_pg1_pa + st1_pg2_pa + st1_pu1_pa + st1_pu2_pa
let proj_vdd_state1_pa = proj_state1_pa - proj_bl_state1_pa
let projected_ua_state1 = 1e-6*proj_state1_pa
let cell_ua_state1 = tran1.cell_ua_state1
let cell_vdd_state1_pa = tran1.cell_vdd_state1_pa
let cell_bl_state1_pa = tran1.cell_bl_state1_pa
let cell_vss_state1_pa = tran1.cell_vss_state1_pa
let error_pct_state1 = 100*(projected_ua_state1 - cell_ua_state1)/cell_ua_state1
print cell_vdd_state0_pa cell_bl_state0_pa cell_vss_state0_pa
print proj_vdd_state0_pa proj_bl_state0_pa
print cell_ua_state0 projected_ua_state0 error_pct_state0
print st0_pd1_pa st0_pd1_sub_pa st0_pd1_bulk_pa
print st0_pd2_pa st0_pd2_sub_pa st0_pd2_bulk_pa
print st0_pg1_pa st0_pg1_sub_pa st0_pg1_bulk_pa
print st0_pg2_pa st0_pg2_sub_pa st0_pg2_bulk_pa
print st0_pu1_pa st0_pu1_sub_pa st0_pu1_bulk_pa st0_pu1_gidl_pa pu_junction_pa
print st0_pu2_pa st0_pu2_sub_pa st0_pu2_bulk_pa
print cell_vdd_state1_pa cell_bl_state1_pa cell_vss_state1_pa
print proj_vdd_state1_pa proj_bl_state1_pa
print cell_ua_state1 projected_ua_state1 error_pct_state1
print st1_pd1_pa st1_pd1_sub_pa st1_pd1_bulk_pa
print st1_pd2_pa st1_pd2_sub_pa st1_pd2_bulk_pa
print st1_pg1_pa st1_pg1_sub_pa st1_pg1_bulk_pa
print st1_pg2_pa st1_pg2_sub_pa st1_pg2_bulk_pa
print st1_pu1_pa st1_pu1_sub_pa st1_pu1_bulk_pa
print st1_pu2_pa st1_pu2_sub_pa st1_pu2_bulk_pa st1_pu2_gidl_pa
.endc
.end

