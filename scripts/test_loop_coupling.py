import io
import math
import os
import shutil
import tempfile
import unittest
from contextlib import redirect_stdout
from unittest import mock

import klayout.db as db
import numpy as np

import inductor_ac
import loop_coupling as lc
from inductor_ac import CheckError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "vco_tank.gds")
NETLIST = os.path.join(ROOT, "build", "spice", "vco_tank.spice")
DECK = os.path.join(ROOT, "benches", "study_coupling.sp")
MU0 = 4e-7 * math.pi


def polygon(radius, sides, z=0.0, clockwise=False):
    angles = np.linspace(0, 2 * math.pi, sides, endpoint=False)
    if clockwise:
        angles = -angles
    return np.column_stack([radius * np.cos(angles), radius * np.sin(angles), np.full(sides, z)])


def square(side, x=0.0, y=0.0):
    return np.array([(x, y), (x + side, y), (x + side, y + side), (x, y + side)])


# complete elliptic integrals by the arithmetic-geometric mean
def elliptic(k):
    a, b, c = 1.0, math.sqrt(1 - k * k), k
    total, power = c * c / 2, 0.5
    while abs(c) > 1e-16:
        a, b, c = (a + b) / 2, math.sqrt(a * b), (a - b) / 2
        power *= 2
        total += power * c * c
    first = math.pi / (2 * a)
    return first, first * (1 - total)


def maxwell(a, b, z):
    """two coaxial circles, "A Treatise on Electricity and Magnetism" (Maxwell)"""
    k = math.sqrt(4 * a * b / ((a + b) ** 2 + z * z))
    first, second = elliptic(k)
    return MU0 * math.sqrt(a * b) * ((2 / k - k) * first - 2 / k * second)


def parallel(l, m, offset, d):
    """two parallel filaments, the second starting offset beyond the end of the first (Grover)"""
    def g(u):
        return u * math.asinh(u / d) - math.sqrt(u * u + d * d)
    return MU0 / (4 * math.pi) * (g(l + offset + m) - g(offset + m) - g(l + offset) + g(offset))


def tank():
    with open(NETLIST) as handle:
        netlist = lc.read_netlist(handle.read())
    matched = lc.match(netlist, lc.read_layout(GDS))
    return [loop for loop, _ in matched], [d for _, d in matched]


def run_main(*argv):
    with redirect_stdout(io.StringIO()) as printed:
        status = lc.main(list(argv))
    return status, printed.getvalue()


def edited_gds(folder, edit):
    layout = db.Layout()
    layout.read(GDS)
    edit(layout, layout.top_cell())
    path = os.path.join(folder, "tank.gds")
    layout.write(path)
    return path


