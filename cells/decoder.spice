* erdkeep row decoder, on the gated rail vddp: NAND2 predecode of (a1, a2) and (a3, a4), a NOR3 a
* row with the active-low wordline enable, and a two-inverter wordline driver; the replica wordline
* rwl has the same path, so it rises and falls with a real wordline. Each wordline and rwl has an
* NMOS clamp to vss, on slp (always-on, high while the macro is not ready), so no wordline opens
* while vddp collapses or rises again (the drivers' sources are on vddp).
* Inputs a1..a4 come from the capture flops (true polarity); the complements are made here.
* Every PMOS n-well is on vddp: every diffusion is on vddp or on a node driven only from vddp,
* and the wordlines are clamped to vss in sleep, so no diffusion sits above vddp in sleep, at
* sleep entry or while vddp rises at wake, and the wells (0 V in sleep) leak nothing. No device
* is on vdd; the port stays for the macro's supply (its current is the block's vdd-pin figure).
* Junctions: each end of a device is a contacted diffusion 0.29 um deep.
.subckt decoder a1 a2 a3 a4 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 rwl slp vdd vddp vss
* address complements and the enable, all on vddp
xi1 a1 a1b vddp vss dec_inv
xi2 a2 a2b vddp vss dec_inv
xi3 a3 a3b vddp vss dec_inv
xi4 a4 a4b vddp vss dec_inv
xien wl_en en_b vddp vss dec_enb
* predecode, active low: pa<k> = k-th code of (a2 a1), pb<k> of (a4 a3)
xpa0 a1b a2b pa0 vddp vss dec_nand2
xpa1 a1  a2b pa1 vddp vss dec_nand2
xpa2 a1b a2  pa2 vddp vss dec_nand2
xpa3 a1  a2  pa3 vddp vss dec_nand2
xpb0 a3b a4b pb0 vddp vss dec_nand2
xpb1 a3  a4b pb1 vddp vss dec_nand2
xpb2 a3b a4  pb2 vddp vss dec_nand2
xpb3 a3  a4  pb3 vddp vss dec_nand2
* rows: row r = 4 * (a4 a3) + (a2 a1)
xr0  pa0 pb0 en_b wl0  slp vddp vss dec_row
xr1  pa1 pb0 en_b wl1  slp vddp vss dec_row
xr2  pa2 pb0 en_b wl2  slp vddp vss dec_row
xr3  pa3 pb0 en_b wl3  slp vddp vss dec_row
xr4  pa0 pb1 en_b wl4  slp vddp vss dec_row
xr5  pa1 pb1 en_b wl5  slp vddp vss dec_row
xr6  pa2 pb1 en_b wl6  slp vddp vss dec_row
xr7  pa3 pb1 en_b wl7  slp vddp vss dec_row
xr8  pa0 pb2 en_b wl8  slp vddp vss dec_row
xr9  pa1 pb2 en_b wl9  slp vddp vss dec_row
xr10 pa2 pb2 en_b wl10 slp vddp vss dec_row
xr11 pa3 pb2 en_b wl11 slp vddp vss dec_row
xr12 pa0 pb3 en_b wl12 slp vddp vss dec_row
xr13 pa1 pb3 en_b wl13 slp vddp vss dec_row
xr14 pa2 pb3 en_b wl14 slp vddp vss dec_row
xr15 pa3 pb3 en_b wl15 slp vddp vss dec_row
* replica row: both predecode inputs held selected (vss), so only the enable moves it; a row like
* the others, it rises and falls with the wordlines, so rwl low means every wordline is low (DR-7)
xrr  vss vss en_b rwl slp vddp vss dec_row
.ends decoder

* inverter for the address complements: drives two predecode NAND2 inputs
.subckt dec_inv a y vddp vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends dec_inv

* enable inverter: drives 17 NOR3 inputs (~40 fF with wire, by estimate)
.subckt dec_enb a y vddp vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends dec_enb

* predecode NAND2: drives four row NOR3 inputs (~12 fF); series NMOS at twice the unit width
.subckt dec_nand2 a b y vddp vss
Xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xp1 y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xp2 y b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends dec_nand2

* one row: NOR3 (high when both predecode lines and the enable are low), then two inverters; the
* driver charges 32 pass-gate gates (0.55/0.15, ~1 fF each) and the drawn wordline's wire
* (25.8 fF in the array block's extraction): ~60 fF. Its sizes come from the first-cut estimate
* of ~150 fF (longer pass gates and an estimated wire), so the drawn row is driven with margin.
.subckt dec_row pa pb en_b wl slp vddp vss
* NOR3: three series PMOS at three times the unit width, so its rise matches its fall
Xn1 s pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xn2 s pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xn3 s en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xp1 m1 pa vddp vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xp2 m2 pb m1 vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xp3 s en_b m2 vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
* first inverter: fan-out ~4 to the driver
Xn4 sb s vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
Xp4 sb s vddp vddp sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78
* wordline driver
Xn5 wl sb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp5 wl sb vddp vddp sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* clamp: on while not ready (slp high), so the wordline stays at vss while vddp is collapsed or rising
Xc wl slp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends dec_row
