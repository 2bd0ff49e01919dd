import unittest

import tank_candidates as tc
from inductor_ac import CheckError


def candidate(**changes):
    base = {"name": "c", "keep_out": 5.0, "inner": [20.0, 20.0], "outer": 10.0}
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


if __name__ == "__main__":
    unittest.main()
