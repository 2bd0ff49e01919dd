#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys

import vco_post
from inductor_ac import (CheckError, kit_models, loop_inductance, loop_parameters, pair_inductance, run_ngspice,
                         spice_number)
from loop_coupling import read_gds
from wire_pair import skin_factor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UM = 1e-6

TOPMETAL2_TEXT = (134, 25)
OUTLINE = (189, 0)
OUTLINE_TEXT = (63, 0)
QUAD_CELL = "npn_quad_u2"
# the mode switches are the floorplan's only pmos switch cells, whatever their width
SWITCH_PREFIX = "pmos_switch_"
# core a above core b, in um
QUAD_CENTRES = ((0.0, 10.0), (0.0, -10.0))
PLACE_LIMIT = 0.01

# collector point of each net at its quad's side, in um; an outer loop's vdd end runs to its
# x1 or x2 point
COLLECTORS = {"outp": (-9.5, 14.0), "outn": (9.5, 14.0), "bp": (-9.5, -14.0), "bn": (9.5, -14.0),
              "x1": (-9.5, 0.0), "x2": (9.5, 0.0)}
SUPPLY = "vdd"
SUPPLY_POINT = {"o1": "x1", "o2": "x2"}

# feeds: group, kind, area, nets and the schematic's instances on them
FEED_WIDTH = 5e-6
FEED_PITCH = 7.1e-6
FEED_SHEET = 11e-3
SKIN_FREQUENCY = 28e9
GROUPS = (
    ("bank_a", "bank", "bank_a", ("outp", "outn"), ("XBA0", "XBA1_1", "XBA1_2")),
    ("bank_b", "bank", "bank_b", ("bp", "bn"), ("XBB0", "XBB1_1", "XBB1_2")),
    ("varactor_a", "varactor", "varactor_a", ("outp", "outn"), ("XVA",)),
    ("varactor_b", "varactor", "varactor_b", ("bp", "bn"), ("XVB",)),
    ("mode_capacitor_w", "mode", "mode_capacitor_w", ("outp", "bp"), ("XCsp1", "XCsp2")),
    ("mode_capacitor_e", "mode", "mode_capacitor_e", ("outn", "bn"), ("XCsn1", "XCsn2")),
    ("switch_se1", "even_switch", "mode_switch_nw", ("outp", "bp"), ("XSe1",)),
    ("switch_so1", "odd_switch", "mode_switch_sw", ("outp", "bn"), ("XSo1",)),
    ("switch_so2", "odd_switch", "mode_switch_ne", ("outn", "bp"), ("XSo2",)),
    ("switch_se2", "even_switch", "mode_switch_se", ("outn", "bn"), ("XSe2",)),
)
AREAS = tuple(sorted({group[2] for group in GROUPS if not group[2].startswith("mode_switch_")}))

# band targets and the units that the bands bench switches
BANDS = vco_post.BANDS
TARGETS = {"low": 19.0, "mid": 28.0, "high": 36.0}
BANK_UNITS = {"b0": 1, "b1": 2}
UNIT_FIGURES = ("bank_off_ff", "bank_on_ff", "mode_off_ff", "mode_on_ff", "varactor_high_end_ff",
                "varactor_low_end_ff", "switch_off_ff", "mode_common_ff")
MODE_UNITS = 2
VARIANTS = {"schematic": (False, False), "bus": (True, False), "feeds": (False, True), "bus_feeds": (True, True)}
JOBS = 3
CORNER = "tt"
# ten periods of the lowest states with the bus come to about 0.67 ns after the bench's 1 ns
BANDS_STOP = 2e-9

