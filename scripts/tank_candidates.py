#!/usr/bin/env python3
"""Hand figures of the tank floorplans weighed before the hub was drawn: the wiring of every loop,
the odd and even inductance of each core with the junction ring and the vdd run, and the six band
edges at tt, slow_hot and fast_cold with the lines' and feeds' capacitance and the feeds' inductance."""
import argparse
import math
import sys

from inductor_ac import CheckError, STACK_THICKNESS, THICKNESS, pair_inductance, turn_inductance
import partial_inductance

UM = 1e-6
INNER = {"w": 5.5, "s": 2.1, "d": 31.7}
OUTER = {"w": 2.0, "s": 2.1, "d": 15.48}

# edges of the schematic at tt with the drawn 20 um pairs (signoff sim of 2026-12-22, doc/vco.rst):
# frequency in GHz, bank code and tuning end of each edge's state
SCHEMATIC_LO = 81.01e-12
SCHEMATIC_LE = 250.95e-12
EDGES = {
    ("low", "fmin"): (17.656, 3, "lo"),
    ("low", "fmax"): (20.868, 0, "hi"),
    ("mid", "fmin"): (26.888, 3, "lo"),
    ("mid", "fmax"): (30.492, 0, "hi"),
    ("high", "fmin"): (31.369, 3, "lo"),
    ("high", "fmax"): (37.462, 0, "hi"),
}
TARGETS = {"low": 19.0, "mid": 28.0, "high": 36.0}
# the same edges at the other corners (same runs); a candidate's room at a corner is its room at tt
# moved by as much as the schematic's room moved
CORNER_EDGES = {
    "slow_hot": {("low", "fmin"): 17.49, ("low", "fmax"): 21.11, ("mid", "fmin"): 26.20,
                 ("mid", "fmax"): 30.05, ("high", "fmin"): 31.10, ("high", "fmax"): 37.54},
    "fast_cold": {("low", "fmin"): 17.39, ("low", "fmax"): 20.08, ("mid", "fmin"): 27.32,
                  ("mid", "fmax"): 30.65, ("high", "fmin"): 31.44, ("high", "fmax"): 36.81},
}
TARGET_ROOM = 1.5
# differential capacitance per core in fF, make vco-units of 2026-12-22; the fixed part is the mode
# switches, the npn13G2 estimate, the loops and the bench load of the hand check in doc/vco.rst
UNITS = {"bank_off": 8.6, "bank_on": 29.9, "mode_off": 35.2, "mode_on": 94.4, "var_hi": 32.8, "var_lo": 74.2}
FIXED = 62.6
SCALES = [x / 100 for x in range(30, 151, 2)]
# capacitance of a collector conductor of a TopMetal2 pair, 5.5 um at a pitch of 7.6 um, in fF per um:
# to the substrate by the loop model's area and fringe expression (0.097) and to the other
# conductor, a virtual ground in the odd mode, by its 3 um sidewall over 2.1 um with fringe (0.08)
LINE_FF_PER_UM = 0.18
# the same with TopMetal1 under each conductor: closer to the substrate (0.12) and a 7.8 um tall side
# with fringe (0.13)
STACKED_FF_PER_UM = 0.25


MU0 = 4e-7 * math.pi
# feeds are 5 um conductors; a differential array's pair leaves its quad's two collector straps, which
# lie 13.9 um apart, and a feed between two straps on one side runs at 7.1 um
FEED_WIDTH_UM = 5.0
FEED_FF_PER_UM = 0.18


def ring_inductance(a_um, b_um, width_um, thickness_um):
    """a rectangular loop of sides a and b along the conductors' centres (Grover, a round wire of the
    radius 0.2235 (w + t) that has the bar's self-inductance), without internal inductance"""
    a, b = a_um * UM, b_um * UM
    if a <= 0 or b <= 0:
        raise CheckError(f"a ring of {a_um} um by {b_um} um")
    r = 0.2235 * (width_um + thickness_um) * UM
    if min(a, b) <= 2 * r:
        raise CheckError(f"a ring of {a_um} um by {b_um} um is no wider than its conductors")
    d = math.hypot(a, b)
    return MU0 / math.pi * (a * math.log(2 * a / r) + b * math.log(2 * b / r) + 2 * d
                            - a * math.asinh(a / b) - b * math.asinh(b / a) - 2 * (a + b))


def line(length, width, pitch, stacked):
    """a go and return pair in henries, on TopMetal2 or stacked with TopMetal1 as the model takes it"""
    if length <= 0:
        return 0.0
    return pair_inductance(length, width, pitch, STACK_THICKNESS if stacked else THICKNESS)


