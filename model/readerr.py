"""Read error probability: a bit is misread when the sense latch's offset exceeds the bitline
split at the sense enable,

    P_read_error = Q(split / sigma_offset),   Q(x) = P(N(0, 1) > x)  (one-sided: an offset
    against the read's sign)

split: the least of the two reads (a 1 and a 0, row 15 through bit 7's slice) of the sense_split
    deck (benches/sense_split.sp: the drawn array block, extracted, with the decoder, the replica
    timer firing sae), run here once, nominal (no mismatch), at the run's corner. The row
    sense_split_mc runs the same deck over 30 mismatch samples, which CI's time affords there and
    not twice.
sigma_offset: the latch's NMOS pair (cells/colslice.spice Xsn1, Xsn2, as $SIGNOFF_NETLIST gives
    them: the drawn tile's extraction, found by their nets), by the kit's Pelgrom terms: in
    libs.tech/combined/continuous/models_fet.spice the sky130_fd_pr__nfet_01v8 subcircuit draws its threshold shift as
        sw_mm_vth0 * AGAUSS(0, 1, 1) / sqrt(l * w * mult), times the bin's geometry factor
        (0.008*8/l + 0.992) * (0.035*7/w + 0.965) * (0.001*56/(w*l) + 0.999),
    with sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-3 V um in models_global.spice ("Matching
    constants"); the pair's difference has sqrt(2) times one device's sigma. The latch nodes are
    precharged to the rail and its PMOS pair is off when the foot starts the decision, so the NMOS
    pair sets the offset; the PMOS pair's own sigma (pfet_01v8, 5.856e-3 V um, no geometry factor)
    is printed apart (sa_pmos_pair_sigma_mv). The sa_offset bench measures the latch's offset
    under mismatch (30 samples: 8.74 mV sigma at ff in the CI run of c6d05f2); this bench prints
    its own Pelgrom figure (sa_sigma_mv) for comparison with it."""
import math
import os
import re
from pathlib import Path

from scipy.stats import norm

from . import decks, netlist
from .reference import ROOT, kit_cells

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"


def matching_constant(device):
    text = (KIT / "models_global.spice").read_text()
    m = re.search(rf"sw_mm_vth0_{device}\s*=\s*([0-9.eE+-]+)", text)
    if not m:
        raise decks.SimulationError(f"no matching constant for {device} in {KIT / 'models_global.spice'}")
    return float(m.group(1))


def nfet_sigma(w, l, mult=1):
    """One nfet_01v8's threshold sigma (V), W and L in um."""
    geometry = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return matching_constant("sky130_fd_pr__nfet_01v8") / math.sqrt(l * w * mult) * geometry


def pfet_sigma(w, l, mult=1):
    return matching_constant("sky130_fd_pr__pfet_01v8") / math.sqrt(l * w * mult)


def latch_half(devs, p, node, other, end):
    """One half of a latch pair: the device (its fingers taken together, W summed) whose gate is
    on `other` and whose drain and source are `node` and `end`. By its nets, not its name: the
    drawn tile's extraction names its devices in its own order."""
    fingers = [d for d in devs if d.is_p == p and d.g == other and {d.d, d.s} == {node, end}]
    if not fingers or len({d.params["l"] for d in fingers}) != 1:
        raise decks.SimulationError(f"colslice: no single latch device from {node} to {end} gated by {other}")
    one = fingers[0]
    w = sum(d.params["w"] * d.params.get("m", 1) for d in fingers)
    return netlist.Mos(one.name, one.d, one.g, one.s, one.b, one.model, {**one.params, "w": w, "m": 1})


def latch_pairs(cells_text):
    """The latch's NMOS pair (sa and sab to foot) and PMOS pair (sa and sab to vddp)."""
    subs = netlist.subckts(cells_text)
    devs = netlist.mos_devices(subs["colslice"][1])
    n = [latch_half(devs, False, "sa", "sab", "foot"), latch_half(devs, False, "sab", "sa", "foot")]
    p = [latch_half(devs, True, "sa", "sab", "vddp"), latch_half(devs, True, "sab", "sa", "vddp")]
    return n, p


def sense_split_deck(header, cells, vdd, root=ROOT):
    """The sense_split bench's deck with this run's models and blocks."""
    text = (root / "benches" / "sense_split.sp").read_text()
    # the deck's own includes and supply parameter give way to the run's (as signoff's do)
    lines = [line for line in text.splitlines()
             if not line.lower().startswith((".include", ".param vdd"))]
    have = set(netlist.subckts(Path(cells).read_text()))
    kit = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", text)))
    head = [lines[0], f".include {header}", f".include {cells}", *kit_cells(kit, have),
            f".param vdd={vdd}"]
    return "\n".join(head + lines[1:]) + "\n"


def read_error(header, cells, vdd, where):
    log = decks.run(sense_split_deck(header, cells, vdd), "sense_split", where)
    m = re.search(r"^split_mv\s*=\s*([0-9.eE+-]+)\s*$", log, re.M)
    if not m:
        raise decks.SimulationError("the sense_split run printed no split_mv")
    split = float(m.group(1)) * 1e-3
    n, p = latch_pairs(Path(cells).read_text())
    sn = math.sqrt(sum(nfet_sigma(d.params["w"], d.params["l"]) ** 2 for d in n))
    sp = math.sqrt(sum(pfet_sigma(d.params["w"], d.params["l"]) ** 2 for d in p))
    return {"read_split_mv": split * 1e3, "sa_sigma_mv": sn * 1e3, "sa_pmos_pair_sigma_mv": sp * 1e3,
            "read_split_sigma": split / sn, "read_error_prob": probability(split, sn),
            "read_error_log10": log10_probability(split, sn)}


def log10_probability(split, sigma):
    """log10 of the probability, which stays finite where the probability underflows (a split of
    70 sigma gives 1e-1000)."""
    return float(norm.logsf(split / sigma) / math.log(10))


def probability(split, sigma):
    if sigma <= 0:
        raise ValueError("the offset's sigma must be positive")
    return float(norm.sf(split / sigma))