CONFIG = """include = "{root}/signoff/vco.limits.toml"

[spice]
include = ["{root}/models/inductor.lib"]

[[cell]]
name = "vco"
layout = ""
schematic = "{schematic}"

[[bench]]
name = "bands"
deck = "{bench}"
post = "python3 {root}/scripts/vco_post.py bands"
minutes = 30
"""
# as make vco-units writes it, on the study's copy of the schematic
UNITS_DECK = """* vco units at tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.param vdd=1.2
.include {schematic}
.control
pre_osdi {osdi}/psp103.osdi
pre_osdi {osdi}/r3_cmc.osdi
.endc
"""
# the mode capacitor's nets swing together in the even mode, where its units load each
# terminal to ground through the plates and the off switch's channel nodes
COMMON_DECK = """* mode unit driven in phase, gate low
.param gate=0
vgate g 0 {gate*vdd}
vp p 0 dc {vdd} ac 0.5
vn n 0 dc {vdd} ac 0.5
xmode p n g 0 vco_mode_unit
.control
set num_threads=1
ac lin 1 28g 28g
let y_common = i(vp)/v(p)
let mode_common_ff = -imag(y_common)/(2*pi*28e9)*1e15
echo "mode_common_ff = $&mode_common_ff"
.endc
.end
"""


# geometry
def texts(layout, top, layer):
    """(string, x, y) in um of every text on the layer, flattened"""
    index = layout.find_layer(*layer)
    found = []
    if index is None:
        return found
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_text():
            text = shapes.shape().text.transformed(shapes.trans())
            found.append((text.string, text.x * layout.dbu, text.y * layout.dbu))
        shapes.next()
    return found


def wire_ends(path, loops):
    """{loop: {net: (x, y)}} in um, from the TopMetal2 label at each end of each loop's wire"""
    layout, top = read_gds(path)
    labels = texts(layout, top, TOPMETAL2_TEXT)
    ends = {}
    for loop, nets in loops.items():
        ends[loop] = {}
        for net in nets:
            label = f"{net}_{loop}"
            at = [(x, y) for name, x, y in labels if name == label]
            if not at:
                raise CheckError(f"{path}: no TopMetal2 label {label} at the end of loop {loop}'s wire")
            if len(at) > 1:
                raise CheckError(f"{path}: the TopMetal2 label {label} appears {len(at)} times")
            ends[loop][net] = at[0]
    return ends


