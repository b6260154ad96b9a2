* erdkeep control, on the gated rail vddp (kit standard cells, VPWR on vddp, VPB on vdd), with the
* three nets that must stay high in sleep (pch_b, rsel0_b, rsel1_b) driven by NAND gates on vdd
* whose enable is ready: with ready low they hold the precharge, equaliser and read-mux PMOS off,
* and no vddp-powered PMOS drain touches those nets.
*
* The cycle (clk rising starts an access):
*  - capture latches take ce, we, a0..a4: transparent while the precharge is on (pch_en high),
*    closed from pch_en's fall, one gate after the clock's rise, to its rise after the wordlines
*    are off. The row address is through its latch and the predecode before the clock rises, so
*    at the rising edge only the enable moves and no flop's clock-to-q is in the wordline's path;
*    and the latches open again only when rwl, the replica of the slowest wordline, is low, so no
*    address change reaches the rows while a wordline is open (DR-6, DR-7);
*  - pch_en = nor(cclk, rwl, sae); pch_b = nand(ready, pch_en): precharge ends at the clock's
*    rise, and starts again only after cclk, sae and the replica wordline are all low;
*  - wl_en = cclk and pch_b and not sae and ce: no wordline before the precharge is off; in a read
*    sae ends it, in a write the clock's fall;
*  - read: sen_b = nand(cclk, ce, not we) lets the replica fire sae (cells/replica.spice); sae ends
*    wl_en, closes the read mux (isolation) and fires the latches, whose outputs set or reset each
*    column register's q latch (cells/colreg.spice); sen_b clears sae at the clock's fall;
*  - the read mux is open only in reads (rd), so a write's bitlines never reach the sense latches
*    and q changes in reads alone (DR-8);
*  - write: wsel<a0> = wl_en and wr, so the write drivers act only while the wordline is open.
.subckt control clk ce we a0 a1 a2 a3 a4 cclk a1q a2q a3q a4q wl_en pch_b rsel0_b rsel1_b wsel0
+ wsel1 sae sen_b rwl ready slp vdd vddp vss
* clock buffer: 8 data flops in the column registers, the enables below (~40 fF with wire)
xcb clk vss vss vdd vddp cclk sky130_fd_sc_hd__clkbuf_4
* capture latches, open while pch_en is high, reset while not ready
xfce ce pch_en ready vss vss vdd vddp ceq sky130_fd_sc_hd__dlrtp_1
xfwe we pch_en ready vss vss vdd vddp weq sky130_fd_sc_hd__dlrtp_1
xfa0 a0 pch_en ready vss vss vdd vddp a0q sky130_fd_sc_hd__dlrtp_1
xfa1 a1 pch_en ready vss vss vdd vddp a1q sky130_fd_sc_hd__dlrtp_1
xfa2 a2 pch_en ready vss vss vdd vddp a2q sky130_fd_sc_hd__dlrtp_1
xfa3 a3 pch_en ready vss vss vdd vddp a3q sky130_fd_sc_hd__dlrtp_1
xfa4 a4 pch_en ready vss vss vdd vddp a4q sky130_fd_sc_hd__dlrtp_1
* access kind
xwei weq vss vss vdd vddp weqb sky130_fd_sc_hd__inv_1
xa0i a0q vss vss vdd vddp a0qb sky130_fd_sc_hd__inv_1
xrdb ceq weqb vss vss vdd vddp rdb sky130_fd_sc_hd__nand2_1
xwr ceq weq vss vss vdd vddp wr sky130_fd_sc_hd__and2_1
* precharge: enable on vddp (x2: seven latch gates and the vdd NAND, ~20 fF), the driver on vdd
xpe cclk rwl sae vss vss vdd vddp pch_en sky130_fd_sc_hd__nor3_2
xpb ready pch_en pch_b vdd vss ctl_nand2v
* wordline enable
xnse sae vss vss vdd vddp nsae sky130_fd_sc_hd__inv_1
xwle cclk pch_b nsae ceq vss vss vdd vddp wl_en sky130_fd_sc_hd__and4_2
* sense enable gate for the replica: low in a read while the clock is high (x2: the replica's
* sen inverter and its wire across the array block)
xsen cclk ceq weqb vss vss vdd vddp sen_b sky130_fd_sc_hd__nand3_2
* read mux select and isolation, on vdd: rdo = rd and not sae
xrdo sae rdb vss vss vdd vddp rdo sky130_fd_sc_hd__nor2_1
xrs0 ready rdo a0qb rsel0_b vdd vss ctl_nand3v
xrs1 ready rdo a0q rsel1_b vdd vss ctl_nand3v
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
