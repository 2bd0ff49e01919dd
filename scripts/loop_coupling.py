#!/usr/bin/env python3
import argparse
import csv
import math
import os
import shutil
import sys

import numpy as np

import inductor_ac
from inductor_ac import CheckError, loop_inductance, loop_parameters, read_figures, run_ngspice

MU0 = 4e-7 * math.pi
NANOMETRE = 1e-9

# the names and order of PLACEMENTS in the tank's source
LOOPS = ("ap_1", "an_1", "bp_1", "bn_1", "ap_2", "o1", "bp_2", "an_2", "o2", "bn_2")
PORTS = ("LA", "LB")
SUPPLY = "vdd"
MODES = {"odd": {"outp": 1, "outn": -1, "bp": -1, "bn": 1},
         "even": {"outp": 1, "outn": -1, "bp": 1, "bn": -1}}
MODE_FIGURE = {"odd": "lo", "even": "le"}

TOPMETAL2 = (134, 0)
TOPMETAL2_TEXT = (134, 25)
IND = (27, 0)

# gauss-legendre points per panel, the last one is used
ORDERS = (2, 4, 8, 16)
PANEL = 5e-6
CONVERGED = 1e-4
# the drawn pairs end on the core box, whose bus is not drawn yet
WIDTH_FILAMENTS = 3
RETURN_DEPTH = 5e-6
REPORTED = 4

MODE_LIMIT = inductor_ac.LIMIT
GEOMETRY_LIMIT = 0.01
LENGTH_LIMIT = 10 * NANOMETRE
AREA_LIMIT = 0.01
# the dipole is the far limit of the same path, so the farthest pair must agree
FAR_LIMIT = 0.2
SPICE_LIMIT = 1e-4
MODEL_LIMIT = 0.005
TAN = math.tan(math.pi / 8)


# neumann's double line integral over closed polygonal filaments
def gauss_points(start, end, order, panel):
    """outer quadrature points and weights along each segment, the segment's direction with each"""
    nodes, weights = np.polynomial.legendre.leggauss(order)
    points, point_weights, directions = [], [], []
    for a, b in zip(start, end):
        length = np.linalg.norm(b - a)
        if length == 0:
            continue
        pieces = max(1, math.ceil(length / panel))
        edges = np.linspace(0.0, 1.0, pieces + 1)
        for lo, hi in zip(edges[:-1], edges[1:]):
            t = (lo + hi) / 2 + (hi - lo) / 2 * nodes
            points.append(a + np.outer(t, b - a))
            point_weights.append(weights * (hi - lo) / 2 * length)
            directions.append(np.tile((b - a) / length, (order, 1)))
    return np.vstack(points), np.concatenate(point_weights), np.vstack(directions)


def line_integrals(points, start, end):
    """the integral of 1/r along every segment from every point, in closed form"""
    length = np.linalg.norm(end - start, axis=1)
    keep = length > 0
    start, end, length = start[keep], end[keep], length[keep]
    direction = (end - start) / length[:, None]
    a = start[None, :, :] - points[:, None, :]
    b = end[None, :, :] - points[:, None, :]
    ra, rb = np.linalg.norm(a, axis=2), np.linalg.norm(b, axis=2)
    pa, pb = (a * direction).sum(axis=2), (b * direction).sum(axis=2)
    # (ra + pa)(ra - pa) is the squared distance from the line, so both forms agree;
    # each side takes the one without cancellation
    with np.errstate(divide="ignore", invalid="ignore"):
        ahead = np.log((rb + pb) / (ra + pa))
        behind = np.log((ra - pa) / (rb - pb))
    values = np.where(pa + pb >= 0, ahead, behind)
    if not np.all(np.isfinite(values)):
        raise CheckError("two filaments touch, so their mutual inductance is not finite")
    return values, direction


