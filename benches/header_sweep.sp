* header_sweep: on- and off-current of a W 100 um (20 fingers) PMOS header, pfet_01v8 and pfet_01v8_hvt, against L
* One operating point: on at |Vgs| = VDD, |Vds| = 90 mV (the droop budget); off at Vgs = 0, drain at 0 V (VDDP collapsed).
* Run at ss (on-resistance) and ff (off-current); the header takes the L of least gate area
* (W x L at equal on-resistance) whose off-current at the size needed stays far inside 0.15 uA.
* Junctions: 20 fingers of 5 um; drain and source strips 0.29 um, each shared by two fingers.
vdd vdd 0 {vdd}
vdp vdp 0 {vdd-0.09}

von_p0p15 vdp don_p0p15 0
Xon_p0p15 don_p0p15 0 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
voff_p0p15 doff_p0p15 0 0
Xoff_p0p15 doff_p0p15 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
von_p0p18 vdp don_p0p18 0
Xon_p0p18 don_p0p18 0 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
voff_p0p18 doff_p0p18 0 0
Xoff_p0p18 doff_p0p18 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
von_p0p25 vdp don_p0p25 0
Xon_p0p25 don_p0p25 0 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
voff_p0p25 doff_p0p25 0 0
Xoff_p0p25 doff_p0p25 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
von_p0p35 vdp don_p0p35 0
Xon_p0p35 don_p0p35 0 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.35 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
voff_p0p35 doff_p0p35 0 0
Xoff_p0p35 doff_p0p35 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.35 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
von_p0p5 vdp don_p0p5 0
Xon_p0p5 don_p0p5 0 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
voff_p0p5 doff_p0p5 0 0
Xoff_p0p5 doff_p0p5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
von_h0p15 vdp don_h0p15 0
Xon_h0p15 don_h0p15 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
voff_h0p15 doff_h0p15 0 0
Xoff_h0p15 doff_h0p15 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
von_h0p18 vdp don_h0p18 0
Xon_h0p18 don_h0p18 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.18 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
voff_h0p18 doff_h0p18 0 0
Xoff_h0p18 doff_h0p18 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.18 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
von_h0p25 vdp don_h0p25 0
Xon_h0p25 don_h0p25 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.25 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
voff_h0p25 doff_h0p25 0 0
Xoff_h0p25 doff_h0p25 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.25 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
von_h0p35 vdp don_h0p35 0
Xon_h0p35 don_h0p35 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.35 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
voff_h0p35 doff_h0p35 0 0
Xoff_h0p35 doff_h0p35 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.35 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
von_h0p5 vdp don_h0p5 0
Xon_h0p5 don_h0p5 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.5 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
voff_h0p5 doff_h0p5 0 0
Xoff_h0p5 doff_h0p5 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.5 nf=20 ad=14.50 as=14.50 pd=6.38 ps=6.38
.option gmin=1e-15
.control
op
let ron_p0p15_ohm_um = -0.09/i(von_p0p15)*100
let ioff_p0p15_pa_um = i(voff_p0p15)/100*1e12
let fom_p0p15 = ron_p0p15_ohm_um*ioff_p0p15_pa_um
print ron_p0p15_ohm_um ioff_p0p15_pa_um
let ron_p0p18_ohm_um = -0.09/i(von_p0p18)*100
let ioff_p0p18_pa_um = i(voff_p0p18)/100*1e12
let fom_p0p18 = ron_p0p18_ohm_um*ioff_p0p18_pa_um
print ron_p0p18_ohm_um ioff_p0p18_pa_um
let ron_p0p25_ohm_um = -0.09/i(von_p0p25)*100
let ioff_p0p25_pa_um = i(voff_p0p25)/100*1e12
let fom_p0p25 = ron_p0p25_ohm_um*ioff_p0p25_pa_um
print ron_p0p25_ohm_um ioff_p0p25_pa_um
let ron_p0p35_ohm_um = -0.09/i(von_p0p35)*100
let ioff_p0p35_pa_um = i(voff_p0p35)/100*1e12
let fom_p0p35 = ron_p0p35_ohm_um*ioff_p0p35_pa_um
print ron_p0p35_ohm_um ioff_p0p35_pa_um
let ron_p0p5_ohm_um = -0.09/i(von_p0p5)*100
let ioff_p0p5_pa_um = i(voff_p0p5)/100*1e12
let fom_p0p5 = ron_p0p5_ohm_um*ioff_p0p5_pa_um
print ron_p0p5_ohm_um ioff_p0p5_pa_um
let ron_h0p15_ohm_um = -0.09/i(von_h0p15)*100
let ioff_h0p15_pa_um = i(voff_h0p15)/100*1e12
let fom_h0p15 = ron_h0p15_ohm_um*ioff_h0p15_pa_um
print ron_h0p15_ohm_um ioff_h0p15_pa_um
let ron_h0p18_ohm_um = -0.09/i(von_h0p18)*100
let ioff_h0p18_pa_um = i(voff_h0p18)/100*1e12
let fom_h0p18 = ron_h0p18_ohm_um*ioff_h0p18_pa_um
print ron_h0p18_ohm_um ioff_h0p18_pa_um
let ron_h0p25_ohm_um = -0.09/i(von_h0p25)*100
let ioff_h0p25_pa_um = i(voff_h0p25)/100*1e12
let fom_h0p25 = ron_h0p25_ohm_um*ioff_h0p25_pa_um
print ron_h0p25_ohm_um ioff_h0p25_pa_um
let ron_h0p35_ohm_um = -0.09/i(von_h0p35)*100
let ioff_h0p35_pa_um = i(voff_h0p35)/100*1e12
let fom_h0p35 = ron_h0p35_ohm_um*ioff_h0p35_pa_um
print ron_h0p35_ohm_um ioff_h0p35_pa_um
let ron_h0p5_ohm_um = -0.09/i(von_h0p5)*100
let ioff_h0p5_pa_um = i(voff_h0p5)/100*1e12
let fom_h0p5 = ron_h0p5_ohm_um*ioff_h0p5_pa_um
print ron_h0p5_ohm_um ioff_h0p5_pa_um
.endc
.end