class Neumann(unittest.TestCase):
    def test_coaxial_circles_against_maxwell(self):
        exact = maxwell(20e-6, 30e-6, 10e-6)
        errors = [abs(lc.neumann(polygon(20e-6, n), polygon(30e-6, n, 10e-6)) / exact - 1) for n in (16, 64, 256)]
        self.assertLess(errors[-1], 2e-4)
        self.assertLess(errors[2], errors[1])
        self.assertLess(errors[1], errors[0])

    def test_parallel_filaments_against_grover(self):
        for l, p in ((30e-6, 7.6e-6), (6e-6, 4.1e-6), (100e-6, 2e-6)):
            m = lc.neumann([(0, 0), (l, 0)], [(0, p), (l, p)], closed=False)
            self.assertAlmostEqual(m / inductor_ac.filament_mutual(l, p), 1, places=9)

    def test_unequal_offset_filaments(self):
        for l, m, offset, d in ((30e-6, 10e-6, 5e-6, 3e-6), (30e-6, 10e-6, -25e-6, 3e-6), (10e-6, 40e-6, -45e-6, 8e-6)):
            numeric = lc.neumann([(0, 0), (l, 0)], [(l + offset, d), (l + offset + m, d)], closed=False)
            self.assertAlmostEqual(numeric / parallel(l, m, offset, d), 1, places=9)

    def test_collinear_filaments_beyond_each_other(self):
        numeric = lc.neumann([(0, 0), (10e-6, 0)], [(15e-6, 0), (40e-6, 0)], closed=False)
        sums = 40 * math.log(40) - 30 * math.log(30) - 15 * math.log(15) + 5 * math.log(5)
        exact = MU0 / (4 * math.pi) * sums * 1e-6
        self.assertAlmostEqual(numeric / exact, 1, places=9)

    def test_touching_filaments_are_refused(self):
        with self.assertRaises(CheckError):
            lc.neumann(square(10e-6), square(10e-6, 10e-6))

    def test_symmetric_for_unequal_loops(self):
        a = square(12e-6)
        b = polygon(7e-6, 8, 3e-6) + np.array([30e-6, 5e-6, 0])
        self.assertAlmostEqual(lc.neumann(a, b) / lc.neumann(b, a), 1, places=9)

    def test_quadrature_converges(self):
        a, b = square(20e-6), square(20e-6, 23e-6, 4e-6)
        values = [lc.neumann(a, b, order) for order in (2, 4, 8, 16)]
        changes = [abs(values[i + 1] / values[i] - 1) for i in range(3)]
        self.assertLess(changes[-1], 1e-9)
        self.assertLess(changes[1], changes[0])

    def test_signs(self):
        # coaxial loops turning the same way aid, coplanar loops side by side oppose
        self.assertGreater(lc.neumann(polygon(10e-6, 32), polygon(10e-6, 32, 5e-6)), 0)
        self.assertLess(lc.neumann(polygon(10e-6, 32), polygon(10e-6, 32, 5e-6, clockwise=True)), 0)
        a, b = square(20e-6), square(20e-6, 30e-6)
        self.assertLess(lc.neumann(a, b), 0)
        self.assertLess(lc.dipole(a, b)[0], 0)
        self.assertGreater(lc.dipole(a, b[::-1])[0], 0)

    def test_dipole_is_the_far_limit(self):
        a = square(10e-6)
        near, far = square(10e-6, 15e-6), square(10e-6, 200e-6)
        self.assertLess(abs(lc.neumann(a, far) / lc.dipole(a, far)[0] - 1), 0.01)
        self.assertGreater(abs(lc.neumann(a, near) / lc.dipole(a, near)[0] - 1), 0.2)

    def test_bad_filaments(self):
        for path in ([(0, 0), (1e-6, 0)], [], [(0, 0, 0, 0)] * 4):
            with self.assertRaises(CheckError, msg=path):
                lc.neumann(path, square(1e-6, 5e-6))