def segments(path, closed):
    path = np.asarray(path, dtype=float)
    if path.ndim != 2 or path.shape[0] < (3 if closed else 2) or path.shape[1] not in (2, 3):
        raise CheckError("a filament needs corners of two or three coordinates, three corners if closed")
    if path.shape[1] == 2:
        path = np.hstack([path, np.zeros((path.shape[0], 1))])
    if closed:
        return path, np.roll(path, -1, axis=0)
    return path[:-1], path[1:]


def neumann(first, second, order=ORDERS[-1], panel=PANEL, closed=True):
    """mutual inductance in henries of two filaments, each a list of corners in metres; an open
    filament gives the partial mutual inductance of its segments"""
    start_1, end_1 = segments(first, closed)
    start_2, end_2 = segments(second, closed)
    points, weights, outer = gauss_points(start_1, end_1, order, panel)
    inner, direction = line_integrals(points, start_2, end_2)
    alignment = outer @ direction.T
    return MU0 / (4 * math.pi) * float(weights @ (alignment * inner).sum(axis=1))


# dipole estimate of the same planar filaments
def vector_area(path):
    """signed area (anticlockwise positive) and centroid of a planar closed path"""
    p = np.asarray(path, dtype=float)[:, :2]
    q = np.roll(p, -1, axis=0)
    cross = p[:, 0] * q[:, 1] - q[:, 0] * p[:, 1]
    area = cross.sum() / 2
    if area == 0:
        raise CheckError("a filament path encloses no area")
    centroid = ((p + q) * cross[:, None]).sum(axis=0) / (6 * area)
    return area, centroid


def dipole(first, second):
    """two coplanar magnetic dipoles, which couple against their moments"""
    area_1, centre_1 = vector_area(first)
    area_2, centre_2 = vector_area(second)
    distance = np.linalg.norm(centre_1 - centre_2)
    return -MU0 * area_1 * area_2 / (4 * math.pi * distance**3), distance


# the loops as drawn
class Loop:
    """one loop from the layout: turn centre, lead direction and the strips of its feed pair"""

    def __init__(self, centre, outward, outer_flat, width, marker_edge, strips):
        self.centre = np.asarray(centre, dtype=float)
        self.outward = np.asarray(outward, dtype=float)
        self.across = np.array([-self.outward[1], self.outward[0]])
        self.outer_flat = outer_flat
        self.width = width
        self.marker_edge = marker_edge
        self.strips = strips

    @property
    def nets(self):
        return self.strips["LA"]["net"], self.strips["LB"]["net"]

    @property
    def apothem(self):
        return self.outer_flat - self.width / 2

    @property
    def end(self):
        return self.strips["LA"]["end"]

    @property
    def pitch(self):
        return abs(self.strips["LA"]["offset"] - self.strips["LB"]["offset"])

    def path(self, shift=0.0, depth=0.0):
        """the closed filament shift off the centreline toward the outside: turn, leads and feed
        pair, closed across the end of the pair or depth beyond it, with the current from LA to LB"""
        la, lb = self.strips["LA"]["offset"], self.strips["LB"]["offset"]
        side = 1.0 if la > lb else -1.0
        la, lb = la + side * shift, lb - side * shift
        apothem = self.apothem + shift
        corner = apothem * TAN
        if max(abs(la), abs(lb)) >= corner:
            raise CheckError(f"the leads at {self.where()} do not meet the turn's flat")
        ring = [(side * corner, apothem), (side * apothem, corner), (side * apothem, -corner),
                (side * corner, -apothem), (-side * corner, -apothem), (-side * apothem, -corner),
                (-side * apothem, corner), (-side * corner, apothem)]
        local = [(la, self.end), (la, apothem)] + ring + [(lb, apothem), (lb, self.end)]
        if depth:
            local = [(la, self.end + depth)] + local + [(lb, self.end + depth)]
        return np.array([self.centre + x * self.across + y * self.outward for x, y in local])

    def where(self):
        return f"({self.centre[0] * 1e6:.2f}, {self.centre[1] * 1e6:.2f}) um"


def octagon_area(across_flats):
    return 2 * (math.sqrt(2) - 1) * across_flats**2


