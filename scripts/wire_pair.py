#!/usr/bin/env python3
import argparse
import math
import os
import sys

import inductor_ac
from inductor_ac import THICKNESS, CheckError, bar_inductance, filament_mutual, run_ngspice

LIMIT = 0.05
CORNER_LIMIT = 0.01
FILAMENTS = 12
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the inner loop and its wire as the vco schematic draws them
LOOP = {"w": 5.5e-6, "s": 2.1e-6, "d": 31.7e-6, "lead": 6e-6}
WIRE = {"length": 30e-6, "width": 5.5e-6, "pitch": 7.6e-6}
SKIN_FREQUENCY = 28e9

# RSTM2 minimum, typical and maximum, "SG13G2 Process Specification" section 2.13
CORNERS = (("res_bcs", 7.5e-3), ("res_typ", 11e-3), ("res_wcs", 14.5e-3))

DECK = """* wire pair of one inductor2 at {section}
.lib {kit}/cornerRES.lib {section}
.include {model}
xplain plain 0 0 inductor2 {loop}
xwire wire 0 0 inductor2 {loop} {wire}
iplain 0 plain dc 0 ac 1
iwire 0 wire dc 0 ac 1
.temp 27
.control
set num_threads=1
set numdgt=10
ac lin 1 1g 1g
let plain_ph = imag(v(plain))/(2*pi*1e9)*1e12
let wire_ph = imag(v(wire))/(2*pi*1e9)*1e12
let plain_ohm = real(v(plain))
let wire_ohm = real(v(wire))
print plain_ph wire_ph plain_ohm wire_ohm
.endc
.end
"""
FIGURES = ("plain_ph", "wire_ph", "plain_ohm", "wire_ohm")


def loop_line():
    return (f"w={LOOP['w'] * 1e6:g}u s={LOOP['s'] * 1e6:g}u d={LOOP['d'] * 1e6:g}u nr_r=1"
            f" lead={LOOP['lead'] * 1e6:g}u substrate_cap=0")


def wire_line():
    return (f"wire_l={WIRE['length'] * 1e6:g}u wire_w={WIRE['width'] * 1e6:g}u"
            f" wire_pitch={WIRE['pitch'] * 1e6:g}u")


def filament_pair(length, width, pitch, thickness=THICKNESS, filaments=FILAMENTS):
    """a go and return pair whose mutual term is the mean over filaments of both sections"""
    points = [((i + 0.5) / filaments * width, (j + 0.5) / filaments * thickness)
              for i in range(filaments) for j in range(filaments)]
    gaps = {}
    for xa, ya in points:
        for xb, yb in points:
            key = (round((xb - xa) / width * filaments), round((yb - ya) / thickness * filaments))
            gaps[key] = gaps.get(key, 0) + 1
    mutual = sum(count * filament_mutual(length, math.hypot(pitch + dx * width / filaments,
                                                           dy * thickness / filaments))
                 for (dx, dy), count in gaps.items()) / len(points)**2
    return 2 * (bar_inductance(length, width) - mutual)


def filament_wire(lead, length, width, pitch, filaments=FILAMENTS):
    """the filament pair's gain from lead to lead + length, as the wire runs on from the leads"""
    return (filament_pair(lead + length, width, pitch, filaments=filaments)
            - filament_pair(lead, width, pitch, filaments=filaments))


def skin_factor(width, sheet, frequency=SKIN_FREQUENCY, thickness=THICKNESS):
    depth = math.sqrt(sheet * thickness / (math.pi * frequency * 4e-7 * math.pi))
    core = max(width - 2 * depth, 0) * max(thickness - 2 * depth, 0)
    return width * thickness / (width * thickness - core)


def loop_resistance(sheet):
    mean_diameter = LOOP["d"] + LOOP["w"]
    squares = (8 * (math.sqrt(2) - 1) * mean_diameter + 2 * LOOP["lead"]) / LOOP["w"]
    return sheet * squares * skin_factor(LOOP["w"], sheet)


def wire_resistance(sheet):
    return sheet * 2 * WIRE["length"] / WIRE["width"] * skin_factor(WIRE["width"], sheet)


def read_figures(output):
    return inductor_ac.read_figures(output, FIGURES)


def simulate(section, run_dir, ngspice):
    kit = inductor_ac.kit_models()
    os.makedirs(run_dir, exist_ok=True)
    deck = os.path.join(run_dir, "wire_pair.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(section=section, kit=kit, loop=loop_line(), wire=wire_line(),
                                 model=os.path.join(ROOT, "models", "inductor.lib")))
    return read_figures(run_ngspice(deck, run_dir, ngspice))


def compare_wire(model, hand):
    return inductor_ac.within(model, hand, LIMIT)


def compare_corners(measured):
    """rows of corner, sheet, model and expected loop and wire resistance, worst deviation and verdict"""
    rows = []
    for section, sheet in CORNERS:
        if section not in measured:
            raise CheckError(f"no resistance at {section}")
        loop, wire = measured[section]
        loop_deviation, loop_passed = inductor_ac.within(loop, loop_resistance(sheet), CORNER_LIMIT)
        wire_deviation, wire_passed = inductor_ac.within(wire, wire_resistance(sheet), CORNER_LIMIT)
        worst = max(loop_deviation, wire_deviation, key=abs)
        rows.append((section, sheet, loop, loop_resistance(sheet), wire, wire_resistance(sheet),
                     worst, loop_passed and wire_passed))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compare the inductor2 model's wire pair with a filament sum, and its resistance at each res corner.")
    parser.add_argument("run_dir")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        figures = {section: simulate(section, os.path.join(args.run_dir, section), args.ngspice)
                   for section, _ in CORNERS}
        typical = figures["res_typ"]
        model = (typical["wire_ph"] - typical["plain_ph"]) * 1e-12
        hand = filament_wire(LOOP["lead"], WIRE["length"], WIRE["width"], WIRE["pitch"])
        deviation, passed = compare_wire(model, hand)
        rows = compare_corners({section: (f["plain_ohm"], f["wire_ohm"] - f["plain_ohm"])
                                for section, f in figures.items()})
    except (CheckError, OSError) as error:
        print(f"wire_pair: FAIL: {error}")
        return 1

    print(f"wire pair {WIRE['length'] * 1e6:g} um long on leads of {LOOP['lead'] * 1e6:g} um,"
          f" {WIRE['width'] * 1e6:g} um wide, {WIRE['pitch'] * 1e6:g} um pitch, limit {LIMIT:.0%}")
    print(f"  model {model * 1e12:.3f} pH  filaments {hand * 1e12:.3f} pH  deviation {deviation:+.2%}"
          f"  {'pass' if passed else 'FAIL'}")
    print(f"{'corner':8} {'RSTM2':>7} {'loop':>8} {'expected':>8} {'wire':>8} {'expected':>8}"
          f" {'deviation':>9}  limit {CORNER_LIMIT:.0%}")
    for section, sheet, loop, loop_hand, wire, wire_hand, worst, verdict in rows:
        print(f"{section:8} {sheet * 1e3:5.1f}mΩ {loop:7.4f}Ω {loop_hand:7.4f}Ω {wire:7.4f}Ω"
              f" {wire_hand:7.4f}Ω {worst:+9.3%}  {'pass' if verdict else 'FAIL'}")
    if passed and all(row[-1] for row in rows):
        print("wire_pair: pass")
        return 0
    print("wire_pair: FAIL")
    return 1


if __name__ == "__main__":
    sys.exit(main())
