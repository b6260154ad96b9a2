* vddp_discharge bench: the header's VDDP discharge device at sleep entry, in the retention supply
* mode and at wake, with the header's gate driven by the wake block itself, as in the macro.
* Three copies of the wake block and the header, each on its own supply; clk held low; sleep
* through a kit buf_2 on the copy's own supply (sleep follows vdd). The header's vdd pin is on a
* 0 V sense source, so its current reads apart from the wake block's. VDDP carries 1.3 pF beside
* the decap's 4.7-5.2 pF: the 32 bitlines' ~0.9 pF, which reach VDDP through the precharge PMOS in
* sleep, and the periphery's own nets: ~6 pF in all.
* Supplies: sleep changes only with vdd within 1.62-1.98 V, so entry, ramp and wake run at
* vop = max(vdd, 1.62 V): the corner's vdd; the settled sleep runs at vdd itself, so that
* `--at vdd=0.55` puts it at the retention supply.
*   d1 (vd1 = vop): active, then sleep rises at 20 ns and falls at 160 ns.
*   d2 (vr): sleep rises at 20 ns; vr ramps from vop to vret = 0.55 V from 121 ns (t_ret = 100 ns
*       after sleep's rise) in 100 ns (the fastest ramp allowed), stays to 300 ns, is back at vop
*       by 400 ns; sleep falls at 420 ns.
*   d3 (vd3 = vdd): sleep held high, settled: VDDP, and the header's own current from vdd.
* Figures:
*   vddp_discharge_ns  sleep's rise (50%) to VDDP under 50 mV (d1); vddp_at_tret_mv: VDDP t_ret
*                      after sleep's rise
*   ihdr_entry_ma      the header's peak current from vdd while hdr_off rises (d1): the through
*                      current of sleep entry
*   ihdr_inrush_ma, qhdr_wake_pc  the header's peak current and charge from vdd in the 40 ns after
*                      sleep falls (d1)
*   idis_wake_ma, qdis_wake_pc  the discharge device's peak drain current and charge over the same
*                      40 ns: the through current from vdd via the header; thru_wake_pct = their
*                      charge over the header's. Read on xdc1, a copy of the discharge device
*                      (nfet_01v8 W 4 L 0.25 with its drawn junctions, as cells/header.spice has
*                      it) whose gate and drain follow d1's hdr_off and VDDP through unity
*                      voltage sources, source and body at 0 V; its channel current (device
*                      probe, no displacement current) is the block's device's at the terminal
*                      voltages the block sees. The drawn header is simulated from its extraction,
*                      which is flat and names its devices in its own order, so no device probe
*                      reaches the block's own (docs/failures.md HD1). The copy loads nothing.
*   vddp_settle_ns     sleep's fall (50%) to VDDP within 50 mV of vdd (d1)
*   vddp_ramp_start_mv, vddp_ret_max_mv  VDDP when vr starts down, and its highest from then until
*                      vr is back (d2); hdr_off_ret_mv: vr - hdr_off, largest over the same span
*   vddp_sleep_mv, ihdr_sleep_pa  VDDP's highest and the header's mean vdd-pin current over
*                      300-520 ns of the settled sleep (d3): the header's standby share with the
*                      discharge in place
* `signoff sim signoff/erdkeep.toml vddp_discharge --corner ss`, and `--at vdd=0.55` (d3 at the
* retention supply, the rest as at the corner's 1.62 V).
.param vret=0.55
.param vop={max(vdd, 1.62)}

vd1 vd1 0 {vop}
vr vr 0 pwl(0 {vop} 121n {vop} 221n {vret} 300n {vret} 400n {vop})
vd3 vd3 0 {vdd}
vclk clk 0 0

* d1: sleep entry and wake at vop
vs1 s1in 0 pwl(0 0 20n 0 20.1n {vop} 160n {vop} 160.1n 0)
xbs1 s1in 0 0 vd1 vd1 sleep1 sky130_fd_sc_hd__buf_2
xw1 vd1 0 clk sleep1 rdy1 slp1 off1 wake
vsh1 vd1 h1 0
xh1 h1 p1 off1 0 header
cl1 p1 0 1.3p
* the discharge's copy, for its current (the figures above); keep it the device of cells/header.spice
edg1 g1c 0 off1 0 1
edd1 d1c 0 p1 0 1
xdc1 d1c g1c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* d2: sleep, vdd down to vret and back, wake
vs2 s2in 0 pwl(0 0 20n 0 20.1n 1 420n 1 420.1n 0)
bs2 s2x 0 v=v(s2in)*v(vr)
xbs2 s2x 0 0 vr vr sleep2 sky130_fd_sc_hd__buf_2
xw2 vr 0 clk sleep2 rdy2 slp2 off2 wake
xh2 vr p2 off2 0 header
cl2 p2 0 1.3p

* d3: settled sleep
vs3 s3in 0 {vdd}
xbs3 s3in 0 0 vd3 vd3 sleep3 sky130_fd_sc_hd__buf_2
xw3 vd3 0 clk sleep3 rdy3 slp3 off3 wake
vsh3 vd3 h3 0
xh3 h3 p3 off3 0 header
cl3 p3 0 1.3p

* the header's current is ~3 pA at the cold corners (under 0.001 pA there at 0.6 V, a run before V_ret was set at 0.55 V): gmin under
* it (DR-4), vntol as the wake bench (docs/failures.md F6), abstol 1e-15 (H3)
.option gmin=1e-18 abstol=1e-15 vntol=1e-9
.control
save v(vd1) v(vr) v(sleep1) v(p1) i(vsh1) @m.xdc1.msky130_fd_pr__nfet_01v8[id] v(p2) v(off2) v(p3) i(vsh3)
tran 20p 520n 0 0.2n
let vsup = v(vd1)[0]
let half = vsup / 2
let vtop = vsup - 0.05
* d3: settled sleep
meas tran i3 avg i(vsh3) from=300n to=520n
meas tran v3 max v(p3) from=300n to=520n
let ihdr_sleep_pa = i3 * 1e12
let vddp_sleep_mv = v3 * 1000
print vddp_sleep_mv ihdr_sleep_pa
* d2: the retention supply
meas tran v2s find v(p2) at=121n
meas tran v2m max v(p2) from=121n to=400n
let gap = v(vr) - v(off2)
meas tran g2 max gap from=121n to=400n
let vddp_ramp_start_mv = abs(v2s) * 1000
let vddp_ret_max_mv = v2m * 1000
let hdr_off_ret_mv = g2 * 1000
print vddp_ramp_start_mv vddp_ret_max_mv hdr_off_ret_mv
* d1: sleep entry
let ts = -1
meas tran ts when v(sleep1)=$&half rise=1
let tlow = -1
if ts gt 0
  let t1 = ts + 60n
  meas tran v1min min v(p1) from=$&ts to=$&t1
  if v1min lt 0.05
    meas tran tlow when v(p1)=0.05 fall=1 td=$&ts
  end
end
if tlow gt 0
  let vddp_discharge_ns = (tlow - ts) * 1e9
  let tr = ts + 100n
  meas tran v1r find v(p1) at=$&tr
  let vddp_at_tret_mv = abs(v1r) * 1000
  meas tran i1e max i(vsh1) from=$&ts to=$&t1
  let ihdr_entry_ma = i1e * 1000
  print vddp_discharge_ns vddp_at_tret_mv ihdr_entry_ma
else
  echo vddp_discharge_ns = failed
end
* d1: wake
let tw = -1
meas tran tw when v(sleep1)=$&half fall=1
let tset = -1
if tw gt 0
  let t2 = tw + 40n
  meas tran v1max max v(p1) from=$&tw to=$&t2
  if v1max gt vtop
    meas tran tset when v(p1)=$&vtop rise=1 td=$&tw
  end
end
if tset gt 0
  let vddp_settle_ns = (tset - tw) * 1e9
  meas tran i1w max i(vsh1) from=$&tw to=$&t2
  meas tran q1w integ i(vsh1) from=$&tw to=$&t2
  let tw0 = tw - 1n
  meas tran idw max @m.xdc1.msky130_fd_pr__nfet_01v8[id] from=$&tw0 to=$&t2
  meas tran qdw integ @m.xdc1.msky130_fd_pr__nfet_01v8[id] from=$&tw0 to=$&t2
  let ihdr_inrush_ma = i1w * 1000
  let qhdr_wake_pc = q1w * 1e12
  let idis_wake_ma = idw * 1000
  let qdis_wake_pc = qdw * 1e12
  let thru_wake_pct = 100 * qdw / q1w
  print vddp_settle_ns ihdr_inrush_ma qhdr_wake_pc idis_wake_ma qdis_wake_pc thru_wake_pct
else
  echo vddp_settle_ns = failed
end
.endc
.end