def turn_area(outer, width, gap, marker_edge):
    """a one-turn octagon open between its leads, with the leads up to the marker's edge"""
    return (octagon_area(outer) - octagon_area(outer - 2 * width) - gap * width
            + 2 * width * (marker_edge - outer / 2))


def read_texts(layout, top, layer):
    index = layout.find_layer(*layer)
    texts = []
    if index is None:
        return texts
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_text():
            text = shapes.shape().text.transformed(shapes.trans())
            texts.append((text.string, text.x, text.y))
        shapes.next()
    return texts


def measure_loop(db, metal, marker, texts, dbu):
    """one loop inside its marker and the two straight conductors that leave it"""
    box = marker.bbox()
    centre = box.center()
    at = f"({centre.x * dbu:.2f}, {centre.y * dbu:.2f}) um"
    mark = db.Region(marker)
    piece = metal.interacting(mark)
    if piece.count() != 1:
        raise CheckError(f"the marker at {at} holds {piece.count()} pieces of TopMetal2, a loop has one")
    turn = piece & mark
    strips = list((piece - mark).each())
    if turn.count() != 1:
        raise CheckError(f"the TopMetal2 inside the marker at {at} is not one turn")
    if len(strips) != 2:
        raise CheckError(f"the loop at {at} has {len(strips)} conductors outside its marker, a feed pair has two")

    found = {}
    outward, width, end = None, None, None
    for strip in strips:
        if not strip.is_box():
            raise CheckError(f"a conductor of the loop at {at} is not straight")
        b = strip.bbox()
        offset = (b.center().x - centre.x, b.center().y - centre.y)
        sides = [d for d, beyond in (((0, 1), b.bottom >= box.top), ((0, -1), b.top <= box.bottom),
                                     ((1, 0), b.left >= box.right), ((-1, 0), b.right <= box.left)) if beyond]
        if len(sides) != 1:
            raise CheckError(f"a conductor of the loop at {at} does not leave the marker's edge")
        direction = sides[0]
        vertical = direction[0] == 0
        strip_width = b.width() if vertical else b.height()
        near = {(0, 1): b.bottom, (0, -1): b.top, (1, 0): b.left, (-1, 0): b.right}[direction]
        edge = {(0, 1): box.top, (0, -1): box.bottom, (1, 0): box.right, (-1, 0): box.left}[direction]
        far = {(0, 1): b.top - centre.y, (0, -1): centre.y - b.bottom,
               (1, 0): b.right - centre.x, (-1, 0): centre.x - b.left}[direction]
        if near != edge:
            raise CheckError(f"a conductor of the loop at {at} does not leave the marker's edge")
        if outward not in (None, direction) or width not in (None, strip_width) or end not in (None, far):
            raise CheckError(f"the conductors of the loop at {at} are no side by side pair")
        outward, width, end = direction, strip_width, far
        inside = [t for t in texts if b.contains(db.Point(t[1], t[2]))]
        ports = [t[0] for t in inside if t[0] in PORTS]
        nets = [t[0] for t in inside if t[0] not in PORTS]
        if len(ports) != 1 or len(nets) != 1:
            raise CheckError(f"a conductor of the loop at {at} carries {len(ports)} port labels and "
                             f"{len(nets)} net labels, it needs one of each")
        if ports[0] in found:
            raise CheckError(f"both conductors of the loop at {at} are {ports[0]}")
        across = offset[0] if vertical else offset[1]
        # the across axis is the outward direction turned anticlockwise
        sense = -direction[1] if vertical else direction[0]
        found[ports[0]] = {"net": nets[0], "offset": across * sense * dbu * 1e-6,
                           "end": far * dbu * 1e-6}
        found[ports[0]]["edge"] = abs(edge - (centre.y if vertical else centre.x))

    t = turn.bbox()
    vertical = outward[0] == 0
    outer = t.width() if vertical else t.height()
    middle = t.center().x if vertical else t.center().y
    back = {(0, 1): centre.y - t.bottom, (0, -1): t.top - centre.y,
            (1, 0): centre.x - t.left, (-1, 0): t.right - centre.x}[outward]
    if abs(middle - (centre.x if vertical else centre.y)) > 1 or abs(2 * back - outer) > 2:
        raise CheckError(f"the turn inside the marker at {at} is not centred in it")
    marker_edge = found["LA"]["edge"]
    gap = abs(found["LA"]["offset"] - found["LB"]["offset"]) / (dbu * 1e-6) - width
    expected = turn_area(outer, width, gap, marker_edge)
    if abs(turn.area() / expected - 1) > AREA_LIMIT:
        raise CheckError(f"the turn inside the marker at {at} is no one-turn octagon of width "
                         f"{width * dbu:g} um ({turn.area() * dbu**2:.1f} um2 against {expected * dbu**2:.1f} um2)")
    scale = dbu * 1e-6
    return Loop((centre.x * scale, centre.y * scale), outward, outer / 2 * scale, width * scale,
                marker_edge * scale, found)