class Tank(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.loops, cls.drawn = tank()
        cls.values = np.array([inductor_ac.loop_inductance(loop["parameters"]) for loop in cls.loops])
        cls.mutual = lc.mutual_matrix([d.path() for d in cls.drawn])

    def test_ten_loops_as_drawn(self):
        self.assertEqual([loop["name"] for loop in self.loops], list(lc.LOOPS))
        inner, outer = self.drawn[0], self.drawn[5]
        self.assertAlmostEqual(inner.width * 1e6, 5.5)
        self.assertAlmostEqual((2 * inner.outer_flat - 2 * inner.width) * 1e6, 31.7)
        self.assertAlmostEqual(outer.pitch * 1e6, 4.1)
        p = self.loops[0]["parameters"]
        self.assertAlmostEqual((inner.end - inner.outer_flat) * 1e6, (p["lead"] + p["wire_l"]) * 1e6)

    def test_path_runs_from_la_to_lb(self):
        path = self.drawn[0].path()
        la, lb = self.drawn[0].strips["LA"], self.drawn[0].strips["LB"]
        start = self.drawn[0].centre + la["offset"] * self.drawn[0].across + la["end"] * self.drawn[0].outward
        end = self.drawn[0].centre + lb["offset"] * self.drawn[0].across + lb["end"] * self.drawn[0].outward
        np.testing.assert_allclose(path[0], start)
        np.testing.assert_allclose(path[-1], end)
        self.assertEqual(len(path), 12)

    def test_mirrored_loops_turn_the_other_way(self):
        areas = [lc.vector_area(d.path())[0] for d in self.drawn]
        self.assertAlmostEqual(areas[0] / areas[1], -1)
        self.assertGreater(abs(areas[0]), abs(areas[5]))

    def test_symmetric_matrix(self):
        np.testing.assert_array_equal(self.mutual, self.mutual.T)
        self.assertLess(lc.asymmetry([d.path() for d in self.drawn[:4]]), 1e-9)

    def test_reversed_loop_leaves_the_modes(self):
        # a loop drawn and netlisted the other way round flips its couplings and its nodes together
        loops = [dict(loop) for loop in self.loops]
        loops[0]["la"], loops[0]["lb"] = loops[0]["lb"], loops[0]["la"]
        paths = [d.path() for d in self.drawn]
        paths[0] = paths[0][::-1]
        reversed_mutual = lc.mutual_matrix(paths)
        np.testing.assert_allclose(reversed_mutual[0, 1:], -self.mutual[0, 1:])
        before = lc.hand_figures(self.values, self.mutual, self.loops)
        after = lc.hand_figures(self.values, reversed_mutual, loops)
        for name in before:
            self.assertAlmostEqual(after[name], before[name], places=9)

    def test_swapped_sign_convention_is_caught(self):
        hand = lc.hand_figures(self.values, self.mutual, self.loops)
        wrong = lc.hand_figures(self.values, -self.mutual, self.loops)
        spice = dict(wrong, lo_model=wrong["lo_plain"], le_model=wrong["le_plain"])
        failed = [row[0] for row in lc.compare(spice, hand) if not row[4]]
        self.assertIn("lo_coupled", failed)
        self.assertIn("le_coupled", failed)

    def test_one_flipped_coupling_is_caught(self):
        flipped = self.mutual.copy()
        flipped[0, 1] = flipped[1, 0] = -self.mutual[0, 1]
        hand = lc.hand_figures(self.values, self.mutual, self.loops)
        wrong = lc.hand_figures(self.values, flipped, self.loops)
        spice = dict(wrong, lo_model=wrong["lo_plain"], le_model=wrong["le_plain"])
        self.assertFalse(all(row[4] for row in lc.compare(spice, hand)))

    def test_uncoupled_modes_are_the_star(self):
        hand = lc.hand_figures(self.values, self.mutual, self.loops)
        inner, outer = self.values[0] * 1e12, self.values[5] * 1e12
        self.assertAlmostEqual(hand["lo_plain"], inner)
        self.assertAlmostEqual(hand["le_plain"], inner + 4 * outer)

    def test_adverse_bounds_enclose_the_computed_shift(self):
        hand = lc.hand_figures(self.values, self.mutual, self.loops)
        for prefix in ("lo", "le"):
            self.assertLess(hand[f"{prefix}_lowered"], hand[f"{prefix}_coupled"])
            self.assertLess(hand[f"{prefix}_coupled"], hand[f"{prefix}_raised"])

    def test_adverse_signs(self):
        sign = lc.adverse_signs(np.array([0.5, -0.5, 1e-18, 0.25]))
        np.testing.assert_array_equal(sign[0], [1, -1, 1, 1])
        np.testing.assert_array_equal(sign[1], [-1, 1, -1, -1])
        np.testing.assert_array_equal(sign[2], [1, -1, 1, 1])
        np.testing.assert_array_equal(sign, sign.T)

    def test_deck_couples_every_pair(self):
        with open(NETLIST) as handle:
            tank_name, ports = lc.read_ports(handle.read())
        text = lc.stars(self.loops, self.values, self.mutual, tank_name, ports)
        self.assertEqual(text.count(".subckt"), len(lc.STARS) + 1)
        model = text.split(".ends star_model")[0].splitlines()[-1].split()
        self.assertEqual(len(model), len(ports) + 2)
        self.assertLessEqual(set(model[1:-1]), {"outp", "outn", "bp", "bn", "x1", "x2", "vdd", "0"})
        self.assertEqual(text.count("\nK"), 45 * (len(lc.STARS) - 1))
        self.assertIn("Lap_1 outp x1 ", text)
        k = self.mutual[0, 1] / self.values[0]
        self.assertIn(f"Kap_1_an_1 Lap_1 Lan_1 {k:.9e}", text)


class Layout(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        with open(NETLIST) as handle:
            self.netlist = lc.read_netlist(handle.read())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def fails(self, edit, words):
        path = edited_gds(self.folder, edit)
        with self.assertRaises(CheckError) as caught:
            lc.match(self.netlist, lc.read_layout(path))
        self.assertIn(words, str(caught.exception))

    def test_missing_gds(self):
        with self.assertRaises(CheckError):
            lc.read_layout(os.path.join(self.folder, "none.gds"))

    def test_garbled_gds(self):
        path = os.path.join(self.folder, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x02\x58 not a layout")
        with self.assertRaises(CheckError):
            lc.read_layout(path)

    def test_missing_loop(self):
        def drop(layout, top):
            list(top.each_inst())[-1].delete()
        self.fails(drop, "loop bn_2 from bn")

    def test_extra_loop(self):
        def add(layout, top):
            first = list(top.each_inst())[0]
            top.insert(db.CellInstArray(first.cell_index, db.Trans(0, False, 400000, 400000)))
        self.fails(add, "port labels")

    def test_swapped_nets_of_one_loop(self):
        first = tank()[1][0]
        ends = [first.centre + strip["offset"] * first.across + strip["end"] * first.outward
                for strip in first.strips.values()]

        def swap(layout, top):
            shapes = top.shapes(layout.find_layer(*lc.TOPMETAL2_TEXT))
            for shape in list(shapes.each()):
                at = np.array([shape.text.x, shape.text.y]) * layout.dbu * 1e-6 if shape.is_text() else None
                if at is not None and min(np.linalg.norm(at - end) for end in ends) < first.width:
                    shape.text_string = first.nets[1] if shape.text.string == first.nets[0] else first.nets[0]
        self.fails(swap, f"drawn with LA on {first.nets[1]} and LB on {first.nets[0]}")

    def test_missing_net_label(self):
        def drop(layout, top):
            shapes = top.shapes(layout.find_layer(*lc.TOPMETAL2_TEXT))
            for shape in list(shapes.each()):
                if shape.is_text() and shape.text.string.startswith("vdd"):
                    shape.delete()
                    break
        self.fails(drop, "0 net labels")

    def test_turn_area(self):
        first = tank()[1][0]
        dbu = 1e-3
        outer, width = 2 * first.outer_flat / dbu * 1e6, first.width / dbu * 1e6
        gap = first.pitch / dbu * 1e6 - width
        edge = first.marker_edge / dbu * 1e6
        self.assertAlmostEqual(lc.turn_area(outer, width, gap, edge) / (42700**2 * 2 * (2**0.5 - 1)
                               - 31700**2 * 2 * (2**0.5 - 1) - 2100 * 5500 + 2 * 5500 * 5000), 1)

    def test_turn_that_is_no_octagon(self):
        def square(layout, top):
            cell = layout.cell(next(c.name for c in layout.each_cell() if c.name.endswith("inner_loop")))
            metal = cell.shapes(layout.find_layer(*lc.TOPMETAL2))
            ring = db.Region(db.Box(-18000, -18000, 18000, 18000)) - db.Region(db.Box(-12500, -12500, 12500, 12500))
            leads = db.Region(db.Box(-6550, -27350, -1050, -18000)) + db.Region(db.Box(1050, -27350, 6550, -18000))
            gap = db.Region(db.Box(-1050, -18000, 1050, -12500))
            metal.clear()
            metal.insert((ring - gap) + leads)
        self.fails(square, "no one-turn octagon")

    def test_no_markers(self):
        def drop(layout, top):
            for cell in layout.each_cell():
                cell.shapes(layout.find_layer(*lc.IND)).clear()
        with self.assertRaises(CheckError):
            lc.read_layout(edited_gds(self.folder, drop))
        with self.assertRaises(CheckError):
            lc.match(self.netlist, [])

    def test_instance_order_moves_no_figure(self):
        def reverse(layout, top):
            arrays = [inst.cell_inst.dup() for inst in top.each_inst()]
            for inst in list(top.each_inst()):
                inst.delete()
            for array in reversed(arrays):
                top.insert(array)
        path = edited_gds(self.folder, reverse)
        loops, drawn = tank()
        swapped = [d for _, d in lc.match(self.netlist, lc.read_layout(path))]
        values = np.array([inductor_ac.loop_inductance(loop["parameters"]) for loop in loops])
        before = lc.hand_figures(values, lc.mutual_matrix([d.path() for d in drawn]), loops)
        after = lc.hand_figures(values, lc.mutual_matrix([d.path() for d in swapped]), loops)
        for name in before:
            self.assertAlmostEqual(after[name], before[name], places=9)


class Netlist(unittest.TestCase):
    def setUp(self):
        with open(NETLIST) as handle:
            self.text = handle.read()

    def test_reads_ten_loops(self):
        loops = lc.read_netlist(self.text)
        self.assertEqual([loop["name"] for loop in loops], list(lc.LOOPS))
        self.assertEqual((loops[5]["la"], loops[5]["lb"]), ("x1", "vdd"))

    def test_ports(self):
        name, ports = lc.read_ports(self.text)
        self.assertEqual(name, "vco_tank")
        self.assertEqual(ports[-1], "sub")
        with self.assertRaises(CheckError):
            lc.read_ports(self.text.replace(".subckt", "* subckt"))
        self.assertEqual(lc.star_node("outp_ap_1", "ap_1"), "outp")
        self.assertEqual(lc.star_node("outp", "ap_1"), "outp")
        self.assertEqual(lc.star_node("x1_ap_2", "ap_1"), "x1_ap_2")

    def test_refused(self):
        line = next(l for l in self.text.splitlines() if l.startswith("XLap_1 "))
        for broken, words in ((self.text.replace(line + "\n", ""), "missing"),
                              (self.text.replace(line, line + "\n" + line), "twice"),
                              (self.text.replace(line, line.replace("w=5.5u", "w=5.5q")), "5.5q"),
                              (self.text.replace(line, line.replace("inductor2", "inductor3")), "not an inductor2"),
                              (self.text.replace(line, "XLap_1 outp"), "not an inductor2"),
                              (self.text.replace("XLo1 ", "XLo3 "), "does not place"),
                              ("", "missing")):
            with self.assertRaises(CheckError, msg=words) as caught:
                lc.read_netlist(broken)
            self.assertIn(words, str(caught.exception))

    def test_netlist_against_drawing(self):
        line = next(l for l in self.text.splitlines() if l.startswith("XLap_1 "))
        layout = lc.read_layout(GDS)
        wire = next(field for field in line.split() if field.startswith("wire_l="))
        longer = f"wire_l={inductor_ac.spice_number(wire[7:]) * 1e6 + 0.02:g}u"
        for old, new, words in (("d=31.7u", "d=32.03u", "d is"), ("d=31.7u", "d=31.37u", "d is"),
                                (wire, longer, "lead and wire_l"),
                                ("w=5.5u", "w=5.6u", "w is"), ("wire_pitch=7.6u", "wire_pitch=7.7u", "wire_pitch")):
            netlist = lc.read_netlist(self.text.replace(line, line.replace(old, new)))
            with self.assertRaises(CheckError, msg=new) as caught:
                lc.match(netlist, layout)
            self.assertIn(words, str(caught.exception))
        slightly = f"wire_l={inductor_ac.spice_number(wire[7:]) * 1e6 + 0.005:g}u"
        for old, new in (("d=31.7u", "d=31.99u"), ("d=31.7u", "d=31.41u"), (wire, slightly)):
            inside = lc.read_netlist(self.text.replace(line, line.replace(old, new)))
            self.assertEqual(len(lc.match(inside, layout)), 10, new)
        with self.assertRaises(CheckError) as caught:
            lc.match(lc.read_netlist(self.text), layout + layout[:1])
        self.assertIn("does not hold", str(caught.exception))


def row(pair, distance, neumann, dipole, k=0.001):
    return {"pair": pair, "distance_um": distance, "neumann_fh": neumann, "dipole_fh": dipole, "k": k, "i": 0, "j": 1}


class Limits(unittest.TestCase):
    def test_farthest_pair_against_its_dipole(self):
        near = row("a b", 50, 200.0, 100.0)
        self.assertEqual(lc.check_pairs([near, row("c d", 200, 11.99, 10.0)]), [])
        self.assertEqual(lc.check_pairs([near, row("c d", 200, 8.01, 10.0)]), [])
        self.assertEqual(len(lc.check_pairs([near, row("c d", 200, 12.01, 10.0)])), 1)
        self.assertEqual(len(lc.check_pairs([near, row("c d", 200, 7.99, 10.0)])), 1)

    def test_farthest_is_found_in_either_order(self):
        far, near = row("c d", 200, 12.5, 10.0), row("a b", 50, 10.5, 10.0)
        self.assertEqual(len(lc.check_pairs([far, near])), 1)
        self.assertEqual(len(lc.check_pairs([near, far])), 1)
        far, near = row("c d", 200, 10.5, 10.0), row("a b", 50, 12.5, 10.0)
        self.assertEqual(lc.check_pairs([far, near]), [])
        self.assertEqual(lc.check_pairs([near, far]), [])

    def test_sign_disagreement(self):
        self.assertEqual(len(lc.check_pairs([row("a b", 50, -5.0, 5.0), row("c d", 200, 10.0, 10.0)])), 1)

    def test_largest_coupling_in_either_order(self):
        small, large = row("a b", 50, 1, 1, 0.002), row("c d", 60, 1, 1, -0.003)
        self.assertEqual(lc.largest_coupling([small, large])["pair"], "c d")
        self.assertEqual(lc.largest_coupling([large, small])["pair"], "c d")

    def test_mode_bound(self):
        def modes(raised, lowered):
            return {"lo": {"coupled": 0.1, "raised": raised, "lowered": lowered},
                    "le": {"coupled": 0.1, "raised": 1.0, "lowered": -1.0}}
        self.assertEqual(lc.check_modes(modes(4.99, -4.99)), [])
        self.assertEqual(len(lc.check_modes(modes(5.01, -1.0))), 1)
        self.assertEqual(len(lc.check_modes(modes(1.0, -5.01))), 1)
        self.assertIn("-5.010", lc.check_modes(modes(1.0, -5.01))[0])
        self.assertIn("+5.010", lc.check_modes(modes(5.01, -1.0))[0])

    def test_convergence(self):
        self.assertEqual(lc.check_convergence([(8, None, 1e-3), (16, None, 0.99e-4)], 1e-9), [])
        self.assertEqual(len(lc.check_convergence([(8, None, 1e-3), (16, None, 1.01e-4)], 1e-9)), 1)
        self.assertEqual(len(lc.check_convergence([(16, None, None)], 1e-9)), 1)
        self.assertEqual(len(lc.check_convergence([(16, None, 1e-9)], 1.01e-4)), 1)
        self.assertEqual(len(lc.check_convergence([(16, None, 1e-9)], float("nan"))), 1)

    def test_spice_against_the_network(self):
        hand = {name: 100.0 for name in lc.FIGURES}
        spice = dict(hand)
        self.assertTrue(all(r[4] for r in lc.compare(spice, hand)))
        for name, factor in (("lo_coupled", 1.00011), ("le_raised", 0.99989),
                             ("lo_model", 1.0051), ("le_model", 0.9949)):
            failed = [r[0] for r in lc.compare(dict(spice, **{name: 100.0 * factor}), hand) if not r[4]]
            self.assertEqual(failed, [name])
        self.assertTrue(all(r[4] for r in lc.compare(dict(spice, lo_model=100.49, le_coupled=100.009), hand)))


class Main(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        loops, drawn = tank()
        values = np.array([inductor_ac.loop_inductance(loop["parameters"]) for loop in loops])
        self.hand = lc.hand_figures(values, lc.mutual_matrix([d.path() for d in drawn]), loops)
        self.hand.update(lo_model=self.hand["lo_plain"], le_model=self.hand["le_plain"])

    def tearDown(self):
        shutil.rmtree(self.folder)

    def output(self, figures):
        return "".join(f"{name} = {value:.10g}\n" for name, value in figures.items())

    def run_with(self, output, gds=GDS, netlist=NETLIST, deck=DECK):
        with mock.patch("inductor_ac.kit_models"), mock.patch("loop_coupling.run_ngspice", return_value=output):
            return run_main(gds, netlist, deck, self.folder)

    def test_passes_on_the_network(self):
        status, printed = self.run_with(self.output(self.hand))
        self.assertEqual(status, 0, printed)
        self.assertIn("largest |k|: ", printed)
        self.assertTrue(os.path.isfile(os.path.join(self.folder, "stars.inc")))
        self.assertTrue(os.path.isfile(os.path.join(self.folder, "pairs.csv")))

    def test_garbled_missing_and_failing_figures(self):
        good = self.output(self.hand)
        for output in (good.replace("lo_coupled =", "lo_coupled = x"), good.replace("le_raised", "le_other"),
                       good.replace("lo_plain = ", "lo_plain = nan #"), good + "Error: no such vector\n",
                       good + good.splitlines()[0] + "\n", ""):
            status, printed = self.run_with(output)
            self.assertEqual(status, 1, output)
            self.assertIn("FAIL", printed)

    def test_missing_inputs(self):
        good = self.output(self.hand)
        missing = os.path.join(self.folder, "none")
        for where in ({"gds": missing}, {"netlist": missing}, {"deck": missing}):
            status, printed = self.run_with(good, **where)
            self.assertEqual(status, 1, where)
            self.assertIn("FAIL", printed)

    def test_missing_ngspice_and_kit(self):
        with mock.patch("inductor_ac.kit_models"):
            status, printed = run_main(GDS, NETLIST, DECK, self.folder, "--ngspice", "no-such-ngspice")
        self.assertEqual(status, 1)
        self.assertIn("ngspice not found", printed)
        with mock.patch.dict(os.environ, {"PDK_ROOT": ""}):
            status, printed = run_main(GDS, NETLIST, DECK, self.folder)
        self.assertEqual(status, 1)
        self.assertIn("PDK_ROOT", printed)


if __name__ == "__main__":
    unittest.main()
