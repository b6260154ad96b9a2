* sa_offset: input-referred offset of the column slice's latch sense amplifier, one mismatch sample
* One colslice instance (xcs), column 0 read. Each bitline carries 11 fF of wire (as in
* cells/wires.spice) and 4 fF that stands for its 16 bitcells' pass-gate junctions and overlaps
* (a plain capacitor here; 16 bitcell instances with wl low read 3.6 fF at tt and 3.9 fF at ss over
* a 1.4 V discharge); the slice adds its own precharge, equaliser and mux junctions. With 36 fF
* a line in place of 15 fF, offset_mv of tt samples 1-5 moved by 0.6 mV at most.
* Cycle (ns): pch_b low from 0, rises at 1.5 (bitlines, sa and sab precharged and equalised to
* vddp); from 2.0 to 3.0 a bench current pulls one bitline of the selected pair down (blb0 for a
* positive dv, bl0 for a negative one), as a cell would; sae rises at 3.5 and fires the latch;
* rsel0_b follows sae through a buffer and isolates the latch from the bitlines, as in the macro
* (sae -> nsae -> rsel0_b); the decision is the sign of v(sa) - v(sab) at 8 ns (sa high is a 1).
* dv is the split v(bl0) - v(blb0) measured at sae's 50% crossing. The latch decides 1 for
* dv > -offset_mv: offset_mv is positive when the latch favours the 1 side.
* Search: dv targets of -150 and +150 mV must read 0 and 1, else offset_mv = failed; then 10
* bisection steps (0.3 mV). alterparam and reset keep the sample's mismatch.
* Then at |dv| = 100 mV (both signs, the target scaled by the +-150 mV runs): tdec_ps, sae 50% to
* |v(sa) - v(sab)| = 80% of vddp, the slower sign.
* Figures: offset_mv, offset_abs_mv, dv100_mv (the split applied for tdec), tdec_ps; the measures
* also print dv_sae_v, tdec1_s and tdec0_s of the last run.
* Pins are driven by sky130_fd_sc_hd buffers on a bench supply apart, from PWL with 100 ps edges.
.include ../cells/colslice.spice

* target split in mV (set by the search); cpull, the selected pair's capacitance with the latch
* nodes on it, turns it into the pull current over 1 ns
.param dvt=150
.param cpull=27f
.param ipos={max(dvt, 0)*1e-3*cpull/1n}
.param ineg={max(-dvt, 0)*1e-3*cpull/1n}

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vbs vbs 0 {vdd}

xcs bl0 blb0 bl1 blb1 dq dout doutb pch_b rsel0_b rsel1_b wsel0 wsel1 sae vdd vddp 0 colslice

* bitline loads: wire plus the cells' stand-in, both columns
cbl0 bl0 0 15f
cblb0 blb0 0 15f
cbl1 bl1 0 15f
cblb1 blb1 0 15f
* the split: a current pulse out of one bitline
ipos blb0 0 pwl(0 0 2.0n 0 2.05n {ipos} 3.0n {ipos} 3.05n 0)
ineg bl0 0 pwl(0 0 2.0n 0 2.05n {ineg} 3.0n {ineg} 3.05n 0)

* precharge: pch_b low, then high
vpch pch_s 0 pwl(0 0 1.5n 0 1.6n {vdd})
xbpch pch_s 0 0 vbs vbs pch_b sky130_fd_sc_hd__buf_4
cpch pch_b 0 10f
* sense enable: loaded with 10 fF of wire and 40 fF for the seven other slices' feet
vsae sae_s 0 pwl(0 0 3.5n 0 3.6n {vdd})
xbsae sae_s 0 0 vbs vbs sae sky130_fd_sc_hd__buf_4
csae sae 0 50f
* read mux of column 0: low until sae, then high (isolation); column 1 off. 16 mux gates and wire.
xbrs0 sae 0 0 vbs vbs rsel0_b sky130_fd_sc_hd__buf_1
crs0 rsel0_b 0 30f
vrs1 rsel1_b 0 {vdd}
* held: no write (write mux off, captured bit 0); dout and doutb loaded with the q latch's inputs
vdq dq 0 0
vws0 wsel0 0 0
vws1 wsel1 0 0
cdout dout 0 2f
cdoutb doutb 0 2f

.control
save v(sae) v(bl0) v(blb0) v(xcs.sa) v(xcs.sab) v(vddp)
* state in the const plot (targets and measured splits in mV); dv_sae_v, tdec1_s and tdec0_s
* are reset before each measure, so a failed one reads as its sentinel, never as the last value
let dlo = -150
let dhi = 150
let mlo = 0
let mhi = 0
let gain = 1
let ok = 1
let vsp = 0
let vh = 0
let v80 = 0
let sdec = 0
let dv_sae_v = 1e6
let tdec1_s = -1
let tdec0_s = -1
let tdp = 0
let tdn = 0
let dv100_mv = 0
let dcur = 0
let k = 0
while k < 14
  if k = 0
    let dcur = dlo
  end
  if k = 1
    let dcur = dhi
  end
  if k > 1
    let dcur = (dlo + dhi)/2
  end
  if k = 12
    let dcur = 100/gain
  end
  if k = 13
    let dcur = -100/gain
  end
  alterparam dvt = $&dcur
  reset
  tran 5p 8n
  let vsp = v(vddp)[length(time) - 1]
  let vh = 0.5*vsp
  let v80 = 0.8*vsp
  let sdec = v(xcs.sa)[length(time) - 1] - v(xcs.sab)[length(time) - 1]
  let spl = v(bl0) - v(blb0)
  let dsa = v(xcs.sa) - v(xcs.sab)
  let dsb = v(xcs.sab) - v(xcs.sa)
  let dv_sae_v = 1e6
  meas tran dv_sae_v find spl when v(sae)=$&vh rise=1
  if dv_sae_v > 1e5
    let ok = 0
  end
  if k = 0
    let mlo = 1000*dv_sae_v
    if sdec > -0.5*vsp
      let ok = 0
    end
  end
  if k = 1
    let mhi = 1000*dv_sae_v
    if sdec < 0.5*vsp
      let ok = 0
    end
    let gain = (mhi - mlo)/(dhi - dlo)
  end
  if k > 1
    if k < 12
      if sdec > 0
        let dhi = dcur
        let mhi = 1000*dv_sae_v
      else
        let dlo = dcur
        let mlo = 1000*dv_sae_v
      end
    end
  end
  if k = 12
    let dv100_mv = 1000*dv_sae_v
    let tdec1_s = -1
    meas tran tdec1_s trig v(sae) val=$&vh rise=1 targ dsa val=$&v80 rise=1
    let tdp = tdec1_s
  end
  if k = 13
    let dv100_mv = min(dv100_mv, -1000*dv_sae_v)
    let tdec0_s = -1
    meas tran tdec0_s trig v(sae) val=$&vh rise=1 targ dsb val=$&v80 rise=1
    let tdn = tdec0_s
  end
  if ok = 0
    let k = 14
  end
  destroy all
  let k = k + 1
end
if ok = 0
  echo "offset_mv = failed"
  echo "offset_abs_mv = failed"
else
  let offset_mv = -(mlo + mhi)/2
  let offset_abs_mv = abs(offset_mv)
  print offset_mv offset_abs_mv
  print dv100_mv
  if tdp > 0
    if tdn > 0
      let tdec_ps = 1e12*max(tdp, tdn)
      print tdec_ps
    else
      echo "tdec_ps = failed"
    end
  else
    echo "tdec_ps = failed"
  end
end
.endc
.end
