* gmin: how far ngspice's gmin moves the off-current of one nfet_01v8 (W 1 L 0.5)
* Drain at VDD through a 0 V sense source; gate, source and body at 0; junction areas of a
* 0.29 um deep contacted diffusion. gmin stands across each junction, so gmin x VDD adds to the
* drain current. One operating point at each gmin from 1e-12 down to 1e-21.
* Figures: ioff_gNN_pa (drain current at gmin 1e-NN), chg_gNN_pct (the move against a gmin
* 1000 times smaller).
vdd vdd 0 {vdd}
vd vdd d 0
xn d 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.option abstol=1e-17

.control
foreach e 12 13 14 15 16 17 18 19 20 21
  option gmin=1e-$e
  op
  let ioff_g{$e}_pa = 1e12*i(vd)
  print ioff_g{$e}_pa
end
* plots op1..op10 hold gmin 1e-12..1e-21
let chg_g12_pct = 100*(op1.ioff_g12_pa/op4.ioff_g15_pa - 1)
let chg_g13_pct = 100*(op2.ioff_g13_pa/op5.ioff_g16_pa - 1)
let chg_g14_pct = 100*(op3.ioff_g14_pa/op6.ioff_g17_pa - 1)
let chg_g15_pct = 100*(op4.ioff_g15_pa/op7.ioff_g18_pa - 1)
let chg_g16_pct = 100*(op5.ioff_g16_pa/op8.ioff_g19_pa - 1)
let chg_g17_pct = 100*(op6.ioff_g17_pa/op9.ioff_g20_pa - 1)
let chg_g18_pct = 100*(op7.ioff_g18_pa/op10.ioff_g21_pa - 1)
print chg_g12_pct chg_g13_pct chg_g14_pct chg_g15_pct chg_g16_pct chg_g17_pct chg_g18_pct
.endc
.end