def read_gds(path):
    """the layout of a file and its only top cell"""
    import klayout.db as db
    if not os.path.isfile(path):
        raise CheckError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CheckError(f"{path} holds {len(tops)} top cells, one is expected")
    return layout, tops[0]


def read_layout(path):
    """every loop of the layout in the order of its instances"""
    import klayout.db as db
    layout, top = read_gds(path)
    metal_layer, marker_layer = layout.find_layer(*TOPMETAL2), layout.find_layer(*IND)
    if metal_layer is None or marker_layer is None:
        raise CheckError(f"{path} holds no TopMetal2 or no IND marker")
    metal = db.Region(top.begin_shapes_rec(metal_layer))
    metal.merge()
    texts = read_texts(layout, top, TOPMETAL2_TEXT)
    markers = []
    shapes = top.begin_shapes_rec(marker_layer)
    while not shapes.at_end():
        if shapes.shape().is_polygon() or shapes.shape().is_box():
            markers.append(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    return [measure_loop(db, metal, marker, texts, layout.dbu) for marker in markers]


def star_node(net, loop_name):
    """the star's node of a net that may be a wire end of its own, such as outp_ap_1"""
    return net.removesuffix(f"_{loop_name}")


def read_ports(text):
    """the name and ports of the netlist's first subcircuit"""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and len(fields) > 2:
            return fields[1], [port.lower() for port in fields[2:]]
    raise CheckError("the netlist holds no subcircuit")


def read_netlist(text):
    """the ten loops of the tank's netlist in their order, with their nets, star nodes and parameters"""
    loops = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("xl"):
            continue
        name = fields[0][2:].lower()
        if len(fields) < 5 or fields[4].lower() != "inductor2":
            raise CheckError(f"loop {name} is not an inductor2 line: {line.strip()}")
        if name not in LOOPS:
            raise CheckError(f"the netlist holds a loop {name} that the tank does not place")
        if name in loops:
            raise CheckError(f"loop {name} appears twice in the netlist")
        nets = (fields[1].lower(), fields[2].lower())
        loops[name] = {"nets": nets, "la": star_node(nets[0], name), "lb": star_node(nets[1], name),
                       "parameters": loop_parameters(name, fields[5:])}
    missing = [name for name in LOOPS if name not in loops]
    if missing:
        raise CheckError(f"loops missing from the netlist: {', '.join(missing)}")
    nodes = {node for loop in loops.values() for node in (loop["la"], loop["lb"])}
    absent = sorted((set(MODES["odd"]) | {SUPPLY}) - nodes)
    if absent:
        raise CheckError(f"the netlist's loops do not reach {', '.join(absent)}")
    return [dict(name=name, **loops[name]) for name in LOOPS]


def match(netlist, layout):
    """each netlist loop with the drawn loop on its nets; drawn loops on the same nets, which lie in
    parallel, are taken in the order of their instances"""
    left = list(layout)
    matched = []
    for loop in netlist:
        nets = loop["nets"]
        drawn = next((d for d in left if d.nets == nets), None)
        if drawn is None:
            if any(d.nets == nets[::-1] for d in left):
                raise CheckError(f"loop {loop['name']} is drawn with LA on {nets[1]} and LB on {nets[0]}, "
                                 f"against the netlist")
            raise CheckError(f"loop {loop['name']} from {nets[0]} to {nets[1]} is not in the layout")
        left.remove(drawn)
        compare_geometry(loop, drawn)
        matched.append((loop, drawn))
    if left:
        raise CheckError(f"the layout has {len(left)} loops that the netlist does not hold, "
                         f"the first at {left[0].where()}")
    return matched


def compare_geometry(loop, drawn):
    p = loop["parameters"]
    drawn_d = 2 * drawn.outer_flat - 2 * drawn.width
    drawn_s = drawn.pitch - drawn.width
    for key, stated, measured in (("w", p["w"], drawn.width), ("d", p["d"], drawn_d), ("s", p["s"], drawn_s),
                                  ("wire_w", p["wire_w"], drawn.width),
                                  ("wire_pitch", p["wire_pitch"], drawn.pitch)):
        if abs(measured / stated - 1) > GEOMETRY_LIMIT:
            raise CheckError(f"loop {loop['name']}: {key} is {stated * 1e6:g} um in the netlist and "
                             f"{measured * 1e6:g} um as drawn")
    length = drawn.end - drawn.outer_flat
    if abs(p["lead"] + p["wire_l"] - length) > LENGTH_LIMIT:
        raise CheckError(f"loop {loop['name']}: lead and wire_l make {(p['lead'] + p['wire_l']) * 1e6:g} um "
                         f"in the netlist, the drawn pair runs {length * 1e6:g} um from the turn")


# couplings
def mutual_matrix(paths, order=ORDERS[-1]):
    n = len(paths)
    m = np.zeros((n, n))
    for i in range(n):
        for j in range(i + 1, n):
            m[i, j] = m[j, i] = neumann(paths[i], paths[j], order)
    return m


def convergence(paths):
    """the matrix at each order and the largest change of any pair from the order before"""
    rows, previous = [], None
    for order in ORDERS:
        m = mutual_matrix(paths, order)
        change = None
        if previous is not None:
            scale = np.maximum(np.abs(m), 1e-18)
            change = float(np.max(np.abs(m - previous) / scale))
        rows.append((order, m, change))
        previous = m
    return rows


def asymmetry(paths):
    """the largest relative difference of M_ij and M_ji, each integrated over the other loop"""
    worst = 0.0
    for i in range(len(paths)):
        for j in range(i + 1, len(paths)):
            forward, backward = neumann(paths[i], paths[j]), neumann(paths[j], paths[i])
            worst = max(worst, abs(forward - backward) / max(abs(forward), abs(backward)))
    return worst


def width_split(first, second, filaments):
    """mean of the mutual inductance over filaments spread evenly across each conductor's width"""
    shifts_1 = [first.width * ((k + 0.5) / filaments - 0.5) for k in range(filaments)]
    shifts_2 = [second.width * ((k + 0.5) / filaments - 0.5) for k in range(filaments)]
    return float(np.mean([neumann(first.path(a), second.path(b)) for a in shifts_1 for b in shifts_2]))


# the star in the odd and even mode
def incidence(loops):
    nodes = sorted({n for loop in loops for n in (loop["la"], loop["lb"])} - {SUPPLY})
    a = np.zeros((len(nodes), len(loops)))
    for b, loop in enumerate(loops):
        for net, sign in ((loop["la"], 1), (loop["lb"], -1)):
            if net != SUPPLY:
                a[nodes.index(net), b] = sign
    return nodes, a


def mode_solution(loops, inductance):
    """each mode's inductance between outp and outn and the loop currents, for 1 A per collector"""
    nodes, a = incidence(loops)
    inverse = np.linalg.inv(inductance)
    gamma = a @ inverse @ a.T
    result = {}
    for mode, drive in MODES.items():
        j = np.array([drive.get(n, 0) for n in nodes], dtype=float)
        x = np.linalg.solve(gamma, j)
        currents = inverse @ a.T @ x
        result[mode] = (x[nodes.index("outp")] - x[nodes.index("outn")], currents)
    return result


def adverse_signs(currents):
    """the sign that raises a mode for each pair; a loop without current in the mode couples at the
    sign at which the voltages induced in it add"""
    idle = np.abs(currents) <= 1e-9 * np.max(np.abs(currents))
    direction = np.where(idle, 1.0, np.sign(currents))
    sign = np.outer(direction, direction)
    for i in np.flatnonzero(idle):
        sign[i, :] = sign[:, i] = direction
    return sign


def coupling_sets(self_values, mutual, loops):
    """the inductance matrices without coupling, as computed, and with every coupling adverse,
    raising or lowering each mode"""
    plain = np.diag(self_values)
    sets = {"plain": plain, "coupled": plain + mutual}
    uncoupled = mode_solution(loops, plain)
    for mode in MODES:
        sign = adverse_signs(uncoupled[mode][1])
        sets[f"{mode}_raised"] = plain + sign * np.abs(mutual)
        sets[f"{mode}_lowered"] = plain - sign * np.abs(mutual)
    return sets


def hand_figures(self_values, mutual, loops):
    sets = coupling_sets(self_values, mutual, loops)
    figures = {}
    for mode in MODES:
        prefix = MODE_FIGURE[mode]
        for variant in ("plain", "coupled"):
            figures[f"{prefix}_{variant}"] = mode_solution(loops, sets[variant])[mode][0] * 1e12
        for way in ("raised", "lowered"):
            figures[f"{prefix}_{way}"] = mode_solution(loops, sets[f"{mode}_{way}"])[mode][0] * 1e12
    return figures


# the study deck
FIGURES = tuple(f"{prefix}_{variant}" for prefix in ("lo", "le")
                for variant in ("model", "plain", "coupled", "raised", "lowered"))
STARS = ("star_plain", "star_coupled", "star_odd_raised", "star_odd_lowered",
         "star_even_raised", "star_even_lowered")


def star(name, loops, self_values, matrix):
    lines = [f".subckt {name} outp outn bp bn vdd"]
    for loop, value in zip(loops, self_values):
        lines.append(f"L{loop['name']} {loop['la']} {loop['lb']} {value:.9e}")
    for i in range(len(loops)):
        for j in range(i + 1, len(loops)):
            if matrix[i, j] != 0:
                k = matrix[i, j] / math.sqrt(self_values[i] * self_values[j])
                lines.append(f"K{loops[i]['name']}_{loops[j]['name']} L{loops[i]['name']} "
                             f"L{loops[j]['name']} {k:.9e}")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def model_star(tank, ports):
    """the drawn netlist with every wire end on its node of the star"""
    nodes = []
    for port in ports:
        loop = next((name for name in LOOPS if port.endswith(f"_{name}")), None)
        node = star_node(port, loop) if loop else port
        nodes.append("0" if node == "sub" else node)
    return "\n".join([".subckt star_model outp outn bp bn vdd", f"Xtank {' '.join(nodes)} {tank}",
                      ".ends star_model"])


def stars(loops, self_values, mutual, tank, ports):
    sets = coupling_sets(self_values, mutual, loops)
    blocks = ["* the drawn netlist through the model", model_star(tank, ports),
              "* the tank's loops as L elements, at the model's inductance, with the couplings of the layout"]
    for name in STARS:
        blocks.append(star(name, loops, self_values, sets[name.removeprefix("star_")] - np.diag(self_values)))
    return "\n\n".join(blocks) + "\n"


def write_deck(deck, run_dir, loops, self_values, mutual, subcircuit):
    if not os.path.isfile(deck):
        raise CheckError(f"no study deck at {deck}")
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, "stars.inc"), "w") as handle:
        handle.write(stars(loops, self_values, mutual, *subcircuit))
    target = os.path.join(run_dir, os.path.basename(deck))
    shutil.copyfile(deck, target)
    return target


