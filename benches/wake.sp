* wake bench: sleep entry and wake with sleep falling at three clk phases (1, 5 and 9 ns into the
* clk low phase); ready's delay after the second clk fall; ready held at 0 while sleep is high and
* clk toggles; slp edges into 150 fF of clamp gates; the block's leakage in sleep and in active.
* clk and sleep are driven by sky130_fd_sc_hd__buf_2 on a bench supply apart, from PWL with
* 100 ps edges. The wake block is alone on vw; the header (its hdr_off load) is on vh.
* Schedule (ns): sleep high 0-51, clk low 0-40 (sleep leakage 20-40); clk 50 MHz from 40;
* wake A: sleep falls at 51 (clk fell at 50), 2nd fall 90; clk held low 110-170 (active leakage,
* clk low, 130-170) and high 170-230 (clk high, 190-230); sleep rises at 275; wake B: sleep falls at
* 335 (clk fell at 330), 2nd fall 370; sleep rises at 411; wake C: sleep falls at 459 (clk rises at
* 460), 2nd fall 490; sleep rises at 515, clk held low from 510 (sleep leakage 640-700).

vbench vb 0 {vdd}
vw vw 0 {vdd}
vh vh 0 {vdd}
vhalf half 0 {vdd/2}
vp10 p10 0 {0.1*vdd}
vp90 p90 0 {0.9*vdd}

vclk clkin 0 pwl(0 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 170n 0 170.1n {vdd} 230n {vdd} 230.1n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0 260n 0 260.1n {vdd} 270n {vdd} 270.1n 0 280n 0 280.1n {vdd} 290n {vdd} 290.1n 0 300n 0 300.1n {vdd} 310n {vdd} 310.1n 0 320n 0 320.1n {vdd} 330n {vdd} 330.1n 0 340n 0 340.1n {vdd} 350n {vdd} 350.1n 0 360n 0 360.1n {vdd} 370n {vdd} 370.1n 0 380n 0 380.1n {vdd} 390n {vdd} 390.1n 0 400n 0 400.1n {vdd} 410n {vdd} 410.1n 0 420n 0 420.1n {vdd} 430n {vdd} 430.1n 0 440n 0 440.1n {vdd} 450n {vdd} 450.1n 0 460n 0 460.1n {vdd} 470n {vdd} 470.1n 0 480n 0 480.1n {vdd} 490n {vdd} 490.1n 0 500n 0 500.1n {vdd} 510n {vdd} 510.1n 0)
vslp sleepin 0 pwl(0 {vdd} 51n {vdd} 51.1n 0 275n 0 275.1n {vdd} 335n {vdd} 335.1n 0 411n 0 411.1n {vdd} 459n {vdd} 459.1n 0 515n 0 515.1n {vdd})
xbc clkin 0 0 vb vb clk sky130_fd_sc_hd__buf_2
xbs sleepin 0 0 vb vb sleep sky130_fd_sc_hd__buf_2

xdut vw 0 clk sleep ready slp hdr_off wake

* loads: the header's gate through a 0 V sense source; 150 fF of clamp gates on slp (nfet
* W 1 L 0.5, channel and body on vss) through a sense source; ~50 fF of control gates on ready.
vsh hdr_off hdrg 0
xhdr vh vddp hdrg 0 header
vss_ slp slpl 0
xclamp 0 slpl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrl 0 ready 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* leakage is pA per device: vntol and abstol below it, or the integrator's residue (1 uV across
* an on device of a few kohm) reads as nA; gmin below it too
.option gmin=1e-15 vntol=1e-9 abstol=1e-14
.tran 10p 700n 0 50p

