* header bench: off-current with VDDP collapsed, VDDP droop under the periphery's cycle current,
* VDDP settle time after hdr_off falls from VDDP at 0 V with the decap discharged. The header
* holds the VDDP discharge device (gate hdr_off): its current is read apart where it flows.
* Four instances, each on its own VDD source; hdr_off driven by sky130_fd_sc_hd__buf_2 on a
* bench supply apart, fed from PWL with 100 ps edges.
* Figures: ihdr_off_ua (x1), vddp_droop_mv (x2), vddp_settle_ns and the in-rush peak
* ihdr_inrush_ma (x3); VDDP's capacitance over a 0-to-VDD swing, vddp_cap_pf (x4).

vbench vb 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}

* x1: header off (hdr_off high), VDDP held at 0 V; its current from vdd1 is the off-current
* (channel and the VDDP-to-n-well junction). The discharge device (on, drain and source at 0 V)
* draws nothing, and none of its current reaches the header's vdd pin.
vin1 in1 0 pwl(0 {vdd})
xb1 in1 0 0 vb vb off1 sky130_fd_sc_hd__buf_2
vp1 vddp1 0 0
x1 vdd1 vddp1 off1 0 header

* x2: header on, periphery load of 6 mA peaks, 0.5 ns wide (0.1 ns edges, 0.4 ns top), at both
* clk edges of a 50 MHz cycle: 2 x 3 pC per 20 ns = 0.3 mA average. Load from t = 20 ns.
vin2 in2 0 pwl(0 0)
xb2 in2 0 0 vb vb off2 sky130_fd_sc_hd__buf_2
x2 vdd2 vddp2 off2 0 header
iload vddp2 0 pulse(0 6m 20n 0.1n 0.1n 0.4n 10n)

* x3: VDDP and decap at 0 V (.ic), header off; hdr_off falls at t = 20 ns.
vin3 in3 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xb3 in3 0 0 vb vb off3 sky130_fd_sc_hd__buf_2
x3 vdd3 vddp3 off3 0 header
.ic v(vddp3)=0
vref3 ref3 0 {vdd-0.05}
vhalf half 0 {vdd/2}

* x4: header off, VDDP ramped from 0 V to VDD by a source: the charge it takes over VDD. The
* discharge device is on: its drain current is taken from the source's. It is read on xdc4, a copy
* of the discharge device (nfet_01v8 W 4 L 0.25 with its drawn junctions, as cells/header.spice
* has it) whose gate and drain follow x4's hdr_off and VDDP through unity voltage sources, source
* and body at 0 V: its channel current (device probe) is the block's device's at the block's
* terminal voltages. The drawn header is simulated from its extraction, which is flat and names
* its devices in its own order, so no device probe reaches the block's own (docs/failures.md
* HD1). The copy loads nothing.
vin4 in4 0 pwl(0 {vdd})
xb4 in4 0 0 vb vb off4 sky130_fd_sc_hd__buf_2
vp4 vddp4 0 pwl(0 0 150n 0 152n {vdd})
x4 vdd4 vddp4 off4 0 header
vdd4 vdd4 0 {vdd}
* the discharge's copy; keep it the device of cells/header.spice
eg4 g4c 0 off4 0 1
ed4 d4c 0 vddp4 0 1
xdc4 d4c g4c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

.option gmin=1e-15
.tran 10p 220n 0 20p
.meas tran i1 avg i(vdd1) from=150n to=220n
.meas tran ihdr_off_ua param='-i1*1e6'
.meas tran vmin2 min v(vddp2) from=40n to=220n
.meas tran vddp_droop_mv param='(vdd-vmin2)*1000'
.meas tran toff3 when v(off3)=v(half) fall=1
.meas tran ton3 when v(vddp3)=v(ref3) rise=last
.meas tran vddp_settle_ns param='(ton3-toff3)*1e9'
.meas tran i3 min i(vdd3) from=20n to=40n
.meas tran ihdr_inrush_ma param='-i3*1e3'
.save v(vddp2) v(off3) v(vddp3) v(ref3) v(half) i(vdd1) i(vdd3) i(vp4) @m.xdc4.msky130_fd_pr__nfet_01v8[id]
.meas tran q4 integ i(vp4) from=140n to=170n
.meas tran q4dis integ @m.xdc4.msky130_fd_pr__nfet_01v8[id] from=140n to=170n
.meas tran vddp_cap_pf param='-(q4+q4dis)/vdd*1e12'
.end
