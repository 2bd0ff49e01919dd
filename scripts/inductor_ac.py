#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys

LIMIT = 0.05
SEGMENTS = ("inner_ap", "inner_bp", "inner_an", "inner_bn")
LOOPS = tuple(f"{segment}_{i}" for segment in SEGMENTS for i in (1, 2)) + ("outer_1", "outer_2")
FIGURES = ("lo_ph", "le_ph")
LOOP_PARAMETERS = ("w", "s", "d", "nr_r")
DEFAULTS = {"lead": 31e-6, "wire_l": 0.0, "wire_w": 5e-6, "wire_pitch": 7.1e-6, "wire_paths": 1.0,
            "wire_stack": 1.0}
UNUSED = ("freq", "substrate_cap")
THICKNESS = 3e-6
# a stacked wire (TopMetal2 3 um over TopMetal1 2 um, 2.8 um apart) as one bar of the model's height
STACK_THICKNESS = 7.2e-6
SUFFIXES = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6),
            ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12))


class CheckError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise CheckError(f"not a number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2)
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return value * scale
    if suffix:
        raise CheckError(f"unknown suffix in {text!r}")
    return value


def kit_models():
    """the kit's ngspice model folder, which must hold cornerRES.lib"""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's cornerRES.lib cannot be read")
    folder = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    if not os.path.isfile(os.path.join(folder, "cornerRES.lib")):
        raise CheckError(f"no cornerRES.lib in {folder}")
    return folder


# current-sheet expression for an octagon, coefficients from Table II of
# "Simple Accurate Expressions for Planar Spiral Inductances"
def turn_inductance(w, s, d, turns):
    outer = d + 2 * turns * w + 2 * (turns - 1) * s
    mean = (d + outer) / 2
    fill = (outer - d) / (outer + d)
    return 4e-7 * math.pi * turns**2 * mean * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill**2)


# partial inductances from Grover, "Inductance Calculations"
def bar_inductance(length, width, thickness=THICKNESS):
    return 2e-7 * length * (math.log(2 * length / (width + thickness)) + 0.5
                            + 0.2235 * (width + thickness) / length)


def filament_mutual(length, pitch):
    ratio = length / pitch
    return 2e-7 * length * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio**2) + 1 / ratio)


def pair_inductance(length, width, pitch, thickness=THICKNESS):
    """a go and return pair of bars, each width wide, pitch apart from centre to centre"""
    if length == 0:
        return 0.0
    return 2 * (bar_inductance(length, width, thickness) - filament_mutual(length, pitch))


def wire_inductance(lead, length, width, pitch, thickness=THICKNESS):
    """what a pair running on straight from the leads gains from lead to lead + length"""
    if length == 0:
        return 0.0
    return (pair_inductance(lead + length, width, pitch, thickness)
            - pair_inductance(lead, width, pitch, thickness))


def loop_terms(p):
    """the turn, lead pair and wire pair inductance of one loop line"""
    return {"turn": turn_inductance(p["w"], p["s"], p["d"], p["nr_r"]),
            "leads": pair_inductance(p["lead"], p["w"], p["w"] + p["s"]),
            "wire": p["wire_paths"] * wire_inductance(p["lead"], p["wire_l"], p["wire_w"], p["wire_pitch"],
                                                      STACK_THICKNESS if p["wire_stack"] > 1 else THICKNESS)}


def loop_inductance(p):
    return sum(loop_terms(p).values())


def loop_parameters(name, fields):
    """the numbers of one loop line, with the model's defaults for what it leaves out"""
    stated = {}
    for field in fields:
        key, equals, value = field.partition("=")
        key = key.lower()
        if not equals or not value:
            raise CheckError(f"loop {name}: {field!r} is not a parameter=value pair")
        if key not in LOOP_PARAMETERS + tuple(DEFAULTS) + UNUSED:
            raise CheckError(f"loop {name}: inductor2 has no parameter {key}")
        if key in stated:
            raise CheckError(f"loop {name} states {key} twice")
        try:
            stated[key] = spice_number(value)
        except CheckError as error:
            raise CheckError(f"loop {name}, {key}: {error}") from None
    missing = [key for key in LOOP_PARAMETERS if key not in stated]
    if missing:
        raise CheckError(f"loop {name} does not state {', '.join(missing)}")
    p = DEFAULTS | {key: stated[key] for key in LOOP_PARAMETERS + tuple(DEFAULTS) if key in stated}
    if not (p["w"] > 0 and p["d"] > 0 and p["s"] >= 0 and p["nr_r"] >= 1):
        raise CheckError(f"loop {name}: w, d and nr_r must be positive and s not negative")
    if p["lead"] < 0 or p["wire_l"] < 0:
        raise CheckError(f"loop {name}: lead and wire_l must not be negative")
    if not 0 < p["wire_w"] < p["wire_pitch"]:
        raise CheckError(f"loop {name}: wire_pitch must exceed wire_w, and wire_w must be positive")
    if p["wire_paths"] < 1 or p["wire_paths"] != int(p["wire_paths"]):
        raise CheckError(f"loop {name}: wire_paths must be a whole number of at least 1")
    if p["wire_stack"] not in (1, 2):
        raise CheckError(f"loop {name}: wire_stack must be 1 (TopMetal2) or 2 (TopMetal2 over TopMetal1)")
    return p


