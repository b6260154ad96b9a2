* erdkeep column register: one bit's kit-cell registers beside its column slice, on the gated
* rail vddp with VPB (n-well) on vddp too (every diffusion sits on vddp, vss or a node driven only
* from vddp; q, the one net that leaves the block, is clamped to vss in sleep): the data-in
* capture flop (d -> dq at the rising edge of cclk), the q latch (set by dout, reset by doutb),
* the Q driver into the pin, and the q clamp on vdd's slp.
* The q latch takes the sensed bit as soon as the sense latch resolves, with no delay gate: dout
* and doutb are both low while the sense latch is precharged or idle (writes: the read mux stays
* closed), and the one that rises sets (dout, a 1) or resets (doutb, a 0) the latch; so q changes
* only in reads (DR-8). While not ready the latch is reset, so q wakes at 0.
.subckt colreg d q dq dout doutb cclk ready slp vdd vddp vss
* data in: capture flop at the rising clock edge
xdr cclk d ready vss vss vddp vddp dq sky130_fd_sc_hd__dfrtp_1
* q latch: two cross-coupled NORs; qn = nor(dout, qr), qr = nor(doutb, rst, qn)
xrst ready vss vss vddp vddp rst sky130_fd_sc_hd__inv_1
xls dout qr vss vss vddp vddp qn sky130_fd_sc_hd__nor2_1
xlr doutb rst qn vss vss vddp vddp qr sky130_fd_sc_hd__nor3_1
* Q driver from qn: one stage after the latch for a 1, two for a 0; x2 drives the pin's load (a kit
* inverter and 10 fF in read_access) in ~0.1 ns at ss
xqd qn vss vss vddp vddp q sky130_fd_sc_hd__inv_2
* clamp: holds q at vss in sleep (slp high from the wake block on vdd), where vddp is collapsed
Xqc q slp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends colreg
