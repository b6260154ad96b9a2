* erdkeep control, on the gated rail vddp (kit standard cells, VPWR and VPB on vddp: every one of
* their diffusions sits on vddp, vss or a node driven only from vddp, so none can stand above the
* rail and forward-bias its n-well, in sleep, at sleep entry or while vddp rises at wake).
*
* Sleep: vddp collapses and the header's discharge holds it at 0 V. The precharge enable pch_b is
* nor(slp, pch_en) on vddp: slp (the wake block's not-ready, on vdd) holds it at 0 V from sleep entry
* until ready rises, so the precharge, equaliser and latch-precharge PMOS have their gates at 0 V
* in sleep (no gate-induced drain leakage over their drains near 0 V), the bitlines discharge into
* the collapsing rail at sleep entry and then float, and at wake the precharge is on as vddp rises,
* before the clamps release. The read-mux selects rsel0_b, rsel1_b come from NAND3 gates on vddp
* with ready as an input: high (mux off) while vddp rises at wake, near 0 V in sleep.
*
* The cycle (clk rising starts an access):
*  - capture latches take ce, we, a0..a4: transparent while the precharge is on (pch_en high),
*    closed from pch_en's fall, one gate after the clock's rise, to its rise after the wordlines
*    are off. The row address is through its latch and the predecode before the clock rises, so
*    at the rising edge only the enable moves and no flop's clock-to-q is in the wordline's path;
*    and the latches open again only when rwl, the replica of the slowest wordline, is low, so no
*    address change reaches the rows while a wordline is open (DR-6, DR-7);
*  - pch_en = nor(cclk, rwl, sae); pch_b = nor(slp, pch_en): precharge ends at the clock's rise,
*    and starts again only after cclk, sae and the replica wordline are all low;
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
xcb clk vss vss vddp vddp cclk sky130_fd_sc_hd__clkbuf_4
* capture latches, open while pch_en is high, reset while not ready
xfce ce pch_en ready vss vss vddp vddp ceq sky130_fd_sc_hd__dlrtp_1
xfwe we pch_en ready vss vss vddp vddp weq sky130_fd_sc_hd__dlrtp_1
xfa0 a0 pch_en ready vss vss vddp vddp a0q sky130_fd_sc_hd__dlrtp_1
xfa1 a1 pch_en ready vss vss vddp vddp a1q sky130_fd_sc_hd__dlrtp_1
xfa2 a2 pch_en ready vss vss vddp vddp a2q sky130_fd_sc_hd__dlrtp_1
xfa3 a3 pch_en ready vss vss vddp vddp a3q sky130_fd_sc_hd__dlrtp_1
xfa4 a4 pch_en ready vss vss vddp vddp a4q sky130_fd_sc_hd__dlrtp_1
* access kind
xwei weq vss vss vddp vddp weqb sky130_fd_sc_hd__inv_1
xa0i a0q vss vss vddp vddp a0qb sky130_fd_sc_hd__inv_1
xrdb ceq weqb vss vss vddp vddp rdb sky130_fd_sc_hd__nand2_1
xwr ceq weq vss vss vddp vddp wr sky130_fd_sc_hd__and2_1
* precharge: enable (x2: seven latch gates and the pch_b gate, ~20 fF) and its driver
xpe cclk rwl sae vss vss vddp vddp pch_en sky130_fd_sc_hd__nor3_2
xpb slp pch_en pch_b vddp vss ctl_nor2
* wordline enable
xnse sae vss vss vddp vddp nsae sky130_fd_sc_hd__inv_1
xwle cclk pch_b nsae ceq vss vss vddp vddp wl_en sky130_fd_sc_hd__and4_2
* sense enable gate for the replica: low in a read while the clock is high (x2: the replica's
* sen inverter and its wire across the array block)
xsen cclk ceq weqb vss vss vddp vddp sen_b sky130_fd_sc_hd__nand3_2
* read mux select and isolation: rdo = rd and not sae; rsel<c>_b low selects column c
xrdo sae rdb vss vss vddp vddp rdo sky130_fd_sc_hd__nor2_1
xrs0 ready rdo a0qb rsel0_b vddp vss ctl_nand3
xrs1 ready rdo a0q rsel1_b vddp vss ctl_nand3
* write mux select, with clamps to vss while not ready
xws0 wl_en wr a0qb vss vss vddp vddp wsel0 sky130_fd_sc_hd__and3_4
xws1 wl_en wr a0q vss vss vddp vddp wsel1 sky130_fd_sc_hd__and3_4
Xwc0 wsel0 slp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xwc1 wsel1 slp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends control

* pch_b = nor(slp, pch_en), on vddp. Its rise ends the precharge at the clock's rise (on the
* wordline's path, the and4 of wl_en waits for it): two series PMOS, pch_en's nearest the output
* (it is the late input; slp is static while ready). Load: the precharge, equaliser and
* latch-precharge gates of the eight slices and the replica, and the drawn wiring, 64.6 fF in the
* seven tiles (9.23 fF a tile) and 26.2 fF in the array block's band (their extraction), 2.4 fF of
* join (cells/wires.spice). At W 6 (sized for ~75 fF by estimate, before the slices were drawn)
* pch_b took 0.84 ns from 10 to 90% at ss and wl_en rose 1.451 ns after clk (a read_access copy
* with the nets saved, commit ee5adfa's circuits); W 12 for the drawn load. Its fall starts the
* precharge; in sleep and wake slp holds it at vss through Xn1 whatever vddp does. n-well on vddp.
.subckt ctl_nor2 a b y vddp vss
Xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1 m a vddp vddp sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xp2 y b m vddp sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends ctl_nor2

* NAND3 on vddp for a read-mux select: 16 mux PMOS gates (~30 fF with wire, by estimate). With
* ready low (sleep, wake) its output is vddp: the mux is off while vddp rises; in sleep vddp is at
* 0 V and so is the select. n-well on vddp.
.subckt ctl_nand3 a b c y vddp vss
Xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn3 n2 c vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1 y a vddp vddp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp2 y b vddp vddp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp3 y c vddp vddp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends ctl_nand3
