* erdkeep control, on the gated rail vddp (kit standard cells, VPWR on vddp, VPB on vdd), with the
* three nets that must stay high in sleep (pch_b, rsel0_b, rsel1_b) driven by NAND gates on vdd
* whose enable is ready: with ready low they hold the precharge, equaliser and read-mux PMOS off,
* and no vddp-powered PMOS drain touches those nets.
*
* The cycle (clk rising starts an access):
*  - capture flops take ce, we, a0..a4 at the rising edge (reset while not ready);
*  - dummy capture path: a toggle flop on the rising edge (t1) and a copy of it on the falling
*    edge (t2); clkd = t1 xor t2 rises one flop delay plus an XOR after clk rises, falls after
*    clk falls. The XOR is slower than a predecode NAND2, so the row address has settled first;
*  - pch_en = nor(clkd, rwl, sae); pch_b = nand(ready, pch_en): precharge ends when clkd rises,
*    and starts again only after clkd, sae and the replica wordline are all low;
*  - wl_en = clkd and pch_b and not sae and ce: no wordline before the precharge is off;
*  - read: rbl_det (replica) sets sae = rbl_det and rd and clkd; sae ends wl_en, closes the read
*    mux (isolation) and fires the latches; qclk, sae after a resolve delay, clocks the q
*    registers; sae falls after clk falls, after the q registers have closed;
*  - write: wsel<a0> = wl_en and wr, so the write drivers act only while the wordline is open.
.subckt control clk ce we a0 a1 a2 a3 a4 cclk a1q a2q a3q a4q wl_en pch_b rsel0_b rsel1_b wsel0
+ wsel1 sae qclk rwl rbl_det ready slp vdd vddp vss
* clock buffer: 15 flop clock pins here and in the slices (~40 fF with wire)
xcb clk vss vss vdd vddp cclk sky130_fd_sc_hd__clkbuf_4
* capture flops
xfce cclk ce ready vss vss vdd vddp ceq sky130_fd_sc_hd__dfrtp_1
xfwe cclk we ready vss vss vdd vddp weq sky130_fd_sc_hd__dfrtp_1
xfa0 cclk a0 ready vss vss vdd vddp a0q sky130_fd_sc_hd__dfrtp_1
xfa1 cclk a1 ready vss vss vdd vddp a1q sky130_fd_sc_hd__dfrtp_1
xfa2 cclk a2 ready vss vss vdd vddp a2q sky130_fd_sc_hd__dfrtp_1
xfa3 cclk a3 ready vss vss vdd vddp a3q sky130_fd_sc_hd__dfrtp_1
xfa4 cclk a4 ready vss vss vdd vddp a4q sky130_fd_sc_hd__dfrtp_1
* dummy capture path
xt1 cclk t1b ready vss vss vdd vddp t1 sky130_fd_sc_hd__dfrtp_1
xt1i t1 vss vss vdd vddp t1b sky130_fd_sc_hd__inv_1
xt2 cclk t1 ready vss vss vdd vddp t2 sky130_fd_sc_hd__dfrtn_1
xtx t1 t2 vss vss vdd vddp clkd sky130_fd_sc_hd__xor2_1
* access kind
xwei weq vss vss vdd vddp weqb sky130_fd_sc_hd__inv_1
xa0i a0q vss vss vdd vddp a0qb sky130_fd_sc_hd__inv_1
xrd ceq weqb vss vss vdd vddp rd sky130_fd_sc_hd__and2_1
xwr ceq weq vss vss vdd vddp wr sky130_fd_sc_hd__and2_1
* precharge: enable on vddp, the driver on vdd
xpe clkd rwl sae vss vss vdd vddp pch_en sky130_fd_sc_hd__nor3_1
xpb ready pch_en pch_b vdd vss ctl_nand2v
* wordline enable
xnse sae vss vss vdd vddp nsae sky130_fd_sc_hd__inv_1
xwle clkd pch_b nsae ceq vss vss vdd vddp wl_en sky130_fd_sc_hd__and4_2
* sense enable and the q registers' clock
xsae rbl_det rd clkd vss vss vdd vddp sae sky130_fd_sc_hd__and3_4
xqd1 sae vss vss vdd vddp qdl sky130_fd_sc_hd__dlygate4sd3_1
xqd2 qdl vss vss vdd vddp qclk sky130_fd_sc_hd__buf_4
* read mux select and isolation, on vdd
xrs0 ready nsae a0qb rsel0_b vdd vss ctl_nand3v
xrs1 ready nsae a0q rsel1_b vdd vss ctl_nand3v
* write mux select, with clamps to vss while not ready
xws0 wl_en wr a0qb vss vss vdd vddp wsel0 sky130_fd_sc_hd__and3_4
xws1 wl_en wr a0q vss vss vdd vddp wsel1 sky130_fd_sc_hd__and3_4
Xwc0 wsel0 slp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xwc1 wsel1 slp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends control

* NAND2 on vdd for pch_b: ~75 fF of precharge, equaliser and latch-precharge gates with wire
* (by estimate).
* In sleep (ready low) its output is high through an on PMOS (no drop across it) and only the
* two-high off NMOS stack leaks, so minimum L serves.
.subckt ctl_nand2v a b y vdd vss
Xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends ctl_nand2v

* NAND3 on vdd for a read-mux select: 16 mux PMOS gates (~30 fF with wire, by estimate); leaks as
* ctl_nand2v
.subckt ctl_nand3v a b c y vdd vss
Xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn3 n2 c vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends ctl_nand3v
