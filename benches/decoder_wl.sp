* decoder_wl: the drawn row decoder alone (cells/decoder.spice, extracted), a wordline's rise.
* Row 15 is selected (a1..a4 high), the row whose predecode line and enable run farthest up the
* block; wl_en rises through a kit buffer on a bench supply apart, as the control block drives
* it. Every wordline and rwl carries 60 fF, standing for the array's drawn wordline: 32
* pass-gate gates of ~1 fF and 25.8 fF of wire (cells/decoder.spice, dec_row). slp is low
* (ready).
* Figures: t_wl_ns (wl_en at half the supply to wl15 at half vddp, rising), t_rwl_ns (the same
* to rwl, the replica row), wl15_end_v (wl15 at the end of the run) and wl14_max_mv (the highest
* point of wl14, a row not selected, on the same pb line).
.include ../cells/decoder.spice
.param vdd=1.8 cwl=60f
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vbs vbs 0 {vdd}
va a 0 {vdd}
vslp slp 0 0
ven en_s 0 pwl(0 0 0.5n 0 0.55n {vdd})
xben en_s 0 0 vbs vbs wl_en sky130_fd_sc_hd__buf_4
xdut a a a a wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl
+ slp vdd vddp 0 decoder
c0 wl0 0 {cwl}
c1 wl1 0 {cwl}
c2 wl2 0 {cwl}
c3 wl3 0 {cwl}
c4 wl4 0 {cwl}
c5 wl5 0 {cwl}
c6 wl6 0 {cwl}
c7 wl7 0 {cwl}
c8 wl8 0 {cwl}
c9 wl9 0 {cwl}
c10 wl10 0 {cwl}
c11 wl11 0 {cwl}
c12 wl12 0 {cwl}
c13 wl13 0 {cwl}
c14 wl14 0 {cwl}
c15 wl15 0 {cwl}
cr rwl 0 {cwl}
.option klu method=gear
.save v(vddp) v(wl_en) v(wl15) v(rwl) v(wl14)
.control
tran 2p 2.5n
let n = length(v(vddp)) - 1
let half = v(vddp)[n] / 2
meas tran t0 when v(wl_en)=$&half rise=1
meas tran t1 when v(wl15)=$&half rise=1
meas tran t2 when v(rwl)=$&half rise=1
let t_wl_ns = (t1 - t0) * 1e9
let t_rwl_ns = (t2 - t0) * 1e9
meas tran wl15_end_v find v(wl15) at=2.4n
meas tran wl14_max max v(wl14)
let wl14_max_mv = wl14_max * 1000
print t_wl_ns
print t_rwl_ns
print wl15_end_v
print wl14_max_mv
.endc
.end
