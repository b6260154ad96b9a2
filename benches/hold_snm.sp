* hold_snm: hold static noise margin of one bitcell instance (Seevinck's square, benches/snm.py)
* The hold condition of the retention supply: WL at 0 V, BL and BLB at 0 V, the supply {vdd} a
* parameter (a row sets it with at = {vdd = ...}). Bitlines at 0 are the worst case for the node
* holding 1: its off pass gate leaks it toward the bitline, against the pull-up alone.
* One instance gives both halves of the butterfly under the same mismatch draw, as in read_snm: a
* 1 mohm tie from a bench source forces one inner storage node while the other is read, then the
* tie is opened (1e15 ohm) and the other node is forced. Each run is one mismatch sample; signoff
* sets the seed. Figures: hsnm_mv, hsnm_q0_mv, hsnm_q1_mv (printed by benches/snm.py hsnm); a lobe
* that has vanished at a low supply prints as zero or below, as the number it is.
.include cells/bitcell.spice

vdd vdd 0 {vdd}
vwl wl 0 0
vbl bl 0 0
vblb blb 0 0
xc bl blb wl vdd 0 bitcell

* forcing sources: vsw sweeps 0..1, the E sources scale it to 0..VDD
vsw sw 0 0
efq fq 0 sw 0 {vdd}
efqb fqb 0 sw 0 {vdd}
rfq fq xc.q 1e-3
rfqb fqb xc.qb 1e15

.control
set wr_vecnames
set wr_singlescale
* half 1: force q, read qb
dc vsw 0 1 0.0025
wrdata butterfly_fq.txt v(xc.q) v(xc.qb)
* half 2: force qb, read q
alter rfq resistance=1e15
alter rfqb resistance=1e-3
dc vsw 0 1 0.0025
wrdata butterfly_fqb.txt v(xc.qb) v(xc.q)
.endc
.end
