* erdkeep column slices of bits 0 to 6: seven colslice tiles abutted under columns 0 to 13 (the
* drawn leaf, layout/erdkeep_layout.py, colslices; bit 7's slice is drawn inside the array
* block). Tile k takes columns 2k and 2k+1 and bit k's dq, dout and doutb; the control nets and
* the rails join at the tiles' edges.
.subckt colslices bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ doutb0 doutb1 doutb2 doutb3 doutb4 doutb5 doutb6
+ pch_b rsel0_b rsel1_b wsel0 wsel1 sae vdd vddp vss
xcs0 bl0 blb0 bl1 blb1 dq0 dout0 doutb0 pch_b rsel0_b rsel1_b wsel0 wsel1 sae vdd vddp vss colslice
xcs1 bl2 blb2 bl3 blb3 dq1 dout1 doutb1 pch_b rsel0_b rsel1_b wsel0 wsel1 sae vdd vddp vss colslice
xcs2 bl4 blb4 bl5 blb5 dq2 dout2 doutb2 pch_b rsel0_b rsel1_b wsel0 wsel1 sae vdd vddp vss colslice
xcs3 bl6 blb6 bl7 blb7 dq3 dout3 doutb3 pch_b rsel0_b rsel1_b wsel0 wsel1 sae vdd vddp vss colslice
xcs4 bl8 blb8 bl9 blb9 dq4 dout4 doutb4 pch_b rsel0_b rsel1_b wsel0 wsel1 sae vdd vddp vss colslice
xcs5 bl10 blb10 bl11 blb11 dq5 dout5 doutb5 pch_b rsel0_b rsel1_b wsel0 wsel1 sae vdd vddp vss colslice
xcs6 bl12 blb12 bl13 blb13 dq6 dout6 doutb6 pch_b rsel0_b rsel1_b wsel0 wsel1 sae vdd vddp vss colslice
.ends colslices