def compare(spice, hand):
    """rows of each figure against the hand network, and the model's star against the L elements"""
    rows = []
    for name in FIGURES:
        if name.endswith("_model"):
            expected = spice[name.replace("_model", "_plain")]
            limit = MODEL_LIMIT
        else:
            expected = hand[name]
            limit = SPICE_LIMIT
        deviation, passed = inductor_ac.within(spice[name], expected, limit)
        rows.append((name, spice[name], expected, deviation, passed))
    return rows


def shifts(figures):
    """the change of each mode in percent as computed and with every coupling adverse"""
    result = {}
    for prefix in ("lo", "le"):
        plain = figures[f"{prefix}_plain"]
        result[prefix] = {way: (figures[f"{prefix}_{way}"] / plain - 1) * 100
                          for way in ("coupled", "raised", "lowered")}
    return result


def pair_rows(names, loops, mutual, self_values):
    rows = []
    paths = [loop.path() for loop in loops]
    for i in range(len(names)):
        for j in range(i + 1, len(names)):
            estimate, distance = dipole(paths[i], paths[j])
            k = mutual[i, j] / math.sqrt(self_values[i] * self_values[j])
            rows.append({"pair": f"{names[i]} {names[j]}", "i": i, "j": j, "distance_um": distance * 1e6,
                         "neumann_fh": mutual[i, j] * 1e15, "dipole_fh": estimate * 1e15, "k": k})
    return sorted(rows, key=lambda row: row["distance_um"])


