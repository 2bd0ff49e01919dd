import math
import unittest

import partial_inductance as pi
import tank_candidates as tc
from inductor_ac import CheckError, pair_inductance


class Bars(unittest.TestCase):
    def test_closed_rectangle_matches_grover(self):
        # both hold where the sides are long against the conductor; at 13.9 um by 6.2 um they part by 26 %
        for a, b in [(29.2, 20.0), (25.0, 25.0), (60.0, 30.0)]:
            drawn = pi.loop_inductance(pi.rectangle(a, b, 5.5, 3.0))
            hand = tc.ring_inductance(a, b, 5.5, 3.0)
            self.assertAlmostEqual(drawn, hand, delta=0.05 * hand, msg=(a, b))

    def test_pair_matches_the_model(self):
        bars = [pi.Bar("x", 0.0, 40.0, 0.0, 5.5), pi.Bar("x", 0.0, 40.0, 7.6, 5.5, current=-1.0)]
        hand = pair_inductance(40e-6, 5.5e-6, 7.6e-6, 3e-6)
        self.assertAlmostEqual(pi.loop_inductance(bars), hand, delta=1e-3 * hand)

    def test_bars_in_either_order(self):
        bars = pi.hub_ring()
        self.assertAlmostEqual(pi.loop_inductance(bars), pi.loop_inductance(bars[::-1]))

    def test_crossing_bars_do_not_couple_and_bars_in_line_do(self):
        one = pi.Bar("x", 0.0, 10.0, 0.0, 2.0)
        self.assertEqual(pi.mutual(one, pi.Bar("y", -5.0, 5.0, 5.0, 2.0)), 0.0)
        self.assertGreater(pi.mutual(one, pi.Bar("x", 12.0, 22.0, 0.0, 2.0)), 0.0)

    def test_filaments_match_the_two_filament_expression(self):
        l, d = 30e-6, 7.6e-6
        hand = 2e-7 * l * (math.asinh(l / d) - math.sqrt(1 + (d / l) ** 2) + d / l)
        self.assertAlmostEqual(pi.filament_mutual(0.0, l, 0.0, l, d), hand, delta=1e-6 * hand)

    def test_garbled_bars_are_refused(self):
        for bar in [pi.Bar("z", 0.0, 1.0, 0.0, 1.0), pi.Bar("x", 1.0, 1.0, 0.0, 1.0),
                    pi.Bar("x", 0.0, 1.0, 0.0, 0.0), pi.Bar("x", 0.0, float("nan"), 0.0, 1.0)]:
            with self.assertRaises(CheckError, msg=bar):
                pi.loop_inductance([bar])
        with self.assertRaises(CheckError):
            pi.loop_inductance([])
        with self.assertRaises(CheckError):
            pi.loop_inductance([pi.Bar("x", 0.0, 10.0, 0.0, 5.5), pi.Bar("x", 5.0, 15.0, 0.5, 5.5)])


class Rings(unittest.TestCase):
    @staticmethod
    def unbalanced(bars):
        """the nodes where the bars' currents do not add to zero"""
        ends = {}
        for bar in bars:
            for along, sign in ((bar.start, -1), (bar.end, 1)):
                point = (along, bar.across) if bar.axis == "x" else (bar.across, along)
                key = tuple(round(v, 3) for v in point)
                ends[key] = ends.get(key, 0.0) + sign * bar.current
        return {k: v for k, v in ends.items() if abs(v) > 1e-9}

    def test_both_rings_are_closed(self):
        self.assertEqual(self.unbalanced(pi.hub_ring()), {})
        self.assertEqual(self.unbalanced(pi.interleaved_ring()), {})

    def test_an_open_ring_is_seen(self):
        self.assertNotEqual(self.unbalanced(pi.hub_ring()[1:]), {})

    def test_interleaving_lowers_the_ring(self):
        self.assertLess(pi.loop_inductance(pi.interleaved_ring()), 0.7 * pi.loop_inductance(pi.hub_ring()))


if __name__ == "__main__":
    unittest.main()
