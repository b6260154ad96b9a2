Design review: cases from a second reading of the plan
=======================================================

The cases below were found by reading the plan and the specification, before any circuit ran.
Each is kept here, in short, with what the design does about it and the run or row that shows
it. Rows named here are in ``signoff/erdkeep.toml``; figures are schematic simulations.

1. Nets held high in sleep could feed the gated rail back through their own drivers
-----------------------------------------------------------------------------------

A net that always-on devices hold at VDD in sleep (precharge, equaliser, read-mux gates) would,
if its driver sat on the gated rail VDDP, see that driver's PMOS conduct from the held net into
the collapsed rail, charging VDDP around the open header.

Design: no holder fights a VDDP driver. The last stage of each such net (pch_b, rsel0_b,
rsel1_b) is a NAND gate on VDD whose enable is ready (``ctl_nand2v``, ``ctl_nand3v`` in
``cells/control.spice``); with ready low its output is high through its own PMOS, with no drop
across it, and no VDDP-powered PMOS drain touches these nets. Shown by: the standby bench
(the gated rail's start and end, row ``standby_vddp_drift``; the header's and the macro's
current, row ``standby``) and the retention bench (the rail at the first wake, row
``vddp_at_ready``).

2. The retention bench could wake the macro before its gated rail had collapsed
------------------------------------------------------------------------------

A transient that enters sleep and wakes a few microseconds later wakes with VDDP near VDD and
the periphery's states intact; a real sleep lasts seconds.

Design of the bench: ``benches/retention.sp`` starts from the collapsed sleep state (``uic``:
every cell set by ``.ic``, the gated rail and every periphery node at 0 V, the wake block in
sleep) and fails the run if VDDP is above 350 mV (below the nfet threshold: no periphery latch holds a state) when sleep first falls; it measures 0.26 V at tt, ss and ff
(``vddp_wake_start_mv``). The two later wakes, after sleep entries from active, are shorter
sleeps on purpose: they test the sleep entry and the other clock phases.

3. No row held the bitline split against the sense amplifier's offset
--------------------------------------------------------------------

The function and read-access rows run without mismatch, so a matched latch resolves any split,
and an earlier sense enable only improves access time.

Design: the read-access bench prints ``split_mv``, the selected pair's split when sae crosses
vdd/2 (row ``sense_split``, at least 60 mV, every corner); the sense amplifier's offset bench
(``benches/sa_offset.sp``, 30 fixed-seed mismatch samples a corner, a bisection on the split per
sample) gives its sigma (row ``sa_sigma``, every corner); a goal, ``sense_ratio``, holds the
least split over the largest sigma at 6 or more.

4. The checkerboard passes with row addresses aliased or data bits swapped
-------------------------------------------------------------------------

Rows of equal parity hold equal words and every bit of a word is equal, so an ignored address
bit, a doubly selected row or two swapped data pins leave 512 good bits.

Design of the bench: the retention bench gives every word a value of its own (bits 4..0 =
a4..a0, bits 7..5 = not a2..a0) and reads all 32 words (256 bits, row ``retention``); it then
writes 8 words whose addresses set each row bit alone with new values, reads them back, and
reads 8 words that were not written (row ``retention_lost`` = 0), so an aliased write, a swapped
d or q pin or a row selected twice loses bits.

5. Read SNM and standby current are never run on the extracted layout
--------------------------------------------------------------------

Both rows can pass on schematics with estimated junctions and let a release be cut with no
extracted figure for the product's main figure.

Not built yet: no block is drawn. The rule stands in ``signoff/pending`` with the layouts: when
the bitcell is drawn, its configuration of kind analog carries ``read_snm`` besides its short
row; when the array is drawn, its configuration carries ``standby`` at ff with the extracted
array and the rest of the macro as schematic transistors.
