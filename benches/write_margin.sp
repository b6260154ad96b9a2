* write_margin: VDD minus the wordline voltage at which the bitcell flips, both sides
* Two bitcell instances on one wordline that ramps 0 -> VDD in 10 us. The ramp is quasi-static:
* at fs_cold a 2 us ramp read the trip 5.4 mV higher than a 20 us ramp, and this one 1 mV.
*   xa: holds q = 1 (set by .ic), BL at 0, BLB at VDD: the pass gate on q pulls q down
*   xb: holds qb = 1, BLB at 0, BL at VDD: the pass gate on qb pulls qb down
* The flip is where q and qb cross. Figures: wm_q_mv, wm_qb_mv and the worst, wm_mv.
.include cells/bitcell.spice

vdd vdd 0 {vdd}
vwl wl 0 pwl(0 0 10n 0 10010n {vdd} 10100n {vdd})
vlow low 0 0
xa low vdd wl vdd 0 bitcell
xb vdd low wl vdd 0 bitcell

.ic v(xa.q)={vdd} v(xa.qb)=0 v(xb.q)=0 v(xb.qb)={vdd}

.control
tran 1n 10100n
meas tran vflip_q find v(wl) when v(xa.q)=v(xa.qb)
meas tran vflip_qb find v(wl) when v(xb.qb)=v(xb.q)
meas tran vsup find v(vdd) at=5n
let wm_q_mv = 1000*(vsup - vflip_q)
let wm_qb_mv = 1000*(vsup - vflip_qb)
let wm_mv = 1000*(vsup - max(vflip_q, vflip_qb))
print wm_q_mv wm_qb_mv wm_mv
.endc
.end
