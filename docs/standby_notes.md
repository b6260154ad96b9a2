# erdkeep: standby in sleep, design notes

A design note on how the standby current of the sleeping macro was brought from 2.52 nA (ff,
1.98 V, 85 C; the CI run of 2c2af1d) to its present figure, and what sets it: the periphery's
n-wells, the bias of the gates on the bitlines in sleep, the header and its VDDP discharge, the
devices on a bitline, and the floating bitlines' level, which turned out to rule the cells'
current. The product's figures are in docs/datasheet.md (Figures, Standby in sleep, Retention
supply); this note keeps the studies, the steps taken and the runs that measured each, before
and after. Figures are extraction for the array block (bitcell, replica, bit 7's slice) and
schematic for the rest of the periphery, unless a line says otherwise.

## The steps, at ff 1.98 V 85 C

| step (commit) | standby (nA) | of it: 272 cells, model (pA) | bitlines floating (mV) | run |
|---|---|---|---|---|
| before (2c2af1d, 50ebced): pch_b and the read-mux selects held at vdd in sleep, every periphery n-well on vdd, pfet_01v8 header, VDDP floating | 2.521 | 1466 | 105.8 / 120.6 | CI run of 2c2af1d (bench standby, bench model) |
| pch_b = nor(slp, pch_en) and the read-mux selects on VDDP (their gates at 0 V in sleep), kit cells' VPB on VDDP (29d8438) | 2.399 | | | `signoff sim signoff/erdkeep.toml standby --corner ff` |
| the decoder's, the slice's write driver and output inverters', the sense enable's n-wells on VDDP (merge of the wells, 15c073e) | 2.424 | 2038 | 56.7 / 56.5 | the same, and `model --corner ff` |
| the header pfet_01v8_hvt with its VDDP discharge (merge 9dabe1f) | 2.279 | 2043 | 56.5 / 56.3 | the same |
| the bitline PMOS hvt and the write mux at L 0.25 (merge of d3a160d) | 1.846 | 1600 | 89.6 / 88.2 | the same |

Each line is the same bench on the tree of that step (the model's reference at 100 ns then; the
figures at 3 us differ by under 0.1% at ff: docs/failures.md, M5). The final figures of the CI run
are in the datasheet.

## The floating bitlines rule the cells' current

In sleep the wordlines are clamped to vss and the bitlines float. On each bitline the cells on the
1 side feed it from vdd through their off pass gates (Vgs = -Vbl, Vds = vdd - Vbl) and the cells
on the 0 side sink it (Vgs = 0, Vds = Vbl); the bitline settles where the two balance, with
whatever else touches it. The cells' current from vdd is the 1 side's flow plus each cell's own
leakage (the off pull-down, the off pull-up's GIDL, junctions). A sink on the bitline beside the
cells lowers its level and the 1 side's flow rises exponentially; a source raises the level, and
the macro then draws that source's current as well. With nothing else on it the bitline sits at
the level of least vdd current: above it, what holds it there is drawn from vdd too; below it, the
1 side's flow grows.

Before these changes the precharge, equaliser and read-mux PMOS had their gates held at vdd in
sleep: their gate-induced drain leakage from the n-wells on vdd fed every bitline (~60 pA a slice
at ff), which held the bitlines at 106-121 mV and kept the cells' own count at 1466 pA; the same
current was counted as the periphery's n-well part (638 pA with the decoder's and control's). With
those gates at 0 V the feed stopped, and the pfet_01v8 precharge (L 0.15: 43 nA/um off at ff) and
the write mux's NMOS then sank each bitline by ~15 pA, so the bitlines fell to 57 mV and the cells
drew 2043 pA: the n-wells' saving went into the cells. Taking the sinks off the bitlines (hvt
PMOS, L 0.25 write mux) let them float at 89 mV, and the cells draw 1600 pA.

This also is why the plan's budget at the retention supply (0.8 nA at ff, 0.55 V) is out of reach
with this cell: it took the pull-down's subthreshold current (1.30 pA a cell at 0.5 V, bench
cell_leak) as the cell's largest term, but at 0.55 V the bitlines float at a few mV and the pass
gates' flow is the larger part: the model gives 4.8 pA a cell there, ~1.3 nA for the 272 cells
before the hvt change and ~1.0 nA after (signoff/pending, standby_ret).

