import unittest

import tank_candidates as tc
from inductor_ac import CheckError


def candidate(**changes):
    base = {"name": "c", "keep_out": 5.0, "inner": [20.0, 20.0], "outer": 10.0, "feeds": []}
    return base | changes


class Modes(unittest.TestCase):
    def test_schematic_loops(self):
        lo, le = tc.modes(candidate())
        self.assertAlmostEqual(lo * 1e12, 81.009, places=2)
        self.assertAlmostEqual(le * 1e12, 250.95, places=1)

    def test_unequal_loops_in_either_order(self):
        one = tc.modes(candidate(inner=[59.0, 45.0]))
        other = tc.modes(candidate(inner=[45.0, 59.0]))
        self.assertAlmostEqual(one[0], other[0])
        self.assertGreater(one[0], tc.modes(candidate(inner=[45.0, 45.0]))[0])

    def test_stacked_lines_are_lower(self):
        plain = tc.modes(candidate(keep_out=1.0, inner=[59.0, 45.0]))[0]
        stacked = tc.modes(candidate(keep_out=1.0, inner=[59.0, 45.0], stacked=True))[0]
        self.assertLess(stacked, plain - 8e-12)

    def test_negative_length_is_refused(self):
        with self.assertRaises(CheckError):
            tc.modes(candidate(inner=[20.0, -1.0]))


class Edges(unittest.TestCase):
    def test_schematic_edges_come_back_unscaled(self):
        found = tc.edges(tc.SCHEMATIC_LO, tc.SCHEMATIC_LE, 1.0, 1.0)
        for key, (frequency, _, _) in tc.EDGES.items():
            self.assertAlmostEqual(found[key][0], frequency, places=9)

    def test_room_sense(self):
        found = tc.edges(tc.SCHEMATIC_LO, tc.SCHEMATIC_LE, 1.0, 1.0)
        self.assertAlmostEqual(found["high", "fmax"][1], 100 * (37.462 - 36) / 37.462)
        self.assertAlmostEqual(found["mid", "fmin"][1], 100 * (28 - 26.888) / 26.888)

    def test_more_inductance_lowers_every_edge(self):
        base = tc.edges(tc.SCHEMATIC_LO, tc.SCHEMATIC_LE, 1.0, 1.0)
        more = tc.edges(1.1 * tc.SCHEMATIC_LO, 1.1 * tc.SCHEMATIC_LE, 1.0, 1.0)
        for key in base:
            self.assertLess(more[key][0], base[key][0])

    def test_wiring_capacitance_lowers_every_edge(self):
        base = tc.edges(tc.SCHEMATIC_LO, tc.SCHEMATIC_LE, 1.0, 1.0)
        loaded = tc.edges(tc.SCHEMATIC_LO, tc.SCHEMATIC_LE, 1.0, 1.0, wiring=10.0)
        for key in base:
            self.assertLess(loaded[key][0], base[key][0])

    def test_no_capacitance_left_is_an_error(self):
        with self.assertRaises(CheckError):
            tc.edges(tc.SCHEMATIC_LO, tc.SCHEMATIC_LE, 1.0, 1.0, wiring=-1000.0)

    def test_best_scaling_reports_its_least_room(self):
        least, tuning, mode, found = tc.best_scaling(tc.SCHEMATIC_LO, tc.SCHEMATIC_LE)
        self.assertAlmostEqual(least, min(room for _, room in found.values()))
        self.assertGreaterEqual(least, min(room for _, room in tc.edges(
            tc.SCHEMATIC_LO, tc.SCHEMATIC_LE, 1.0, 1.0).values()))


class Loops(unittest.TestCase):
    def test_a_smaller_inner_loop_lowers_lo_and_outer_loops_in_parallel_le_alone(self):
        lo, le = tc.modes(candidate(keep_out=1.0))
        small = tc.modes(candidate(keep_out=1.0, inner_loop={"w": 4.5, "s": 2.1, "d": 26.85}))
        self.assertLess(small[0], lo - 8e-12)
        outer = tc.modes(candidate(keep_out=1.0, outer_parallel=2))
        self.assertAlmostEqual(outer[0], lo)
        self.assertLess(outer[1], le - 20e-12)


class EvenRing(unittest.TestCase):
    def test_interleaving_lowers_lo_but_not_le(self):
        hub = tc.modes(candidate(keep_out=1.0, ring_bars="hub"))
        interleaved = tc.modes(candidate(keep_out=1.0, ring_bars="interleaved"))
        self.assertLess(interleaved[0], hub[0] - 5e-12)
        self.assertAlmostEqual(interleaved[1], hub[1])

    def test_an_unknown_ring_is_refused(self):
        with self.assertRaises(CheckError):
            tc.modes(candidate(ring_bars="star"))


