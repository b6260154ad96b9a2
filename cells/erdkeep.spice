* erdkeep: 256-bit (32 words x 8 bits) low-leakage 6T SRAM macro, SKY130, 1.62-1.98 V, -40..85 C.
* The array, the replica column, the wake block and the header sit on vdd; the periphery (decoder,
* control, column slices) on the gated rail vddp behind the header, which sleep opens.
* Pins: clk (rising edge starts an access), ce, we (1 write, 0 read), a0..a4 (a4..a1 row, a0 the
* column of each pair), d0..d7, q0..q7 (valid tacc after the rising edge of a read, held
* otherwise, 0 in sleep), sleep (1: periphery off, data held; changes only while clk is low).
* Bit b of word w = 2r + a0 is in row r, column 2b + a0.
.include bitcell.spice
.include array.spice
.include replica.spice
.include decoder.spice
.include colslice.spice
.include colreg.spice
.include control.spice
.include wake.spice
.include header.spice
.include wires.spice
.subckt erdkeep clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 sleep
+ vdd vss
* always on
xwake vdd vss clk sleep ready slp hdr_off wake
xhdr vdd vddp hdr_off vss header
* the drawn core block: 16 x 16 cells, the replica column and bit 7's column slice (on vdd and vddp)
xarr bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9
+ bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6
+ wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl rblb sen_b pch_b rsel0_b rsel1_b wsel0 wsel1
+ sae dq7 dout7 doutb7 vdd vddp vss array
* periphery on vddp
xctl clk ce we a0 a1 a2 a3 a4 cclk a1q a2q a3q a4q wl_en pch_b rsel0_b rsel1_b wsel0 wsel1 sae
+ sen_b rwl ready slp vdd vddp vss control
xdec a1q a2q a3q a4q wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl slp vdd vddp vss decoder
* the column slices of bits 0 to 6 (bit 7's is in the core block)
xcs0 bl0 blb0 bl1 blb1 dq0 dout0 doutb0 pch_b rsel0_b rsel1_b wsel0 wsel1 sae vdd vddp vss colslice
xcs1 bl2 blb2 bl3 blb3 dq1 dout1 doutb1 pch_b rsel0_b rsel1_b wsel0 wsel1 sae vdd vddp vss colslice
xcs2 bl4 blb4 bl5 blb5 dq2 dout2 doutb2 pch_b rsel0_b rsel1_b wsel0 wsel1 sae vdd vddp vss colslice
xcs3 bl6 blb6 bl7 blb7 dq3 dout3 doutb3 pch_b rsel0_b rsel1_b wsel0 wsel1 sae vdd vddp vss colslice
xcs4 bl8 blb8 bl9 blb9 dq4 dout4 doutb4 pch_b rsel0_b rsel1_b wsel0 wsel1 sae vdd vddp vss colslice
xcs5 bl10 blb10 bl11 blb11 dq5 dout5 doutb5 pch_b rsel0_b rsel1_b wsel0 wsel1 sae vdd vddp vss colslice
xcs6 bl12 blb12 bl13 blb13 dq6 dout6 doutb6 pch_b rsel0_b rsel1_b wsel0 wsel1 sae vdd vddp vss colslice
* each bit's registers: data-in capture flop, q latch, Q driver, q clamp
xcr0 d0 q0 dq0 dout0 doutb0 cclk ready slp vdd vddp vss colreg
xcr1 d1 q1 dq1 dout1 doutb1 cclk ready slp vdd vddp vss colreg
xcr2 d2 q2 dq2 dout2 doutb2 cclk ready slp vdd vddp vss colreg
xcr3 d3 q3 dq3 dout3 doutb3 cclk ready slp vdd vddp vss colreg
xcr4 d4 q4 dq4 dout4 doutb4 cclk ready slp vdd vddp vss colreg
xcr5 d5 q5 dq5 dout5 doutb5 cclk ready slp vdd vddp vss colreg
xcr6 d6 q6 dq6 dout6 doutb6 cclk ready slp vdd vddp vss colreg
xcr7 d7 q7 dq7 dout7 doutb7 cclk ready slp vdd vddp vss colreg
* estimated wire loads of the periphery (the array block's come from its extraction)
xwp pch_b rsel0_b rsel1_b wsel0 wsel1 sae cclk wl_en vss wires_periph
.ends erdkeep
