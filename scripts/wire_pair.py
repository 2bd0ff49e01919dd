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
# a stacked line as the hub floorplan draws it: TopMetal2 over TopMetal1, on 2 um leads
STACK = {"lead": 2e-6, "length": 40e-6, "width": 5.5e-6, "pitch": 7.6e-6}
# (bottom, thickness) of each metal of a stacked conductor, TopMetal1 2.8 um under TopMetal2
STRIPS = ((4.8e-6, 3e-6), (0.0, 2e-6))
# TopMetal1 typical sheet resistance of the kit's interconnect table, against TopMetal2's 11 mOhm
TOPMETAL1_RATIO = 18 / 11
SKIN_FREQUENCY = 28e9

# RSTM2 minimum, typical and maximum, "SG13G2 Process Specification" section 2.13
CORNERS = (("res_bcs", 7.5e-3), ("res_typ", 11e-3), ("res_wcs", 14.5e-3))

DECK = """* wire pair of one inductor2 at {section}
.lib {kit}/cornerRES.lib {section}
.include {model}
xplain plain 0 0 inductor2 {loop}
xwire wire 0 0 inductor2 {loop} {wire}
xshort short 0 0 inductor2 {short}
xstack stack 0 0 inductor2 {short} {stack}
iplain 0 plain dc 0 ac 1
iwire 0 wire dc 0 ac 1
ishort 0 short dc 0 ac 1
istack 0 stack dc 0 ac 1
.temp 27
.control
set num_threads=1
set numdgt=10
ac lin 1 1g 1g
let plain_ph = imag(v(plain))/(2*pi*1e9)*1e12
let wire_ph = imag(v(wire))/(2*pi*1e9)*1e12
let plain_ohm = real(v(plain))
let wire_ohm = real(v(wire))
let short_ph = imag(v(short))/(2*pi*1e9)*1e12
let stack_ph = imag(v(stack))/(2*pi*1e9)*1e12
let short_ohm = real(v(short))
let stack_ohm = real(v(stack))
print plain_ph wire_ph plain_ohm wire_ohm short_ph stack_ph short_ohm stack_ohm
.endc
.end
"""
FIGURES = ("plain_ph", "wire_ph", "plain_ohm", "wire_ohm", "short_ph", "stack_ph", "short_ohm", "stack_ohm")


def loop_line(lead=None):
    lead = LOOP["lead"] if lead is None else lead
    return (f"w={LOOP['w'] * 1e6:g}u s={LOOP['s'] * 1e6:g}u d={LOOP['d'] * 1e6:g}u nr_r=1"
            f" lead={lead * 1e6:g}u substrate_cap=0")


def wire_line():
    return (f"wire_l={WIRE['length'] * 1e6:g}u wire_w={WIRE['width'] * 1e6:g}u"
            f" wire_pitch={WIRE['pitch'] * 1e6:g}u")


def stack_line():
    return (f"wire_l={STACK['length'] * 1e6:g}u wire_w={STACK['width'] * 1e6:g}u"
            f" wire_pitch={STACK['pitch'] * 1e6:g}u wire_stack=2")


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


def filament_stack_pair(length, width, pitch, strips=STRIPS, across=10, per_um=1.5):
    """a go and return pair of conductors of several metals each, with one current density in all
    the metal; every filament's own term is its cell's bar and every other term a filament mutual"""
    cells = []
    for sign, centre in ((1, 0.0), (-1, pitch)):
        for bottom, thickness in strips:
            layers = max(2, round(thickness * 1e6 * per_um))
            for i in range(across):
                for k in range(layers):
                    cells.append((sign, centre + (i + 0.5 - across / 2) * width / across,
                                  bottom + (k + 0.5) * thickness / layers, width / across, thickness / layers))
    area = sum(c[3] * c[4] for c in cells) / 2
    total = 0.0
    for a in cells:
        for b in cells:
            term = (bar_inductance(length, a[3], a[4]) if a is b
                    else filament_mutual(length, math.hypot(a[1] - b[1], a[2] - b[2])))
            total += a[0] * b[0] * a[3] * a[4] * b[3] * b[4] / area**2 * term
    return total


def filament_stack_wire(lead, length, width, pitch, strips=STRIPS):
    return (filament_stack_pair(lead + length, width, pitch, strips)
            - filament_stack_pair(lead, width, pitch, strips))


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


