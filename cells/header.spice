* erdkeep header: the PMOS that gates the periphery's rail VDDP from VDD, and VDDP's decap.
* Ports: vdd vddp hdr_off vss. hdr_off high = header off (sleep); its n-well is on vdd.
.subckt header vdd vddp hdr_off vss
* header: pfet_01v8 W 600 L 0.25, 60 fingers of 10 um. On/off sweep (benches/header_sweep.sp,
* W 100, 20 fingers): at ss -40 C 1.62 V, |Vds| 90 mV, L 0.25 gives 7.3 kohm*um; at ff 85 C
* 1.98 V with VDDP at 0 V it leaks 0.39 pA/um. L 0.15 leaks 32 nA/um, L 0.18 81 pA/um; L 0.35 and
* 0.5 (and hvt L 0.25) leak 0.05-0.15 pA/um but need 1.9x, 3.7x (1.16x) the gate area for the same
* on-resistance. W 600: ~12 ohm at ss, so 6 mA peaks droop VDDP 67 mV (benches/header.sp, ss);
* off-current 0.21 nA at ff.
* Junctions: 30 drain and 31 source strips of 0.29 um, inner ones shared by two fingers.
Xhdr vddp hdr_off vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.25 nf=60 ad=87 as=90 pd=17.4 ps=38
* VDDP decap: 30 nfet_01v8 gates (W 5 L 5, 25 um2 each) on vddp, drain, source and body on vss;
* VDDP takes 4.7-5.2 pF over a 0-to-VDD swing, ss-ff (vddp_cap_pf of benches/header.sp). The
* kit's cards carry no gate leakage (igcmod = igbmod = 0), and in sleep VDDP collapses.
Xdcap vss vddp vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 m=30 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends header