def read_loops(deck):
    loops = {}
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) < 5 or fields[0].lower() not in {"x" + name for name in LOOPS}:
            continue
        name = fields[0][1:].lower()
        if fields[4].lower() != "inductor2":
            raise CheckError(f"loop {name} is not an inductor2: {line.strip()}")
        if name in loops:
            raise CheckError(f"loop {name} appears twice in the bench")
        loops[name] = loop_parameters(name, fields[5:])
    absent = [name for name in LOOPS if name not in loops]
    if absent:
        raise CheckError(f"loops missing from the bench: {', '.join(absent)}")
    return loops


def hand_values(loops):
    inductance = {name: loop_inductance(p) * 1e12 for name, p in loops.items()}

    # each inner segment is two loops in parallel without coupling
    segment = {name: 1 / (1 / inductance[f"{name}_1"] + 1 / inductance[f"{name}_2"])
               for name in SEGMENTS}

    # the odd mode leaves x1 and x2 at vdd, the even mode carries 2 I in each outer loop
    lo = segment["inner_ap"] + segment["inner_an"]
    le = lo + 2 * (inductance["outer_1"] + inductance["outer_2"])
    return {"lo_ph": lo, "le_ph": le}, inductance


def read_figures(output, names=FIGURES):
    """each named figure, printed once as "name = value"; an ngspice error or a bad line fails"""
    figures = {}
    for line in output.splitlines():
        text = line.strip()
        if re.match(r"\**\s*error\b", text, re.IGNORECASE) or "fatal error" in text.lower():
            raise CheckError(f"ngspice reported: {text}")
        name = text.split("=")[0].strip().lower()
        if name not in names:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", text)
        if not match:
            raise CheckError(f"unreadable line: {text}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise CheckError(f"unreadable value: {text}") from None
        if not math.isfinite(value):
            raise CheckError(f"value is not finite: {text}")
        if name in figures:
            raise CheckError(f"{name} printed twice")
        figures[name] = value
    absent = [name for name in names if name not in figures]
    if absent:
        raise CheckError(f"ngspice printed no {', '.join(absent)}")
    return figures


def within(measured, expected, limit):
    """the deviation of a positive figure from its expected value, and whether it lies within limit"""
    if not measured > 0 or not expected > 0:
        raise CheckError(f"figures must be positive, got {measured} and {expected}")
    deviation = measured / expected - 1
    return deviation, abs(deviation) <= limit


def compare(bench, hand):
    rows = []
    for name in FIGURES:
        deviation = bench[name] / hand[name] - 1
        rows.append((name, bench[name], hand[name], deviation, abs(deviation) <= LIMIT))
    return rows


def run_ngspice(deck_path, run_dir, ngspice):
    executable = shutil.which(ngspice)
    if executable is None:
        raise CheckError(f"ngspice not found: {ngspice}")
    os.makedirs(run_dir, exist_ok=True)
    result = subprocess.run([executable, "-b", os.path.abspath(deck_path)], cwd=run_dir,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(run_dir, "ngspice.log"), "w") as log:
        log.write(output)
    if result.returncode != 0:
        raise CheckError(f"ngspice exited with {result.returncode}, see {run_dir}/ngspice.log")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the inductor AC bench with the hand values.")
    parser.add_argument("deck")
    parser.add_argument("run_dir")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        with open(args.deck) as deck:
            loops = read_loops(deck.read())
        hand, inductance = hand_values(loops)
        kit_models()
        bench = read_figures(run_ngspice(args.deck, args.run_dir, args.ngspice))
    except (CheckError, OSError) as error:
        print(f"inductor_ac: FAIL: {error}")
        return 1

    for name in LOOPS:
        terms = {key: value * 1e12 for key, value in loop_terms(loops[name]).items()}
        print(f"{name:11} d = {loops[name]['d'] * 1e6:.3f} um  L = {inductance[name]:.3f} pH"
              f"  (turn {terms['turn']:.3f}, leads {terms['leads']:.3f}, wire {terms['wire']:.3f})")
    print(f"{'figure':11} {'bench':>10} {'hand':>10} {'deviation':>10}  limit {LIMIT:.0%}")
    rows = compare(bench, hand)
    for name, measured, expected, deviation, passed in rows:
        verdict = "pass" if passed else "FAIL"
        print(f"{name:11} {measured:10.3f} {expected:10.3f} {deviation:+10.3%}  {verdict}")
    if all(row[4] for row in rows):
        print("inductor_ac: pass")
        return 0
    print("inductor_ac: FAIL")
    return 1


if __name__ == "__main__":
    sys.exit(main())
