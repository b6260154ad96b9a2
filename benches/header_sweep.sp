* header_sweep: on- and off-current of a W 100 um PMOS header, pfet_01v8 and pfet_01v8_hvt, against L
* One operating point: on at |Vgs| = VDD, |Vds| = 90 mV (the droop budget); off at Vgs = 0, drain at
* 0 V (VDDP held there by the discharge device in sleep), source and n-well at VDD.
* Run at ss (on-resistance) and ff (off-current): `signoff sim signoff/erdkeep.toml header_sweep
* --corner ss,ff`. The header takes the device and L of least on-resistance (ss) x off-current (ff),
* then the W whose off-current at ff keeps its standby share at or under ~70 pA.
* Geometry: the header's own fingers, 10 um each (the kit's wide bin, W 7-100 um a finger): W 100 is
* 10 fingers, 5 drain strips and 6 source strips of 0.29 um; every drain strip and 4 source strips
* are shared by two fingers. pd and ps include the gate edges (the cards' permod = 1). The three
* best lengths again at 5, 7 and 20 um fingers (X_fN): the cards' width bins move the off-current.
* Figures a device X: ron_X_ohm_um (on-resistance x W), ioff_X_pa_um (off-current into the drain,
* per um), ibulk_X_pa_um (of it, the part from the n-well: drain junction and GIDL; the rest is the
* channel's). X: p = pfet_01v8, h = pfet_01v8_hvt, then L (p0p25: pfet_01v8 L 0.25).
vdd vdd 0 {vdd}
vdp vdp 0 {vdd-0.09}

von_p0p15 vdp don_p0p15 0
Xon_p0p15 don_p0p15 0 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
voff_p0p15 doff_p0p15 0 0
vb_p0p15 vdd boff_p0p15 0
Xoff_p0p15 doff_p0p15 vdd vdd boff_p0p15 sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
von_p0p18 vdp don_p0p18 0
Xon_p0p18 don_p0p18 0 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
voff_p0p18 doff_p0p18 0 0
vb_p0p18 vdd boff_p0p18 0
Xoff_p0p18 doff_p0p18 vdd vdd boff_p0p18 sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
von_p0p25 vdp don_p0p25 0
Xon_p0p25 don_p0p25 0 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
voff_p0p25 doff_p0p25 0 0
vb_p0p25 vdd boff_p0p25 0
Xoff_p0p25 doff_p0p25 vdd vdd boff_p0p25 sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
von_p0p3 vdp don_p0p3 0
Xon_p0p3 don_p0p3 0 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.3 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
voff_p0p3 doff_p0p3 0 0
vb_p0p3 vdd boff_p0p3 0
Xoff_p0p3 doff_p0p3 vdd vdd boff_p0p3 sky130_fd_pr__pfet_01v8 w=100 l=0.3 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
von_p0p35 vdp don_p0p35 0
Xon_p0p35 don_p0p35 0 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
voff_p0p35 doff_p0p35 0 0
vb_p0p35 vdd boff_p0p35 0
Xoff_p0p35 doff_p0p35 vdd vdd boff_p0p35 sky130_fd_pr__pfet_01v8 w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
von_p0p4 vdp don_p0p4 0
Xon_p0p4 don_p0p4 0 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
voff_p0p4 doff_p0p4 0 0
vb_p0p4 vdd boff_p0p4 0
Xoff_p0p4 doff_p0p4 vdd vdd boff_p0p4 sky130_fd_pr__pfet_01v8 w=100 l=0.4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
von_p0p5 vdp don_p0p5 0
Xon_p0p5 don_p0p5 0 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
voff_p0p5 doff_p0p5 0 0
vb_p0p5 vdd boff_p0p5 0
Xoff_p0p5 doff_p0p5 vdd vdd boff_p0p5 sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
von_h0p15 vdp don_h0p15 0
Xon_h0p15 don_h0p15 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
voff_h0p15 doff_h0p15 0 0
vb_h0p15 vdd boff_h0p15 0
Xoff_h0p15 doff_h0p15 vdd vdd boff_h0p15 sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
von_h0p18 vdp don_h0p18 0
Xon_h0p18 don_h0p18 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.18 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
voff_h0p18 doff_h0p18 0 0
vb_h0p18 vdd boff_h0p18 0
Xoff_h0p18 doff_h0p18 vdd vdd boff_h0p18 sky130_fd_pr__pfet_01v8_hvt w=100 l=0.18 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
von_h0p25 vdp don_h0p25 0
Xon_h0p25 don_h0p25 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.25 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
voff_h0p25 doff_h0p25 0 0
vb_h0p25 vdd boff_h0p25 0
Xoff_h0p25 doff_h0p25 vdd vdd boff_h0p25 sky130_fd_pr__pfet_01v8_hvt w=100 l=0.25 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
von_h0p3 vdp don_h0p3 0
Xon_h0p3 don_h0p3 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.3 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
voff_h0p3 doff_h0p3 0 0
vb_h0p3 vdd boff_h0p3 0
Xoff_h0p3 doff_h0p3 vdd vdd boff_h0p3 sky130_fd_pr__pfet_01v8_hvt w=100 l=0.3 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
von_h0p35 vdp don_h0p35 0
Xon_h0p35 don_h0p35 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
voff_h0p35 doff_h0p35 0 0
vb_h0p35 vdd boff_h0p35 0
Xoff_h0p35 doff_h0p35 vdd vdd boff_h0p35 sky130_fd_pr__pfet_01v8_hvt w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
von_h0p4 vdp don_h0p4 0
Xon_h0p4 don_h0p4 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
voff_h0p4 doff_h0p4 0 0
vb_h0p4 vdd boff_h0p4 0
Xoff_h0p4 doff_h0p4 vdd vdd boff_h0p4 sky130_fd_pr__pfet_01v8_hvt w=100 l=0.4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
von_h0p5 vdp don_h0p5 0
Xon_h0p5 don_h0p5 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
voff_h0p5 doff_h0p5 0 0
vb_h0p5 vdd boff_h0p5 0
Xoff_h0p5 doff_h0p5 vdd vdd boff_h0p5 sky130_fd_pr__pfet_01v8_hvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
von_p0p3_f5 vdp don_p0p3_f5 0
Xon_p0p3_f5 don_p0p3_f5 0 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.3 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
voff_p0p3_f5 doff_p0p3_f5 0 0
vb_p0p3_f5 vdd boff_p0p3_f5 0
Xoff_p0p3_f5 doff_p0p3_f5 vdd vdd boff_p0p3_f5 sky130_fd_pr__pfet_01v8 w=100 l=0.3 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
von_p0p3_f7 vdp don_p0p3_f7 0
Xon_p0p3_f7 don_p0p3_f7 0 vdd vdd sky130_fd_pr__pfet_01v8 w=98 l=0.3 nf=14 ad=14.21 as=16.24 pd=102.06 ps=116.64
voff_p0p3_f7 doff_p0p3_f7 0 0
vb_p0p3_f7 vdd boff_p0p3_f7 0
Xoff_p0p3_f7 doff_p0p3_f7 vdd vdd boff_p0p3_f7 sky130_fd_pr__pfet_01v8 w=98 l=0.3 nf=14 ad=14.21 as=16.24 pd=102.06 ps=116.64
von_p0p3_f20 vdp don_p0p3_f20 0
Xon_p0p3_f20 don_p0p3_f20 0 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.3 nf=5 ad=11.6 as=17.4 pd=81.16 ps=121.74
voff_p0p3_f20 doff_p0p3_f20 0 0
vb_p0p3_f20 vdd boff_p0p3_f20 0
Xoff_p0p3_f20 doff_p0p3_f20 vdd vdd boff_p0p3_f20 sky130_fd_pr__pfet_01v8 w=100 l=0.3 nf=5 ad=11.6 as=17.4 pd=81.16 ps=121.74
von_p0p35_f5 vdp don_p0p35_f5 0
Xon_p0p35_f5 don_p0p35_f5 0 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.35 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
voff_p0p35_f5 doff_p0p35_f5 0 0
vb_p0p35_f5 vdd boff_p0p35_f5 0
Xoff_p0p35_f5 doff_p0p35_f5 vdd vdd boff_p0p35_f5 sky130_fd_pr__pfet_01v8 w=100 l=0.35 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
von_p0p35_f7 vdp don_p0p35_f7 0
Xon_p0p35_f7 don_p0p35_f7 0 vdd vdd sky130_fd_pr__pfet_01v8 w=98 l=0.35 nf=14 ad=14.21 as=16.24 pd=102.06 ps=116.64
voff_p0p35_f7 doff_p0p35_f7 0 0
vb_p0p35_f7 vdd boff_p0p35_f7 0
Xoff_p0p35_f7 doff_p0p35_f7 vdd vdd boff_p0p35_f7 sky130_fd_pr__pfet_01v8 w=98 l=0.35 nf=14 ad=14.21 as=16.24 pd=102.06 ps=116.64
von_p0p35_f20 vdp don_p0p35_f20 0
Xon_p0p35_f20 don_p0p35_f20 0 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.35 nf=5 ad=11.6 as=17.4 pd=81.16 ps=121.74
voff_p0p35_f20 doff_p0p35_f20 0 0
vb_p0p35_f20 vdd boff_p0p35_f20 0
Xoff_p0p35_f20 doff_p0p35_f20 vdd vdd boff_p0p35_f20 sky130_fd_pr__pfet_01v8 w=100 l=0.35 nf=5 ad=11.6 as=17.4 pd=81.16 ps=121.74
von_h0p25_f5 vdp don_h0p25_f5 0
Xon_h0p25_f5 don_h0p25_f5 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.25 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
voff_h0p25_f5 doff_h0p25_f5 0 0
vb_h0p25_f5 vdd boff_h0p25_f5 0
Xoff_h0p25_f5 doff_h0p25_f5 vdd vdd boff_h0p25_f5 sky130_fd_pr__pfet_01v8_hvt w=100 l=0.25 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
von_h0p25_f7 vdp don_h0p25_f7 0
Xon_h0p25_f7 don_h0p25_f7 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=98 l=0.25 nf=14 ad=14.21 as=16.24 pd=102.06 ps=116.64
voff_h0p25_f7 doff_h0p25_f7 0 0
vb_h0p25_f7 vdd boff_h0p25_f7 0
Xoff_h0p25_f7 doff_h0p25_f7 vdd vdd boff_h0p25_f7 sky130_fd_pr__pfet_01v8_hvt w=98 l=0.25 nf=14 ad=14.21 as=16.24 pd=102.06 ps=116.64
von_h0p25_f20 vdp don_h0p25_f20 0
Xon_h0p25_f20 don_h0p25_f20 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.25 nf=5 ad=11.6 as=17.4 pd=81.16 ps=121.74
voff_h0p25_f20 doff_h0p25_f20 0 0
vb_h0p25_f20 vdd boff_h0p25_f20 0
Xoff_h0p25_f20 doff_h0p25_f20 vdd vdd boff_h0p25_f20 sky130_fd_pr__pfet_01v8_hvt w=100 l=0.25 nf=5 ad=11.6 as=17.4 pd=81.16 ps=121.74
* leakage in fractions of a pA: gmin below it (DR-4)
.option gmin=1e-18
.control
op
let ron_p0p15_ohm_um = -0.09/i(von_p0p15)*100
let ioff_p0p15_pa_um = i(voff_p0p15)/100*1e12
let ibulk_p0p15_pa_um = i(vb_p0p15)/100*1e12
print ron_p0p15_ohm_um ioff_p0p15_pa_um ibulk_p0p15_pa_um
let ron_p0p18_ohm_um = -0.09/i(von_p0p18)*100
let ioff_p0p18_pa_um = i(voff_p0p18)/100*1e12
let ibulk_p0p18_pa_um = i(vb_p0p18)/100*1e12
print ron_p0p18_ohm_um ioff_p0p18_pa_um ibulk_p0p18_pa_um
let ron_p0p25_ohm_um = -0.09/i(von_p0p25)*100
let ioff_p0p25_pa_um = i(voff_p0p25)/100*1e12
let ibulk_p0p25_pa_um = i(vb_p0p25)/100*1e12
print ron_p0p25_ohm_um ioff_p0p25_pa_um ibulk_p0p25_pa_um
let ron_p0p3_ohm_um = -0.09/i(von_p0p3)*100
let ioff_p0p3_pa_um = i(voff_p0p3)/100*1e12
let ibulk_p0p3_pa_um = i(vb_p0p3)/100*1e12
print ron_p0p3_ohm_um ioff_p0p3_pa_um ibulk_p0p3_pa_um
let ron_p0p35_ohm_um = -0.09/i(von_p0p35)*100
let ioff_p0p35_pa_um = i(voff_p0p35)/100*1e12
let ibulk_p0p35_pa_um = i(vb_p0p35)/100*1e12
print ron_p0p35_ohm_um ioff_p0p35_pa_um ibulk_p0p35_pa_um
let ron_p0p4_ohm_um = -0.09/i(von_p0p4)*100
let ioff_p0p4_pa_um = i(voff_p0p4)/100*1e12
let ibulk_p0p4_pa_um = i(vb_p0p4)/100*1e12
print ron_p0p4_ohm_um ioff_p0p4_pa_um ibulk_p0p4_pa_um
let ron_p0p5_ohm_um = -0.09/i(von_p0p5)*100
let ioff_p0p5_pa_um = i(voff_p0p5)/100*1e12
let ibulk_p0p5_pa_um = i(vb_p0p5)/100*1e12
print ron_p0p5_ohm_um ioff_p0p5_pa_um ibulk_p0p5_pa_um
let ron_h0p15_ohm_um = -0.09/i(von_h0p15)*100
let ioff_h0p15_pa_um = i(voff_h0p15)/100*1e12
let ibulk_h0p15_pa_um = i(vb_h0p15)/100*1e12
print ron_h0p15_ohm_um ioff_h0p15_pa_um ibulk_h0p15_pa_um
let ron_h0p18_ohm_um = -0.09/i(von_h0p18)*100
let ioff_h0p18_pa_um = i(voff_h0p18)/100*1e12
let ibulk_h0p18_pa_um = i(vb_h0p18)/100*1e12
print ron_h0p18_ohm_um ioff_h0p18_pa_um ibulk_h0p18_pa_um
let ron_h0p25_ohm_um = -0.09/i(von_h0p25)*100
let ioff_h0p25_pa_um = i(voff_h0p25)/100*1e12
let ibulk_h0p25_pa_um = i(vb_h0p25)/100*1e12
print ron_h0p25_ohm_um ioff_h0p25_pa_um ibulk_h0p25_pa_um
let ron_h0p3_ohm_um = -0.09/i(von_h0p3)*100
let ioff_h0p3_pa_um = i(voff_h0p3)/100*1e12
let ibulk_h0p3_pa_um = i(vb_h0p3)/100*1e12
print ron_h0p3_ohm_um ioff_h0p3_pa_um ibulk_h0p3_pa_um
let ron_h0p35_ohm_um = -0.09/i(von_h0p35)*100
let ioff_h0p35_pa_um = i(voff_h0p35)/100*1e12
let ibulk_h0p35_pa_um = i(vb_h0p35)/100*1e12
print ron_h0p35_ohm_um ioff_h0p35_pa_um ibulk_h0p35_pa_um
let ron_h0p4_ohm_um = -0.09/i(von_h0p4)*100
let ioff_h0p4_pa_um = i(voff_h0p4)/100*1e12
let ibulk_h0p4_pa_um = i(vb_h0p4)/100*1e12
print ron_h0p4_ohm_um ioff_h0p4_pa_um ibulk_h0p4_pa_um
let ron_h0p5_ohm_um = -0.09/i(von_h0p5)*100
let ioff_h0p5_pa_um = i(voff_h0p5)/100*1e12
let ibulk_h0p5_pa_um = i(vb_h0p5)/100*1e12
print ron_h0p5_ohm_um ioff_h0p5_pa_um ibulk_h0p5_pa_um
let ron_p0p3_f5_ohm_um = -0.09/i(von_p0p3_f5)*100
let ioff_p0p3_f5_pa_um = i(voff_p0p3_f5)/100*1e12
let ibulk_p0p3_f5_pa_um = i(vb_p0p3_f5)/100*1e12
print ron_p0p3_f5_ohm_um ioff_p0p3_f5_pa_um ibulk_p0p3_f5_pa_um
let ron_p0p3_f7_ohm_um = -0.09/i(von_p0p3_f7)*98
let ioff_p0p3_f7_pa_um = i(voff_p0p3_f7)/98*1e12
let ibulk_p0p3_f7_pa_um = i(vb_p0p3_f7)/98*1e12
print ron_p0p3_f7_ohm_um ioff_p0p3_f7_pa_um ibulk_p0p3_f7_pa_um
let ron_p0p3_f20_ohm_um = -0.09/i(von_p0p3_f20)*100
let ioff_p0p3_f20_pa_um = i(voff_p0p3_f20)/100*1e12
let ibulk_p0p3_f20_pa_um = i(vb_p0p3_f20)/100*1e12
print ron_p0p3_f20_ohm_um ioff_p0p3_f20_pa_um ibulk_p0p3_f20_pa_um
let ron_p0p35_f5_ohm_um = -0.09/i(von_p0p35_f5)*100
let ioff_p0p35_f5_pa_um = i(voff_p0p35_f5)/100*1e12
let ibulk_p0p35_f5_pa_um = i(vb_p0p35_f5)/100*1e12
print ron_p0p35_f5_ohm_um ioff_p0p35_f5_pa_um ibulk_p0p35_f5_pa_um
let ron_p0p35_f7_ohm_um = -0.09/i(von_p0p35_f7)*98
let ioff_p0p35_f7_pa_um = i(voff_p0p35_f7)/98*1e12
let ibulk_p0p35_f7_pa_um = i(vb_p0p35_f7)/98*1e12
print ron_p0p35_f7_ohm_um ioff_p0p35_f7_pa_um ibulk_p0p35_f7_pa_um
let ron_p0p35_f20_ohm_um = -0.09/i(von_p0p35_f20)*100
let ioff_p0p35_f20_pa_um = i(voff_p0p35_f20)/100*1e12
let ibulk_p0p35_f20_pa_um = i(vb_p0p35_f20)/100*1e12
print ron_p0p35_f20_ohm_um ioff_p0p35_f20_pa_um ibulk_p0p35_f20_pa_um
let ron_h0p25_f5_ohm_um = -0.09/i(von_h0p25_f5)*100
let ioff_h0p25_f5_pa_um = i(voff_h0p25_f5)/100*1e12
let ibulk_h0p25_f5_pa_um = i(vb_h0p25_f5)/100*1e12
print ron_h0p25_f5_ohm_um ioff_h0p25_f5_pa_um ibulk_h0p25_f5_pa_um
let ron_h0p25_f7_ohm_um = -0.09/i(von_h0p25_f7)*98
let ioff_h0p25_f7_pa_um = i(voff_h0p25_f7)/98*1e12
let ibulk_h0p25_f7_pa_um = i(vb_h0p25_f7)/98*1e12
print ron_h0p25_f7_ohm_um ioff_h0p25_f7_pa_um ibulk_h0p25_f7_pa_um
let ron_h0p25_f20_ohm_um = -0.09/i(von_h0p25_f20)*100
let ioff_h0p25_f20_pa_um = i(voff_h0p25_f20)/100*1e12
let ibulk_h0p25_f20_pa_um = i(vb_h0p25_f20)/100*1e12
print ron_h0p25_f20_ohm_um ioff_h0p25_f20_pa_um ibulk_h0p25_f20_pa_um
.endc
.end
