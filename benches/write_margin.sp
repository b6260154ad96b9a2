* write_margin: VDD minus the wordline voltage at which the bitcell flips, both sides of one cell
* One bitcell instance, so both figures come from one mismatch draw (each run is one sample;
* signoff sets the seed). The wordline ramps 0 -> VDD in 10 us twice; the ramp is quasi-static:
* at fs_cold a 2 us ramp read the trip 5.4 mV higher than a 20 us ramp, and a 10 us ramp 1 mV.
*   phase 1 (0-10.1 us): q = 1 (set by .ic), bl at 0, blb at VDD: the pass gate on q pulls q down
*   phase 2 (10.2-20.3 us): the cell now holds q = 0; bl at VDD, blb at 0: qb is pulled down
* The bitlines swap while the wordline is low. Each flip is where q and qb cross.
* Figures: wm_q_mv, wm_qb_mv and the worse of the two, wm_mv.
.include cells/bitcell.spice

vdd vdd 0 {vdd}
vwl wl 0 pwl(0 0 10n 0 10010n {vdd} 10100n {vdd} 10110n 0 10200n 0 20200n {vdd} 20300n {vdd})
vbl bl 0 pwl(0 0 10140n 0 10150n {vdd})
vblb blb 0 pwl(0 {vdd} 10140n {vdd} 10150n 0)
xc bl blb wl vdd 0 bitcell

.ic v(xc.q)={vdd} v(xc.qb)=0

.control
save v(wl) v(vdd) v(xc.q) v(xc.qb)
tran 1n 20300n
meas tran vflip_q find v(wl) when v(xc.q)=v(xc.qb) cross=1
meas tran vflip_qb find v(wl) when v(xc.qb)=v(xc.q) cross=2
meas tran vsup find v(vdd) at=5n
let wm_q_mv = 1000*(vsup - vflip_q)
let wm_qb_mv = 1000*(vsup - vflip_qb)
let wm_mv = 1000*(vsup - max(vflip_q, vflip_qb))
print wm_q_mv wm_qb_mv wm_mv
.endc
.end