def representatives(rows):
    """the first pair of each size of coupling, largest first"""
    chosen, seen = [], set()
    for row in sorted(rows, key=lambda row: -abs(row["k"])):
        size = round(abs(row["neumann_fh"]), 2)
        if size not in seen:
            seen.add(size)
            chosen.append(row)
    return chosen[:REPORTED]


def sensitivity(rows, drawn):
    """each representative pair with filaments across the width and with the return deeper in the core"""
    result = []
    for row in representatives(rows):
        first, second = drawn[row["i"]], drawn[row["j"]]
        base = row["neumann_fh"] * 1e-15
        split = width_split(first, second, WIDTH_FILAMENTS)
        deeper = neumann(first.path(depth=RETURN_DEPTH), second.path(depth=RETURN_DEPTH))
        result.append((row, split / base - 1, deeper / base - 1))
    return result


def largest_coupling(rows):
    return max(rows, key=lambda row: abs(row["k"]))


def check_convergence(steps, skew):
    failures = []
    if steps[-1][2] is None or steps[-1][2] > CONVERGED:
        failures.append(f"the last doubling of the order moves a pair by {steps[-1][2]}")
    if not skew <= CONVERGED:
        failures.append(f"M_ij and M_ji differ by {skew:.2e}")
    return failures


def check_modes(changes):
    """k = 0 in the model holds while every coupling adverse moves neither mode past the AC bench's limit"""
    failures = []
    for prefix, change in changes.items():
        worst = max((change["raised"], change["lowered"]), key=abs)
        if abs(worst) > MODE_LIMIT * 100:
            failures.append(f"{prefix} moves by {worst:+.3f} % with every coupling adverse, "
                            f"past the AC bench's {MODE_LIMIT:.0%}")
    return failures