def stack_resistance(sheet):
    """both conductors of the stacked line, TopMetal2 and TopMetal1 in parallel"""
    tm2 = sheet * skin_factor(STACK["width"], sheet)
    tm1_sheet = sheet * TOPMETAL1_RATIO
    tm1 = tm1_sheet * skin_factor(STACK["width"], tm1_sheet, thickness=STRIPS[1][1])
    return 2 * STACK["length"] / STACK["width"] / (1 / tm2 + 1 / tm1)


def read_figures(output):
    return inductor_ac.read_figures(output, FIGURES)


def simulate(section, run_dir, ngspice):
    kit = inductor_ac.kit_models()
    os.makedirs(run_dir, exist_ok=True)
    deck = os.path.join(run_dir, "wire_pair.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(section=section, kit=kit, loop=loop_line(), wire=wire_line(),
                                 short=loop_line(STACK["lead"]), stack=stack_line(),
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
        loop, wire, stack = measured[section]
        loop_deviation, loop_passed = inductor_ac.within(loop, loop_resistance(sheet), CORNER_LIMIT)
        wire_deviation, wire_passed = inductor_ac.within(wire, wire_resistance(sheet), CORNER_LIMIT)
        stack_deviation, stack_passed = inductor_ac.within(stack, stack_resistance(sheet), CORNER_LIMIT)
        worst = max(loop_deviation, wire_deviation, stack_deviation, key=abs)
        rows.append((section, sheet, loop, loop_resistance(sheet), wire, wire_resistance(sheet),
                     stack, stack_resistance(sheet), worst, loop_passed and wire_passed and stack_passed))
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
        stack_model = (typical["stack_ph"] - typical["short_ph"]) * 1e-12
        stack_hand = filament_stack_wire(STACK["lead"], STACK["length"], STACK["width"], STACK["pitch"])
        stack_deviation, stack_passed = compare_wire(stack_model, stack_hand)
        rows = compare_corners({section: (f["plain_ohm"], f["wire_ohm"] - f["plain_ohm"],
                                          f["stack_ohm"] - f["short_ohm"])
                                for section, f in figures.items()})
    except (CheckError, OSError) as error:
        print(f"wire_pair: FAIL: {error}")
        return 1

    print(f"wire pair {WIRE['length'] * 1e6:g} um long on leads of {LOOP['lead'] * 1e6:g} um,"
          f" {WIRE['width'] * 1e6:g} um wide, {WIRE['pitch'] * 1e6:g} um pitch, limit {LIMIT:.0%}")
    print(f"  model {model * 1e12:.3f} pH  filaments {hand * 1e12:.3f} pH  deviation {deviation:+.2%}"
          f"  {'pass' if passed else 'FAIL'}")
    print(f"stacked line {STACK['length'] * 1e6:g} um long on leads of {STACK['lead'] * 1e6:g} um,"
          f" TopMetal2 over TopMetal1, limit {LIMIT:.0%}")
    print(f"  model {stack_model * 1e12:.3f} pH  filaments {stack_hand * 1e12:.3f} pH"
          f"  deviation {stack_deviation:+.2%}  {'pass' if stack_passed else 'FAIL'}")
    print(f"{'corner':8} {'RSTM2':>7} {'loop':>8} {'expected':>8} {'wire':>8} {'expected':>8}"
          f" {'stacked':>8} {'expected':>8} {'deviation':>9}  limit {CORNER_LIMIT:.0%}")
    for section, sheet, loop, loop_hand, wire, wire_hand, stack, stack_hand_r, worst, verdict in rows:
        print(f"{section:8} {sheet * 1e3:5.1f}mΩ {loop:7.4f}Ω {loop_hand:7.4f}Ω {wire:7.4f}Ω"
              f" {wire_hand:7.4f}Ω {stack:7.4f}Ω {stack_hand_r:7.4f}Ω {worst:+9.3%}"
              f"  {'pass' if verdict else 'FAIL'}")
    if passed and stack_passed and all(row[-1] for row in rows):
        print("wire_pair: pass")
        return 0
    print("wire_pair: FAIL")
    return 1


if __name__ == "__main__":
    sys.exit(main())