* leakage of the block from vw: sleep (from the settled start, and after a sleep entry), active
* with clk low and with clk high
.meas tran is1 avg i(vw) from=20n to=40n
.meas tran is2 avg i(vw) from=640n to=700n
.meas tran ia0 avg i(vw) from=130n to=170n
.meas tran ia1 avg i(vw) from=190n to=230n
.meas tran iwake_sleep_ua param='-min(is1,is2)*1e6'
.meas tran iwake_act_ua param='-min(ia0,ia1)*1e6'
.meas tran iwake_ua param='max(iwake_sleep_ua,iwake_act_ua)'

* ready after the second clk fall (a rise at the first fall reads about -20 ns)
.meas tran tca when v(clk)=v(half) fall=1 td=85n
.meas tran tra when v(ready)=v(half) rise=1 td=52n
.meas tran tcb when v(clk)=v(half) fall=1 td=365n
.meas tran trb when v(ready)=v(half) rise=1 td=336n
.meas tran tcc when v(clk)=v(half) fall=1 td=485n
.meas tran trc when v(ready)=v(half) rise=1 td=460n
.meas tran ready_dly_a_ns param='(tra-tca)*1e9'
.meas tran ready_dly_b_ns param='(trb-tcb)*1e9'
.meas tran ready_dly_c_ns param='(trc-tcc)*1e9'
.meas tran ready_dly_ns param='max(max(ready_dly_a_ns,ready_dly_b_ns),ready_dly_c_ns)'
.meas tran ready_dly_min_ns param='min(min(ready_dly_a_ns,ready_dly_b_ns),ready_dly_c_ns)'

* ready cleared by sleep rising (asynchronous), and held at 0 while sleep is high
.meas tran ts1 when v(sleep)=v(half) rise=1 td=274n
.meas tran tq1 when v(ready)=v(half) fall=1 td=274n
.meas tran ts2 when v(sleep)=v(half) rise=1 td=410n
.meas tran tq2 when v(ready)=v(half) fall=1 td=410n
.meas tran ts3 when v(sleep)=v(half) rise=1 td=514n
.meas tran tq3 when v(ready)=v(half) fall=1 td=514n
.meas tran ready_clear_ns param='max(max(tq1-ts1,tq2-ts2),tq3-ts3)*1e9'
.meas tran vr1 max v(ready) from=278n to=335n
.meas tran vr2 max v(ready) from=414n to=459n
.meas tran vr3 max v(ready) from=518n to=700n
.meas tran vr0 max v(ready) from=0n to=51n
.meas tran ready_sleep_mv param='max(max(vr0,vr1),max(vr2,vr3))*1000'

* slp edges (10-90 %) into its load: rise at sleep entry (275 ns), fall at wake B (370 ns)
.meas tran tsr1 when v(slp)=v(p10) rise=1 td=275n
.meas tran tsr2 when v(slp)=v(p90) rise=1 td=275n
.meas tran tsf1 when v(slp)=v(p90) fall=1 td=365n
.meas tran tsf2 when v(slp)=v(p10) fall=1 td=365n
.meas tran slp_rise_ns param='(tsr2-tsr1)*1e9'
.meas tran slp_fall_ns param='(tsf2-tsf1)*1e9'

* header turned on by sleep falling (wake B): sleep 50 % to hdr_off 50 %, and hdr_off 90-10 %
.meas tran tsb when v(sleep)=v(half) fall=1 td=334n
.meas tran thb when v(hdr_off)=v(half) fall=1 td=334n
.meas tran th90 when v(hdr_off)=v(p90) fall=1 td=334n
.meas tran th10 when v(hdr_off)=v(p10) fall=1 td=334n
.meas tran hdr_on_ns param='(thb-tsb)*1e9'
.meas tran hdr_fall_ns param='(th10-th90)*1e9'

* gate charge over the swing: header gate as it turns on (wake B), clamps as slp rises
.meas tran qh integ i(vsh) from=334n to=350n
.meas tran qs integ i(vss_) from=274n to=290n
.meas tran c_hdr_off_ff param='-qh/vdd*1e15'
.meas tran c_slp_ff param='qs/vdd*1e15'
.end