def loop(geometry, lead_um, wire_um, pitch, stacked=False):
    """one loop with its lead and its wire pair in henries, the model's expressions"""
    w, s, d = (geometry[k] * UM for k in ("w", "s", "d"))
    lead, wire = lead_um * UM, wire_um * UM
    total = turn_inductance(w, s, d, 1) + pair_inductance(lead, w, w + s)
    if wire > 0:
        total += line(lead + wire, w, pitch * UM, stacked) - line(lead, w, pitch * UM, stacked)
    return total


def modes(candidate):
    """odd and even inductance of each core in henries; a segment's loops are in parallel"""
    lead = candidate["keep_out"] + 1.0
    stacked = candidate.get("stacked", False)
    inner_loop = candidate.get("inner_loop", INNER)
    outer_loop = candidate.get("outer_loop", OUTER)
    # the lines keep the leads' pitch, the loop's width and spacing
    inner_pitch = inner_loop["w"] + inner_loop["s"]
    inner = [loop(inner_loop, lead, length, inner_pitch, stacked) + candidate.get("bus_ph", 0.0) * 1e-12
             for length in candidate["inner"]]
    if any(length < 0 for length in candidate["inner"] + [candidate["outer"]]):
        raise CheckError(f"{candidate['name']}: a negative wire length")
    segment = 1 / sum(1 / value for value in inner)
    lo = 2 * segment
    # the ring carries one core's current around both cores, so each core sees half of it
    if "ring" in candidate:
        thickness = (STACK_THICKNESS if stacked else THICKNESS) / UM
        lo += ring_inductance(*candidate["ring"], 5.5, thickness) / 2
    rings = {"hub": lambda: partial_inductance.hub_ring(stacked),
             "interleaved": partial_inductance.interleaved_ring}
    even_ring = 0.0
    if "ring_bars" in candidate:
        # interleaving cancels the crossings in the odd mode only; in the even mode the two cores'
        # crossings run the same way, taken as the stacked quads' ring
        for key in ("ring_bars", "even_ring_bars"):
            if candidate.get(key, "hub") not in rings:
                raise CheckError(f"{candidate['name']}: no ring called {candidate[key]}")
        odd_ring = partial_inductance.loop_inductance(rings[candidate["ring_bars"]]()) / 2
        even_ring = partial_inductance.loop_inductance(rings[candidate.get("even_ring_bars", "hub")]()) / 2
        lo += odd_ring
        even_ring -= odd_ring
    outer = (loop(outer_loop, lead, candidate["outer"], outer_loop["w"] + outer_loop["s"])
             + candidate.get("outer_bus_ph", 0.0) * 1e-12) / candidate.get("outer_parallel", 1)
    le = lo + even_ring + 4 * outer
    if "vdd_run" in candidate:
        # the run carries both cores' current in the even mode; half of a pair with its return
        length, spacing = candidate["vdd_run"]
        le += 2 * line(length * UM, 5.5 * UM, spacing * UM, False) / 2
    return lo, le


