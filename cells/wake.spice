* erdkeep wake: always-on sleep and wake sequencer, on vdd.
* Ports: vdd vss clk sleep ready slp hdr_off.
*   hdr_off = sleep, buffered to the header's gate (0.78-0.97 pF over the swing, ss-ff,
*             c_hdr_off_ff of benches/wake.sp): the header turns on as sleep falls, off as it rises.
*   ready   = 0 at once when sleep rises; rises at the second falling edge of clk after sleep
*             falls (two flip-flops on clk's falling edge, D of the first tied high, both
*             cleared by sleep). sleep changes only while clk is low.
*   slp     = not ready, driving ~150 fF of clamp gates.
* Devices: nfet_01v8 W >= 1 L 0.25 (3.2 pA/um off at ff 85 C 1.98 V; W 0.42 leaks 47 pA/um) and
* pfet_01v8_hvt W >= 1 L 0.25 (0.65 pA/um; pfet_01v8 L 0.15 leaks 52 nA/um), from the narrow
* device probe at ff. Junctions: each end W x 0.29 um, perimeter 2W + 0.58 um.
* Flip-flop: static transmission-gate master-slave. Master (open while clk is high) stores through
* a NAND2 with rstb, slave (open while clk is low) through a NOR2 with rst: the reset sets master
* output mb = 1 and q = 0, and every inner node is driven through its input or its feedback gate
* at either clk level, so none floats.

* inverter: n and p W in um, L 0.25
.subckt wk_inv a y vdd vss wn=1 wp=1
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.25 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends wk_inv

* transmission gate between a and b: on while cn = 1, cp = 0
.subckt wk_tg a b cn cp vdd vss
Xn a cn b vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp a cp b vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wk_tg

* y = not (a and b)
.subckt wk_nand2 a b y vdd vss
Xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wk_nand2

* y = not (a or b)
.subckt wk_nor2 a b y vdd vss
Xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2 y b p1 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends wk_nor2

* falling-edge D flip-flop, cleared by rst (q = 0). ck = clk (clkp), ckb = not clk (clkb).
.subckt wk_dffr d q ck ckb rst rstb vdd vss
* master: open while clk is high
Xtmi d m ck ckb vdd vss wk_tg
Xmna m rstb mb vdd vss wk_nand2
Xmfb mb mf vdd vss wk_inv
Xtmf mf m ckb ck vdd vss wk_tg
* slave: open while clk is low
Xtsi mb s ckb ck vdd vss wk_tg
Xsno s rst q vdd vss wk_nor2
Xsfb q sf vdd vss wk_inv
Xtsf sf s ck ckb vdd vss wk_tg
.ends wk_dffr

.subckt wake vdd vss clk sleep ready slp hdr_off
* sleep: one inverter to rstb, then rst for the flops and the header driver.
Xis sleep rstb vdd vss wk_inv wn=1 wp=2
Xir rstb rst vdd vss wk_inv wn=1 wp=2
* header driver: n W 4 pulls 1 pF of header gate low in ~1 ns at tt (header on at once);
* p W 6 turns it off in a few ns (sleep entry has no time limit). Off in sleep: n leaks ~13 pA.
Xih rstb hdr_off vdd vss wk_inv wn=4 wp=6
* clock: clkb and clkp from the pin, both flops clocked by the same pair.
Xic1 clk clkb vdd vss wk_inv wn=1 wp=2
Xic2 clkb clkp vdd vss wk_inv wn=1 wp=2
* counter of clk falls: q1 at the first fall after sleep falls, q2 (ready) at the second.
Xf1 vdd q1 clkp clkb rst rstb vdd vss wk_dffr
* two inverters on q1 to the second flop's D: q1 rises ~2 gate delays after clk falls, the
* second master closes ~2 delays after clk falls; these add 2 more delays of hold margin.
Xd1 q1 q1b vdd vss wk_inv
Xd2 q1b d2 vdd vss wk_inv
Xf2 d2 q2 clkp clkb rst rstb vdd vss wk_dffr
* ready: two inverters from q2 (up to ~50 fF of control gates).
Xo1 q2 nrdy vdd vss wk_inv wn=1 wp=2
Xo2 nrdy ready vdd vss wk_inv wn=2 wp=4
* slp = not ready into ~150 fF of clamp gates: n W 3, p W 8 give edges < 1 ns at tt.
Xo3 ready slp vdd vss wk_inv wn=3 wp=8
.ends wake
