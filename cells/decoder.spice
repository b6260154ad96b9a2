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
* Junctions: ad, as, pd and ps are the drawing's (layout/erdkeep_layout.py, Magic's extraction of
* build/gds/decoder.gds: an inner row's and an inner slot's; a source on an edge shared with the
* mirrored neighbour counts half). The rows and slots at the block's ends, whose edge sources
* are not shared, carry up to twice the source area.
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
* drawn: source on the slot's shared edge, gate, drain 0.43 um up
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0714 pd=1.37 ps=0.76
Xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2226 as=0.1428 pd=2.21 ps=1.18
.ends dec_inv

* enable inverter: drives 17 NOR3 inputs (~40 fF with wire, by estimate; the drawn en_b's wire is
* 14.4 fF in `signoff extract signoff/decoder.toml decoder`)
.subckt dec_enb a y vddp vss
* drawn: one finger each (W along x), the sources on the slot's edge beside a tap strip
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.3975 as=0.4725 pd=3.53 ps=3.63
Xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.795 as=0.945 pd=6.53 ps=6.63
.ends dec_enb

* predecode NAND2: drives four row NOR3 inputs (~12 fF); series NMOS at twice the unit width
.subckt dec_nand2 a b y vddp vss
* drawn: N vss | b | n1 (not contacted) | a | y, P vddp | b | y | a | vddp up the slot
Xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2226 as=0.1176 pd=2.21 ps=1.12
Xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1428 pd=1.12 ps=1.18
Xp1 y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2226 pd=1.12 ps=2.21
Xp2 y b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1428 pd=1.12 ps=1.18
.ends dec_nand2

* one row: NOR3 (high when both predecode lines and the enable are low), then two inverters; the
* driver charges 32 pass-gate gates (0.55/0.15, ~1 fF each) and the drawn wordline's wire
* (25.8 fF in the array block's extraction): ~60 fF. Its sizes come from the first-cut estimate
* of ~150 fF (longer pass gates and an estimated wire), so the drawn row is driven with margin.
.subckt dec_row pa pb en_b wl slp vddp vss
* NOR3: three series PMOS at three times the unit width, so its rise matches its fall
* drawn: one NMOS strip vss | pa | s | pb | vss | en_b | s (inner contacts shared by two) and one
* PMOS strip vddp | pa | m1 | pb | m2 | en_b | s (m1, m2 not contacted) up the row
Xn1 s pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0714 pd=0.7 ps=0.76
Xn2 s pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
Xn3 s en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
Xp1 m1 pa vddp vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.2142 pd=1.54 ps=1.6
Xp2 m2 pb m1 vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.1764 pd=1.54 ps=1.54
Xp3 s en_b m2 vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3339 as=0.1764 pd=3.05 ps=1.54
* first inverter: fan-out ~4 to the driver
Xn4 sb s vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.14575 as=0.0935 pd=1.63 ps=0.89
Xp4 sb s vddp vddp sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.2915 as=0.187 pd=2.73 ps=1.44
* wordline driver; drawn as two fingers stacked up the row (source | gate | wl | gate | source,
* both sources on edges shared with the neighbours), the junctions the two fingers' sum
Xn5 wl sb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.3375 as=0.6375 pd=2.4 ps=3.2
Xp5 wl sb vddp vddp sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.675 as=1.275 pd=3.9 ps=4.7
* clamp: on while not ready (slp high), so the wordline stays at vss while vddp is collapsed or rising
Xc wl slp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.294 as=0.357 pd=2.38 ps=1.69
.ends dec_row