def parts(band, code, tune, units=None):
    units = UNITS | (units or {})
    bank = sum(n * units["bank_on" if on else "bank_off"] for n, on in ((1, code % 2), (2, code // 2)))
    var = units["var_lo" if tune == "lo" else "var_hi"]
    mode = 0.0 if band == "low" else 2 * units["mode_on" if band == "mid" else "mode_off"]
    return bank, var, mode


def line_capacitance(candidate):
    """differential capacitance per core in fF that the wiring of one collector's loops adds"""
    per_um = STACKED_FF_PER_UM if candidate.get("stacked") else LINE_FF_PER_UM
    return per_um * sum(candidate["inner"]) / 2


def feed_load(feeds, bank, var, modecap, frequency):
    """the capacitance per core in fF that the feeds' inductance adds: a feed of loop inductance L to a
    group of capacitance C makes it look omega^2 L C^2 larger"""
    groups = {"bank": bank, "varactor": var, "mode": modecap}
    omega = 2 * math.pi * frequency * 1e9
    added = 0.0
    for group, length, spacing in feeds:
        if group not in groups:
            raise CheckError(f"a feed to {group}, which is no group")
        inductance = line(length * UM, FEED_WIDTH_UM * UM, spacing * UM, False)
        c = groups[group] * 1e-15
        added += omega**2 * inductance * c * c * 1e15
    return added


def edges(lo, le, tuning, mode, wiring=0.0, feeds=(), changes=None):
    """each edge at tt as {(band, end): (GHz, room in %)}. The capacitance each edge needs at the
    schematic's inductance is split into the fixed part, the scaled bank and varactor, the scaled
    mode capacitor and what the units do not account for, which stays; in the even mode that rest is
    taken as the mode capacitor's in-phase load and scales with it. `changes` may move the fixed part
    ("fixed", fF per core, or "odd_fixed" for capacitance that only the odd mode sees) and set other
    unit values ("units") for a design that differs from the schematic's; the rest is still the
    schematic's"""
    changes = changes or {}
    found = {}
    for (band, end), (frequency, code, tune) in EDGES.items():
        l0, l1 = (SCHEMATIC_LE, le) if band == "low" else (SCHEMATIC_LO, lo)
        need = 1 / ((2 * math.pi * frequency * 1e9) ** 2 * l0) * 1e15
        bank, var, modecap = parts(band, code, tune)
        rest = need - FIXED - bank - var - modecap
        if band == "low":
            modecap, rest = rest, 0.0
        bank, var, designed = parts(band, code, tune, changes.get("units"))
        if band != "low":
            modecap = designed
        odd = changes.get("odd_fixed", 0.0) if band != "low" else 0.0
        scaled = FIXED + changes.get("fixed", 0.0) + odd + rest + tuning * (bank + var) + mode * modecap + wiring
        if scaled <= 0:
            raise CheckError(f"no capacitance left at the {band} {end}")
        new = frequency * math.sqrt(l0 * need / (l1 * scaled))
        for _ in range(3):
            # in the even mode the mode capacitor's nets swing together and its feed carries no current
            load = feed_load(feeds, tuning * bank, tuning * var, 0.0 if band == "low" else mode * modecap, new)
            new = frequency * math.sqrt(l0 * need / (l1 * (scaled + load)))
        target = TARGETS[band]
        room = 100 * ((target - new) if end == "fmin" else (new - target)) / new
        found[band, end] = (new, room)
    return found


def corners(found):
    """the edges at tt moved to each corner by the schematic's shift of room, {corner: {edge: room}}"""
    rooms = {"tt": {key: room for key, (_, room) in found.items()}}
    for corner, table in CORNER_EDGES.items():
        rooms[corner] = {}
        for key, (frequency, room) in found.items():
            band, end = key
            target = TARGETS[band]
            def room_of(f):
                return 100 * ((target - f) if end == "fmin" else (f - target)) / f
            rooms[corner][key] = room + room_of(table[key]) - room_of(EDGES[key][0])
    return rooms


def least_room(rooms):
    """the least room of any edge at any corner, with its corner and edge"""
    return min((room, corner, key) for corner, table in rooms.items() for key, room in table.items())


def best_scaling(lo, le, wiring=0.0, feeds=(), every_corner=False, changes=None):
    """the scaling of bank and varactor and of the mode capacitor that leaves the most room at the
    worst edge (at tt, or at the worst corner), and those edges at tt"""
    best = None
    for tuning in SCALES:
        for mode in SCALES:
            found = edges(lo, le, tuning, mode, wiring, feeds, changes)
            if every_corner:
                least = least_room(corners(found))[0]
            else:
                least = min(room for _, room in found.values())
            if best is None or least > best[0]:
                best = (least, tuning, mode, found)
    return best


def feed_capacitance(feeds):
    """the feeds' own differential capacitance per core in fF: each feed has a conductor on each of
    two collectors, and a differential array's two feeds go to both cores' arrays alike"""
    return FEED_FF_PER_UM * sum(length for _, length, _ in feeds) / 2


# feeds per core as (group, length in um, spacing in um); the mode capacitor's two halves are one group
HUB_FEEDS = [("bank", 15.0, 13.9), ("varactor", 25.0, 13.9), ("mode", 8.0, 7.1)]
# the odd-mode ring of a hub, around the x1 and x2 junctions 29.2 um apart and the two quads' centres
# 20 um apart, as a rectangle; the candidates take it as the partial-inductance sum over the drawn
# hub's conductors (partial_inductance.py), and pairs landing on the quads from above leave the x1
# ends at each quad's own level, so the same ring is taken for them
HUB_RING = (29.2, 20.0)
# cores A and B interleaved by columns A B B A, so that the crossing currents of the two cores run side
# by side, each quarter landing one ap and one bp line (partial_inductance.interleaved_ring). The
# arrays of the two cores lie side by side too, so their feeds leave straps 7.1 um apart
# the two-core array's paired collector bars couple outp to bp and outn to bn (npn_octet_u2's own
# extraction), which the odd mode sees as a mode capacitor that never switches
BAR_COUPLING_FF = 6.8
INTERLEAVED_FEEDS = [("bank", 15.0, 7.1), ("varactor", 25.0, 7.1), ("mode", 8.0, 7.1)]
# the outer loops' vdd ends meet across the quads, 30 um, with the quads' crossing current 10 um away
HUB_VDD_RUN = (30.0, 10.0)
# with the arrays around the core the vdd run crosses the whole core, 60 um, its return 20 um away
NEXT_VDD_RUN = (60.0, 20.0)

CANDIDATES = [
    {"name": "first floorplan with its bus continued as pairs", "keep_out": 5.0,
     "inner": [102.2, 97.54], "outer": 48.55, "feeds": []},
    {"name": "hub, pairs landing on the quads from above", "keep_out": 1.0,
     "inner": [65.6, 58.4], "outer": 28.3, "ring_bars": "hub", "vdd_run": HUB_VDD_RUN, "feeds": HUB_FEEDS},
    {"name": "hub, lines to a junction at the quads", "keep_out": 1.0,
     "inner": [59.0, 45.0], "outer": 20.0, "ring_bars": "hub", "vdd_run": HUB_VDD_RUN, "feeds": HUB_FEEDS},
    {"name": "hub, the same lines stacked on TopMetal2 and TopMetal1", "keep_out": 1.0,
     "inner": [59.0, 45.0], "outer": 20.0, "ring_bars": "hub", "vdd_run": HUB_VDD_RUN, "feeds": HUB_FEEDS,
     "stacked": True},
    {"name": "stacked hub as drawn to scale", "keep_out": 1.0,
     "inner": [73.2, 48.1], "outer": 28.8, "ring_bars": "hub", "vdd_run": HUB_VDD_RUN, "feeds": HUB_FEEDS,
     "stacked": True},
    {"name": "three loops per inner segment", "keep_out": 1.0,
     "inner": [108.0, 77.0, 56.0], "outer": 17.0, "ring_bars": "hub", "vdd_run": HUB_VDD_RUN,
     "feeds": HUB_FEEDS},
    {"name": "stacked hub as drawn, cores interleaved by rows", "keep_out": 1.0,
     "inner": [73.2, 48.1], "outer": 28.8, "ring_bars": "interleaved", "vdd_run": HUB_VDD_RUN,
     "feeds": INTERLEAVED_FEEDS, "stacked": True, "changes": {"odd_fixed": BAR_COUPLING_FF}},
    {"name": "cores interleaved, TopMetal2 lines of 40 um and 30 um over the arrays", "keep_out": 1.0,
     "inner": [40.0, 30.0], "outer": 28.8, "ring_bars": "interleaved", "vdd_run": HUB_VDD_RUN,
     "feeds": INTERLEAVED_FEEDS, "changes": {"odd_fixed": BAR_COUPLING_FF}},
    {"name": "next floorplan: cores interleaved, quarters paired, TopMetal2 lines of 63 um and 52 um over "
             "the arrays, mode unit off 25 fF", "keep_out": 1.0,
     "inner": [63.0, 52.0], "outer": 28.8, "ring_bars": "interleaved", "vdd_run": NEXT_VDD_RUN,
     "feeds": INTERLEAVED_FEEDS, "changes": {"units": {"mode_off": 25.0}, "odd_fixed": BAR_COUPLING_FF}},
    {"name": "next floorplan with smaller inner loops, 4.5 um wide at 26.85 um, lines 56.2 um and 45.2 um, "
             "mode unit off 25 fF", "keep_out": 1.0,
     "inner": [56.2, 45.2], "outer": 28.8, "ring_bars": "interleaved", "vdd_run": NEXT_VDD_RUN,
     "feeds": INTERLEAVED_FEEDS, "changes": {"units": {"mode_off": 25.0}, "odd_fixed": BAR_COUPLING_FF},
     "inner_loop": {"w": 4.5, "s": 2.1, "d": 26.85}},
]


def report(candidate):
    lo, le = modes(candidate)
    feeds = candidate["feeds"]
    wiring = line_capacitance(candidate) + feed_capacitance(feeds)
    changes = candidate.get("changes")
    least, tuning, mode, found = best_scaling(lo, le, wiring, feeds, every_corner=True, changes=changes)
    rooms = corners(found)
    worst, corner, (band, end) = least_room(rooms)
    lines = [f"{candidate['name']}: Lo {lo * 1e12:.1f} pH, Le {le * 1e12:.1f} pH, wiring {wiring:.1f} fF "
             f"per core, bank and varactor x{tuning:.2f}, mode capacitor x{mode:.2f}"]
    for key, (frequency, _) in found.items():
        lines.append(f"  {key[0]} {key[1]} {frequency:.2f} GHz at tt, room "
                     + ", ".join(f"{c} {rooms[c][key]:.1f} %" for c in rooms))
    verdict = "meets" if worst >= TARGET_ROOM else "misses"
    lines.append(f"  least room {worst:.1f} % ({band} {end} at {corner}), {verdict} the {TARGET_ROOM} % target")
    bare, _, _, bare_found = best_scaling(lo, le, every_corner=True, changes=changes)
    bare_worst, bare_corner, bare_key = least_room(corners(bare_found))
    lines.append(f"  without the wiring's capacitance and the feeds, as the schematic is judged: least room "
                 f"{bare_worst:.1f} % ({bare_key[0]} {bare_key[1]} at {bare_corner})")
    return "\n".join(lines), worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    for candidate in CANDIDATES:
        text, _ = report(candidate)
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