## The periphery's n-wells and the gates on the bitlines in sleep

The rule: a periphery PMOS keeps its n-well on vdd where one of its diffusions can stand above
VDDP in sleep, at sleep entry or while VDDP rises at wake (a well on VDDP would then be
forward-biased); every other n-well and kit cell's VPB is on VDDP, 0 V in sleep, and draws
nothing. On vdd stay the slice's precharge, equalisers and read mux (on a bitline, which holds its
precharge at sleep entry and floats afterwards), its sense latch's PMOS and latch precharge (on
sa/sab, joined to the bitlines by the read mux, open in sleep), and the replica column's
precharge, equaliser and dummy read mux (on rbl/rblb); on VDDP the decoder, the control's and
column registers' kit cells, the slice's write driver and output inverters, the sense enable and
the rbl holder. The header and the wake block are vdd's own.

The gates on the bitlines in sleep: the plan (design review DR-2) held pch_b and the read-mux
selects at vdd through NAND gates on vdd, so that no gate on VDDP could tie the bitlines to a
floating rail. With VDDP now held at 0 V by the header's discharge (DR-21) that risk is gone, and
a gate held at vdd over a drain near 0 V leaks GIDL from its n-well (6 pA a read-mux PMOS, 8 pA a
precharge PMOS at ff: an operating-point probe of one slice at the sleep bias, the bitlines at
105 mV). So pch_b = nor(slp, pch_en) on VDDP (slp holds it at 0 V from sleep entry to ready; the
precharge is on as VDDP rises at wake, before the clamps let go) and the read-mux selects come from
NAND3 gates on VDDP, at 0 V in sleep. At sleep entry the bitlines discharge through the precharge
into the collapsing rail, to about a threshold over it, and then float; no diffusion stands over
its well. The vdd NANDs of the plan (DR-23 asked their NMOS at L 0.25) are gone: nothing of the
periphery but the header and the wake block draws from vdd in sleep through a gate.

## The header and the VDDP discharge

cells/header.spice: the header pfet_01v8_hvt W 600 L 0.25 (60 fingers of 10 um, n-well on vdd), the
VDDP discharge nfet_01v8 W 4 L 0.25 (gate hdr_off, from VDDP to vss) and the decap; ports vdd vddp
hdr_off vss. All figures here are schematic (the header is not drawn yet).

