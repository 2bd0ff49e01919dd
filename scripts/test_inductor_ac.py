import io
import os
import tempfile
import unittest
from contextlib import redirect_stdout

import inductor_ac
from inductor_ac import CheckError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "inductor_ac")
BENCH = os.path.join(ROOT, "benches", "inductor_ac.sp")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def bench_hand():
    with open(BENCH) as deck:
        return inductor_ac.hand_values(inductor_ac.read_loops(deck.read()))


def run_main(*argv):
    with redirect_stdout(io.StringIO()) as printed:
        status = inductor_ac.main(list(argv))
    return status, printed.getvalue()


class Expression(unittest.TestCase):
    def test_kit_geometry(self):
        inductance = inductor_ac.loop_inductance(2e-6, 2.1e-6, 15.48e-6, 1) * 1e12
        self.assertAlmostEqual(inductance, 35.24, places=2)

    def test_schematic_loops(self):
        hand, inductance = bench_hand()
        self.assertEqual(len(inductance), 10)
        self.assertAlmostEqual(inductance["inner_ap_1"], 68.63, places=2)
        self.assertAlmostEqual(inductance["outer_1"], 35.24, places=2)
        # two loops of L1 in parallel on each side of the core
        self.assertAlmostEqual(hand["lo_ph"], inductance["inner_ap_1"])
        self.assertAlmostEqual(hand["le_ph"], inductance["inner_ap_1"] + 4 * inductance["outer_1"])

    def test_unequal_pair_is_taken_in_parallel(self):
        with open(BENCH) as deck:
            loops = inductor_ac.read_loops(deck.read())
        loops["inner_ap_2"]["d"] = 40e-6
        hand, inductance = inductor_ac.hand_values(loops)
        a, b = inductance["inner_ap_1"], inductance["inner_ap_2"]
        self.assertGreater(b, a)
        self.assertAlmostEqual(hand["lo_ph"], a * b / (a + b) + a / 2)

    def test_spice_numbers(self):
        self.assertAlmostEqual(inductor_ac.spice_number("15.48u"), 15.48e-6)
        self.assertAlmostEqual(inductor_ac.spice_number("1meg"), 1e6)
        self.assertEqual(inductor_ac.spice_number("1"), 1.0)
        for text in ("", "u2", "2.1.1u", "2q"):
            with self.assertRaises(CheckError, msg=text):
                inductor_ac.spice_number(text)


class Limits(unittest.TestCase):
    def setUp(self):
        self.hand = bench_hand()[0]
        self.lo, self.le = self.hand["lo_ph"], self.hand["le_ph"]

    def verdicts(self, lo, le):
        return [row[4] for row in inductor_ac.compare({"lo_ph": lo, "le_ph": le}, self.hand)]

    def test_inside_limit(self):
        self.assertEqual(self.verdicts(self.lo * 1.0499, self.le * 0.9501), [True, True])

    def test_just_past_limit_each_side(self):
        lo, le = self.lo, self.le
        self.assertEqual(self.verdicts(lo * 1.0501, le), [False, True])
        self.assertEqual(self.verdicts(lo * 0.9499, le), [False, True])
        self.assertEqual(self.verdicts(lo, le * 1.0501), [True, False])
        self.assertEqual(self.verdicts(lo, le * 0.9499), [True, False])

    def test_swapped_modes(self):
        self.assertEqual(self.verdicts(self.le, self.lo), [False, False])

    def test_factor_of_two(self):
        self.assertEqual(self.verdicts(2 * self.lo, 2 * self.le), [False, False])
        self.assertEqual(self.verdicts(self.lo / 2, self.le / 2), [False, False])

    def test_inner_pairs_in_series(self):
        # each inner segment 2 L1 instead of L1 / 2
        self.assertEqual(self.verdicts(4 * self.lo, self.le + 3 * self.lo), [False, False])


class Figures(unittest.TestCase):
    def test_good_output(self):
        self.assertEqual(inductor_ac.read_figures(case("good.out")), {"lo_ph": 80.0, "le_ph": 320.0})

    def test_bad_outputs(self):
        for name in ("missing_le.out", "garbled_value.out", "nan_value.out",
                     "complex_value.out", "error_line.out"):
            with self.assertRaises(CheckError, msg=name):
                inductor_ac.read_figures(case(name))

    def test_printed_twice(self):
        with self.assertRaises(CheckError):
            inductor_ac.read_figures(case("good.out") + "lo_ph = 8.1000000e+01\n")

    def test_empty_output(self):
        with self.assertRaises(CheckError):
            inductor_ac.read_figures("")


class Deck(unittest.TestCase):
    def test_missing_loop(self):
        with self.assertRaisesRegex(CheckError, "outer_2"):
            inductor_ac.read_loops(case("missing_loop.sp"))

    def test_missing_partner_loop(self):
        with open(BENCH) as deck:
            lines = [line for line in deck if not line.startswith("Xinner_bn_2 ")]
        with self.assertRaisesRegex(CheckError, "inner_bn_2"):
            inductor_ac.read_loops("".join(lines))

    def test_unstated_diameter(self):
        deck = case("missing_loop.sp") + "Xouter_2 vdd x2 sub inductor2 w=2u s=2.1u nr_r=1\n"
        with self.assertRaisesRegex(CheckError, "does not state d"):
            inductor_ac.read_loops(deck)


class Run(unittest.TestCase):
    def test_bench_passes(self):
        with tempfile.TemporaryDirectory() as run_dir:
            status, printed = run_main(BENCH, run_dir)
        self.assertEqual(status, 0, printed)
        self.assertIn("inductor_ac: pass", printed)

    def test_ngspice_missing(self):
        with tempfile.TemporaryDirectory() as run_dir:
            status, printed = run_main(BENCH, run_dir, "--ngspice", os.path.join(run_dir, "ngspice"))
        self.assertEqual(status, 1)
        self.assertIn("ngspice not found", printed)

    def test_ngspice_error(self):
        deck = os.path.join(CASES, "missing_include.sp")
        with tempfile.TemporaryDirectory() as run_dir:
            with self.assertRaises(CheckError):
                inductor_ac.read_figures(inductor_ac.run_ngspice(deck, run_dir, "ngspice"))

    def test_deck_missing(self):
        with tempfile.TemporaryDirectory() as run_dir:
            status, printed = run_main(os.path.join(run_dir, "absent.sp"), run_dir)
        self.assertEqual(status, 1)
        self.assertIn("FAIL", printed)


if __name__ == "__main__":
    unittest.main()