def floorplan(path):
    """the named outlines and the mode switch sites as (left, bottom, right, top) in um, and the quad centres"""
    layout, top = read_gds(path)
    names = texts(layout, top, OUTLINE_TEXT)
    index = layout.find_layer(*OUTLINE)
    boxes = []
    if index is not None:
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_box() or shapes.shape().is_polygon():
                b = shapes.shape().bbox().transformed(shapes.trans())
                boxes.append((b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu, b.top * layout.dbu))
            shapes.next()
    areas = {}
    for name in AREAS:
        at = [(x, y) for text, x, y in names if text == name]
        if len(at) != 1:
            raise CheckError(f"{path}: {len(at)} outline names {name} on {OUTLINE_TEXT[0]}/{OUTLINE_TEXT[1]}, one is expected")
        x, y = at[0]
        holding = [b for b in boxes if b[0] <= x <= b[2] and b[1] <= y <= b[3]]
        holding.sort(key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        if not holding:
            raise CheckError(f"{path}: no outline on {OUTLINE[0]}/{OUTLINE[1]} holds the name {name}")
        areas[name] = holding[0]

    placed = {QUAD_CELL: [], SWITCH_PREFIX: []}
    for instance in top.each_inst():
        name = instance.cell.name
        kind = SWITCH_PREFIX if name.startswith(SWITCH_PREFIX) else name
        if kind in placed:
            b = instance.bbox()
            placed[kind].append((b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu, b.top * layout.dbu))
    centres = sorted((((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in placed[QUAD_CELL]), key=lambda c: -c[1])
    if len(centres) != len(QUAD_CENTRES) or any(
            math.dist(found, stated) > PLACE_LIMIT for found, stated in zip(centres, QUAD_CENTRES)):
        shown = ", ".join(f"({x:g}, {y:g})" for x, y in centres)
        raise CheckError(f"{path}: the {QUAD_CELL} centres are [{shown}] um, the collector points assume "
                         f"(0, 10) and (0, -10)")
    switches = placed[SWITCH_PREFIX]
    sites = {}
    for b in switches:
        x, y = (b[0] + b[2]) / 2, (b[1] + b[3]) / 2
        site = "mode_switch_" + ("n" if y > 0 else "s") + ("w" if x < 0 else "e")
        if site in sites:
            raise CheckError(f"{path}: two mode switches in the {site[12:]} quarter")
        sites[site] = b
    if len(sites) != 4:
        raise CheckError(f"{path}: {len(switches)} mode switch instances ({SWITCH_PREFIX}*), the floorplan places four")
    areas.update(sites)
    return areas


def manhattan_to_box(point, box):
    """the manhattan distance from a point to the nearest point of a box, zero inside it"""
    x, y = point
    left, bottom, right, top = box
    return max(left - x, 0, x - right) + max(bottom - y, 0, y - top)


def collector(net, loop=None):
    if net == SUPPLY:
        return COLLECTORS[SUPPLY_POINT[loop]]
    return COLLECTORS[net]


def bus_lengths(ends):
    """each loop's bus: the manhattan run of each conductor to its net's point, and their mean in um"""
    lengths = {}
    for loop, at in ends.items():
        runs = {net: abs(x - collector(net, loop)[0]) + abs(y - collector(net, loop)[1])
                for net, (x, y) in at.items()}
        lengths[loop] = {"runs": runs, "length": sum(runs.values()) / len(runs)}
    return lengths


def feed_lengths(areas):
    """each group's feed: the distance of each net's collector point to the area, and their mean in um"""
    lengths = {}
    for group, _, area, nets, _ in GROUPS:
        runs = {net: manhattan_to_box(COLLECTORS[net], areas[area]) for net in nets}
        lengths[group] = {"runs": runs, "length": sum(runs.values()) / len(runs)}
    return lengths


def feed_pair(length_um):
    """loop inductance in henries and resistance in ohms of a go and return feed pair"""
    length = length_um * UM
    resistance = FEED_SHEET * 2 * length / FEED_WIDTH * skin_factor(FEED_WIDTH, FEED_SHEET, SKIN_FREQUENCY)
    return pair_inductance(length, FEED_WIDTH, FEED_PITCH), resistance


# the schematic
def subckt_lines(text, name="vco"):
    """the lines of the schematic, with the index of the named subcircuit's .subckt and .ends lines"""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise CheckError(f"the schematic holds no subcircuit {name}")
    end = next((i for i in range(start, len(lines)) if lines[i].split()[:2] == [".ends", name]), None)
    if end is None:
        raise CheckError(f"the subcircuit {name} has no .ends {name}")
    return lines, start, end


def read_schematic(text):
    """the loops of the vco subcircuit as {loop: (net_a, net_b, parameters)}"""
    lines, start, end = subckt_lines(text)
    loops = {}
    for line in lines[start:end]:
        fields = line.split()
        if len(fields) > 4 and fields[4] == "inductor2":
            name = fields[0][2:] if fields[0].upper().startswith("XL") else fields[0]
            if name in loops:
                raise CheckError(f"loop {name} appears twice in the schematic")
            loops[name] = (fields[1], fields[2], loop_parameters(name, fields[5:]))
    if not loops:
        raise CheckError("the schematic's vco holds no inductor2 loop")
    for loop, (a, b, _) in loops.items():
        for net in (a, b):
            if net not in COLLECTORS and not (net == SUPPLY and loop in SUPPLY_POINT):
                raise CheckError(f"loop {loop} ends on {net}, which has no collector point")
    return loops


def with_wire(parameters, extra_um):
    return parameters | {"wire_l": parameters["wire_l"] + extra_um * UM}


def mode_inductances(loops, bus=None):
    """odd and even mode inductance of each core in henries, with each loop's wire lengthened by its bus"""
    bus = bus or {}
    value = {name: loop_inductance(with_wire(p, bus.get(name, {"length": 0})["length"]))
             for name, (_, _, p) in loops.items()}

    def segment(net, node):
        parallel = [value[name] for name, (a, b, _) in loops.items() if (a, b) in ((net, node), (node, net))]
        if not parallel:
            raise CheckError(f"no loop joins {net} to {node}")
        return 1 / sum(1 / v for v in parallel)

    outer = [value[name] for name, (a, b, _) in loops.items() if SUPPLY in (a, b)]
    if len(outer) != 2:
        raise CheckError(f"{len(outer)} loops end on {SUPPLY}, the dual-path inductor has two")
    figures = {}
    for core, (p, n) in (("a", ("outp", "outn")), ("b", ("bp", "bn"))):
        lo = segment(p, "x1") + segment(n, "x2")
        figures[f"lo_{core}"] = lo
        figures[f"le_{core}"] = lo + 2 * sum(outer)
    return figures


def number(value):
    return f"{value:.6g}"


def study_schematic(text, loops, bus, feeds, with_bus, with_feeds):
    """the schematic with each loop's wire lengthened by its bus and each group fed through its pair"""
    lines, start, end = subckt_lines(text)
    seen = set()
    added = []
    instances = {name: (group, nets) for group, _, _, nets, names in GROUPS for name in names}
    for i in range(start + 1, end):
        fields = lines[i].split()
        if not fields:
            continue
        if with_bus and len(fields) > 4 and fields[4] == "inductor2":
            name = fields[0][2:]
            wire = loops[name][2]["wire_l"] / UM + bus[name]["length"]
            stated = f"wire_l={number(wire)}u"
            kept = [stated if f.lower().startswith("wire_l=") else f for f in fields]
            lines[i] = " ".join(kept if stated in kept else kept + [stated])
            seen.add(name)
        if fields[0] in instances:
            group, nets = instances[fields[0]]
            if tuple(fields[1:3]) != nets:
                raise CheckError(f"{fields[0]} sits on {fields[1]} and {fields[2]}, the {group} feed "
                                 f"expects {nets[0]} and {nets[1]}")
            seen.add(fields[0])
            if with_feeds:
                lines[i] = " ".join([fields[0]] + [f"{group}_{net}" for net in nets] + fields[3:])
    wanted = set(instances) | (set(loops) if with_bus else set())
    missing = sorted(wanted - seen)
    if missing:
        raise CheckError(f"the schematic's vco has no {', '.join(missing)}")
    if with_feeds:
        added.append("* feed pairs of the study, half of each pair's loop inductance and resistance per terminal")
        for group, _, _, nets, _ in GROUPS:
            inductance, resistance = feed_pair(feeds[group]["length"])
            for net in nets:
                added.append(f"Lfeed_{group}_{net} {net} {group}_{net}_l {number(inductance / 2)}")
                added.append(f"Rfeed_{group}_{net} {group}_{net}_l {group}_{net} {number(resistance / 2)}")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


# hand bound
def unit_capacitances(text):
    """the unit capacitances in farads from the output of the units bench"""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z_]+) = (\S+)\s*", line)
        if match and match.group(1) in UNIT_FIGURES:
            if match.group(1) in found:
                raise CheckError(f"{match.group(1)} is printed twice")
            found[match.group(1)] = spice_number(match.group(2)) * 1e-15
    missing = [name for name in UNIT_FIGURES if name not in found]
    if missing:
        raise CheckError(f"the units bench printed no {', '.join(missing)}")
    return found


def group_capacitance(kind, band, code, tune, units):
    """the differential capacitance that a group puts across its feed in one state, zero where its
    nets swing together or a closed switch carries no current"""
    odd = vco_post.MODES[band] == "odd"
    if kind == "bank":
        bits = {"b0": int(code) % 2, "b1": int(code) // 2}
        return sum(count * units["bank_on_ff" if bits[bit] else "bank_off_ff"] for bit, count in BANK_UNITS.items())
    if kind == "varactor":
        return units["varactor_low_end_ff" if tune == "lo" else "varactor_high_end_ff"]
    if kind == "mode":
        if not odd:
            return 0.0
        return MODE_UNITS * units["mode_on_ff" if band == "mid" else "mode_off_ff"]
    if kind == "even_switch":
        return units["switch_off_ff"] if odd else 0.0
    if kind == "odd_switch":
        return 0.0 if odd else units["switch_off_ff"]
    raise CheckError(f"no capacitance for a group of kind {kind}")


def edges(states):
    """the six band edges as {(band, end): (frequency in GHz, code, tune)}"""
    found = {}
    for band in BANDS:
        inside = [(record["f_ghz"], code, tune) for (b, code, tune), record in states.items() if b == band]
        if not inside:
            raise CheckError(f"no state of the {band} band")
        found[band, "fmin"] = min(inside)
        found[band, "fmax"] = max(inside)
    return found


def room(band, end, frequency):
    """how far the edge lies beyond its target in the row's direction, in percent of the edge"""
    target = TARGETS[band]
    beyond = target - frequency if end == "fmin" else frequency - target
    return 100 * beyond / frequency


def feed_bound(band, code, tune, frequency_ghz, mode_inductance, feeds, units):
    """omega^2 L C and the fractional frequency shift of each feed alone. Both cores hold a
    differential 2/(omega^2 L), and a feed raises its group's C by omega^2 L C^2. In the even mode
    the mode capacitor loads each terminal in phase through half the pair, against four times
    that tank at half the voltage."""
    omega = 2 * math.pi * frequency_ghz * 1e9
    tank = 2 / (omega**2 * mode_inductance)
    rows = {}
    for group, kind, _, _, _ in GROUPS:
        inductance, _ = feed_pair(feeds[group]["length"])
        if kind == "mode" and vco_post.MODES[band] == "even":
            c = MODE_UNITS * units["mode_common_ff"]
            product = omega**2 * inductance / 2 * c
            rows[group] = {"c": c, "product": product, "shift": -product * c / (4 * tank), "in_phase": True}
            continue
        c = group_capacitance(kind, band, code, tune, units)
        product = omega**2 * inductance * c
        rows[group] = {"c": c, "product": product, "shift": -0.5 * product * c / tank, "in_phase": False}
    return rows


# runs
def read_states(path):
    with open(path, errors="replace") as handle:
        text = handle.read()
    records = vco_post.read_records(text, {"state": vco_post.STATE})["state"]
    expected = [(band, code, tune) for band in BANDS for code in vco_post.CODES for tune in vco_post.TUNES]
    return vco_post.keyed(records, ("band", "code", "tune"), expected)


def faults(states):
    return [f"{band} code {code} tune {tune} {fault}" for (band, code, tune), state in states.items()
            if (fault := vco_post.state_fault(band, state))]


def lengthened_bands(text, stop=BANDS_STOP):
    """the bands bench with its transient run on to stop; the measurements are unchanged"""
    pattern = re.compile(r"^(\s*tran\s+\S+\s+)(\S+)(.*)$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise CheckError(f"the bands bench holds {len(found)} tran lines, one is expected")
    if spice_number(found[0][1]) >= stop:
        raise CheckError(f"the bands bench already runs to {found[0][1]}s")
    return pattern.sub(lambda m: f"{m.group(1)}{number(stop)}{m.group(3)}", text)


def simulate(folder, name, schematic, signoff):
    """the lengthened bands bench at tt on one study schematic; the path of its ngspice log"""
    folder = os.path.abspath(folder)
    config = os.path.join(folder, f"{name}.toml")
    with open(config, "w") as handle:
        handle.write(CONFIG.format(root=ROOT, schematic=os.path.abspath(schematic),
                                   bench=os.path.join(folder, "vco_bands.sp")))
    out = os.path.join(folder, name)
    command = [signoff, "sim", config, "bands", "--schematic", "--corner", CORNER, "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    log = os.path.join(out, "spec", "bands", CORNER, "run.log")
    if not os.path.isfile(log):
        raise CheckError(f"signoff sim of {name} wrote no {log}, see {folder}/{name}.log")
    return log


def simulate_units(folder, schematic, ngspice):
    """the units bench and the mode unit in phase at tt on the study's schematic; their output"""
    models = kit_models()
    osdi = os.path.join(os.path.dirname(models), "osdi")
    with open(os.path.join(ROOT, "benches", "vco_units.sp")) as handle:
        bench = handle.read().split("\n", 1)[1]
    output = ""
    for name, body in (("units", bench), ("units_common", COMMON_DECK)):
        run_dir = os.path.join(os.path.abspath(folder), name)
        os.makedirs(run_dir, exist_ok=True)
        deck = os.path.join(run_dir, "run.sp")
        with open(deck, "w") as handle:
            handle.write(UNITS_DECK.format(models=models, osdi=osdi, schematic=os.path.abspath(schematic)) + body)
        output += run_ngspice(deck, run_dir, ngspice)
    return output


def write_lengths(path, loops, bus, feeds):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["kind", "name", "nets", "run_a_um", "run_b_um", "length_um", "width_um", "pitch_um",
                      "inductance_ph", "resistance_ohm"])
        for name, (a, b, p) in loops.items():
            runs = bus[name]["runs"]
            extended = with_wire(p, bus[name]["length"])
            added = loop_inductance(extended) - loop_inductance(p)
            out.writerow(["bus", name, f"{a} {b}", f"{runs[a]:.2f}", f"{runs[b]:.2f}", f"{bus[name]['length']:.2f}",
                          f"{p['wire_w'] / UM:g}", f"{p['wire_pitch'] / UM:g}", f"{added * 1e12:.2f}", ""])
        for group, _, _, nets, _ in GROUPS:
            runs = feeds[group]["runs"]
            inductance, resistance = feed_pair(feeds[group]["length"])
            out.writerow(["feed", group, " ".join(nets), f"{runs[nets[0]]:.2f}", f"{runs[nets[1]]:.2f}",
                          f"{feeds[group]['length']:.2f}", f"{FEED_WIDTH / UM:g}", f"{FEED_PITCH / UM:g}",
                          f"{inductance * 1e12:.2f}", f"{resistance:.4f}"])


def report(loops, bus, feeds, modes, units, runs):
    lines = ["bus pairs (each conductor's run to its net's point, their mean, and what the loop gains)"]
    for name, (a, b, p) in loops.items():
        runs_um = bus[name]["runs"]
        added = loop_inductance(with_wire(p, bus[name]["length"])) - loop_inductance(p)
        lines.append(f"  {name:6} {a}->{runs_um[a]:6.2f} {b}->{runs_um[b]:6.2f} um  length {bus[name]['length']:6.2f} um"
                     f"  wire_l {p['wire_l'] / UM:g} -> {p['wire_l'] / UM + bus[name]['length']:.2f} um"
                     f"  +{added * 1e12:.2f} pH")
    lines.append("feed pairs, 5 um at 7.1 um pitch")
    for group, _, area, nets, _ in GROUPS:
        runs_um = feeds[group]["runs"]
        inductance, resistance = feed_pair(feeds[group]["length"])
        lines.append(f"  {group:17} {area:17} {nets[0]}->{runs_um[nets[0]]:6.2f} {nets[1]}->{runs_um[nets[1]]:6.2f} um"
                     f"  length {feeds[group]['length']:6.2f} um  L {inductance * 1e12:6.2f} pH  R {resistance:.4f} ohm")
    plain, extended = modes
    lines.append("mode inductances (model, each core)")
    for key in ("lo_a", "lo_b", "le_a", "le_b"):
        change = extended[key] / plain[key] - 1
        shift = math.sqrt(plain[key] / extended[key]) - 1
        lines.append(f"  {key}  {plain[key] * 1e12:.2f} pH -> {extended[key] * 1e12:.2f} pH  {change:+.2%}"
                     f"  frequency {shift:+.2%}")
    lines.append("unit capacitances at 28 GHz (fF): " + ", ".join(f"{k} {v * 1e15:.2f}" for k, v in units.items()))

    found = {name: edges(states) for name, states in runs.items()}
    lines.append("hand bound of the feeds at each band edge of the schematic (omega^2 L C per feed, shift in %)")
    hand_total = {}
    for (band, end), (frequency, code, tune) in found["schematic"].items():
        mode = "lo" if vco_post.MODES[band] == "odd" else "le"
        inductance = (plain[f"{mode}_a"] + plain[f"{mode}_b"]) / 2
        rows = feed_bound(band, code, tune, frequency, inductance, feeds, units)
        hand_total[band, end] = sum(row["shift"] for row in rows.values())
        shown = "  ".join(f"{group}{' in phase' if row['in_phase'] else ''} {row['c'] * 1e15:.1f}fF"
                          f" {row['product']:.4f} {row['shift'] * 100:+.3f}"
                          for group, row in rows.items() if row["c"])
        lines.append(f"  {band}_{end} code {code} {tune} {frequency:.3f} GHz  {shown}")
        lines.append(f"    total {hand_total[band, end] * 100:+.3f} %")
    lines.append("band edges at tt (GHz), shift from the schematic (%), room (%), hand bound of the feeds (%)")
    lines.append(f"  {'edge':10} {'schematic':>9} {'room':>7} {'bus':>7} {'feeds':>7} {'both':>7} {'hand':>7}"
                 f" {'both GHz':>9}  row")
    for (band, end), (frequency, _, _) in found["schematic"].items():
        shifts = {name: (found[name][band, end][0] / frequency - 1) * 100 for name in runs if name != "schematic"}
        after = found["bus_feeds"][band, end][0]
        met = after <= TARGETS[band] if end == "fmin" else after >= TARGETS[band]
        lines.append(f"  {band + '_' + end:10} {frequency:9.3f} {room(band, end, frequency):+7.2f}"
                     f" {shifts['bus']:+7.2f} {shifts['feeds']:+7.2f} {shifts['bus_feeds']:+7.2f}"
                     f" {hand_total[band, end] * 100:+7.2f} {after:9.3f}  {'met' if met else 'MISSED'}")
    for name, states in runs.items():
        for fault in faults(states):
            lines.append(f"{name}: {fault}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bus and feed wiring of the vco tank that no device carries.")
    parser.add_argument("tank_gds")
    parser.add_argument("floorplan_gds")
    parser.add_argument("schematic")
    parser.add_argument("folder")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--no-run", action="store_true", help="write the tables and decks only")
    args = parser.parse_args(argv)

    try:
        with open(args.schematic) as handle:
            text = handle.read()
        loops = read_schematic(text)
        ends = wire_ends(args.tank_gds, {name: (a, b) for name, (a, b, _) in loops.items()})
        bus = bus_lengths(ends)
        feeds = feed_lengths(floorplan(args.floorplan_gds))
        modes = (mode_inductances(loops), mode_inductances(loops, bus))
        os.makedirs(args.folder, exist_ok=True)
        write_lengths(os.path.join(args.folder, "lengths.csv"), loops, bus, feeds)
        decks = {}
        for name, (with_bus, with_feeds) in VARIANTS.items():
            decks[name] = os.path.join(args.folder, f"{name}.spice")
            with open(decks[name], "w") as handle:
                handle.write(study_schematic(text, loops, bus, feeds, with_bus, with_feeds))
        if args.no_run:
            print(f"feed_study: tables and decks in {args.folder}")
            return 0

        with open(os.path.join(ROOT, "benches", "vco_bands.sp")) as handle:
            bands = lengthened_bands(handle.read())
        with open(os.path.join(args.folder, "vco_bands.sp"), "w") as handle:
            handle.write(bands)
        units = unit_capacitances(simulate_units(args.folder, decks["schematic"], args.ngspice))
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(args.jobs, JOBS))) as pool:
            logs = dict(zip(decks, pool.map(lambda name: simulate(args.folder, name, decks[name], args.signoff), decks)))
        runs = {name: read_states(logs[name]) for name in VARIANTS}
        lines = report(loops, bus, feeds, modes, units, runs)
    except (CheckError, OSError) as error:
        print(f"feed_study: FAIL: {error}")
        return 1
    with open(os.path.join(args.folder, "report.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