def check_pairs(rows):
    """the farthest pair must agree with its dipole, every pair in sign"""
    failures = []
    for row in rows:
        if np.sign(row["neumann_fh"]) != np.sign(row["dipole_fh"]):
            failures.append(f"pair {row['pair']}: Neumann and dipole differ in sign")
    far = max(rows, key=lambda row: row["distance_um"])
    ratio = far["neumann_fh"] / far["dipole_fh"] - 1
    if abs(ratio) > FAR_LIMIT:
        failures.append(f"farthest pair {far['pair']}: Neumann {far['neumann_fh']:.2f} fH and dipole "
                        f"{far['dipole_fh']:.2f} fH differ by {ratio:+.1%}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Couplings between the tank's loops and their effect on the modes.")
    parser.add_argument("gds")
    parser.add_argument("netlist")
    parser.add_argument("deck")
    parser.add_argument("run_dir")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        if not os.path.isfile(args.netlist):
            raise CheckError(f"no netlist at {args.netlist}")
        with open(args.netlist) as handle:
            text = handle.read()
        netlist = read_netlist(text)
        subcircuit = read_ports(text)
        matched = match(netlist, read_layout(args.gds))
        loops = [loop for loop, _ in matched]
        drawn = [d for _, d in matched]
        names = [loop["name"] for loop in loops]
        paths = [d.path() for d in drawn]
        self_values = np.array([loop_inductance(loop["parameters"]) for loop in loops])
        steps = convergence(paths)
        mutual = steps[-1][1]
        skew = asymmetry(paths)
        rows = pair_rows(names, drawn, mutual, self_values)
        hand = hand_figures(self_values, mutual, loops)
        inductor_ac.kit_models()
        deck = write_deck(args.deck, args.run_dir, loops, self_values, mutual, subcircuit)
        spice = read_figures(run_ngspice(deck, args.run_dir, args.ngspice), FIGURES)
    except (CheckError, OSError) as error:
        print(f"loop_coupling: FAIL: {error}")
        return 1

    print(f"{'order':>5} {'nearest M (fH)':>15} {'largest change':>15}")
    for order, m, change in steps:
        nearest = m[rows[0]["i"], rows[0]["j"]] * 1e15
        print(f"{order:5d} {nearest:15.4f} {'' if change is None else f'{change:15.2e}'}")
    print(f"M_ij against M_ji: largest difference {skew:.2e}")
    failures = check_convergence(steps, skew)

    print(f"{'pair':12} {'D (um)':>8} {'Neumann (fH)':>13} {'dipole (fH)':>12} {'ratio':>7} {'k':>9}")
    for row in rows:
        print(f"{row['pair']:12} {row['distance_um']:8.2f} {row['neumann_fh']:13.2f} {row['dipole_fh']:12.2f}"
              f" {row['neumann_fh'] / row['dipole_fh']:7.3f} {row['k']:+9.4%}")
    failures += check_pairs(rows)
    largest = largest_coupling(rows)
    print(f"largest |k|: {largest['pair']} at {largest['k']:+.4%}")
    print(f"{'pair':12} {WIDTH_FILAMENTS} filaments across the width, return {RETURN_DEPTH * 1e6:g} um deeper")
    for row, split, deeper in sensitivity(rows, drawn):
        print(f"{row['pair']:12} {split:+.2%} {deeper:+.2%}")
    deeper_figures = hand_figures(self_values, mutual_matrix([d.path(depth=RETURN_DEPTH) for d in drawn]), loops)
    for prefix, change in shifts(deeper_figures).items():
        print(f"{prefix} with the return {RETURN_DEPTH * 1e6:g} um deeper: {change['coupled']:+.3f} % as computed, "
              f"{change['raised']:+.3f} % and {change['lowered']:+.3f} % with every coupling adverse")
    with open(os.path.join(args.run_dir, "pairs.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=("pair", "distance_um", "neumann_fh", "dipole_fh", "k"),
                                extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)

    print(f"{'figure':11} {'ngspice':>10} {'expected':>10} {'deviation':>10}")
    for name, measured, expected, deviation, passed in compare(spice, hand):
        print(f"{name:11} {measured:10.3f} {expected:10.3f} {deviation:+10.4%}  {'pass' if passed else 'FAIL'}")
        if not passed:
            failures.append(f"{name} is {measured:.4f} pH against {expected:.4f} pH")
    changes = shifts(spice)
    for prefix, change in changes.items():
        print(f"{prefix}: {change['coupled']:+.3f} % as computed, {change['raised']:+.3f} % and "
              f"{change['lowered']:+.3f} % with every coupling adverse, frequency {-change['coupled'] / 2:+.3f} %")
    failures += check_modes(changes)

    for failure in failures:
        print(f"loop_coupling: FAIL: {failure}")
    if failures:
        return 1
    print("loop_coupling: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