class Ring(unittest.TestCase):
    def test_square_ring_matches_the_closed_form(self):
        # a square of side a: 2 mu0 a / pi (ln(a / r) - 0.774), r = 0.2235 (w + t)
        a, r = 25.0, 0.2235 * (5.5 + 3.0)
        hand = 2 * 4e-7 * a * 1e-6 * (tc.math.log(a / r) - 0.7739)
        self.assertAlmostEqual(tc.ring_inductance(a, a, 5.5, 3.0), hand, delta=0.002 * hand)

    def test_ring_sides_in_either_order(self):
        self.assertAlmostEqual(tc.ring_inductance(29.2, 20.0, 5.5, 3.0), tc.ring_inductance(20.0, 29.2, 5.5, 3.0))
        self.assertGreater(tc.ring_inductance(29.2, 20.0, 5.5, 3.0), tc.ring_inductance(13.9, 6.2, 5.5, 3.0))

    def test_a_ring_narrower_than_its_conductors_is_refused(self):
        for sides in [(10.0, 0.0), (10.0, 3.7), (-5.0, 10.0)]:
            with self.assertRaises(CheckError):
                tc.ring_inductance(*sides, 5.5, 3.0)

    def test_a_ring_raises_lo_by_half_its_inductance(self):
        plain = tc.modes(candidate(keep_out=1.0))[0]
        ringed = tc.modes(candidate(keep_out=1.0, ring=(29.2, 20.0)))[0]
        self.assertAlmostEqual(ringed - plain, tc.ring_inductance(29.2, 20.0, 5.5, 3.0) / 2)


class Feeds(unittest.TestCase):
    def test_a_feed_adds_omega_squared_l_c_squared(self):
        inductance = tc.line(15e-6, 5e-6, 7.1e-6, False)
        omega = 2 * tc.math.pi * 30e9
        hand = omega**2 * inductance * (40e-15) ** 2 * 1e15
        self.assertAlmostEqual(tc.feed_load([("bank", 15.0, 7.1)], 40.0, 0.0, 0.0, 30.0), hand)

    def test_feeds_lower_every_odd_edge_and_leave_the_even_mode_capacitor(self):
        base = tc.edges(tc.SCHEMATIC_LO, tc.SCHEMATIC_LE, 1.0, 1.0)
        fed = tc.edges(tc.SCHEMATIC_LO, tc.SCHEMATIC_LE, 1.0, 1.0, feeds=[("mode", 8.0, 7.1)])
        self.assertLess(fed["mid", "fmin"][0], base["mid", "fmin"][0])
        self.assertAlmostEqual(fed["low", "fmax"][0], base["low", "fmax"][0])

    def test_a_feed_to_no_group_is_refused(self):
        with self.assertRaises(CheckError):
            tc.feed_load([("tail", 10.0, 7.1)], 1.0, 1.0, 1.0, 30.0)


class Corners(unittest.TestCase):
    def test_the_schematic_comes_back_at_every_corner(self):
        rooms = tc.corners(tc.edges(tc.SCHEMATIC_LO, tc.SCHEMATIC_LE, 1.0, 1.0))
        self.assertAlmostEqual(rooms["fast_cold"]["high", "fmax"], 100 * (36.81 - 36) / 36.81)
        self.assertAlmostEqual(rooms["slow_hot"]["mid", "fmin"], 100 * (28 - 26.20) / 26.20)

    def test_least_room_in_either_order(self):
        one = {"tt": {("a", "fmin"): 2.0}, "fast_cold": {("a", "fmin"): 1.4}}
        other = {"fast_cold": {("a", "fmin"): 1.4}, "tt": {("a", "fmin"): 2.0}}
        self.assertEqual(tc.least_room(one), (1.4, "fast_cold", ("a", "fmin")))
        self.assertEqual(tc.least_room(other), tc.least_room(one))

    def test_the_schematic_meets_the_target_and_a_hub_with_its_ring_misses_it(self):
        found = tc.edges(tc.SCHEMATIC_LO, tc.SCHEMATIC_LE, 1.0, 1.0)
        self.assertGreaterEqual(tc.least_room(tc.corners(found))[0], tc.TARGET_ROOM)
        text, worst = tc.report(candidate(ring=(29.2, 20.0), feeds=tc.HUB_FEEDS, keep_out=1.0))
        self.assertLess(worst, tc.TARGET_ROOM)
        self.assertIn("misses the 1.5 % target", text)


if __name__ == "__main__":
    unittest.main()
