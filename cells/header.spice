* erdkeep header: the PMOS that gates the periphery's rail VDDP from VDD, the NMOS that collapses
* VDDP in sleep, and VDDP's decap.
* Ports: vdd vddp hdr_off vss. hdr_off high = header off and VDDP discharged (sleep); hdr_off is
* sleep buffered on vdd by the wake block, so it stands at vdd at any vdd. n-well on vdd.
.subckt header vdd vddp hdr_off vss
* header: pfet_01v8_hvt W 600 L 0.25, 60 fingers of 10 um. On/off sweep (benches/header_sweep.sp,
* W 100 in 10 um fingers, signoff sim header_sweep --corner ss,ff): on-resistance at ss -40 C
* 1.62 V, |Vds| 90 mV, against off-current at ff 85 C 1.98 V with VDDP at 0 V, ohm*um x pA/um:
*   pfet_01v8      L 0.25 7135 x 0.360 = 2568   L 0.3 8423 x 0.111 = 939   L 0.35 9682 x 0.126 = 1220
*                  L 0.5 13283 x 0.444 = 5901   L 0.18 leaks 151 pA/um, L 0.15 43 nA/um
*   pfet_01v8_hvt  L 0.25 8294 x 0.101 = 840    L 0.3 9860 x 0.110 = 1085  L 0.35 11383 x 0.122 = 1384
*                  L 0.5 15770 x 0.149 = 2345   L 0.18 leaks 0.51 pA/um
* hvt L 0.25 has the least product; 90% of its off-current is the drain's n-well current (junction
* and GIDL), which longer L does not cut. Its figure holds over 7, 10 and 20 um fingers (0.105,
* 0.101, 0.091 pA/um); pfet_01v8 L 0.35 reads 0.065 pA/um only at 5 um fingers (one width bin of
* the cards; 0.132 at 7 um), so it is not taken. W 600: 60.8 pA at ff, under the ~70 pA share of the
* standby budget; 13.8 ohm at ss (11.9 ohm for the pfet_01v8 L 0.25 before it), with the same gate
* area, so the wake block's driver sees the same ~1 pF.
* Junctions: 30 drain strips and 31 source strips of 10 x 0.29 um, every drain strip and the inner
* source strips shared by two fingers; pd and ps include the gate edges (permod = 1). The drawing
* (layout/erdkeep_layout.py, draw_header) has these strips: its extraction gives the same totals,
* 87 / 617.4 on vddp and 89.9 / 637.98 on vdd (signoff run signoff/header.toml).
Xhdr vddp hdr_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=600 l=0.25 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98
* VDDP discharge: nfet_01v8 W 4 L 0.25, on while hdr_off is high, so VDDP is at 0 V before vdd may
* fall (t_ret = 100 ns after sleep rises) and no periphery latch floats in sleep (DR-21). Sized by
* benches/vddp_discharge.sp (the wake block driving, ~6 pF on VDDP) at ss -40 C 1.62 V: sleep's rise
* to VDDP under 50 mV takes 38.4 / 20.7 / 12.9 ns at W 1 / 2 / 4 L 0.15 and 25.7 / 15.1 ns at W 2 / 4
* L 0.25; W 4 L 0.25 (L of the wake block's NMOS, for its off-current from VDDP while active) gives
* 13.1-17.1 ns over the five corners. At wake VDDP is still near 0 V while this gate falls: it
* draws 14 uA peak and 4.7 fC from vdd through the header at ss (56 uA, 19 fC at ff) against the
* header's 13.8 mA and 10.8 pC in-rush (28.3 mA, 14.4 pC at ff): 0.04-0.13% of the charge. In sleep
* its drain and source are both at 0 V: it draws nothing from vdd.
* Drawn as one finger W 4 across, its drain and source strips 4 x 0.29 um (the ad, as, pd, ps here).
Xdis vddp hdr_off vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VDDP decap: 30 nfet_01v8 gates (W 5 L 5, 25 um2 each) on vddp, drain, source and body on vss;
* VDDP takes 4.7-5.2 pF over a 0-to-VDD swing, ss-ff (vddp_cap_pf of benches/header.sp). The
* kit's cards carry no gate leakage (igcmod = igbmod = 0), and in sleep VDDP is at 0 V.
* Junctions as drawn: five rows of six gates, each row one diffusion with seven 5 x 0.29 um strips
* shared by neighbouring gates, 35 strips for the 30 gates: 50.75 um2 and 370.3 um of perimeter
* (gate edges included), 0.846 um2 and 6.172 um for each gate's drain and for its source (they were
* 1.45 and 10.58, a strip of its own for each terminal). Drain, source and body are all on vss, so
* these junctions carry no bias and no current.
Xdcap vss vddp vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 m=30 ad=0.846 as=0.846 pd=6.172 ps=6.172
.ends header