The header's sweep (bench header_sweep, `signoff sim signoff/erdkeep.toml header_sweep --corner
ss,ff`, or `make header-plot`; W 100 um in the header's 10 um fingers): on-resistance at ss (-40 C,
1.62 V, |Vgs| = VDD, |Vds| = 90 mV) against off-current at ff (85 C, 1.98 V, Vgs = 0, drain at 0 V,
as the discharge holds VDDP in sleep), and the part of that off-current that comes from the n-well
(drain junction and GIDL):

| device | L (um) | on-resistance, ss (ohm*um) | off-current, ff (pA/um) | of it from the n-well (pA/um) | product (ohm*pA) |
|---|---|---|---|---|---|
| pfet_01v8 | 0.15 | 4408 | 43485 | 1.71 | 1.9e8 |
| pfet_01v8 | 0.18 | 5229 | 150.7 | 1.02 | 7.9e5 |
| pfet_01v8 | 0.25 | 7135 | 0.360 | 0.050 | 2568 |
| pfet_01v8 | 0.3 | 8423 | 0.111 | 0.067 | 939 |
| pfet_01v8 | 0.35 | 9682 | 0.126 | 0.112 | 1220 |
| pfet_01v8 | 0.4 | 10907 | 0.185 | 0.179 | 2014 |
| pfet_01v8 | 0.5 | 13283 | 0.444 | 0.443 | 5901 |
| pfet_01v8_hvt | 0.15 | 5430 | 5.67 | 0.245 | 30765 |
| pfet_01v8_hvt | 0.18 | 6062 | 0.513 | 0.010 | 3111 |
| pfet_01v8_hvt | **0.25** | **8294** | **0.101** | **0.091** | **840** |
| pfet_01v8_hvt | 0.3 | 9860 | 0.110 | 0.107 | 1085 |
| pfet_01v8_hvt | 0.35 | 11383 | 0.122 | 0.120 | 1384 |
| pfet_01v8_hvt | 0.4 | 12858 | 0.132 | 0.131 | 1696 |
| pfet_01v8_hvt | 0.5 | 15770 | 0.149 | 0.148 | 2345 |

From L 0.25 up the n-well's current is most of the off-current, and it grows with L in the cards,
so longer devices lose. The kit's cards are binned on the finger's width; the three best lengths
again at 5, 7, 10 and 20 um fingers (off-current at ff, pA/um): pfet_01v8 L 0.3 0.098 / 0.118 /
0.111 / 0.100, pfet_01v8 L 0.35 0.065 / 0.132 / 0.126 / 0.116, pfet_01v8_hvt L 0.25 0.139 / 0.105 /
0.101 / 0.091, on-resistance within 3% across the widths. hvt L 0.25 keeps its figure over 7-20 um;
pfet_01v8 L 0.35's least figure rests on one bin (docs/failures.md, H1). At W 600 the header leaks
60.8 pA at ff (the standby budget's ~70 pA share) with 13.8 ohm at ss, and has the gate area of
the pfet_01v8 L 0.25 header before it (0.36 pA/um, 11.9 ohm), so the wake block's driver sees the
same ~1 pF.

![header sweep](plots/header_sweep.png)

The header bench (benches/header.sp, `signoff sim signoff/erdkeep.toml header --corner C`), before
(pfet_01v8 W 600 L 0.25, no discharge device) and now:

| figure | ss before / now | tt before / now | ff before / now |
|---|---|---|---|
| off-current, VDDP at 0 V, at the header's vdd pin (pA; row header_off <= 150000 at ff) | 1.07 / 3.30 | 5.82 / 14.4 | 210.4 / 60.8 |
| VDDP droop under 6 mA peaks, 0.5 ns wide, twice a 20 ns cycle (mV) | 66.9 / 76.9 | 52.0 / 56.9 | 44.8 / 47.9 |
| VDDP settle, hdr_off's fall to VDDP within 50 mV of vdd (ns) | 1.91 / 2.19 | 1.26 / 1.44 | 0.82 / 0.97 |
| in-rush peak (mA) | 9.24 / 8.11 | 13.5 / 12.8 | 17.5 / 17.1 |
| VDDP's capacitance over a 0-to-VDD swing (pF) | 4.68 / 4.70 | 4.96 / 4.98 | 5.17 / 5.19 |

The VDDP discharge (DR-21): without it the rail decays in sleep by leakage alone, and a fall of
vdd to the retention supply soon after sleep rises would leave it above vdd. The bench vddp_discharge
(benches/vddp_discharge.sp) drives the header from the wake block itself, as the macro does, with
1.3 pF beside the decap (the bitlines' ~0.9 pF and the periphery's nets: ~6 pF in all). Sleep entry,
the retention ramp and the wake run at the corner's vdd; the settled sleep at vdd, so that `--at
vdd=0.6` puts it at the retention supply. The device was sized at ss: VDDP under 50 mV 38.4 / 20.7 /
12.9 ns after sleep's rise at W 1 / 2 / 4 L 0.15, 25.7 / 15.1 ns at W 2 / 4 L 0.25; L 0.25, as the
wake block's NMOS, for its off-current from VDDP while active. `signoff sim signoff/erdkeep.toml
vddp_discharge --corner C`, and the same with `--at vdd=0.6`:

| figure | tt | ss | ff | sf_hot | fs_cold |
|---|---|---|---|---|---|
| sleep's rise to VDDP under 50 mV (ns; row vddp_discharge <= 50) | 13.4 | 15.1 | 13.1 | 17.1 | 13.5 |
| VDDP t_ret = 100 ns after sleep's rise (mV) | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| VDDP's highest while vdd ramps to 0.6 V in 100 ns and back (mV; row vddp_retention <= 50) | 5.4 | 4.1 | 5.7 | 5.1 | 3.3 |
| hdr_off below vdd, largest over the ramps (mV) | 5.9 | 4.3 | 8.4 | 6.4 | 4.7 |
| header's peak current at sleep entry, through the turning-on discharge (mA) | 0.048 | 0.041 | 0.056 | 0.035 | 0.042 |
| header's in-rush at wake, peak (mA) / charge in 40 ns (pC) | 22.8 / 12.5 | 13.8 / 10.8 | 28.3 / 14.4 | 14.8 / 11.2 | 17.2 / 11.1 |
| discharge device at wake, peak (uA) / charge (fC) | 20.3 / 7.9 | 14.1 / 4.7 | 55.8 / 19.4 | 13.7 / 6.2 | 13.5 / 4.5 |
| through charge over the in-rush's (%; row vddp_through <= 1) | 0.063 | 0.044 | 0.134 | 0.056 | 0.040 |
| sleep's fall to VDDP within 50 mV of vdd (ns) | 1.69 | 2.25 | 1.41 | 2.21 | 1.84 |
| settled sleep at vdd: VDDP (mV) | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| settled sleep at vdd: the header's vdd-pin current (pA) | 14.4 | 3.31 | 60.8 | 9.39 | 3.14 |
| settled sleep at 0.6 V: VDDP (mV) | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| settled sleep at 0.6 V: the header's vdd-pin current (pA) | 0.013 | < 0.001 | 9.15 | 6.11 | < 0.001 |

At wake the discharge device's gate falls while VDDP is still near 0 V, so it carries little
of the header's current. At 0.6 V the cold corners' header current is under the bench's 0.001 pA
resolution (abstol 1e-15 A). The wake block's bench (`signoff sim signoff/erdkeep.toml wake --corner
C`) with the new header as its load: hdr_off's load 0.97 to 1.00 pF at ff (0.78 to 0.80 at ss),
sleep's fall to hdr_off's 0.70 to 0.64 ns at ff (0.94 both at ss), the block's own current (row
wake_leak) 0.2133 to 0.2122 nA at ff.

The retention bench, the array from its extraction (`signoff sim signoff/erdkeep.toml retention
--corner C`, 8.5-9 minutes a run), before and now: at fs_cold, VDDP's distance from vdd when ready
rises (row vddp_at_ready <= 50 mV) 14.9 to 15.9 mV, VDDP when sleep first falls 236 mV to 0.009 mV,
wordline peak while waking 18.0 to 18.2 mV, 256 bits and 0 lost both; at ss 1.31 to 1.48 mV, 263 mV
to 0.03 mV, 14.2 to 14.0 mV, 256 and 0. The rail's lag at ready grew 6.5% at fs_cold for the
header's 16% more on-resistance at ss.

Standby with this header, the array from its extraction, at ff 1.98 V 85 C: 0.002479 uA (`signoff
sim signoff/erdkeep.toml standby --corner ff`, 83 s), against 0.00252 uA in the CI run of 2c2af1d.
The standby model (`signoff sim signoff/erdkeep.toml model --corner ff`, 76 s) gives 2.465 against
the transistors' 2.478 nA (-0.53%): the header 60.77 pA in both (188.1 pA before), the array block
1611.4 / 1614.7 pA (1582.9), the periphery's n-wells 704.4 / 714.0 pA (662.0), the wake block
88.5 pA. The rail now stands at 0.13 uV, not 113.5 mV: the current that the periphery's n-wells on
vdd feed into the rail's nodes, 363 pA (the model's rail part), no longer lifts the rail against
the off header but flows to vss through the discharge device, and the floating bitlines settle at
110.1 / 108.3 mV (105.8 / 120.6 before). So the header's 127 pA saving shows as 43 pA in the total
while those n-wells stay on vdd; the plan moves them to VDDP.


## The devices on a bitline

In sleep pch_b and the read-mux selects are at 0 V and the discharge device holds VDDP at 0 V, so
the precharge, equalisers, read mux and latch precharge have gate and far end at 0 V, and the
write mux's NMOS has its gate clamped to vss with its far end on a write driver at 0 V. The
bitlines float where the cells' pass-gate leakage balances: the cells on the 1 side feed a bitline
from vdd, those on the 0 side sink it. Every other path on the bitline moves that level: a sink
lowers it, and the current of each cell on the 1 side then rises exponentially (its pass gate
sees Vgs = -Vbl). cells/colslice.spice and cells/replica.spice now take pfet_01v8_hvt for those
PMOS, at the same W and L (the sense latch's PMOS pair stays pfet_01v8 L 0.3), and L 0.25 for the
write mux (W 1.0); the drawn band follows (Layout).

One device at the sleep bias, current into the bitline (pA; negative: it sinks the bitline), ff,
1.98 V, 85 C; far end and gate at 0 V, n-well on vdd; an operating-point probe on the kit's models
as the benches include them (signoff's header of the standby run, its .spiceinit, ngspice -b):

| device | bitline at 20 mV | 56 mV | 110 mV |
|---|---|---|---|
| precharge pfet_01v8 W 0.84 L 0.15 | -1.24 | -8.63 | -45.7 |
| precharge pfet_01v8_hvt W 0.84 L 0.15 | +0.42 | +0.42 | +0.40 |
| write mux nfet_01v8 W 1.0 L 0.15 | -1.77 | -3.39 | -4.40 |
| write mux nfet_01v8 W 1.0 L 0.25 | -0.66 | -1.20 | -1.43 |

The hvt PMOS's channel current is under its drain junction's, which feeds the bitline from the
vdd well (an equaliser, both ends on the pair: +0.54 pA pfet_01v8, +0.59 pA hvt). The hvt
on-resistance is 23% over pfet_01v8's at L 0.15 (5430 against 4408 ohm*um at ss -40 C, bench
header_sweep), and the precharge's restore after a write stays inside the clock's low half: the
read after a write at ss below, and the function run at ss.

The macro before (commit 9dabe1f) and now (commit d3a160d), the array block from its extraction,
the rest schematic:

| figure | before | now | run |
|---|---|---|---|
| standby current, ff 1.98 V 85 C (uA; row standby <= 2, stretch 0.5) | 0.002279 | 0.001846 | `signoff sim signoff/erdkeep.toml standby --corner ff` |
| standby power there (nW) | 4.512 | 3.655 | the same |
| standby current, ff 85 C at V_ret 0.6 V (uA; row standby_ret <= 0.0008, missed) | 0.001484 | 0.001090 | the same |
| standby power there (nW) | 0.891 | 0.654 | the same |
| floating bitlines, bl0 / blb0 at ff 1.98 V (mV) | 56.4 / 56.2 | 89.6 / 88.2 | a copy of that run's ff deck with v(xdut.bl0) and v(xdut.blb0) measured at 300 ns |
| standby model / transistors, ff 1.98 V (nA) | 2.2800 / 2.2345 (+2.04%) | 1.8446 / 1.8397 (+0.27%) | `signoff sim signoff/erdkeep.toml model --corner ff -j 1` (before with `--at vdd=1.98`) |
| of it: the 272 cells, model (pA) | 2042.7 | 1600.0 | the same |
| of it: the discharge device's current from VDDP, model / transistors (pA) | 565.0 / 548.7 | 162.2 / 116.1 | the same |
| read access at ss, 1 after 0 / 0 after 1 (ns; row <= 6, stretch 4) | 2.733 / 2.929 | 2.725 / 2.856 | `signoff sim signoff/erdkeep.toml read_access --corner ss` |
| bitline split at sae there (mV; row sense_split >= 60) | 697.3 | 768.9 | the same |
| split at sae, fs_cold, read 1 / read 0 (mV) | 589.1 / 630.5 | 646.6 / 684.7 | `signoff sim signoff/erdkeep.toml sense_split --corner fs_cold --samples 0` |
| wl15 to sae there (ps) | 308.0 | 310.8 | the same |
| sense latch offset sigma at ff, 30 samples (mV; row sa_sigma <= 10), schematic slice | 8.74 | 8.19 | `signoff sim signoff/erdkeep.toml sa_offset --corner ff -j 2 --samples 30` (now with -j 1: the same draw) |
| the latch's decision time there, least to most (ps) | 130.3 to 142.7 | 128.4 to 139.5 | the same |
| function at ss, bits right of 512 | 512 | 512 | `signoff sim signoff/erdkeep.toml function --corner ss` (16 and 18 minutes) |
| read-write power there (mW) / VDDP droop (mV) | 0.1554 / 21.5 | 0.1543 / 18.4 | the same |
| wordlines low to precharge start there (ns) / unselected wordline peak (mV) | 0.532 / 14.8 | 0.575 / 15.5 | the same |

The bitlines float 33 mV higher, the cells draw 443 pA less (model), and the current that the
periphery drew from the bitlines into VDDP, which the discharge device carries to vss, falls from
565 to 162 pA. At 0.6 V the cut is 27%; the row standby_ret (0.8 nA) is still missed. The model's
own reference at ff 0.6 V stops at its first time step before and after the change ("Timestep too
small; initial timepoint", node vsleep_s), so model_standby_ret has no figure at ff.

