#!/usr/bin/env python3
"""Hand figures of the tank floorplans weighed before the hub was drawn: the wiring of every loop,
the odd and even inductance of each core and the six band edges at tt."""
import argparse
import math
import sys

from inductor_ac import CheckError, bar_inductance, filament_mutual, pair_inductance, turn_inductance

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


# a conductor of TopMetal2 over TopMetal1, joined by TopVia2, taken as one bar as tall as the stack
STACK_UM = 3.0 + 2.8 + 2.0


def line(length, width, pitch, stacked):
    thickness = STACK_UM * UM if stacked else 3.0 * UM
    if length <= 0:
        return 0.0
    return 2 * (bar_inductance(length, width, thickness) - filament_mutual(length, pitch))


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
    inner = [loop(INNER, lead, length, 7.6, stacked) + candidate.get("bus_ph", 0.0) * 1e-12
             for length in candidate["inner"]]
    if any(length < 0 for length in candidate["inner"] + [candidate["outer"]]):
        raise CheckError(f"{candidate['name']}: a negative wire length")
    segment = 1 / sum(1 / value for value in inner)
    lo = 2 * segment
    outer = loop(OUTER, lead, candidate["outer"], 4.1) + candidate.get("outer_bus_ph", 0.0) * 1e-12
    return lo, lo + 4 * outer


def parts(band, code, tune):
    bank = sum(n * UNITS["bank_on" if on else "bank_off"] for n, on in ((1, code % 2), (2, code // 2)))
    var = UNITS["var_lo" if tune == "lo" else "var_hi"]
    mode = 0.0 if band == "low" else 2 * UNITS["mode_on" if band == "mid" else "mode_off"]
    return bank, var, mode


def line_capacitance(candidate):
    """differential capacitance per core in fF that the wiring of one collector's loops adds"""
    per_um = STACKED_FF_PER_UM if candidate.get("stacked") else LINE_FF_PER_UM
    return per_um * sum(candidate["inner"]) / 2


def edges(lo, le, tuning, mode, wiring=0.0):
    """each edge at tt as {(band, end): (GHz, room in %)}. The capacitance each edge needs at the
    schematic's inductance is split into the fixed part, the scaled bank and varactor, the scaled
    mode capacitor and what the units do not account for, which stays; in the even mode that rest is
    taken as the mode capacitor's in-phase load and scales with it"""
    found = {}
    for (band, end), (frequency, code, tune) in EDGES.items():
        l0, l1 = (SCHEMATIC_LE, le) if band == "low" else (SCHEMATIC_LO, lo)
        need = 1 / ((2 * math.pi * frequency * 1e9) ** 2 * l0) * 1e15
        bank, var, modecap = parts(band, code, tune)
        rest = need - FIXED - bank - var - modecap
        if band == "low":
            modecap, rest = rest, 0.0
        scaled = FIXED + rest + tuning * (bank + var) + mode * modecap + wiring
        if scaled <= 0:
            raise CheckError(f"no capacitance left at the {band} {end}")
        new = frequency * math.sqrt(l0 * need / (l1 * scaled))
        target = TARGETS[band]
        room = 100 * ((target - new) if end == "fmin" else (new - target)) / new
        found[band, end] = (new, room)
    return found


def best_scaling(lo, le, wiring=0.0):
    """the scaling of bank and varactor and of the mode capacitor that leaves the most room at the
    worst edge, and those edges"""
    best = None
    for tuning in SCALES:
        for mode in SCALES:
            found = edges(lo, le, tuning, mode, wiring)
            least = min(room for _, room in found.values())
            if best is None or least > best[0]:
                best = (least, tuning, mode, found)
    return best


CANDIDATES = [
    {"name": "first floorplan with its bus continued as pairs", "keep_out": 5.0,
     "inner": [102.2, 97.54], "outer": 48.55},
    {"name": "hub, pairs landing on the quads from above", "keep_out": 1.0,
     "inner": [65.6, 58.4], "outer": 28.3},
    {"name": "hub, lines to a junction at the quads", "keep_out": 1.0,
     "inner": [59.0, 45.0], "outer": 20.0, "bus_ph": 5.0},
    {"name": "hub, the same lines stacked on TopMetal2 and TopMetal1 (chosen)", "keep_out": 1.0,
     "inner": [59.0, 45.0], "outer": 20.0, "bus_ph": 4.0, "stacked": True},
    {"name": "three loops per inner segment", "keep_out": 1.0,
     "inner": [108.0, 77.0, 56.0], "outer": 17.0},
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    for candidate in CANDIDATES:
        lo, le = modes(candidate)
        least, tuning, mode, found = best_scaling(lo, le)
        print(f"{candidate['name']}: Lo {lo * 1e12:.1f} pH, Le {le * 1e12:.1f} pH, "
              f"bank and varactor x{tuning:.2f}, mode capacitor x{mode:.2f}, least room {least:.1f} %")
        for (band, end), (frequency, room) in found.items():
            print(f"  {band} {end} {frequency:.2f} GHz, room {room:.1f} %")
        wiring = line_capacitance(candidate)
        print(f"  the wiring's own capacitance, {wiring:.1f} fF per core, takes the least room "
              f"at these sizes to {min(r for _, r in edges(lo, le, tuning, mode, wiring).values()):.1f} %, "
              f"and to {best_scaling(lo, le, wiring)[0]:.1f} % when the scaling is chosen with it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
