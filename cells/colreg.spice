* erdkeep column register: one bit's kit-cell registers beside its column slice, on the gated
* rail vddp with VPB (n-well) on vdd: the data-in capture flop (d -> dq at the rising edge of cclk),
* the q register (dout -> q at the rising edge of qclk, reads only), the Q driver into the pin, and
* the q clamp on vdd's slp. Both flops are reset while not ready, so they wake at 0.
.subckt colreg d q dq dout cclk qclk ready slp vdd vddp vss
* data in: capture flop at the rising clock edge
xdr cclk d ready vss vss vdd vddp dq sky130_fd_sc_hd__dfrtp_1
* q register: takes dout at the rising edge of qclk
xqr qclk dout ready vss vss vdd vddp qr sky130_fd_sc_hd__dfrtp_1
* Q driver: buf_4 drives the pin's load (read_access loads q with the bench's pin capacitance)
xqd qr vss vss vdd vddp q sky130_fd_sc_hd__buf_4
* clamp: holds q at vss in sleep (slp high from the wake block on vdd), where vddp is collapsed
Xqc q slp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends colreg
