* sense_split: the bitline split at the sense enable, from the replica timer, on a short bench:
* the replica column and one column slice, not the whole macro. Bit 7's slice (columns 14 and 15,
* ports bl0/blb0 and bl1/blb1 here) with its 32 bitcells; the far row 15 is read twice on the
* same wordline: column 15 holding 1 (read 1), then column 14 holding 0 (read 0). The other cells
* of each column hold the opposite value, so their pass-gate leakage pulls the side that should
* stay high. Row 15's other 14 cells load wl15 (their bitlines on vddp).
* wl15 and rwl come from the decoder's row (dec_row) and replica row (dec_rrow) on one wordline-enable
* inverter (dec_enb), as in the macro; every other signal comes from an ideal PWL source through a kit
* buffer on a bench supply apart. Loads standing for the rest of the macro: wire as in
* cells/wires.spice; sae carries the seven other slices' feet and the control's inputs (~45 fF);
* en_b the fifteen other rows, as instances (a 45 fF estimate in their place made wl15 74 ps late
* at ss against the macro, whose unselected rows' PMOS gates carry no channel); the read-mux
* select the other seven slices' mux gates (~25 fF).
* Cycle (ns): precharge until 2.0 (pch_b low); sen_b falls at 2.1; wl_en rises at 2.3; the replica
* fires sae; wl_en falls at 5, sen_b rises at 6, precharge again from 6.5; the second read repeats
* it 10 ns later. The read mux follows sae through nsae and a NAND2, as the control's select.
* Figures: split_mv, the lesser |v(bl) - v(blb)| of the read pair when sae crosses vddp/2 (the
* row sense_split_mc: all devices with mismatch, 30 samples); split1_mv and split0_mv, the two
* reads; wl_sae_ps, wl15 at vddp/2 to sae at vddp/2, the later read; rbl_min_mv, the replica
* bitline's lowest level over both cycles (its undershoot below vss when negative); reads_ok, the
* reads whose latch resolved to the stored bit (2). A measure that finds nothing fails the run.
.include ../cells/bitcell.spice
.include ../cells/replica.spice
.include ../cells/colslice.spice
.include ../cells/decoder.spice
.param vdd=1.8
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vbs vbs 0 {vdd}

* the replica column and the slice
xrep rwl rbl rblb sae sen_b pch_b vdd vddp 0 replica
xcs bl0 blb0 bl1 blb1 0 dout doutb pch_b rsel0_b rsel1_b 0 0 sae vdd vddp 0 colslice
* column 14 (bl0, blb0) and column 15 (bl1, blb1), rows 0 to 15; row 15 on wl15
x0_14 bl0 blb0 0 vdd 0 bitcell
x0_15 bl1 blb1 0 vdd 0 bitcell
x1_14 bl0 blb0 0 vdd 0 bitcell
x1_15 bl1 blb1 0 vdd 0 bitcell
x2_14 bl0 blb0 0 vdd 0 bitcell
x2_15 bl1 blb1 0 vdd 0 bitcell
x3_14 bl0 blb0 0 vdd 0 bitcell
x3_15 bl1 blb1 0 vdd 0 bitcell
x4_14 bl0 blb0 0 vdd 0 bitcell
x4_15 bl1 blb1 0 vdd 0 bitcell
x5_14 bl0 blb0 0 vdd 0 bitcell
x5_15 bl1 blb1 0 vdd 0 bitcell
x6_14 bl0 blb0 0 vdd 0 bitcell
x6_15 bl1 blb1 0 vdd 0 bitcell
x7_14 bl0 blb0 0 vdd 0 bitcell
x7_15 bl1 blb1 0 vdd 0 bitcell
x8_14 bl0 blb0 0 vdd 0 bitcell
x8_15 bl1 blb1 0 vdd 0 bitcell
x9_14 bl0 blb0 0 vdd 0 bitcell
x9_15 bl1 blb1 0 vdd 0 bitcell
x10_14 bl0 blb0 0 vdd 0 bitcell
x10_15 bl1 blb1 0 vdd 0 bitcell
x11_14 bl0 blb0 0 vdd 0 bitcell
x11_15 bl1 blb1 0 vdd 0 bitcell
x12_14 bl0 blb0 0 vdd 0 bitcell
x12_15 bl1 blb1 0 vdd 0 bitcell
x13_14 bl0 blb0 0 vdd 0 bitcell
x13_15 bl1 blb1 0 vdd 0 bitcell
x14_14 bl0 blb0 0 vdd 0 bitcell
x14_15 bl1 blb1 0 vdd 0 bitcell
x15_14 bl0 blb0 wl15 vdd 0 bitcell
x15_15 bl1 blb1 wl15 vdd 0 bitcell
x15_0 vddp vddp wl15 vdd 0 bitcell
x15_1 vddp vddp wl15 vdd 0 bitcell
x15_2 vddp vddp wl15 vdd 0 bitcell
x15_3 vddp vddp wl15 vdd 0 bitcell
x15_4 vddp vddp wl15 vdd 0 bitcell
x15_5 vddp vddp wl15 vdd 0 bitcell
x15_6 vddp vddp wl15 vdd 0 bitcell
x15_7 vddp vddp wl15 vdd 0 bitcell
x15_8 vddp vddp wl15 vdd 0 bitcell
x15_9 vddp vddp wl15 vdd 0 bitcell
x15_10 vddp vddp wl15 vdd 0 bitcell
x15_11 vddp vddp wl15 vdd 0 bitcell
x15_12 vddp vddp wl15 vdd 0 bitcell
x15_13 vddp vddp wl15 vdd 0 bitcell
* wire loads (cells/wires.spice)
cwl15 wl15 0 8.88f
crwl rwl 0 12f
cbl0 bl0 0 11f
cblb0 blb0 0 11f
cbl1 bl1 0 11f
cblb1 blb1 0 11f
crbl rbl 0 11f
crblb rblb 0 11f
* sae: wire 10.1 fF, seven other slices' latch feet (W 3) and the control's inputs
csae sae 0 45f
* the q registers' inputs on the slice's outputs
cdout dout 0 2f
cdoutb doutb 0 2f

* wordline enable, the decoder's inverter and the two rows (predecode held selected)
vwle wle_s 0 pwl(0 0 2.3n 0 2.4n {vdd} 5.0n {vdd} 5.1n 0 12.3n 0 12.4n {vdd} 15.0n {vdd} 15.1n 0)
* wl_en from the control's gate (and4_2 on vddp; pch_b, its last input to rise, on B) with its
* wire (12 fF) and the two write-select gates' inputs (5 fF): its edge sets the replica row's advance
xbwle wle_s 0 0 vbs vbs wle_b sky130_fd_sc_hd__buf_4
xwle vddp wle_b vddp vddp 0 0 vdd vddp wl_en sky130_fd_sc_hd__and4_2
cwle wl_en 0 17f
xenb wl_en en_b vdd vddp 0 dec_enb
* the other fifteen rows on en_b, as the decoder's: three share row 15's pa, three its pb, nine
* neither (their wordlines stay low, so they carry no cells)
xu0 0 vddp en_b wlu0 0 vdd vddp 0 dec_row
xu1 0 vddp en_b wlu1 0 vdd vddp 0 dec_row
xu2 0 vddp en_b wlu2 0 vdd vddp 0 dec_row
xu3 vddp 0 en_b wlu3 0 vdd vddp 0 dec_row
xu4 vddp 0 en_b wlu4 0 vdd vddp 0 dec_row
xu5 vddp 0 en_b wlu5 0 vdd vddp 0 dec_row
xu6 vddp vddp en_b wlu6 0 vdd vddp 0 dec_row
xu7 vddp vddp en_b wlu7 0 vdd vddp 0 dec_row
xu8 vddp vddp en_b wlu8 0 vdd vddp 0 dec_row
xu9 vddp vddp en_b wlu9 0 vdd vddp 0 dec_row
xu10 vddp vddp en_b wlu10 0 vdd vddp 0 dec_row
xu11 vddp vddp en_b wlu11 0 vdd vddp 0 dec_row
xu12 vddp vddp en_b wlu12 0 vdd vddp 0 dec_row
xu13 vddp vddp en_b wlu13 0 vdd vddp 0 dec_row
xu14 vddp vddp en_b wlu14 0 vdd vddp 0 dec_row
xrow pa0 pb0 en_b wl15 0 vdd vddp 0 dec_row
xrrw en_b wl_en rwl 0 vdd vddp 0 dec_rrow
vpa pa0 0 0
vpb pb0 0 0
* precharge (low until 2.0 and from 6.5 to 12.0)
vpch pch_s 0 pwl(0 0 2.0n 0 2.1n {vdd} 6.5n {vdd} 6.6n 0 12.0n 0 12.1n {vdd} 16.5n {vdd} 16.6n 0)
xbpch pch_s 0 0 vbs vbs pch_b sky130_fd_sc_hd__buf_4
cpch pch_b 0 11f
* sense enable gate, low while a read is open
vsen sen_s 0 pwl(0 {vdd} 2.1n {vdd} 2.2n 0 6.0n 0 6.1n {vdd} 12.1n {vdd} 12.2n 0 16.0n 0 16.1n {vdd})
xbsen sen_s 0 0 vbs vbs sen_b sky130_fd_sc_hd__buf_2
* read mux: column 15 in the first read, column 14 in the second; each select rises with sae
vs1 s1_s 0 pwl(0 {vdd} 9.0n {vdd} 9.1n 0)
vs0 s0_s 0 pwl(0 0 9.0n 0 9.1n {vdd})
xnsae sae 0 0 vbs vbs nsae sky130_fd_sc_hd__inv_1
xrs1 nsae s1_s 0 0 vbs vbs rsel1_b sky130_fd_sc_hd__nand2_2
xrs0 nsae s0_s 0 0 vbs vbs rsel0_b sky130_fd_sc_hd__nand2_2
crs1 rsel1_b 0 25f
crs0 rsel0_b 0 25f

* stored states
.ic v(x0_15.q)=0 v(x0_15.qb)={vdd} v(x0_14.q)={vdd} v(x0_14.qb)=0 v(x1_15.q)=0
+ v(x1_15.qb)={vdd} v(x1_14.q)={vdd} v(x1_14.qb)=0 v(x2_15.q)=0 v(x2_15.qb)={vdd}
+ v(x2_14.q)={vdd} v(x2_14.qb)=0 v(x3_15.q)=0 v(x3_15.qb)={vdd} v(x3_14.q)={vdd} v(x3_14.qb)=0
+ v(x4_15.q)=0 v(x4_15.qb)={vdd} v(x4_14.q)={vdd} v(x4_14.qb)=0 v(x5_15.q)=0 v(x5_15.qb)={vdd}
+ v(x5_14.q)={vdd} v(x5_14.qb)=0 v(x6_15.q)=0 v(x6_15.qb)={vdd} v(x6_14.q)={vdd} v(x6_14.qb)=0
+ v(x7_15.q)=0 v(x7_15.qb)={vdd} v(x7_14.q)={vdd} v(x7_14.qb)=0 v(x8_15.q)=0 v(x8_15.qb)={vdd}
+ v(x8_14.q)={vdd} v(x8_14.qb)=0 v(x9_15.q)=0 v(x9_15.qb)={vdd} v(x9_14.q)={vdd} v(x9_14.qb)=0
+ v(x10_15.q)=0 v(x10_15.qb)={vdd} v(x10_14.q)={vdd} v(x10_14.qb)=0 v(x11_15.q)=0
+ v(x11_15.qb)={vdd} v(x11_14.q)={vdd} v(x11_14.qb)=0 v(x12_15.q)=0 v(x12_15.qb)={vdd}
+ v(x12_14.q)={vdd} v(x12_14.qb)=0 v(x13_15.q)=0 v(x13_15.qb)={vdd} v(x13_14.q)={vdd}
+ v(x13_14.qb)=0 v(x14_15.q)=0 v(x14_15.qb)={vdd} v(x14_14.q)={vdd} v(x14_14.qb)=0
+ v(x15_15.q)={vdd} v(x15_15.qb)=0 v(x15_14.q)=0 v(x15_14.qb)={vdd} v(x15_0.q)=0
+ v(x15_0.qb)={vdd} v(x15_1.q)={vdd} v(x15_1.qb)=0 v(x15_2.q)=0 v(x15_2.qb)={vdd}
+ v(x15_3.q)={vdd} v(x15_3.qb)=0 v(x15_4.q)=0 v(x15_4.qb)={vdd} v(x15_5.q)={vdd} v(x15_5.qb)=0
+ v(x15_6.q)=0 v(x15_6.qb)={vdd} v(x15_7.q)={vdd} v(x15_7.qb)=0 v(x15_8.q)=0 v(x15_8.qb)={vdd}
+ v(x15_9.q)={vdd} v(x15_9.qb)=0 v(x15_10.q)=0 v(x15_10.qb)={vdd} v(x15_11.q)={vdd}
+ v(x15_11.qb)=0 v(x15_12.q)=0 v(x15_12.qb)={vdd} v(x15_13.q)={vdd} v(x15_13.qb)=0
.save v(wl15) v(rwl) v(rbl) v(sae) v(xrep.det) v(xrep.saeb) v(sen_b) v(wl_en) v(bl0) v(blb0) v(bl1) v(blb1) v(xcs.sa) v(xcs.sab) v(vddp)
.option klu
* step: 20 ps at most with trtol 1 reads split_mv within 2.6 mV of a 2 ps step (fs_cold, 102.3
* against 99.7 mV) in a ninth of the time, so 30 samples at five corners stay short
.option trtol=1
.control
tran 20p 20n
let half = v(vddp)[0] / 2
let bad = 0
let worst = 10
let reads_ok = 0
let t_wl = -1
let t_sae = -1
meas tran t_wl when v(wl15)=$&half rise=1
meas tran t_sae when v(sae)=$&half rise=1
if t_wl lt 0 or t_sae lt 0
  let bad = bad + 1
else
  meas tran va find v(bl1) at=$&t_sae
  meas tran vb find v(blb1) at=$&t_sae
  let split1_mv = 1000 * abs(va - vb)
  let worst = split1_mv
  print split1_mv
end
meas tran sa1 find v(xcs.sa) at=5.9n
meas tran sb1 find v(xcs.sab) at=5.9n
if sa1 gt sb1
  let reads_ok = reads_ok + 1
end
let t_wl = -1
let t_sae = -1
meas tran t_wl when v(wl15)=$&half rise=1 td=10n
meas tran t_sae when v(sae)=$&half rise=1 td=10n
if t_wl lt 0 or t_sae lt 0
  let bad = bad + 1
else
  meas tran va find v(bl0) at=$&t_sae
  meas tran vb find v(blb0) at=$&t_sae
  let split0_mv = 1000 * abs(va - vb)
  if split0_mv lt worst
    let worst = split0_mv
  end
  let wl_sae_ps = 1e12 * (t_sae - t_wl)
  print split0_mv wl_sae_ps
end
meas tran sa0 find v(xcs.sa) at=15.9n
meas tran sb0 find v(xcs.sab) at=15.9n
if sa0 lt sb0
  let reads_ok = reads_ok + 1
end
let rbl_min_mv = 1000 * vecmin(v(rbl))
print rbl_min_mv reads_ok
if bad gt 0
  echo split_mv = failed
else
  let split_mv = worst
  print split_mv
end
.endc
.end
